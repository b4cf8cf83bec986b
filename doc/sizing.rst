Sizing study
============

``sizing/ota.py`` sizes the OTA by differential evolution (SciPy, fixed seed) over batch ngspice
runs. Each trial writes the OTA netlist for one point of the knobs below and simulates
``ota_ac``, ``ota_noise``, ``ota_op`` and ``integ_ac`` (with the replica trim) on the schematic
at all seven corners, each run in its own folder under ``build/sizing/`` on one ngspice thread,
with as many runs at a time as there are cores. The run decks are the sign-off benches under the
sign-off's corner headers. A run that fails, or a figure that is missing or not a number, makes
the whole trial fail, and a failed trial is never chosen. The budget is a count of trials; the
first trial is the committed design.

Knobs of the first round
------------------------

============================== ============== =============================================
knob                           range          sizes it sets
============================== ============== =============================================
Miller capacitor side          31 to 37 um    ``compensation_cap`` (square cmim)
nulling resistor length        3.3 to 4.3 um  ``nulling_res`` (rppd, 2 um wide)
tail reference current         14.5 to 17 uA  ``currents_ua.tail_ref``
second-stage load width        320 to 390 um  ``load_fixed`` (10 um fingers, L = 0.5 um)
second-stage width             85 to 125 um   ``second_stage`` (5 um fingers, L = 0.25 um)
sink bias current              8.5 to 11.5 uA ``currents_ua.sink_bias``
============================== ============== =============================================

Cost and guard bands
--------------------

The study reads the corners and the limits of these rows from
``signoff/integrator.limits.toml``, and every binding row carries a 10 % guard band at its
worst corner:

============================== =========================
figure                         guarded bound
============================== =========================
DC gain                        at least 55 dB
unity-gain frequency           at least 165 MHz
phase margin                   at least 60.5 deg
noise at 1 MHz                 at most 5.4 nV/sqrt(Hz)
supply current                 at most 1.08 mA
integrator response error      at most 9 %
============================== =========================

The cost of a trial has three parts:

- its largest supply current in mA;
- 10 times the sum of the relative shortfalls against the guarded bounds above;
- for a point short of any limit or breaking any constraint of the second round (below), 100 plus
  100 times the sum of the relative shortfalls against the limits and the constraint bounds, the
  constraints' part counted up to a sum of 8;
- for a point short of a limit, 1000 more.

A point that holds every limit costs at most 7.3 (1.2 mA, and every row on its limit, a guard
shortfall of at most 0.09 or 0.11 a row), so every point short of a limit costs more than every
point that holds them all. A trial whose simulation or post script fails, or does not finish,
costs infinity, more than any trial that ran, and is never chosen. The 1000 for a missed limit
came in with attempt 2 of the second round: a point that misses a row of the specification now
ranks below every point that meets the rows and only breaks constraints (whose part of the cost is
at most 900), where before a small miss of the phase-margin row could cost less than a larger
breach of the 9 % error constraint. Attempt 1's records give the same choice (trial 8) under both. So a point that holds every
guard is ranked by its current alone, and where no point does, the study keeps the one with the
least shortfall rather than loosening a row. The figures of the first run below were costed
before the fixed 100 for a missed limit and the infinite cost of a failed trial came in (issue
19); the order of the points in its table is the same under both.

The chosen point is accepted only when the offset of 300 mismatch samples (seeds 1 to 300)
stays within -2.7 mV to 2.7 mV (mean -/+ 3 sigma) at tt, ss 125 C and ff 125 C (``--accept``;
the first round used two sets of 60). ``--write`` writes the chosen point to ``sizing/ota.json``
with the seed, the budget, the number of trials run, the figures and constraint figures at every
corner, the broken constraints and the acceptance. ``--records`` takes the least-cost trial from
the ``trials.json`` of a finished run instead of running the study again, and refuses a run whose
``study.json`` (written by the study beside its records) names another seed, budget, set of
corners or knobs than the command gives. Attempt 1 ran before ``study.json`` was written; the
seed and budget recorded for it in ``sizing/ota.json`` are those of its command line.

Agreement with sign-off
-----------------------

At the committed design (commit ``9adf2ac``), the study's own runs gave every one of the 42
figures above (six figures at seven corners) equal to the four digits that ``signoff run`` at
the same commit printed. The offset of seeds 1 to 60 at tt came out at -1.6009 mV to 1.7987 mV,
as the sign-off's offset row. Both were read with the study's functions on the committed sizes.

First run
---------

``python3 sizing/ota.py --trials 70 --seed 1 --workers 8`` at commit ``3788521`` ran 70 trials
(30 in the initial population of 5 per knob, then 40 of the evolution), 1,960 simulations in
about 70 minutes on 8 cores. One trial (22) failed: its ``ota_ac`` operating point at ss 125 C
did not converge. No trial met every limit, let alone every guard band. The best two, and the
committed design (trial 0), at their worst corners:

============================== ============== ============== ==============
figure                         trial 0        trial 14       trial 53
============================== ============== ============== ==============
DC gain (dB)                   65.2           69.4           70.0
UGF (MHz)                      153.2          149.1          149.4
phase margin (deg)             55.3           55.7           55.3
noise (nV/sqrt(Hz))            5.75           5.43           5.53
supply current (mA)            1.162          1.188          1.186
integrator error (%)           11.0           9.08           8.99
============================== ============== ============== ==============

Trial 53 (Miller capacitor 34.42 um square, nulling resistor 3.65 um, tail reference 16.0 uA,
load 360 um, second stage 85 um, sinks 8.98 uA) was chosen. It meets the integrator row at every
corner, which the committed design misses at ff 125 C, and misses the unity-gain frequency at
ss 125 C by 0.6 MHz, which the committed design meets. Neither is written to
``sizing/ota.json``, so the committed design stands. With trial 53's sizes in a copy of the
project at commit ``f18695e``, ``signoff run signoff/integrator.toml`` printed all 42 of the
study's figures for that trial to the digits it prints, so the study's figures at its chosen
point are the sign-off's. The guard bands are out of reach with these
knobs: the phase margin at ff -40 C and the unity-gain frequency at ss 125 C pull against each
other, because a constant ``IBIAS`` gives the pair 1.7 times more gm at -40 C than at 125 C,
and every point that gained on one lost on the other. The offset acceptance was not run, because
no point was chosen to replace the committed one. The folding sources' own flicker corner
(finding 9, below 150 kHz) was not a constraint of that run.

Second round: constraints
-------------------------

In the second round every trial also checks the constraints below, each read from the trial's
own runs. A trial that breaks one is infeasible and is costed like a point short of a limit, with
each constraint's shortfall taken relative to the size of its bound. A run that fails, or a
constraint figure that is missing or not a number, fails the whole trial. The bounds are held in
the ``CONSTRAINTS`` table of ``sizing/ota.py``, and every row runs at 1.5 V unless a supply is
given.

==================== ======================================= ================ =====================
constraint           figure                                  bound            corners
==================== ======================================= ================ =====================
tail_margin          ``ota_margins.margin_tail_mv``          at least 50 mV   all
fold_source_margin   ``ota_margins.margin_fold_source_mv``   at least 50 mV   all
fold_cascode_margin  ``ota_margins.margin_fold_cascode_mv``  at least 50 mV   all
sink_margin          ``ota_margins.margin_sink_mv``          at least 50 mV   all
sink_cascode_margin  ``ota_margins.margin_sink_cascode_mv``  at least 50 mV   all
second_stage_margin  ``ota_margins.margin_second_stage_mv``  at least 50 mV   all
load_margin          ``ota_margins.margin_load_mv``          at least 50 mV   all
output_cm_low        ``ota_margins.output_cm_offset_mv``     at least -9 mV   all
output_cm_high       ``ota_margins.output_cm_offset_mv``     at most 9 mV     all
fold_flicker         ``fold_flicker.fold_flicker_khz``       at most 150 kHz  all
response_error       ``integ_ac.response_error_pct``         at most 9 %      all
supply_current       ``ota_op.supply_current_ma``            at most 1.2 mA   all
settle_error         ``ota_startup.settle_error_mv``         at most 9 mV     ss 125 C, ff 125 C
vg_cm_min            ``integ_step.vg_cm_min_v``              at least 0.91 V  ss 125 C, ff 125 C,
                                                                              1.5 V and 1.65 V
==================== ======================================= ================ =====================

The saturation margins come from ``benches/ota_margins.sp``, a study-only bench that servoes the
OTA's differential output to zero and prints, for every current source and cascode of the signal
path, the VDS beyond the PSP model's ``vdss``, the lesser of the two sides. It names the
schematic's devices, so sign-off does not run it. The same bench prints the output common mode,
and the study subtracts the bench's ``VCM`` of 1000 mV to give ``output_cm_offset_mv``, which must
stay within 9 mV of zero.

The folding source's own flicker corner is read from a deck that the study writes for each corner
after that corner's ``ota_margins`` run, in ``fold_flicker/<corner>``. It holds one
``sg13_lv_pmos`` with the trial's ``fold_source`` sizes, its gate and drain held at the VGS and
VDS that ``ota_margins`` printed for ``XMFSP``. A current-controlled source turns the drain current
into the output voltage, and the noise is referred to the gate's source ``Vg``.
``benches/post_noise.py`` reads the written spectrum and its ``flicker_corner_khz`` becomes
``fold_flicker_khz``.

The response error and the supply current are read from the same ``integ_ac`` and ``ota_op`` runs
as the guarded figures. The response error keeps its 9 % guard band in the cost as well, and
beyond 9 % the trial is now infeasible rather than only penalized. ``ota_startup`` and
``integ_step`` are sign-off benches that run only at ss 125 C and ff 125 C, and only when the
trial's ``--corners`` include those corners. ``integ_step`` runs at 1.5 V and 1.65 V, the latter in
its own folder (``integ_step/ss_hot_1.65v``), and prints no ``vg_cm_min_v`` when its outputs do not
return after the step, which fails the trial.

At all seven corners a trial makes 48 runs: the four benches above at every corner,
``ota_margins`` and the flicker deck at every corner, ``ota_startup`` twice and ``integ_step`` four
times. Each entry of ``trials.json`` records the figure of every constraint by corner
(``constraints``) and the names of those it broke (``broken``), and the printed line of each trial
ends with the broken constraints at their worst corner.

The committed design was run as one trial at the seven corners with
``.venv/bin/python sizing/ota.py --trials 1 --seed 1 --workers 4 --out /tmp/sizing_one``, on
uncommitted work on top of commit ``fdc8f3c``. The trial took 90 s and broke five constraints,
here at their worst corners:

==================== ============== ==================
constraint           worst          corner
==================== ============== ==================
sink_margin          -34.2 mV       ff 125 C
sink_cascode_margin  -133.5 mV      ff 125 C
fold_flicker         598 kHz        ss -40 C
response_error       11.0 %         ff 125 C
vg_cm_min            0.888 V        ss 125 C, 1.5 V
==================== ============== ==================

The folding source's flicker corner ranged from 448 kHz (ff 125 C) to 598 kHz (ss -40 C), and
was 523 kHz at tt.


Second round: the circuit it sizes
-----------------------------------

The second round sizes the OTA of issue 16, whose changes from the hand design are these (all in
``cells/netlist.py``, from ``sizing/ota.json``):

* The tail's reference branch takes a share of its current from a generator whose current rises
  with temperature. ``IBIAS`` feeds ``I1`` (2 uA nominal) into a diode ``G1`` (10/1 um); ``G2``,
  ``K`` times as wide, stands on an rppd resistor ``R`` and carries ``I2``, so that
  ``I2 R = n VT ln(K I1 / I2)``. Its own branch carries about 2 uA, and a PMOS mirror of 1/2 um
  fingers scales it up into the tail's reference. The rest of the reference comes from ``IBIAS``
  as before.
* The two tails of the first-stage common-mode loop each have a constant part from ``IBIAS`` and a
  part mirrored from the generator, in the proportions that make each tail follow the folding
  current over ``FOLD_BIAS_RATIO`` (2.5) at every corner (finding 18). The factors
  ``LOOP_FROM_SHARE``, ``LOOP_FROM_CONSTANT`` and ``LOOP_FROM_SINK`` of ``sizing/ota.py`` were
  fitted by least squares to the folding diode's current at tt, ss -40 C, ss 125 C, ff -40 C and
  ff 125 C on the hand point; with them the output common mode sat within 6 mV of ``VCM`` at the
  seven corners.
* The folding sources are 100/2 um, for their own flicker corner (finding 9), and their diode is
  2.5 times narrower, so that the loop's pole on ``PF`` stays above its crossover. With the
  folding diode at one fifth, the larger gate capacitance of ``PF`` stopped ``ota_startup`` at
  ff 125 C with the outputs at a rail.
* The second stage's two sources meet on node ``OS``, which an rppd resistor takes to ``VSS``. The
  node is an AC ground for the differential signal, and it lifts the first-stage output by the
  second stage's current times the resistor, the room the sink and its cascode need at
  ff 125 C. A thick-oxide second stage would also raise the first-stage output, but in a hand run
  at ff 125 C a 200/0.45 um ``sg13_hv_nmos`` gave 43.5 deg of phase margin against 54.5 deg for the
  105/0.25 um thin-oxide stage, the other sizes equal.
* The sinks are wider (60/2 um at the hand point), for their saturation margin.
* The wide-swing family's sink carries 8.93 uA rather than 10 uA, so that its diode, and with it
  the second stage's load mirror, carries its ratio (finding 21): 348 uA per side at tt rather than
  394 uA.
* Every bench's node set names the new nodes, and the nodes that follow ``VDD`` (``PF``, ``GD``,
  ``LD``) are set relative to it. With the generator and the first node sets the operating point at
  ff 125 C and 1.65 V took 90 s of gmin stepping, and ``integ_ac`` at ss 125 C did not converge for
  one trim code. Attempt 1 below ran with ``gmin`` of 1e-11 S in every bench, which made the first
  case converge in seconds; the sign-off run of the chosen point then found that it stopped the
  operating point of ``ota_op`` and ``ota_ac`` at ss 125 C and 1.65 V. The benches now run with the
  default ``gmin`` and the node sets above, with which both cases converge in under 2 s.

Second round: knobs of attempt 1
--------------------------------

=============================== ================ ==================================================
knob                            range            sizes it sets
=============================== ================ ==================================================
Miller capacitor side           34 to 41 um      ``compensation_cap`` (square cmim)
nulling resistor length         3.5 to 6 um      ``nulling_res`` (rppd, 2 um wide)
tail reference current          9 to 11.5 uA     ``currents_ua.tail_ptat`` + ``tail_ref`` - ``tail_shift``
share from the generator        0.5 to 1         ``currents_ua.tail_ptat`` over the above
generator ratio K               12 to 30         ``ptat_ratio.k``; ``ptat_res`` from ln(0.95 K)
second-stage width              90 to 135 um     ``second_stage`` (5 um fingers, L = 0.25 um)
second-stage source resistor    9 to 15 um       ``second_stage_source`` (rppd, 10 um wide)
sink width                      50 to 100 um     ``sink_fixed`` and its diode ``sink_bias``
sink cascode bias width         0.4 to 1.2 um    ``sink_cascode_bias`` (L = 2 um, 5 uA)
folding source width            90 to 130 um     ``fold_source`` and ``fold_bias`` (L = 2 um)
low clamp trip                  55 to 95 um      ``string_lower`` (rppd, 1 um wide)
=============================== ================ ==================================================

The loop's tail currents follow from the tail's two shares and the sinks, and the generator's
resistor from ``K``, so these are not knobs. The share's exponent is set by ``K``. The output
stage has no clipping element whose level could be a knob; its clipping is the load's, and
``integ_step`` at the hot corners checks the overload's virtual ground in every trial.

Second round: runs
------------------

Three launches were stopped before their budgets ended, and none was used to choose a point:

* with the Miller capacitor at 34 to 39 um and the nulling resistor at 3.2 to 4.6 um, after 4
  trials, when hand runs at ff 125 C showed a longer nulling resistor raising both the phase
  margin there and the unity-gain frequency at ss 125 C (4.5 um: 55.0 deg and 173 MHz, against
  51.2 deg and 152 MHz at 3.75 um);
* with the ranges above but without the benches' ``gmin``, after 12 trials, all infeasible, when
  ``integ_step`` at ff 125 C and 1.65 V on the hand point was found to spend 90 s in its
  operating point and to run past the study's time-out, so that the search would have been
  steered away from the generator's share by the simulator's speed alone;
* with 80 trials, after 1, when 80 trials at about 2.5 minutes each would not have ended within
  the session.

Attempt 1 (the run that counts), ``.venv/bin/python sizing/ota.py --trials 30 --seed 2 --workers 7
--out build/sizing2/attempt1`` at commit ``b3b6781``: 30 trials (22 in the initial population of
2 per knob, then 8 of the evolution), 1,440 runs, 69 minutes on 8 cores. One trial (6) failed:
``integ_step`` at ff 125 C and 1.65 V ran past 240 s. No trial was feasible. The constraints
broken, counted over the 29 trials that ran: ``vg_cm_min`` 24, ``sink_cascode_margin`` 20,
``response_error`` 19, ``supply_current`` 14, ``settle_error`` 11, ``sink_margin`` 9,
``output_cm_high`` 9, ``fold_source_margin`` 7, ``fold_flicker`` 3.

The least cost was trial 8 (113.8), against 135.3 for the hand point (trial 0):

=============================== ================== ==================
figure, worst corner            trial 0            trial 8
=============================== ================== ==================
DC gain (dB)                    88.6 (ss 125 C)    86.9 (ss 125 C)
UGF (MHz)                       168.6 (ss 125 C)   159.9 (ss 125 C)
phase margin (deg)              56.5 (ff -40 C)    60.0 (ff -40 C)
noise at 1 MHz (nV/sqrt(Hz))    4.89 (ss 125 C)    5.38 (ss 125 C)
supply current (mA)             1.192 (ff 125 C)   1.180 (ff 125 C)
integrator error (%)            9.84 (ss 125 C)    9.90 (ss 125 C)
sink margin (mV)                39.5 (ss -40 C)    50.8 (ss -40 C)
sink cascode margin (mV)        58.2 (ff 125 C)    54.3 (ff 125 C)
folding source margin (mV)      53.4 (ss 125 C)    66.9 (ss 125 C)
output common mode less VCM     0.9 to 5.9 mV      -5.4 to -3.3 mV
folding sources' flicker        140.6 kHz (fs)     122.4 kHz (fs)
start-up error (mV)             5.95 (ss 125 C)    4.67 (ff 125 C)
virtual ground in overload (V)  0.899 (ff 125 C)   0.907 (ss 125 C)
=============================== ================== ==================

Trial 8 meets every limit that the study reads, and every constraint but two: the integrator
error is 9.90 % at ss 125 C against the 9 % constraint (the row's limit is 10 %), and the
overload's virtual ground is 0.907 V at ss 125 C and 1.5 V against 0.91 V (the row's limit is
0.90 V). Its knobs are a Miller capacitor of 36.23 um, a nulling resistor of 4.74 um, 9.50 uA of
tail reference with 0.885 from the generator, K = 28, a second stage of 112.5 um on an 11.9 um
source resistor, sinks of 88.3 um, a sink cascode bias of 0.95 um, folding sources of 105.7 um
and the low clamp's string at 69.9 um.

Trial 8 was written to ``sizing/ota.json`` with ``.venv/bin/python sizing/ota.py --trials 30
--seed 2 --workers 8 --out build/sizing2/attempt1 --records build/sizing2/attempt1/trials.json
--accept --write``, which chose it again from the run's records and ran the offset acceptance.
The study is not done: its chosen point breaks two of the plan's constraints, so it is recorded
with its shortfall, and the next attempt must change knobs or ranges. What the runs show: the
integrator error at ss 125 C follows the loop's bandwidth there. The ten trials that brought it
under 9 % (3, 5, 10, 11, 12, 17, 23, 25, 27 and 29) all fell under the 55 deg phase-margin limit,
at ff -40 C or ff 125 C, 51.2 deg at best (trial 5). On the hand point the tail current at 125 C
is about a fifth higher at ff than at ss (200 against 165 uA), largely through the rppd corner of
the generator's resistor, so a bandwidth that is enough at ss costs phase at ff. Nine of the ten
also drew more than 1.2 mA.

Agreement of the chosen point with sign-off: ``signoff run signoff/integrator.toml`` at commit
``85fa23f`` (and at ``d929aea``), on the schematic of trial 8, gave all 42 figures of the six
rows above at the seven corners within 0.01 % of the study's record in ``sizing/ota.json``
(largest difference: the integrator error at ss -40 C, 5.3720 % against 5.3725 %), although the
sign-off's benches had by then changed their node sets and dropped the ``gmin`` of 1e-11 S. The
sign-off also ran the rows the study does not: the overload's virtual ground at all 14 runs
(0.907 V at least), the integrator error with ``VCM`` moved (10.10 % at ss 125 C and 1.05 V, a
miss of the own row), the clamps' idle current (0.45 uA at most), the gain at 1.65 V (88.1 dB at
least), start-up (5.46 mV at most) and VCE (1.03 V at most). The offset acceptance of trial 8 with
300 samples a corner passed against 2.7 mV: -1.62 to 1.63 mV at tt, -2.17 to 2.19 mV at
ss 125 C and -2.17 to 2.18 mV at ff 125 C (mean -/+ 3 sigma).

Attempt 2: the fit of attempt 1 and the narrowed knobs
------------------------------------------------------

``sizing/fit.py`` fits each figure of a run's records, as a linear function of the knobs, by
least squares over the trials that ran, and solves the linear program that minimises one figure
with bounds on the others within the knobs' ranges. Over attempt 1's 29 trials the fit explained
the integrator error at ss 125 C with R squared 0.98 (rms 0.12 %), the phase margin at ff -40 C
and ff 125 C with 0.98 and 0.96 (rms 1.5 and 1.1 deg), the supply current with 0.98 and the
overload's virtual ground with 0.93 (rms 1.7 mV). Per range of each knob it gave these slopes:

=============================== =========== ================ ================ ===========
knob (range of attempt 1)       error ss    PM ff -40 C      PM ff 125 C      current
                                125 C (%)   (deg)            (deg)            (mA)
=============================== =========== ================ ================ ===========
Miller capacitor (34 to 41 um)  +2.66       +8.5             +14.4            +0.006
nulling resistor (3.5 to 6 um)  -0.02       -30.5            +3.0             +0.005
tail current (9 to 11.5 uA)     -1.51       -14.6            -9.8             +0.076
share (0.5 to 1)                -0.74       -0.8             -6.0             +0.081
K (12 to 30)                    +0.62       +8.2             +4.8             -0.029
=============================== =========== ================ ================ ===========

The program that minimises the error at ss 125 C with both phase margins at least 57 deg, the
current at most 1.185 mA, the virtual ground at least 0.915 V and the saturation, common-mode and
flicker constraints held with a few percent to spare, stops at 9.01 % (run at commit
``f933aa8``)::

    .venv/bin/python sizing/fit.py build/sizing2/attempt1/trials.json --knobs attempt1
      --minimise response_error_pct@ss_hot --at-least phase_margin_deg@ff_cold=57
      --at-least phase_margin_deg@ff_hot=57 --at-least phase_margin_deg=57 --at-least ugf_mhz=155
      --at-most noise_1mhz_nv=5.7 --at-most supply_current_ma=1.185
      --at-least constraint:vg_cm_min=0.915 --at-least constraint:sink_margin=55
      --at-least constraint:sink_cascode_margin=55 --at-least constraint:fold_source_margin=55
      --at-most constraint:output_cm_high=7 --at-least constraint:output_cm_low=-7
      --at-most constraint:settle_error=8 --at-most constraint:fold_flicker=140

There the current, the virtual ground, the sink cascode's and folding source's margins and the
output common mode all bind, and the Miller capacitor, the second stage's width and its source
resistor sit on the ends of their ranges. The nulling resistor moves phase between ff -40 C and
ff 125 C and leaves the error alone. One-at-a-time runs at ss 125 C, ff -40 C and ff 125 C
round trial 8 (exploratory runs of the study's ``simulate``, script not kept) showed that the
error does not follow the second stage: 30 um more or less of its load, a length of 0.3 um, an
80 um stage or a 1.5 um wide nulling resistor each left it within 0.02 %. A Miller capacitor of
32 um took it to 8.19 % and the phase margin to 48.2 deg at ff 125 C. The load moved the phase
margin at ff 125 C by 1.3 deg and the current by 61 uA for each 30 um.

Two points were simulated at all seven corners with the study's ``evaluate`` before the attempt:
the program's point with the load as a twelfth knob (slopes from the runs above), and the same with
a shorter nulling resistor (4.9 um), wider folding sources (110 um) and a wider sink cascode bias
(0.65 um) to mend its two broken margins.

=========================== ================= ================= =================
figure, worst corner        first point       second point      attempt 1, trial 8
=========================== ================= ================= =================
integrator error (%)        8.84 (ss 125 C)   8.81 (ss 125 C)   9.90 (ss 125 C)
phase margin (deg)          53.5 (ff -40 C)   52.6 (ff 125 C)   60.0 (ff -40 C)
UGF (MHz)                   182.9 (ss 125 C)  175.2 (ss 125 C)  159.9 (ss 125 C)
supply current (mA)         1.184 (ff 125 C)  1.183 (ff 125 C)  1.180 (ff 125 C)
broken constraints          folding source    none              error, virtual
                            44 mV, sink                         ground
                            cascode 40 mV
=========================== ================= ================= =================

The fit put the phase margin of its first point 2.5 deg too high at both ff corners and the error
within 0.04 %. Both points buy the error with phase margin below the 55 deg row.

Attempt 2 searched a box round the second point, its first trial. Its knobs (``attempt2`` in
``KNOB_SETS`` of ``sizing/ota.py``) add the second stage's load width, in 10 um fingers, and
narrow every range of attempt 1:

=============================== ================ =================
knob                            attempt 2        attempt 3
=============================== ================ =================
Miller capacitor side           33 to 35.5 um    34 to 35.5 um
nulling resistor length         4.6 to 5.4 um    4.6 to 5 um
tail reference current          9.2 to 10.2 uA   8.9 to 9.5 uA
share from the generator        0.88 to 1        0.82 to 0.94
generator ratio K               26 to 38         28 to 34
second-stage width              80 to 100 um     92 to 110 um
second-stage source resistor    13.5 to 17.5 um  15 to 17.5 um
sink width                      90 to 120 um     110 to 130 um
sink cascode bias width         0.5 to 0.8 um    0.45 to 0.6 um
folding source width            100 to 120 um    110 to 120 um
low clamp trip                  55 to 72 um      50 to 62 um
second-stage load width         330 to 370 um    340 to 360 um
=============================== ================ =================

``--knobs`` names the set of a run and ``--start`` a JSON file of knob values for its first
trial, held within the ranges (``sizing/attempt2_start.json`` holds the second point). The
``study.json`` of a run records its set and first point, and ``--records`` needs the set that made
the records, so attempt 1's choice is now repeated with ``--knobs attempt1``.

A first launch of attempt 2 (commit ``fb73619``) was stopped after 5 trials, when the runs were
found to take two threads each: ngspice built with OpenMP starts two threads a run whatever
``OMP_NUM_THREADS`` says, so eight workers put sixteen threads on eight cores. Each run folder's
``.spiceinit`` now ends with ``set num_threads=1``. Trials 0 and 2 gave the same printed figures
with one thread as with two, and trial 1 failed in both launches in the same way.

Attempt 2, ``.venv/bin/python sizing/ota.py --trials 30 --seed 3 --workers 8 --knobs attempt2
--start sizing/attempt2_start.json --out build/sizing2/attempt2`` at commit ``ee216a4``: 30 trials
in 48 minutes on 8 cores, none feasible. Five trials failed: ``integ_ac`` at fs past 240 s
(trial 1, with one trim code's operating point still in transient stepping), ``ota_startup`` at
ff 125 C stopped by a time step too small at an npn13G2 (trials 4 and 18), and the ``ota_ac``
operating point at ss 125 C and sf (trials 7 and 8). Of the 25 that ran, 15 drew more than
1.2 mA and 22 missed the phase-margin row. The one trial that held every row was trial 14 (cost
196.8): 9.51 % error at ss 125 C, 58.0 deg at ff 125 C, 1.161 mA, with the folding source's
margin at 46.8 mV (ss 125 C) and the sink cascode's at 9.2 mV (ff 125 C). Across the trials the
error and the lesser phase margin at the ff corners moved together: 8.95 % with 54.1 deg, 9.11 %
with 54.8 deg, 9.18 % with 55.1 deg, 9.42 % with 56.5 deg and 9.51 % with 58.0 deg.

A fit of attempt 2's 25 trials (R squared 0.88 for the error, 0.84 and 0.89 for the two phase
margins) puts the least error at 9.14 % with both phase margins at 56 deg, 9.28 % at 57 deg and
9.43 % at 58 deg, about 0.15 % for each degree, with the current at 1.19 mA and the sink cascode's
and folding source's margins at 55 mV. Attempt 3 searched round its point for 56.5 deg
(9.21 % predicted; ``sizing/attempt3_start.json``), with the ranges widened past attempt 2's ends
where that point lay on them.

Attempt 3
---------

``.venv/bin/python sizing/ota.py --trials 30 --seed 4 --workers 8 --knobs attempt3 --start
sizing/attempt3_start.json --out build/sizing2/attempt3`` at commit ``bca79db``: 30 trials in
42 minutes on 8 cores, none feasible. Three trials failed: the ``ota_noise`` operating point at
ss 125 C (trial 3), ``integ_ac`` at ss 125 C past 240 s (trial 10) and ``ota_op`` at tt past
240 s (trial 25). Its first trial, the fit's point, gave 9.38 % at ss 125 C against the 9.21 %
predicted, 57.8 deg and 56.7 deg at ff -40 C and ff 125 C against 56.5 deg, and a sink cascode
margin of 46.6 mV against 55 mV. Eighteen of the 27 trials that ran held every row, and each of
them broke the 9 % error constraint, eight of them nothing else. Those eight, by error:

====== =========== ================ =========== ============ =========== ===========
trial  error ss    PM ff -40 C /    UGF ss      noise ss     current     cost
       125 C (%)   ff 125 C (deg)   125 C (MHz) 125 C (nV)   (mA)
====== =========== ================ =========== ============ =========== ===========
11     9.30        58.8 / 56.2      161.4       5.60         1.186       107.09
14     9.35        56.3 / 56.9      168.8       5.44         1.183       107.14
26     9.38        57.8 / 56.8      164.0       5.47         1.183       107.54
8      9.46        57.1 / 58.2      169.1       5.44         1.184       108.40
15     9.48        59.0 / 56.8      159.6       5.57         1.160       109.03
21     9.63        59.1 / 58.9      163.0       5.56         1.198       110.71
1      9.69        58.5 / 59.7      166.6       5.52         1.178       111.07
4      9.81        61.4 / 58.5      153.1       5.67         1.176       113.57
====== =========== ================ =========== ============ =========== ===========

The error fell with the phase margin as in attempt 2. Of the six trials under 9.1 %, five (2, 7,
17, 18 and 19) missed the 55 deg row at an ff corner, and trial 9 (9.06 % with 55.2 deg) drew
1.203 mA. The study chose trial 11 (cost 107.09), which breaks
only the error constraint, by 0.30 %. Its knobs are a Miller capacitor of 34.41 um, a nulling
resistor of 4.63 um, 9.43 uA of tail reference with 0.898 from the generator, K = 30, a second
stage of 105 um on a 16.6 um source resistor, sinks of 130 um, a sink cascode bias of 0.51 um,
folding sources of 120 um, the low clamp's string at 53.7 um and loads of 350 um.

Over the three attempts the fits and the runs agree that the error constraint and the
phase-margin row cannot both be held in this circuit: each degree of phase margin at the ff
corners costs about 0.15 % of error at ss 125 C, and the one trial that came within 0.1 % of 9 %
with 55 deg held (trial 9 of attempt 3) drew more than 1.2 mA. The 9 % constraint stays broken in
``sizing/ota.json``, with 9.30 % as its best figure among the points that meet every row.

Trial 11 was written to ``sizing/ota.json`` (commit ``4ac54e9``) with ``.venv/bin/python
sizing/ota.py --trials 30 --seed 4 --workers 8 --knobs attempt3 --out build/sizing2/attempt3
--records build/sizing2/attempt3/trials.json --accept --write``, which chose it again from the
run's records and ran the offset acceptance. With 300 samples a corner it passed against 2.7 mV:
-1.65 to 1.65 mV at tt, -2.19 to 2.20 mV at ss 125 C and -2.18 to 2.19 mV at ff 125 C (mean -/+
3 sigma). ``signoff run signoff/integrator.toml`` at commit ``dba522c`` on its schematic gave all
42 figures of the six rows above at the seven corners equal to the study's record, and met every
binding and own row at every corner: the overload's virtual ground at its 14 runs (0.920 V at
least), the integrator error with ``VCM`` moved (9.50 % at most), the clamps' idle current
(0.58 uA at most), the gain at 1.65 V (85.7 dB at least), start-up (2.92 mV at most) and VCE
(1.09 V at most). The run ended SIGNOFF OPEN, because no layout is drawn. The figures of every row
at every corner are in ``doc/ota.rst`` and ``doc/integrator.rst``.

Drawn sizes
-----------

The layout of issue 17 draws every MOS as an even number of straight fingers of at least 0.3 um on
the 10 nm grid, in fours where two devices are interleaved, and ``cells/netlist.py`` now writes
the schematic with those sizes (``drawable``), so the study simulates them too. The point above
was sized with single fingers; drawn, 53 of its 69 MOS changed, mostly from one finger to two,
and the narrow bias devices carry more current per um as two narrow fingers. The tail
reference's constant share is the one that matters: 8.2 % more current, the unity-gain frequency
at tt 259.7 MHz against the record's 241.0 MHz, and on the schematic the phase margin at the ff
corners fell to 54.0 and 54.2 deg and the common-mode overshoot at ff 125 C rose to 25.2 %, both
past their rows. The record of this file predates the drawn sizes. ``doc/ota.rst`` (Drawn sizes,
Specification after extraction) gives the figures and the runs; a third round has to size on the
drawn netlist and take the layout's wiring into account.
