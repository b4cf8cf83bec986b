# jointcells

jointcells is a Python library of layout primitives for the open IHP SG13G2 kit, and the analog blocks built from it for the loop filter of a low-noise continuous-time delta-sigma modulator. The primitives draw with `klayout.db` and the kit's `SG13_dev` PCells. The first release holds the fully differential OTA and the active-RC first integrator; the next adds the 16-cell complex feedback DAC.

Every view is built from source by `make`. Sizes, netlists, layouts and benches are the project's; sign-off is not.

## Tools the project needs

| tool | use |
|---|---|
| `signoff` | the sign-off command: DRC, LVS, extraction, the specification over corners and mismatch, planted faults |
| ngspice, KLayout, Magic, Netgen | called by the benches and by `signoff` |
| the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` | layers, rules, PCells and models |
| Python 3.11 or newer | the library, the layout generators and the tests |

Only a sign-off run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason, and is not a sign-off.

## Set-up and test

On a fresh machine with the tools above, from the clone:

```
python3 -m venv .venv && .venv/bin/pip install -e '.[test]'
make test
```

The set-up and `make test` were run with Python 3.11.7 and with Debian's Python 3.13.5 (`/usr/bin/python3`), and passed with both at commit c6559a4. Python 3.12 was not tried.

`make test` runs pytest, writes every layout to `build/gds/`, rewrites `cells/ota.spice` and `cells/integrator.spice` from `sizing/`, and runs `signoff run` on each configuration in `signoff/`. `make` alone builds the views and signs them off without pytest, and `make clean` removes `build/`. CI runs `.ci/run`, which does the same in a fresh virtual environment and prints `signoff/pending`. The sizing study is run by hand with `make sizing TRIALS=N` (seed `SEED`, default 1); it simulates every trial at the seven corners in `build/sizing/` and writes `sizing/ota.json` only with `WRITE=--write`.

## Layout of the repository

| path | contents |
|---|---|
| `jointcells/` | the primitives library and the guard-ring check |
| `layout/` | layout generators; `primitives.py` writes the primitive test cells and `ota.py` the OTA in bands (`build/gds/ota.gds`, from `sizing/ota.json`) with the channel router `channels.py`; `make check-rings` runs the guard-ring check on the OTA, and `make wiring` prints the extracted OTA's wiring and dummies against the layout's targets |
| `cells/` | schematic netlists: hand-written for the test cells, and `ota.spice` and `integrator.spice`, written by `cells/netlist.py` from `sizing/` |
| `sizing/` | the OTA's sizes (`ota.json`, the point of the second sizing round, `doc/sizing.rst`), the integrator's element values (`integrator.json`), the sizing study (`ota.py`) and its fits (`fit.py`) |
| `benches/` | ngspice testbenches and their post scripts (`post_*.py` and their reader `wrdata.py`, standard library only); `ota_margins.sp` and `ota_generator.sp` name the schematic's devices and are run by the sizing study and for `doc/ota.rst`, not by sign-off; `run_times.py` gives the core-seconds of every bench at every corner of a sign-off report, and `klu_*.py` are the KLU solver study's scripts |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `tests/` | pytest tests, `cases/` (inputs the project writes), `fixtures/` (files from elsewhere), `faults/` (planted-fault patches) |
| `doc/` | the library manual, the design review and the datasheets |
