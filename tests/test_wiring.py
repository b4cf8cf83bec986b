import sys
from pathlib import Path

import pytest

from jointcells.checks import wiring

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tests" / "cases"))

import wiring_cases as cases  # noqa: E402


def test_net_sums_every_capacitor_that_touches_it_in_either_order():
    extraction = wiring.parse(cases.BASE)
    assert extraction.net_ff("FP") == pytest.approx(20 + 15 + 10)
    assert extraction.net_ff("fp") == pytest.approx(45)
    assert extraction.net_ff("E") == pytest.approx(40.5)
    assert dict(extraction.shares("FP")) == pytest.approx({"VSS": 20, "VDD": 15, "E": 10})
    assert [other for other, _ in extraction.shares("FP")] == ["VSS", "VDD", "E"]


def test_shares_are_ordered_largest_first_whichever_line_comes_first():
    for first, second in (("Cw0 x y 1f", "Cw1 x z 2f"), ("Cw1 x z 2f", "Cw0 x y 1f")):
        text = cases.HEADER + f"X0 x b c VSS npn13g2 nx=1\n{first}\n{second}\n.ends cell\n"
        assert [other for other, _ in wiring.parse(text).shares("X")] == ["Z", "Y"]


def test_dummies_on_a_rail_and_on_a_signal_net_are_told_apart():
    extraction = wiring.parse(cases.BASE)
    assert [device[0] for device in extraction.rail_dummies()] == ["X1", "X2"]
    assert [device[0] for device in extraction.signal_dummies()] == ["X3"]


def test_a_target_met_exactly_and_one_just_past():
    targets = {"FP": 60}
    assert wiring.judge(wiring.parse(cases.AT_TARGET), targets)[0][3] is True
    assert wiring.judge(wiring.parse(cases.JUST_PAST), targets)[0][3] is False


def test_dummy_target_at_and_past_its_count():
    extraction = wiring.parse(cases.BASE)
    rows = wiring.judge(extraction, {}, dummies=2)
    assert rows[0][1:] == (2, 2, True)
    assert rows[1][1:] == (1, 0, False)
    assert wiring.judge(extraction, {}, dummies=1)[0][3] is False


def test_a_net_without_wiring_is_refused():
    with pytest.raises(wiring.WiringError, match="OUTN"):
        wiring.parse(cases.BASE).net_ff("OUTN")


@pytest.mark.parametrize("name", sorted(cases.GARBLED))
def test_garbled_netlists_are_refused(name):
    with pytest.raises(wiring.WiringError):
        wiring.parse(cases.GARBLED[name])


def test_scaled_numbers():
    assert wiring.value("1.5f") == pytest.approx(1.5e-15)
    assert wiring.value("2p") == pytest.approx(2e-12)
    assert wiring.value("3e-15") == pytest.approx(3e-15)
    with pytest.raises(wiring.WiringError):
        wiring.value("")


def test_command_fails_on_a_missing_file_and_passes_on_a_readable_one(tmp_path, capsys):
    assert wiring.main([str(tmp_path / "none.spice")]) == 2
    assert "cannot judge" in capsys.readouterr().out
    text = cases.BASE.replace(".ends cell", "\n".join(
        f"Cw{index + 10} {net} VSS 1f" for index, net in enumerate(["fn", "OUTN", "INN"])) + "\n.ends cell")
    text = text.replace("Cw3 fp e 0.01p", "Cw3 fp e 0.01p\nCw9 OUTP INP 1f")
    path = tmp_path / "cell.spice"
    path.write_text(text)
    assert wiring.main([str(path)]) == 0
    out = capsys.readouterr().out
    assert "wiring FP (fF)" in out and "MISSED" in out and "targets met" in out
