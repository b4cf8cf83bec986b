import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import klu_compare  # noqa: E402
import klu_cputime  # noqa: E402
import klu_nulling  # noqa: E402


def write_run(root, values, figures):
    spec = root / "spec"
    spec.mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"]
    lines += [f"{row},{where},{value},dB,layout" for (row, where), value in values.items()]
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    for (run, name), value in figures.items():
        folder = spec / run
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.sp").write_text("* deck\n")
        with open(folder / "run.log", "a") as log:
            log.write(f"{name}          =  {value}\n")
    return root


def test_equal_runs_pass(tmp_path, capsys):
    values = {("dc_gain", "tt"): "85.66978"}
    figures = {("ota_ac/tt", "dc_gain_db"): "8.566978e+01"}
    default = write_run(tmp_path / "default", values, figures)
    klu = write_run(tmp_path / "klu", values, figures)
    assert klu_compare.main([str(default), str(klu)]) == 0
    assert "1 equal as printed, 0 differ" in capsys.readouterr().out


def test_last_digit_apart_fails(tmp_path, capsys):
    default = write_run(tmp_path / "default", {("dc_gain", "tt"): "85.66978"},
                        {("ota_ac/tt", "dc_gain_db"): "8.566978e+01"})
    klu = write_run(tmp_path / "klu", {("dc_gain", "tt"): "85.66979"},
                    {("ota_ac/tt", "dc_gain_db"): "8.566979e+01"})
    assert klu_compare.main([str(default), str(klu)]) == 1
    out = capsys.readouterr().out
    assert "tt dc_gain: 85.66978 / 85.66979" in out
    assert "largest dc_gain: 1e-05 at tt" in out
    assert "ota_ac/tt dc_gain_db: 8.566978e+01 / 8.566979e+01" in out


@pytest.mark.parametrize("order", [(0.1, 0.3), (0.3, 0.1)])
def test_largest_change_in_either_order(order):
    first = {("ota_ac/tt", "ugf_mhz"): "100", ("ota_ac/ss_hot", "ugf_mhz"): "100"}
    second = {("ota_ac/tt", "ugf_mhz"): str(100 + order[0]),
              ("ota_ac/ss_hot", "ugf_mhz"): str(100 + order[1])}
    for left, right in ((first, second), (second, first)):
        _, differ = klu_compare.compare(left, right)
        change, key = klu_compare.largest(differ)["ugf_mhz"]
        assert change == pytest.approx(0.3)
        assert key[0] == ("ota_ac/tt" if order[0] > order[1] else "ota_ac/ss_hot")


def test_figure_missing_from_one_run_differs(tmp_path):
    values = {("dc_gain", "tt"): "85.66978"}
    default = write_run(tmp_path / "default", values, {("ota_ac/tt", "dc_gain_db"): "85.7",
                                                       ("ota_ac/tt", "ugf_mhz"): "189.2"})
    klu = write_run(tmp_path / "klu", values, {("ota_ac/tt", "dc_gain_db"): "85.7"})
    assert klu_compare.main([str(default), str(klu)]) == 1


def test_missing_values_fail(tmp_path):
    default = write_run(tmp_path / "default", {("dc_gain", "tt"): "1"}, {("ota_ac/tt", "a"): "1"})
    klu = write_run(tmp_path / "klu", {("dc_gain", "tt"): "1"}, {("ota_ac/tt", "a"): "1"})
    os.remove(klu / "spec" / "values.csv")
    assert klu_compare.main([str(default), str(klu)]) == 2


def test_garbled_value_fails(tmp_path):
    default = write_run(tmp_path / "default", {("dc_gain", "tt"): "1"}, {("ota_ac/tt", "a"): "1"})
    klu = write_run(tmp_path / "klu", {("dc_gain", "tt"): "1.0.3"}, {("ota_ac/tt", "a"): "1"})
    assert klu_compare.main([str(default), str(klu)]) == 2


def test_run_without_figures_fails(tmp_path):
    default = write_run(tmp_path / "default", {("dc_gain", "tt"): "1"}, {("ota_ac/tt", "a"): "1"})
    klu = write_run(tmp_path / "klu", {("dc_gain", "tt"): "1"}, {})
    assert klu_compare.main([str(default), str(klu)]) == 2


def fake_process(proc, pid, name, folder, user, system):
    entry = proc / str(pid)
    entry.mkdir()
    fields = ["S"] + ["0"] * 10 + [str(user), str(system)] + ["0"] * 10
    (entry / "stat").write_text(f"{pid} ({name}) " + " ".join(fields) + "\n")
    os.symlink(folder, entry / "cwd")


def test_watch_reads_cpu_of_matching_processes(tmp_path):
    run = tmp_path / "build" / "spec" / "ota_ac" / "tt"
    run.mkdir(parents=True)
    proc = tmp_path / "proc"
    proc.mkdir()
    fake_process(proc, 11, "ngspice", run, 150 * klu_cputime.TICK // 100, 50 * klu_cputime.TICK // 100)
    fake_process(proc, 12, "python3", run, 900, 0)
    fake_process(proc, 13, "ngspice", tmp_path, 900, 0)
    fake_process(proc, 14, "my prog) x", run, 900, 0)
    seen = {}
    alive = klu_cputime.poll(str(proc), "ngspice", str(tmp_path / "build"), seen)
    assert alive == {"11"}
    assert seen["11"] == (str(run), pytest.approx(2.0))


def write_cpu(path, lines):
    path.write_text("".join(line + "\n" for line in lines))
    return path


def test_total_by_bench(tmp_path):
    csv = write_cpu(tmp_path / "cpu.csv", [
        "1,/w/build/signoff/wip_sparse/spec/ota_ac/tt,13.31",
        "2,/w/build/signoff/wip_sparse/spec/ota_ac/ss_hot,21.43",
        "3,/w/build/signoff/wip_sparse/spec/ota_op/tt,5.00",
        "4,/w/build/signoff/wip_klu/spec/ota_ac/tt,7.00",
    ])
    benches = klu_cputime.total(str(csv), "/w/build/signoff/wip_sparse")
    assert benches["ota_ac"] == (2, pytest.approx(34.74))
    assert benches["ota_op"] == (1, pytest.approx(5.0))
    assert "wip_klu" not in str(benches)


def test_total_refuses_a_run_still_going(tmp_path):
    csv = write_cpu(tmp_path / "cpu.csv", ["1,/w/r/spec/ota_ac/tt,13.31,running"])
    with pytest.raises(ValueError):
        klu_cputime.total(str(csv), "/w/r")


def test_total_refuses_garbled_seconds(tmp_path):
    csv = write_cpu(tmp_path / "cpu.csv", ["1,/w/r/spec/ota_ac/tt,1x"])
    with pytest.raises(ValueError):
        klu_cputime.total(str(csv), "/w/r")


def test_total_refuses_no_runs(tmp_path):
    csv = write_cpu(tmp_path / "cpu.csv", ["1,/w/other/spec/ota_ac/tt,1.0"])
    with pytest.raises(ValueError):
        klu_cputime.total(str(csv), "/w/r")


def test_sum_fails_on_missing_file(tmp_path):
    assert klu_cputime.main(["sum", str(tmp_path / "none.csv"), "/w/r"]) == 2


NULLING = """X116 net_n5_23_n34_06 o1p VSS rppd l=2.315u w=2u b=0
X176 net_n5_23_n34_06 zp VSS rppd l=2.315u w=2u b=0
X274 net_n2_41_n34_06 zn VSS rppd l=2.315u w=2u b=0
X635 net_n2_41_n34_06 o1n VSS rppd l=2.315u w=2u b=0
X39 VSS VSS VSS rppd l=2.315u w=2u b=0
X1 gt nl VSS VSS sg13_lv_nmos w=10u l=2u
"""


def test_lengthen_scales_the_four_segments_only():
    text = klu_nulling.lengthen(NULLING, 1.25)
    assert text.count("l=2.89375u") == 4
    assert "X39 VSS VSS VSS rppd l=2.315u" in text
    assert "X1 gt nl VSS VSS sg13_lv_nmos w=10u l=2u" in text


def test_lengthen_refuses_a_missing_segment():
    with pytest.raises(ValueError):
        klu_nulling.lengthen(NULLING.replace("X635 net_n2_41_n34_06 o1n", "X635 net_n2_41_n34_06 q"), 1.25)


def test_deck_adds_klu_and_drops_nodesets():
    text = "* title\n.option seed=1\n.nodeset v(a)=1\n.end\n"
    out = klu_nulling.deck(text, True, [".options gminfactor=3"], True)
    assert out == "* title\n.option seed=1\n.options klu\n.options gminfactor=3\n.end\n"


def test_deck_without_options_fails():
    with pytest.raises(ValueError):
        klu_nulling.deck("* title\n.end\n", True, [], False)
