# Sign-off run times

The specification part of `signoff run signoff/integrator.toml` took 5,819 core-seconds on commit 11ccbfe, with the OTA's rows on today's extracted netlist and the integrator's rows on its schematic. Offset runs took 35 % of that time, `integ_step` 19 %, and `integ_ac` and `ota_cmstep` about 13 % each. The bench changes of commits 277bffb, 4a00aa9 and c568bc8 save 812 core-seconds of it, which is 6.8 minutes on two cores. Every figure of the changed benches is unchanged, the offsets within 2e-5 mV and all others in the six digits printed.

## Method

`benches/run_times.py` reads a report folder of `signoff run` (`build/signoff/integrator/`) or of `signoff sim --out`, and prints the core-seconds of every bench at every corner as a table. Given two folders (before, after), it also prints what was saved. Runs at an `at` value or with a mismatch sample are counted under their corner.

signoff writes `run.log.cmd` as it starts ngspice and `post.log.cmd` as it starts the post script, and ngspice and the post script write `run.log` and `post.log` up to their last line. The time from each command file to its log's last write is the run's wall time. Every ngspice run keeps to one thread (`set num_threads=1` in `[spice]` init) and signoff runs no more of them at once than the cores it was given, so this wall time is the run's core time. A run folder without both files, or whose `run.log` lacks ngspice's closing line, is refused, so a report of a crashed or unfinished run gives no table.

Note that the machine is shared. Its load average was about 10 on 8 cores as the after run ended, and two offset runs at tt with the same 741 iterations took 6.2 and 11.4 CPU-seconds. Differences of less than about 20 % on one bench are within that scatter.

| step | command |
|---|---|
| before, commit 11ccbfe | `taskset -c 4,5 signoff run signoff/integrator.toml --only pex,spec`, report copied to `build/timing/before` |
| after, decks of commit c568bc8 | `taskset -c 4,5 signoff sim signoff/integrator.toml ota_ac ota_noise ota_offset integ_ac -j 2 --out build/timing/after` |
| table | `python3 benches/run_times.py build/timing/before build/timing/after` |

The after run holds the changed benches only. `ota_op`, `ota_cmstep`, `ota_startup`, `ota_swing` and `integ_step` run the decks of commit 11ccbfe and were not run again. Their post scripts are unchanged too.

In the before run the post script of `integ_ac` failed, because `benches/post_integ.py` was edited in the worktree while the run was going. Its ngspice runs are those of the 11ccbfe deck. The before figures of `integ_ac` were taken afterwards by running the 11ccbfe `post_integ.py` on each of its 21 run folders.

## Results by bench

| bench | runs | core-s before | core-s after | saved core-s |
|---|---|---|---|---|
| `integ_ac` | 21 | 730.0 | 112.4 | 617.6 |
| `ota_ac` | 14 | 252.8 | 157.9 | 94.9 |
| `ota_noise` | 7 | 95.0 | 73.0 | 22.0 |
| `ota_offset` | 180 | 2042.2 | 1964.0 | 78.2 |
| `integ_step` | 21 | 1128.3 | not run again | |
| `ota_cmstep` | 7 | 729.7 | not run again | |
| `ota_swing` | 7 | 406.4 | not run again | |
| `ota_startup` | 7 | 238.4 | not run again | |
| `ota_op` | 21 | 196.0 | not run again | |
| all | 285 | 5818.7 | 5006.3 | 812.4 |

`ota_op` runs three times at each corner, because the own row `clamps_idle` runs it at `vdd` 1.5 V and 1.65 V besides the binding row's run at 1.5 V. `integ_step` does the same for `vg_cm_overload`.

## Every bench at every corner

The table is the output of `python3 benches/run_times.py build/timing/before build/timing/after`. A dash marks a bench that the after run did not hold, and the last row sums the corners that both runs hold.

| bench | corner | runs before | runs after | core-s before | core-s after | saved core-s |
| --- | --- | --- | --- | --- | --- | --- |
| integ_ac | ff_cold | 3 | 3 | 96.8 | 14.6 | 82.2 |
| integ_ac | ff_hot | 3 | 3 | 127.1 | 15.7 | 111.4 |
| integ_ac | fs | 3 | 3 | 100.5 | 21.4 | 79.1 |
| integ_ac | sf | 3 | 3 | 100.7 | 18.7 | 82.0 |
| integ_ac | ss_cold | 3 | 3 | 93.6 | 11.6 | 81.9 |
| integ_ac | ss_hot | 3 | 3 | 113.7 | 18.0 | 95.7 |
| integ_ac | tt | 3 | 3 | 97.6 | 12.4 | 85.1 |
| integ_step | ff_cold | 3 | - | 152.6 | - | - |
| integ_step | ff_hot | 3 | - | 158.3 | - | - |
| integ_step | fs | 3 | - | 175.2 | - | - |
| integ_step | sf | 3 | - | 166.4 | - | - |
| integ_step | ss_cold | 3 | - | 137.3 | - | - |
| integ_step | ss_hot | 3 | - | 184.9 | - | - |
| integ_step | tt | 3 | - | 153.6 | - | - |
| ota_ac | ff_cold | 2 | 2 | 32.1 | 20.4 | 11.7 |
| ota_ac | ff_hot | 2 | 2 | 33.4 | 24.1 | 9.3 |
| ota_ac | fs | 2 | 2 | 37.2 | 25.7 | 11.5 |
| ota_ac | sf | 2 | 2 | 32.0 | 17.3 | 14.6 |
| ota_ac | ss_cold | 2 | 2 | 38.2 | 23.8 | 14.4 |
| ota_ac | ss_hot | 2 | 2 | 46.4 | 25.9 | 20.5 |
| ota_ac | tt | 2 | 2 | 33.5 | 20.7 | 12.8 |
| ota_cmstep | ff_cold | 1 | - | 100.0 | - | - |
| ota_cmstep | ff_hot | 1 | - | 132.0 | - | - |
| ota_cmstep | fs | 1 | - | 100.6 | - | - |
| ota_cmstep | sf | 1 | - | 111.0 | - | - |
| ota_cmstep | ss_cold | 1 | - | 100.8 | - | - |
| ota_cmstep | ss_hot | 1 | - | 91.9 | - | - |
| ota_cmstep | tt | 1 | - | 93.4 | - | - |
| ota_noise | ff_cold | 1 | 1 | 11.8 | 9.0 | 2.8 |
| ota_noise | ff_hot | 1 | 1 | 15.6 | 9.7 | 6.0 |
| ota_noise | fs | 1 | 1 | 10.9 | 10.0 | 0.9 |
| ota_noise | sf | 1 | 1 | 11.8 | 8.4 | 3.4 |
| ota_noise | ss_cold | 1 | 1 | 12.2 | 10.9 | 1.2 |
| ota_noise | ss_hot | 1 | 1 | 15.4 | 13.4 | 2.0 |
| ota_noise | tt | 1 | 1 | 17.3 | 11.6 | 5.7 |
| ota_offset | ff_hot | 60 | 60 | 707.7 | 853.0 | -145.3 |
| ota_offset | ss_hot | 60 | 60 | 729.2 | 900.6 | -171.4 |
| ota_offset | tt | 60 | 60 | 605.3 | 210.4 | 394.9 |
| ota_op | ff_cold | 3 | - | 28.8 | - | - |
| ota_op | ff_hot | 3 | - | 28.0 | - | - |
| ota_op | fs | 3 | - | 25.5 | - | - |
| ota_op | sf | 3 | - | 24.3 | - | - |
| ota_op | ss_cold | 3 | - | 27.7 | - | - |
| ota_op | ss_hot | 3 | - | 37.6 | - | - |
| ota_op | tt | 3 | - | 24.1 | - | - |
| ota_startup | ff_cold | 1 | - | 49.3 | - | - |
| ota_startup | ff_hot | 1 | - | 43.5 | - | - |
| ota_startup | fs | 1 | - | 25.3 | - | - |
| ota_startup | sf | 1 | - | 28.7 | - | - |
| ota_startup | ss_cold | 1 | - | 30.4 | - | - |
| ota_startup | ss_hot | 1 | - | 31.3 | - | - |
| ota_startup | tt | 1 | - | 29.9 | - | - |
| ota_swing | ff_cold | 1 | - | 79.1 | - | - |
| ota_swing | ff_hot | 1 | - | 46.6 | - | - |
| ota_swing | fs | 1 | - | 49.9 | - | - |
| ota_swing | sf | 1 | - | 43.1 | - | - |
| ota_swing | ss_cold | 1 | - | 94.8 | - | - |
| ota_swing | ss_hot | 1 | - | 51.5 | - | - |
| ota_swing | tt | 1 | - | 41.4 | - | - |
| in both |  |  |  | 3119.7 | 2307.4 | 812.4 |

## Changes and what each saved

| change | commit | saved core-s | figures, before against after |
|---|---|---|---|
| `integ_ac` chooses the trim code inside the deck from the replica and sweeps that code alone, at 5 points a decade instead of 20 | 277bffb | 617.6 | `response_error_pct` and `trim_code` equal to six digits at all 21 runs (7 corners, and `vcm` 0.95 V and 1.05 V at each) |
| `ota_ac` and `ota_noise` drop the `op` ahead of the sweep, which solved the same operating point a second time with gmin stepping | 4a00aa9 | 116.9 | every figure equal to six digits at every corner, on the extracted OTA and on the schematic (`--schematic`) |
| `ota_offset` sets every inner net near the extracted operating point at tt | c568bc8 | 78.2 (395 at tt, -317 at 125 C) | 3 sigma figures equal within 3e-7 mV, each of the 180 samples within 2e-5 mV |

In `integ_ac` the code is the one whose R C lies nearest 15.625 ns, chosen as `post_integ.py` chose it from the 16 sweeps before. The bit count is the parameter `trim_bits`. A fifth bit also needs the `TRIMB4` pin on the instance line and its source. The deck writes the code it applied into `integ_ac_replica.dat`, and `post_integ.py` refuses the run when that code differs from its own choice. The response error peaks at 2 MHz at every corner, and a sweep of the 20-point runs' own points at 5 a decade gives the same figures.

At tt the offset run's operating point now converges in 24 or 25 Newton iterations against 738 to 852 with gmin stepping (`rusage totiter`, samples 1 to 4). At ss_hot and ff_hot it still takes 849 to 965 iterations with gmin stepping, the same counts as before, even with a node set taken from that corner's own operating point, and at ss_hot also with `itl1=1000` (1,857 and 1,860 iterations). The node sets of the hot corners in turn leave tt to gmin stepping. A comparison of CPU time (user and system, `/usr/bin/time` around ngspice on five copied run folders a corner, old and new deck alternately on one core) gives the same picture.

| corner | CPU-s a run before | CPU-s a run after | over 60 samples |
|---|---|---|---|
| tt | 9.53 | 2.56 | 418 saved |
| ss_hot | 12.12 | 13.83 | 103 lost |
| ff_hot | 13.33 | 14.75 | 85 lost |

The hot runs are slower in 9 of 10 pairs with unchanged iteration counts, which points to a sparse-matrix ordering that the first factorization fixes from the node set. That cause was not checked. On the schematic (`signoff sim signoff/integrator.toml ota_offset --schematic --corner tt,ss_hot,ff_hot --samples 10`, against the same with the 11ccbfe deck) no run at tt stepped against all 10 before, and the 30 figures agree within 1e-5 mV.

## Changes that were not made

A change was kept only where no figure moved by more than half the row's resolution at any corner. The resolutions taken are these.

| figure | resolution |
|---|---|
| `dc_gain_db` | 0.1 dB |
| `ugf_mhz` | 0.1 MHz |
| `phase_margin_deg` | 0.1 deg |
| `noise_1mhz_nv` | 0.01 nV/sqrt(Hz) |
| `flicker_corner_khz` | 0.1 kHz |
| `response_error_pct` | 0.1 % |
| `offset_mv` | 0.1 mV |
| `cm_overshoot_pct` | 0.1 % |
| `settle_error_mv` | 0.1 mV |
| `vce_max_v` | 0.01 V |
| `vg_cm_min_v` | 0.001 V |

| bench | tried | result |
|---|---|---|
| `ota_ac`, 40 points a decade | every second and every fourth point of the 40-point sweeps, which are the points of a 20 and a 10-point sweep | 20 points move `ugf_mhz` by up to 0.24 MHz (ss_cold on the extracted OTA, ss_cold at 1.65 V on the schematic) and `phase_margin_deg` by up to 0.05 deg, so the sweep keeps 40 |
| `ota_noise`, 20 points a decade | every second point | `flicker_corner_khz` moves by up to 0.17 kHz (ff_hot, schematic) and `noise_1mhz_nv` not at all, so the sweep keeps 20 |
| `ota_cmstep`, 2 ns largest step | 10 ns | `cm_overshoot_pct` moves from 20.73 % to 22.38 % at ss_hot and from 0.34 % to 0.61 % at ff_cold (extracted), so the step stays 2 ns |
| `ota_startup`, 5 ns largest step | `tran 10n 6u 0 20n uic` | the transient stops with "Timestep too small" at an npn13G2 during the ramp at ff_cold, ff_hot, sf and fs (extracted), so the step stays 5 ns |
| `integ_step`, 2 ns largest step | 10 ns at tt, 3 ns at every corner and both supplies | `vg_cm_min_v` moves by 2.7 mV at tt 1.65 V with 10 ns, and by up to 1.2 mV (ff_cold, 1.5 V) with 3 ns, so the step stays 2 ns. With 3 ns a run takes about a third less time. |

The runs of `ota_ac` and `ota_noise` spend most of their time on the operating point, which gmin stepping solves at every corner. An `ota_ac` run took 0.4 to 4.3 s longer than an `ota_op` run at the same corner in this report, out of 8 to 13 s, so its 333 points hold at most a third of the run.

## For the lead's run on the new layout

Run `python3 benches/run_times.py build/signoff/integrator` after `signoff run signoff/integrator.toml`. The offset deck names 40 inner nets of the OTA (`xdut.a3` to `xdut.zp`), so every one of them must be labelled in the new layout, and its node set must be taken again from the new extracted operating point at tt. The `Initial Transient Solution` table in a `ota_cmstep` run log at tt lists it, because that bench holds the OTA in the same feedback as `ota_offset`.
