# KLU solver in the sign-off runs

The ngspice 45 on this machine is built with KLU ("Compiled with KLU Direct Linear Solver" in `ngspice --version`), but it solves with Sparse 1.3 unless the option `klu` is given. Every run was made on commit 11ccbfe, with the layout built by `make gds` and extracted by `signoff extract signoff/integrator.toml ota`, and with the study scripts of commit 7d4bb30 (`benches/klu_*.py`).

## Selection

`.options klu` in a deck or `option klu` in `.spiceinit` selects KLU, and `.options sparse` selects Sparse 1.3 again. Where both are given, the later one holds. The log of each analysis then reads "Using KLU as Direct Linear Solver" in place of "Using SPARSE 1.3 as Direct Linear Solver". In a configuration the key is `options` under `[spice]`:

```
[spice]
init = ["set num_threads=1"]
options = "klu"
```

signoff appends it to the `.option seed=N` line of every deck it writes (`.option seed=1 klu`). `signoff validate signoff/wip_klu.toml` accepts the key, and every `run.log` of the KLU run below names KLU. The `init` form (`option klu`) was tried on a three-element test deck only.

## Nulling resistors 1.25 times long at ss 125 C

Each nulling resistor is extracted as two rppd segments of 2.315 um (2 um wide). The four segments were lengthened to 2.89375 um in a copy of the netlist. signoff refuses such a copy as `[[cell]] extracted` ("XRZP is rppd W=2 L=4.63 in the schematic and W=2 L=5.7875 in the layout"), so the deck that `signoff run` wrote for `ota_ac` was run with ngspice directly, with its cells file edited. `benches/klu_nulling.py` makes that copy and runs it. The attempts below were run on the ss_hot deck. The first fourteen rows were made with a shell form of the same edit before the script existed, and the script reproduced the Sparse, KLU and KLU `gminfactor=3` rows (next table).

| deck change | solver | result | core-s | `dc_gain_db`, `ugf_mhz`, `phase_margin_deg` |
|---|---|---|---|---|
| none | Sparse | converges | 21.7 | 84.57463, 178.973, 58.8526 |
| none | KLU | fails | 47.6 | |
| node set on `xdut.zp` and `xdut.zn` at 0.71 V | KLU | fails | 45.2 | |
| `.options pivrel=0.1` | KLU | fails | 44.4 | |
| `.options pivtol=1e-10` | KLU | fails | 49.7 | |
| `.options gminsteps=100` | KLU | fails | 15.2 | |
| `.options srcsteps=100` | KLU | fails | 55.0 | |
| `.options noopiter` | KLU | fails | 45.5 | |
| `.options itl1=1000` | KLU | fails | 90.9 | |
| the bench's node set with the Sparse solution's values at this corner (to 0.01 V), `xdut.zp`, `xdut.zn` and `xdut.nl` added | Sparse | converges | 24.8 | 84.57463, 178.973, 58.8526 |
| the same | KLU | converges | 18.9 | 84.57482, 178.973, 58.8525 |
| node set on all 462 nodes from the Sparse solution | KLU | converges | 6.0 | 84.57481, 178.973, 58.8525 |
| `.options gminfactor=3` (dynamic gmin stepping by 3 instead of 10) | Sparse | converges | 21.7 | 84.57463, 178.973, 58.8526 |
| `.options gminfactor=3` | KLU | converges | 15.1 | 84.57482, 178.973, 58.8525 |

Every failing KLU run failed the operating point in the same sequence: dynamic gmin stepping, true gmin stepping and source stepping each fail, and the transient operating point stops with "timestep too small" at an npn13G2 of the input pair (`X658`). The singular-matrix warnings on the way name the nulling node (`xdut.zp`) and an internal node of an rppd segment. `pivrel` does reach KLU, because it changes those warnings, but it did not make the point converge. The named node set only converges because its values were read from the Sparse solution at this corner, so it is no remedy for other corners or samples.

The same lengthened netlist was then run at all seven corners:

| corner | Sparse | KLU | KLU, `gminfactor=3` | `dc_gain_db` Sparse, KLU |
|---|---|---|---|---|
| tt | 20.5 s | 17.0 s | 11.4 s | 89.76292, 89.76313 |
| ss 125 C | 25.8 s | fails | 14.8 s | 84.57463, 84.57482 |
| ss -40 C | 18.5 s | 13.0 s | 11.1 s | 93.16930, 93.16958 |
| ff 125 C | 16.8 s | 12.7 s | fails | 85.66962, 85.66978 |
| ff -40 C | 11.0 s | 10.2 s | 12.8 s | 93.70395, 93.70418 |
| sf | 13.9 s | 9.8 s | 14.4 s | 90.04148, 90.04170 |
| fs | 16.0 s | 9.4 s | fails | 89.69705, 89.69726 |

Times are core-seconds of converged runs. Wherever both solvers converge, `ugf_mhz` and `phase_margin_deg` agree to within one unit of their last printed digit, and `dc_gain_db` under KLU lies 0.00016 to 0.00028 dB higher, a change in the fourth decimal place.

KLU fails at ss 125 C only, and with `gminfactor=3` at ff 125 C and fs instead. No option tried makes the lengthened netlist converge at every corner under KLU.

## Every bench at every corner

Two configurations were copied from `signoff/integrator.toml` without the `[[fault]]` entries: `signoff/wip_sparse.toml` as it stands and `signoff/wip_klu.toml` with `options = "klu"`. Both were run with `--only spec` on cores 6 and 7, overlapping in time, while `benches/klu_cputime.py` read the processor time of every ngspice process under `build/signoff/` from `/proc` every 0.1 s.

Under Sparse every one of the 285 simulations ran. Under KLU 17 failed and gave no figure:

| bench | runs that failed under KLU | cause |
|---|---|---|
| `ota_noise` | all 7 corners | "Noise simulation is not (yet) supported with 'option KLU'" |
| `ota_swing` | ss 125 C, ss -40 C, ff 125 C, sf | operating point fails |
| `ota_op` | ff 125 C, at the nominal and the explicit 1.5 V supply | operating point fails |
| `ota_offset` | ss 125 C samples 49 and 57 | operating point fails |
| `integ_ac` (schematic) | sf with `VCM` at 0.95 V, fs with `VCM` at 1.05 V | operating point fails |

Every failed operating point went through the same sequence as the lengthened netlist above and stopped at an npn13G2 of the input pair. One more run converged under KLU only by ngspice's transient fallback, and to another operating point: `ota_op` at ss -40 C and 1.65 V, where the clamp current reads 0.952 uA against 0.048 uA under Sparse, within 48 nA of the 1 uA limit of `clamps_idle`. The `ota_cmstep` run at ff 125 C gave no figure in both runs, because its post script finds the output still moving at the end of the window, which is a listed miss and no solver failure.

`signoff/wip_klugmin.toml` (`options = "klu gminfactor=3"`) was tried on the `ota_op` runs at ff 125 C only. All three converged, with the same figures as Sparse to the printed digit (`supply_current_ma = 1.1849`, `clamp_current_ua = 0.73355`). The whole specification was not run with that option, and the lengthened netlist shows that it moves failures to other corners.

`klu_compare.py` set each printed figure of every run folder side by side (`name = number` in `run.log` and `post.log`), and `spec/values.csv` row by row. Of 625 printed figures, 460 are equal as printed, 165 differ and 44 of those have no KLU value. The KLU `values.csv` omits every row with a failed run at any corner, so the rows `input_noise`, `flicker_corner`, `supply_current`, `clamps_idle`, `output_swing`, `offset_hot` and `integrator_response_vcm_moved` can only be compared run by run. The table gives each figure's largest difference over its runs:

| bench | figure | runs | equal as printed | no KLU value | largest difference | where | Sparse | KLU |
|---|---|---|---|---|---|---|---|---|
| integ_ac | `response_error_pct` | 21 | 0 | 2 | 2e-05 | ss -40 C, `VCM` 1.05 V | 4.35931 | 4.35929 |
| integ_ac | `trim_code`, `rc_ns`, `worst_frequency_khz` | 21 each | 19 each | 2 each | | | | |
| integ_step | `return_mv` | 21 | 0 | 0 | 0.00103 | ss 125 C, 1.65 V | 0.278456 | 0.277427 |
| integ_step | `tail_vds_min_v` | 21 | 19 | 0 | 3e-06 | ss 125 C, 1.65 V | 0.430776 | 0.430773 |
| integ_step | `vce_max_v`, `vg_cm_min_v`, `saturated_v` | 21 each | 21 each | 0 | | | | |
| ota_ac | `dc_gain_db` | 14 | 0 | 0 | 0.0003 | ss -40 C, 1.65 V | 94.14957 | 94.14987 |
| ota_ac | `phase_margin_deg` | 14 | 13 | 0 | 0.0001 | sf | 54.9724 | 54.9723 |
| ota_ac | `ugf_mhz` | 14 | 14 | 0 | | | | |
| ota_cmstep | `cm_overshoot_pct` | 6 | 0 | 0 | 0.0001 | ss 125 C | 20.7329 | 20.7328 |
| ota_noise | `noise_1mhz_nv`, `flicker_corner_khz` | 7 each | 0 | 7 each | | | | |
| ota_offset | `offset_mv` | 180 | 175 | 2 | 8e-06 | ff 125 C, sample 46 | -0.218739 | -0.218731 |
| ota_op | `clamp_current_ua` | 21 | 14 | 2 | 0.904 | ss -40 C, 1.65 V | 0.0484685 | 0.952489 |
| ota_op | `supply_current_ma` | 21 | 18 | 2 | 0.0109 | ss -40 C, 1.65 V | 1.03558 | 1.04652 |
| ota_op | `tail_vds_mv` | 21 | 18 | 2 | 0.632 | ss -40 C, 1.65 V | 234.383 | 235.015 |
| ota_op | `output_cm_mv` | 21 | 18 | 2 | 0.27 | ss -40 C, 1.65 V | 1003.29 | 1003.56 |
| ota_startup | `settle_error_mv` | 7 | 5 | 0 | 0.066 | ff -40 C | 180.33 | 180.396 |
| ota_swing | `output_swing_vpp` | 7 | 2 | 2 | 1.59 | ss -40 C | 1.59419 | 0 |
| ota_swing | `gain_at_zero_db` | 7 | 4 | 2 | 0.261 | tt | 89.7457 | 89.485 |
| ota_swing | `swing_high_v` | 7 | 1 | 2 | 0.00544 | tt | 0.7411947 | 0.7466344 |

The offset row's 3 sigma at tt differs by 5e-08 mV, and `integrator_response` by 1e-05 % at every corner. Apart from `ota_op` at ss -40 C and 1.65 V and `ota_swing`, the largest difference in a row's figure is the 0.066 mV of start-up error at ff -40 C (0.7 % of its 10 mV limit), and every other is under 0.01 % of its row's limit. Only `ugf_mhz`, `vce_max_v`, `vg_cm_min_v`, `saturated_v`, `vcm_ref` and the figures of `integ_ac` other than `response_error_pct` agree to the last printed digit in every run that gave a value.

## Time

Core-seconds of ngspice alone, summed over each bench's runs from `build/klu/cpu.csv`. The two runs overlapped on the same two cores, which stretches wall time but not processor time.

| bench | runs | Sparse (s) | KLU (s) | saved |
|---|---|---|---|---|
| `integ_ac` | 21 | 784.5 | 541.0 | 31 % |
| `integ_step` | 21 | 1168.0 | 952.5 | 18 % |
| `ota_ac` | 14 | 261.0 | 178.3 | 32 % |
| `ota_cmstep` | 7 | 616.3 | 683.8 | -11 % |
| `ota_noise` | 7 | 110.0 | 48.5 | every KLU run failed |
| `ota_offset` | 180 | 2181.1 | 1896.9 | 13 % |
| `ota_op` | 21 | 216.5 | 216.7 | 0 % |
| `ota_startup` | 7 | 235.3 | 253.4 | -8 % |
| `ota_swing` | 7 | 505.5 | 375.3 | 4 of 7 KLU runs failed |
| all | 285 | 6078.2 | 5146.4 | 15 % |

signoff's own figure for the spec check was 5148 s against 4422 s. The failed KLU runs stop early, so the saving on `integ_ac`, `ota_noise`, `ota_offset`, `ota_op` and `ota_swing` is partly that of runs which gave no figure. `ota_cmstep` and `ota_startup` lose time under KLU.

## Verdict

None of the plan's three conditions is met, so KLU selected through `[spice] options` cannot be adopted on this evidence.

1. The operating point of the lengthened nulling resistors at ss 125 C does not converge under KLU with any option tried. `gminfactor=3` makes it converge but then fails at ff 125 C and fs on the same netlist, and the node sets that converge were read from the Sparse solution.
2. The figures are not the same with and without KLU. Most differ in the last printed digits by less than 0.01 % of their row's limit (start-up error by 0.7 %), while `ota_op` at ss -40 C and 1.65 V reaches another operating point (clamp current 0.95 uA against 0.05 uA) and `ota_swing` gives 0 Vpp at ss -40 C.
3. 17 of 285 runs fail under KLU on today's extracted OTA, among them every `ota_noise` run, which ngspice 45 cannot run under KLU at all. A `.options sparse` line in `ota_noise.sp` would override the configuration's `klu`, but that is a bench change and it leaves the ten other failures.

## Commands

Every command ran under `taskset -c 6,7`.

```
make gds PYTHON=.venv/bin/python
signoff extract signoff/integrator.toml ota
signoff validate signoff/wip_klu.toml
python3 benches/klu_cputime.py watch build/klu/cpu.csv build/signoff &
signoff run signoff/wip_sparse.toml --only spec
signoff run signoff/wip_klu.toml --only spec
python3 benches/klu_compare.py build/signoff/wip_sparse build/signoff/wip_klu
python3 benches/klu_cputime.py sum build/klu/cpu.csv build/signoff/wip_sparse
python3 benches/klu_cputime.py sum build/klu/cpu.csv build/signoff/wip_klu
python3 benches/klu_nulling.py build/signoff/wip_sparse/spec/ota_ac/CORNER OUT [--klu] [--extra '.options gminfactor=3']
signoff sim signoff/wip_klugmin.toml ota_op --corner ff_hot
.venv/bin/python -m pytest tests/test_klu_scripts.py
```

The watcher ran in the form it had before the `watch` and `sum` subcommands were added, with the same polling. `signoff/wip_klugmin.toml` is `wip_klu.toml` with `options = "klu gminfactor=3"`. The `wip_` configurations are not committed.
