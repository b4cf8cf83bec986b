OTA datasheet (draft)
=====================

The OTA is a fully differential two-stage Miller amplifier for the first integrator of the
continuous-time modulator. An npn13G2 pair drives a folded cascode, whose outputs drive NMOS
common-source stages with PMOS loads. Each side is compensated by a MIM capacitor with an rppd
nulling resistor in series. The netlist ``cells/ota.spice`` is written by ``python3
cells/netlist.py`` from ``sizing/ota.json``, which holds the point that the second sizing round's
attempt 3 chose (``doc/sizing.rst``), with every MOS drawn as the layout draws it (Drawn sizes,
below). The layout ``build/gds/ota.gds`` is written by ``python3 layout/ota.py`` from the same
file (Layout, below). After extraction the OTA misses four rows: the unity-gain frequency at
ss 125 C by 0.3 MHz, the phase margin at three corners, and the common-mode overshoot and
start-up at the ff corners, where the output common mode rings or oscillates (Specification after
extraction). Sections that describe the earlier hand design name its commit.

Pins
----

=============== ========= ==========================================================================
pin             direction description
=============== ========= ==========================================================================
``VDD``         supply    1.5 V
``VSS``         supply    ground and substrate
``INP``, ``INN`` input    common mode equal to ``VCM``
``OUTP``        output    rises with ``INP``; common mode held at ``VCM``
``OUTN``        output    rises with ``INN``
``VCM``         input     common-mode reference, 1.0 V; only MOS gates load it
``VDD_CLAMP``   supply    drains of the low clamps; tie to ``VDD``
``VSS_CLAMP``   supply    drains of the high clamps; tie to ``VSS``
``IBIAS``       input     10 uA into the pin, the gate and drain of the bias diode (about 0.45 V)
=============== ========= ==========================================================================

Operating conditions
--------------------

=============================== =================================================
supply                          1.5 V (the clamp and gain rows are also run at 1.65 V)
temperature                     -40 C to 125 C
``VCM``                         1.0 V, and 0.95 V to 1.05 V for the moved-VCM rows
load in the OTA rows            1 pF between the outputs (``ota_cmstep`` adds 0.5 pF
                                from each output to ground)
=============================== =================================================

Circuit
-------

Input stage
   48 npn13G2 instances of Nx = 1 on each side, written one instance a unit so that each draws its
   own mismatch sample. The NMOS tail (280/1 um, 28 fingers) mirrors its reference at 14:1 (131
   uA at tt, 110 uA at -40 C and 160 uA at 125 C). Part of the reference rises with temperature
   (Temperature-shaped tail, below). The reference device's drain is held at the level of the pair's emitters: a diode
   (5/0.5 um, 2 uA) stands on the emitter node itself and sets the gate of a cascode over the
   reference, so the reference's drain follows the emitters whatever the input common mode. A 90
   kOhm rppd between the cascode's drain and the mirror gate, with 5 uA drawn from the gate, gives
   the cascode its headroom, and a 0.6 pF cmim across it keeps the mirror's gate fast. A plain
   diode mirror gave up to 25 % more tail current at ff 125 C, because the tail's drain sits at
   0.23 V to 0.47 V over the corners.

Folded cascode
   PMOS folding sources (120/2 um, for their own flicker corner) carry the pair's collector
   current plus about 30 uA into PMOS cascodes (48/0.3 um) and NMOS cascoded sinks (130/2 um under
   30/0.3 um). The folding nodes sit
   at ``VCM`` + 0.15 V. A resistor string carrying 5 uA hangs from a PMOS replica of the cascode,
   and a servo amplifier sets the cascode gate so that the string's middle node equals ``VCM``.
   The string's top and bottom nodes (``VCM`` + 0.25 V and ``VCM`` - 0.1 V) carry the replica
   clamps that set both clamp gates.

Clamps
   On each folding node a PMOS high clamp (30/0.3 um) conducts 1 uA at ``VCM`` + 0.25 V, and an
   NMOS low clamp (10/0.5 um) conducts 1 uA at ``VCM`` - 0.1 V. Their drains are the pins
   ``VSS_CLAMP`` and ``VDD_CLAMP`` and nothing else, so ``ota_op`` reads their currents at the pins.

Second stage
   NMOS common source (105/0.25 um, 21 fingers) with a PMOS load (350/0.5 um) mirrored from the
   wide-swing bias family at 35:1, 349 uA a side at tt. The family's sink is sized for 8.93 uA, so
   that its diode carries its 10 uA ratio; with a 10 uA sink the diode carried 11.2 uA and the
   loads 394 uA. The two sources meet on node ``OS``, which an rppd resistor (10 x 16.6 um, about
   430 Ohm) takes to ``VSS``: an AC ground for the differential signal, it lifts the first-stage
   output by about 0.3 V, the room the sink and its cascode need at ff 125 C. Cc is a 34.41 um
   square cmim and Rz an rppd of 2 x 4.63 um.

Common-mode loops
   Both loops sense the output common mode ``CMS`` through two 50 kOhm rppd resistors.

   The first-stage loop sets all of the folding current. An NMOS pair (8/1 um on both sides)
   compares ``CMS`` with the level ``VR`` that the output loop provides. Each device has its own
   tail of about 40 uA, whose constant and temperature-shaped parts follow the folding current
   (finding 18), and a 51 kOhm rppd joins the two sources. Two diode-connected NMOS across that
   resistor let the pair steer its whole tail once the error is large. The sensed side feeds the
   folding sources' diode (48/2 um, 2.5:1), so
   at a large error, as at start-up with the outputs low, the folding current goes to zero and
   the first stage cannot hold the outputs away from ``VCM``.

   The output loop integrates. A five-transistor amplifier (NMOS pair 1/8 um, 0.5 uA tail)
   compares ``CMS`` with ``VCM`` and drives ``VR``, which carries a 1.35 pF cmim to ``VDD``. Its
   gain removes the first-stage loop's own offset, so the output common mode sits within 5 mV of
   ``VCM`` at every corner at 1.5 V (9 mV at 1.65 V), and it crosses over near 0.5 MHz, ten times below the first-stage
   loop. Because the capacitor goes to ``VDD``, ``VR`` rises with the supply at start-up, which
   holds the folding current off until the outputs come up.

Temperature-shaped tail
-----------------------

With a tail current constant over temperature the pair's gm is Ic / VT, 1.7 times higher at
-40 C than at 125 C, and the hand design of commit ``3b9a594`` sat on the unity-gain frequency at
ss 125 C and the phase margin at ff -40 C at once. Part of the tail's reference now comes from a
generator fed from ``IBIAS``:

* a PMOS of the ``IBIAS`` family feeds I1 (2 uA nominal) into the diode ``G1`` (10/1 um);
* ``G2`` (300/1 um, K = 30 times as wide) shares its gate and stands on an rppd ``R`` (1 x 227.5 um);
  its drain current I2 is the generator's own branch, about 2 uA;
* a PMOS diode of 1/2 um fingers takes I2, and mirrors of the same finger put 4 I2 into the
  tail's reference and 1 I2 into an NMOS diode, from which the first-stage loop's tails take
  their temperature-shaped part.

Gate to gate, VGS(G1) = VGS(G2) + I2 R, and with both devices below threshold
I2 R = n VT ln(K I1 / I2), whose exponent in T is L / (1 + L), L = ln(K I1 / I2). The form has no
zero-current state, so it needs no start-up circuit (finding 22). The rest of the reference,
5.97 uA nominal less the 5 uA drawn at the mirror's gate, comes from ``IBIAS``: at 27 C the
generator gives 8.44 uA of the 9.41 uA through the reference device, 90 %.

Hand calculation against simulation at tt. The inputs, each read at the operating point of
``benches/ota_generator.sp`` (a study-only bench that runs ``ota_op``'s circuit at -40 C, 27 C and
125 C and prints the generator's currents, its resistor's voltage and each device's
n = Id / (gm VT)), run with ``sizing/ota.py``'s ``simulate`` at tt on the schematic at commit
``4ac54e9``:

=============================== =========== =========== ===========
quantity                        -40 C       27 C        125 C
=============================== =========== =========== ===========
I1 (uA)                         2.564       2.492       2.425
R = V(SG) / I2 (kOhm)           57.96       58.52       59.71
n of G1, n of G2                1.586 1.225 1.540 1.210 1.548 1.208
VT (mV)                         20.09       25.86       34.31
I2 by hand, n of G2 (uA)        1.636       1.951       2.375
I2 by hand, mean n (uA)         1.823       2.155       2.629
I2 simulated (uA)               1.755       2.092       2.565
tail by hand (uA)               115.7       134.3       160.8
tail simulated (uA)             110.3       130.7       159.5
=============================== =========== =========== ===========

I2 by hand solves I2 R = n VT ln(K I1 / I2) by iteration, with K = 30. With the n of ``G2``
alone it is 6.8 % to 7.4 % low at all three temperatures: ``G1`` runs near moderate inversion
(10/1 um at 2.5 uA), where its VGS exceeds the subthreshold law, so the drop across R is larger.
Taking n as the mean of the two devices' slope factors, the trapezoid rule for the integral of
n VT d(ln I) between their two current densities, the hand figure lies 3.9 %, 3.0 % and 2.5 %
above the simulated current. The tail by hand is 14 x (4 I2 + 5.97 - 5.0) uA with the nominal
constant share and shift; it lies 4.9 %, 2.7 % and 0.8 % above the simulated tail. From -40 C
to 125 C I2 rises by 1.46 (exponent 0.71 in absolute temperature) and the tail by 1.45
(exponent 0.69). The point of the second round's attempt 1 (commit ``7b83b9e``, K = 28) gave
the same agreement, 2.2 % to 3.6 % for I2 and 0.5 % to 4.5 % for the tail.

Current by branch (``ota_op``'s circuit at its operating point: the folding sources, the second
stage's loads, the common-mode loops' devices on ``VDD`` and the rest as bias), from
``benches/ota_margins.sp`` run with ``sizing/ota.py``'s ``simulate`` at tt and ff 125 C on the
schematic at commit ``4ac54e9``:

=============================== ========= =========== ===========================
branch                          tt (uA)   ff 125 C    plan after the second round
=============================== ========= =========== ===========================
first stage (folding sources)   199       257         200 at 27 C
second stage (loads)            697       715         700
common-mode loops               84        111         39 at 27 C
bias, generator included        97        104         at most 90
generator's own two branches    4.6       5.4         about 2 uA for I2
total                           1078      1186        at most 1150
=============================== ========= =========== ===========================

The common-mode loops take twice the plan's share, because the folding diode now carries two
fifths of one folding source rather than one fifth, so that the loop's pole on the folding
sources' gates stays above its crossover with the larger folding sources. At ff 125 C the total
is 14 uA under the 1.2 mA row and 36 uA over the plan's 1.15 mA.

Hand calculation
----------------

This section is the hand calculation of the hand design of commit ``3b9a594``, before the
second round; its figures are that design's. The figures below use the operating point of ``ota_op`` (collector current per side
Ic = 69.7 uA at tt and 68.9 uA at ss 125 C, read with probe decks on the schematic at commit
``9adf2ac``) and textbook relations. Each is set against the simulated figure of the same commit.

================================= ========================== ==================== =========
quantity                          relation                   hand                 simulated
================================= ========================== ==================== =========
pair gm, tt (27 C)                Ic / VT                    2.70 mS
pair gm, ss 125 C                 Ic / VT, VT = 34.3 mV      2.01 mS
UGF, tt                           gm / (2 pi Cc), 1.70 pF    252 MHz              249 MHz
UGF, ss 125 C                     gm / (2 pi Cc), 1.87 pF    171 MHz              153 MHz
output pole, tt                   gm2 / (2 pi 2.3 pF)        464 MHz (gm2 6.7 mS)
nulling zero, tt                  1 / (2 pi Cc (Rz - 1/gm2)) 252 MHz, left half
noise at 1 MHz, tt                see below                  3.23 nV/sqrt(Hz)     4.14
supply current, tt                branch sum below           1.12 mA              1.124 mA
first-stage CM loop crossover, tt k G / (2 pi Cc)            4.2 MHz              5.0 MHz
folding sources' gate pole, tt    gm_d / (2 pi C_PF)         32 MHz
output CM loop crossover, tt      gm_5T / (2 pi C_VR)        0.64 MHz             0.45 MHz
================================= ========================== ==================== =========

The UGF at tt lies within 2 % of gm / (2 pi Cc). At ss 125 C it is 10 % below, as in the earlier
hand design; the hand figure takes Cc at the worst-case capacitor corner (1.87 pF) and leaves out
the folding node's pole, which is lower at ss 125 C.

Noise at 1 MHz, input-referred, differential, tt: the pair's collector shot noise is
2 x 2 q Ic / gm^2 = (2.48 nV)^2. Each folding source adds 4 k T gamma gm_f / gm^2 with
gm_f = 0.83 mS and gamma = 0.8, (1.74 nV)^2 for the two, and each sink adds the same with
gm_s = 0.34 mS, (1.11 nV)^2 for the two. The white sum is 3.23 nV/sqrt(Hz), against 4.14
nV/sqrt(Hz) simulated. The remainder is the folding sources' flicker noise (the OTA's corner is
near 230 kHz) and the base and emitter resistances, which the hand figure leaves out.

Current by branch at tt: folding sources 2 x 102 uA (the tail's 142 uA flows in them), second
stage 2 x 394 uA (the load mirror gives 13 % more than its 350 uA ratio, because its diode
carries 11 uA), common-mode loops 38 uA and 1 uA, and about 90 uA of bias including ``IBIAS``.
The sum is 1.12 mA.

Common-mode loops at tt. In the first-stage loop a change v of ``CMS`` reaches the folding
sources' diode as G v, with G = 1 / (2 / gm_c + R) = 1 / (2 / 209 uS + 99 kOhm) = 9.2 uS, and
the folding sources repeat it at k = gm_f / gm_d = 0.83 mS / 0.17 mS = 4.9 on each side. That
current charges Cc, so the loop gain is k G / (2 pi f Cc) and crosses 1 at 4.2 MHz. The diode's
node carries the gates of both folding sources (0.39 pF each by PSP ``cgg``) and its own, so
its pole lies at 0.17 mS / (2 pi 0.85 pF) = 32 MHz, eight times above. The output loop's
amplifier has gm_5T = 5.4 uS into ``VR`` (1.35 pF, with the first-stage loop closed the outputs
follow ``VR``), so it crosses at 0.64 MHz. The second simulation is an AC break of the loop at
the sense devices' gates in ``ota_op`` (a 1 GH inductor closes it for DC, 1 F couples the test
source): 5.0 MHz with 76 deg of phase margin for both loops together, and 0.45 MHz with 85 deg
for the output loop alone, at the same commit.

Headroom
--------

Read with probe decks at commit ``9adf2ac`` (PSP ``vdss`` for the saturation voltages).

======================================== ============= ============= =========================
node                                     ss -40 C      ff 125 C      needed
======================================== ============= ============= =========================
tail drain (pair emitters)               230 mV        472 mV        above the tail's vdsat
tail vdsat (PSP ``vdss``)                96 mV         156 mV        at most 80 mV at ss -40 C
folding node                             1.15 V        1.14 V        ``VCM`` + 0.15 V
folding source VDS                       0.35 V        0.36 V        above its vdsat (0.18, 0.26 V)
first-stage output (second-stage gate)   0.45 V        0.23 V        sink and cascode in saturation
sink VDS against its vdsat               131 / 147 mV  200 / 234 mV
sink cascode VDS against its vdsat       319 / 95 mV   35 / 168 mV
======================================== ============= ============= =========================

The first-stage output follows the second stage's VGS, which with the kit's low-threshold NMOS
is only 0.23 V at ff 125 C. The NMOS cascode then leaves saturation and the gain at that corner
falls to about 65 dB. The sink itself sits 10 mV to 35 mV below its ``vdss`` at every corner,
because the cascode bias leaves it too little; the cascode keeps the output resistance up
everywhere but at ff 125 C. The tail's saturation voltage at ss -40 C is 96 mV, above the 80 mV
that the issue asks for. Widening the tail to 400 um (vdss about 80 mV) was tried at this
commit's topology: the tail current rose by 4 %, the phase margin at ff -40 C fell to 53.7 deg,
and the start-up at ff -40 C and the common-mode steps at four corners failed. The sizing study
takes the tail width up with the rest.

Specification on the schematic
------------------------------

Every OTA row on the schematic at the seven corners, from ``signoff run
signoff/integrator.toml`` at commit ``dba522c`` (spec group 217 s on 8 cores; the figures per
corner are those of ``build/signoff/integrator/spec/values.csv`` and of the runs' logs), on the
point of the second sizing round's attempt 3 (``doc/sizing.rst``). The run takes its figures from
the schematic because the layout is not drawn, and ends SIGNOFF OPEN. Every binding row is met
on the schematic at every corner; the flicker corner, a stretch row, is not.

====================================== ======= ======= ======= ======= ======= ======= =======
row                                    tt      ss 125  ss -40  ff 125  ff -40  sf      fs     
====================================== ======= ======= ======= ======= ======= ======= =======
DC gain (dB), min 50                   89.4    84.5    92.5    85.4    93.1    89.6    89.3   
UGF (MHz), min 150                     241.0   161.4   285.5   208.5   340.9   240.8   241.8  
phase margin (deg), min 55             66.7    70.6    70.3    56.2    58.8    66.7    66.9   
noise at 1 MHz (nV/sqrt(Hz)), max 6    4.31    5.60    3.92    4.89    3.37    4.32    4.32   
supply current (mA), max 1.2           1.078   1.079   0.996   1.186   1.099   1.076   1.080  
CM overshoot (%), max 20               5.7e-03 3.0e-02 9.3e-03 6.1e+00 2.6e-04 7.5e-03 4.3e-03
start-up error (mV), max 10            1.78    0.64    0.56    1.97    1.83    0.64    2.92   
flicker corner (kHz), stretch max 50   57.7    55.4    61.9    56.0    58.9    56.6    58.9   
output swing (Vpp), stretch min 1.2    1.56    1.50    1.60    1.46    1.59    1.56    1.56   
DC gain at 1.65 V (dB), min 50         90.2    85.7    93.4    86.5    93.9    90.4    90.1   
clamps idle, 1.5 V (uA), max 1         0.168   0.251   0.034   0.580   0.136   0.135   0.207  
clamps idle, 1.65 V (uA), max 1        0.118   0.192   0.020   0.466   0.087   0.096   0.144  
====================================== ======= ======= ======= ======= ======= ======= =======

=================================================== =========================================
row                                                 figure
=================================================== =========================================
offset, 60 samples, tt                              -1.50 mV to 1.74 mV (mean -/+ 3 sigma)
offset, 60 samples, ss 125 C                        -1.99 mV to 2.32 mV (mean -/+ 3 sigma)
offset, 60 samples, ff 125 C                        -1.99 mV to 2.31 mV (mean -/+ 3 sigma)
offset, 300 samples, tt (sizing acceptance)         -1.65 mV to 1.65 mV
offset, 300 samples, ss 125 C (sizing acceptance)   -2.19 mV to 2.20 mV
offset, 300 samples, ff 125 C (sizing acceptance)   -2.18 mV to 2.19 mV
=================================================== =========================================

The common-mode overshoot is read by ``post_cmstep.py`` from each run's ``post.log``. On the hand
design of commit ``9adf2ac`` the output common mode moved one half to three quarters of the 50 mV
step within 50 ns (64 % at tt),
through the first-stage loop, and the output loop brings in the rest with time constants of
0.2 us to 0.6 us over the corners (read from the runs' waveforms), so the overshoot stays below
0.01 %.

``signoff sim signoff/integrator.toml ota_op --schematic --corner ss_cold --at vcm=0.95`` at
commit ``9adf2ac`` gives a tail VDS of 180 mV at 1.5 V and 179 mV at 1.65 V, against the tail's
saturation voltage of 96 mV at ss -40 C (PSP ``vdss`` at ``VCM`` = 1.0 V, read with a probe deck
at the same commit). The tail stays saturated with ``VCM`` 50 mV low. The output common mode
was 950.7 mV in that run.

Known misses and weaknesses of the committed point
--------------------------------------------------

The items below describe the sized point as the study left it (commit ``dba522c``). Drawn sizes
and extraction then cost the rows listed in ``signoff/pending`` and in the sections that follow:
the unity-gain frequency at ss 125 C, the phase margin at both ff corners and sf, the common-mode
overshoot at ss 125 C and ff 125 C, and start-up at both ff corners. A third sizing round is
needed that runs on the drawn sizes with the extracted wiring, and a common-mode design whose
input-to-output common-mode gain stays well under one. Further weaknesses of the layout:

* The layout is 104,343 um2, twice the plan's figure; the small MOS each have their own ring and
  dummies, and the columns leave space unused.
* Every end dummy sits on its row's source, so the dummies of the cascode, clamp, level-diode and
  second-stage rows add diffusion to ``FP``, ``FN``, ``E`` and ``OS``.
* The placement is not the plan's bands (all PMOS above the pair in one n-well, all NMOS below).
  PMOS and NMOS rows stand on both sides of the channel, each PMOS row in its own n-well with its
  own ntap ring, so LU.a holds row by row.
* The supplies run on 2 um Metal3 tracks in the channel and 1 um Metal4 stubs; the plan's Metal5
  and TopMetal1 straps are not drawn. Current density in the rows' 0.3 um Metal2 tracks (up to
  about 0.4 mA in the load rows) was not checked against the kit's limits.
* The extracted netlist holds 754 devices against the schematic's 181 (every finger and dummy
  apart), and each run takes about 2.5 times as long: the spec group took 685 s on 8 cores
  against 261 s on the schematic.

Of the sized point:

* The point breaks one constraint of the sizing's second round, though it meets every row: the
  integrator's error is 9.30 % at ss 125 C against the 9 % constraint (9.50 % with ``VCM`` at
  1.05 V, against the own row's 10 %). Three attempts of the study found no point that held both
  that constraint and the 55 deg phase-margin row (``doc/sizing.rst``).
* The phase margin is 56.2 deg at ff 125 C and 58.8 deg at ff -40 C, 4.3 deg and 1.7 deg under
  the sizing's 60.5 deg guard, which the study traded for the integrator error. The layout's
  wiring on the folding nodes and the outputs must fit in 1.2 deg.
* The common-mode overshoot at ff 125 C is 6.07 %, against 0.03 % or less at the other corners
  and 0.0017 % on the point of attempt 1. It is inside the 20 % row, but after the 50 mV step of
  ``ota_cmstep`` the output common mode rings at about 6 MHz, and at ff 125 C and ff -40 C each
  swing is about half the one before (45 mV, 24 mV, 13 mV at ff 125 C, read from the run's
  ``ota_cmstep.dat`` at commit ``dba522c``). An AC break of both loops at the sense devices'
  gates, as in the hand calculation above (a probe deck on ``ota_op``'s circuit of the same run),
  gives a crossover of 5.0 MHz with 52 deg of phase margin at ff 125 C, 5.3 MHz with 55 deg at
  ff -40 C, 4.3 MHz with 58 deg at tt and 3.5 MHz with 60 deg at ss 125 C, against 5.0 MHz and
  76 deg at tt on the hand design. The sizing has no constraint on this loop's margin.
* The stretch row flicker corner, 55 kHz to 62 kHz against 50 kHz. The folding sources' own
  corner is 114.5 kHz at tt (120/2 um).
* The generator's current spreads with the rppd corner, so the tail at 125 C is about a fifth
  higher at ff than at ss; the planning runs used a source with no process spread.
* The common-mode loops take 84 uA at tt against the plan's 39 uA, and the total at ff 125 C is
  1.186 mA against the plan's 1.15 mA.
* The benches' node sets also name the generator's nodes, the second stage's source node and the
  sink cascode's nodes, and set the nodes that follow ``VDD`` relative to it. They were checked
  by sign-off runs at all corners on this point. Over attempts 2 and 3 of the study, 8 of 60
  trials failed in the simulator: an operating point that ended in a time step too small at an
  npn13G2, or a run past 240 s. The npn13G2's self-heating stays on, as the plan asks.

Drawn sizes
-----------

The layout draws every MOS as straight fingers on the 10 nm grid, an even number of them (a pair
of fingers shares a source on both sides), each at least 0.3 um wide, where the kit's PCell keeps
a full contact. Devices that ``layout/ota.py`` interleaves two by two (the folding sources, the
sinks, the second stage, its loads, the first-stage loop's two tails and the servo's pair and
load) need a multiple of four. ``cells/netlist.py``'s ``drawable`` writes the schematic with these
sizes, so that schematic and layout are one list and lvs compares like with like: the count goes
up to the next allowed one, the finger is snapped to the grid, and a device too narrow for its
fingers is drawn at the least width with its length grown in the same ratio. 53 of the 69 MOS
changed: 39 only in their finger count (most from one finger to two), and 14 in size as well:

==================== ========================== ==========================
device               sized                      drawn
==================== ========================== ==========================
``MTREFS``           1.194/2 um, 1 finger       1.2/2 um, 2 fingers
``MTLEVS``, ``MGI``  0.4/2 um, 1 finger         0.6/3 um, 2 fingers
``MNCD``             0.51/2 um, 1 finger        0.6/2.35 um, 2 fingers
``MHRS``             0.25/2 um, 1 finger        0.6/4.8 um, 2 fingers
``MPWS``             2.2325/2 um, 1 finger      2.24/2 um, 2 fingers
``MSVFS``            1.25/2 um, 1 finger        1.24/2 um, 2 fingers
``MSFP``, ``MSFN``   130/2 um, 13 fingers       129.92/2 um, 16 fingers
``MNSD``             43.33/2 um, 5 fingers      43.32/2 um, 6 fingers
``MOSP``, ``MOSN``   105/0.25 um, 21 fingers    105.12/0.25 um, 24 fingers
``MOLP``, ``MOLN``   350/0.5 um, 35 fingers     349.92/0.5 um, 36 fingers
==================== ========================== ==========================

The study sized the design with single fingers, and narrow fingers carry more current per um in
the kit's PSP model. The tail reference's constant share, ``MTREFS``, carries 8.2 % more as two
0.6 um fingers than as one of 1.194 um (7.07 uA against 6.54 uA at tt, read with a probe deck on
``ota_op``'s circuit with ``sizing/ota.py``'s ``simulate``), and the tail follows. Run one at a
time on the schematic at ff 125 C, that device alone moved the phase margin from 56.2 to 54.8
deg and the unity-gain frequency from 208.5 to 216.6 MHz; the other changes took 0.02 to 0.2 deg
each. The drawn schematic (``signoff run`` of ``signoff/integrator.toml`` with no layout, on the
tree of commit ``8c2131b``) gives 259.7 MHz at tt against the study record's 241.0 MHz, and
misses two rows on the schematic itself: the phase margin, 54.0 deg at ff 125 C and 54.2 deg at
ff -40 C, and the common-mode overshoot, 25.2 % at ff 125 C (17.0 % at ss 125 C). The study
record in ``sizing/ota.json`` predates the drawn sizes. Scaling the reference's current down by
the same 8 % restores the tail (5.5 uA gave 208.1 MHz and 55.2 deg at ff 125 C), but the study
derives the first-stage loop's tail from the same figure, so it was left to a sizing round that
runs on drawn sizes, as ``sizing/ota.py`` now does through ``cells/netlist.py``.

Layout
------

``layout/ota.py`` takes the device list from ``cells/netlist.py``'s ``build`` on the sizes file
and draws each device once, with the library's primitives only (a test compares the names with
the netlist's):

* the input pair by ``npn_pair``: 8 rows of 12 units, rows of one device in the order A B B A B A
  A B, each row drawing only its own device's tracks (``doc/primitives.rst``);
* each MOS row by ``mirror_array``: the eight pairs of ``ROWS_OF_TWO`` as ``DABBAD`` rows, the tail
  and its reference as one row at 14:1 (``D`` + 7 ``A`` + ``B`` + 7 ``A`` + ``D``), and every other
  MOS as a ``DAD`` row of its own, each with its own ptap or ntap ring and, for a PMOS, its own
  n-well on ``VDD``;
* the sense pair and the nulling pair by ``resistor_array`` as ``ABBA`` rows, every other resistor
  alone, in units of at most 25 um in series;
* each capacitor by ``capacitor_array`` as one unit without dummies.

The blocks stand in columns above and below one horizontal routing channel. The pair's column is
centred above the channel on the cell's axis, and the column of the folding sources, the second
stage, the nulling pair, the sinks, the loads and the sense pair is centred below it. The folding
cascodes and clamps of each side stand next to the pair, the Miller capacitors next to them, and
the bias, loop and reference blocks further out. Every net is one Metal3 track in the channel,
packed left edge first, with ``VDD`` and ``VSS`` on 2 um tracks at its edges and the emitter node
``E`` alone next to ``VSS``. A pin is reached by a via stack to Metal4 and a Metal4 stub, which from
below turns to Metal2 under the tracks; the stubs of one column keep their own lanes, so Metal4
passes over the blocks nearer the channel, which use Metal1 and Metal2 only. The pair and the
capacitors use Metal4 and stand outermost in their columns. Every net carries its name as a text
on its track, and the ten ports a pin shape as well; the blocks' own labels are cleared, so that
the extracted netlist keeps the schematic's names (``xdut.fp`` and the rest of the benches' nodes).

``signoff run signoff/integrator.toml`` on the tree of commit ``8c2131b``: drc, lvs and pex pass
for ``ota``, and the guard-ring check passes on ``build/gds/ota.gds`` (``make check-rings``; 156
devices in 61 rings, the check's own count). The cell is 483.7 x 215.7 um, 104,343 um2 (``ota.area_um2``),
more than twice the plan's 40,000 to 50,000 um2, because every small MOS has its own ring and
dummies and the columns are not packed. The extracted wiring is 2,996 fF (``ota.wiring_fF``).
The nets that matter most carry, in the extracted netlist:

============== ============ ==========================================================================
net            wiring (fF)  largest shares
============== ============ ==========================================================================
``FP``         110.9        VSS 24.5, VDD 24.3, VDD_CLAMP 12.5, E 12.2, INP 11.6
``FN``         108.2        VDD 25.5, VSS 25.3, E 12.1, INN 10.0, VDD_CLAMP 9.9
``E``          159.8        VSS 70.1, INP 19.8, INN 19.1, FP 12.2, FN 12.1, GT 9.3
``O1P``        54.6         O1N 8.7, VSS 8.5, VCN 6.8
``ZP``         29.1         VSS 10.9
``OUTP``       108.6        VDD 37.6, VSS 23.3, OS 16.7
``OUTN``       126.9        VDD 40.1, VSS 33.0, OS 17.9, CMS 11.4
``INP``        54.0         E 19.8, VSS 17.0, FP 11.6
``CMS``        67.0         VSS 18.0, GD 13.7, OUTN 11.4
============== ============ ==========================================================================

Two changes of the library came from these figures. In the checkerboard pair every row carried
both devices' six tracks, and the extraction gave each collector 111.5 fF with 48.7 fF between
the two collectors; the pair in rows gives 43.4 fF and none between them, which took ``FP`` from
190 fF to 122 fF and the phase margin at ff 125 C from 43.0 to 46.1 deg (extractions of the
working tree during the issue, read with ``sizing/ota.py``'s ``simulate`` on ``ota_ac``). In the
``DABBAD`` rows the two drains ran side by side; with the source track between them the folding
nodes' coupling across the folding-source row fell from 14.4 fF to none and the sinks' from 18.8
fF to 0.3 fF.

Specification after extraction
------------------------------

Every OTA row on the extracted netlist at the seven corners, from ``signoff run
signoff/integrator.toml`` on the tree of commit ``8c2131b`` (spec group 685 s on 8 cores; the
figures per corner from ``build/signoff/integrator/spec/values.csv`` and the runs' logs), beside
the drawn schematic of the same tree (the same run with no layout, spec group 261 s):

====================================== ======= ======= ======= ======= ======= ======= =======
row, extracted                         tt      ss 125  ss -40  ff 125  ff -40  sf      fs
====================================== ======= ======= ======= ======= ======= ======= =======
DC gain (dB), min 50                   89.8    84.6    93.2    85.7    93.7    90.0    89.7
UGF (MHz), min 150                     222.0   149.7   264.3   189.2   310.5   222.8   221.7
phase margin (deg), min 55             55.1    59.4    57.9    45.7    47.3    54.97   55.3
noise at 1 MHz (nV/sqrt(Hz)), max 6    4.09    5.36    3.64    4.73    3.18    4.09    4.10
supply current (mA), max 1.2           1.078   1.079   0.994   1.185   1.099   1.073   1.082
CM overshoot (%), max 20               0.016   20.7    0.042   none    0.34    0.022   0.011
start-up error (mV), max 10            1.12    1.01    0.91    73.1    180.3   0.33    2.57
flicker corner (kHz), stretch max 50   57.7    55.5    61.5    56.0    58.5    56.6    58.8
output swing (Vpp), stretch min 1.2    1.56    1.50    1.59    1.47    1.59    1.55    1.56
DC gain at 1.65 V (dB), min 50         90.7    86.0    94.1    86.9    94.6    90.9    90.7
clamps idle, 1.5 V (uA), max 1         0.281   0.395   0.084   0.734   0.230   0.244   0.324
clamps idle, 1.65 V (uA), max 1        0.196   0.299   0.048   0.586   0.145   0.173   0.221
====================================== ======= ======= ======= ======= ======= ======= =======

====================================== ======= ======= ======= ======= ======= ======= =======
row, drawn schematic                   tt      ss 125  ss -40  ff 125  ff -40  sf      fs
====================================== ======= ======= ======= ======= ======= ======= =======
DC gain (dB), min 50                   89.8    84.6    93.2    85.7    93.8    90.1    89.8
UGF (MHz), min 150                     259.7   170.5   321.1   214.8   367.7   260.1   259.9
phase margin (deg), min 55             63.1    68.1    63.6    54.0    54.2    63.0    63.4
noise at 1 MHz (nV/sqrt(Hz)), max 6    4.06    5.34    3.62    4.70    3.15    4.06    4.07
supply current (mA), max 1.2           1.080   1.081   0.995   1.187   1.101   1.075   1.084
CM overshoot (%), max 20               0.015   16.9    0.040   25.2    0.0012  0.020   0.011
start-up error (mV), max 10            1.16    0.94    0.86    1.88    1.96    0.28    2.61
====================================== ======= ======= ======= ======= ======= ======= =======

=================================================== =========================================
offset row (mean -/+ 3 sigma, 60 samples)           extracted / drawn schematic
=================================================== =========================================
tt (row ``offset``, max 3 mV)                       -1.95 to 1.76 mV / -1.49 to 1.75 mV
ss 125 C (own row ``offset_hot``)                   -2.62 to 2.38 mV / -1.98 to 2.34 mV
ff 125 C (own row ``offset_hot``)                   -2.62 to 2.38 mV / -1.98 to 2.33 mV
=================================================== =========================================

"none" marks a run that gave no figure: at ff 125 C the common mode after the step still spreads
over 1.86 mV at 5 us, more than the post script's 2 % of the step, and the output-swing run at
tt had not finished after 8 minutes. Its DC sweep of two extracted OTAs stopped in transient
stepping there; ``benches/ota_swing.sp`` now puts 100 GOhm from every node to ground instead of
1 TOhm, and the sweep converges at all seven corners. The output-swing row of the table is from
``.ci/run`` at commit ``05c6db5``, whose other figures equal the run above to the last digit. The offset's mean moved by about -0.1 mV,
the layout's own systematic share. The gain, noise, current, clamp and offset rows hold with
margin; the unity-gain frequency misses by 0.3 MHz at ss 125 C, the phase margin at both ff
corners and at sf, and the common-mode rows at the ff corners and ss 125 C.

Loss after extraction
---------------------

Each loss was traced by taking the wiring capacitors of some nets out of the extracted netlist and
simulating again (``ota_ac`` with ``sizing/ota.py``'s ``simulate``, and a deck that opens the
start-up circuit's feedback at the inputs for the common mode, on the netlist of the run above):

=============================================== ============ ============ ============ ============
netlist                                         PM ff 125 C  UGF ss 125 C UGF ff 125 C CM gain peak
                                                (deg)        (MHz)        (MHz)        ff 125 C
=============================================== ============ ============ ============ ============
extracted                                       45.7         149.7        189.2        0.96
without the folding nodes' wiring (FP, FN)      48.9         161.2        203.3        0.96
without the first-stage outputs' and Z wiring   47.2         149.5        189.9        0.97
without the outputs' wiring                     46.6         151.3        191.5        0.97
without the emitter node's wiring (E)           46.0         150.9        190.7        0.88
without any wiring capacitor                    51.8         162.2        206.3        0.88
drawn schematic                                 54.0         170.5        214.8        0.86
=============================================== ============ ============ ============ ============

The folding nodes' wiring lowers the folding pole and takes most of the unity-gain frequency lost
at ss 125 C; about 2.3 deg and 8 MHz come from the devices as extracted rather than from wiring
(each finger with its own diffusion, and the end dummies, whose diffusion lies on the row's
source: ``FP`` and ``FN`` for the cascodes and clamps, ``E`` for the level diode, ``OS`` for the
second stage).

The common-mode rows fail by a loop that the OTA's own benches close: in ``ota_startup`` and
``ota_cmstep`` the outputs feed the inputs, so the input common mode follows the output common
mode. The gain from the input common mode to the output common mode (the common-mode loops
closed) is 0.002 at 10 kHz and rises to a peak near 9 MHz, just above the first-stage loop's
crossover: 0.86 on the drawn schematic, 0.96 extracted at ff 125 C (0.94 at ff -40 C). With the
feedback closed through it, the output common mode oscillates at about 5 MHz, rail to rail, at
both ff corners in ``ota_startup``. The peak scales as one over the Miller capacitor (1.2 times
the capacitor gave 0.87, 0.85 times gave 1.32 on an earlier extraction), and the emitter node's
wiring, which the input common mode charges, adds most of the rise after extraction. The
first-stage loop itself, opened at the sense devices' gates in ``ota_op``'s circuit (inputs held
by the servo), keeps 51 deg at ff 125 C after extraction, against 47 deg on the drawn schematic.
Neither a larger degeneration of that loop's pair, nor 1 pF on its folding diode's node, nor up
to 300 fF across the sense resistors brought the peak under 1 in these trials.

What the compensation alone can do was tried on the same extracted netlist, with the Miller
capacitors' area and the nulling resistors' length scaled in its text (not drawn), ``ota_ac``,
``ota_startup`` and ``ota_cmstep`` run with ``sizing/ota.py``'s ``simulate``:

=========================== ========= ========= ========= ========= ========= =================
Miller area, nulling length PM ff 125 PM ff -40 UGF ss 125 UGF ff -40 start-up  CM overshoot
                            (deg)     (deg)     (MHz)     (MHz)     ff        ff 125 C (%)
=========================== ========= ========= ========= ========= ========= =================
1.0, 1.0 (as drawn)         45.7      47.3      149.7     310.5     fails     no figure
1.1, 1.0                    50.1      50.9      143.5     304.6     passes    24.6
1.2, 1.0                    54.1      54.2      138.0     299.6     passes    12.1
1.2, 1.1                    55.0      50.7      149.9     328.0     passes
1.2, 1.2                    55.1      46.1      163.7     357.1     passes    11.9
1.3, 1.1                    58.6      53.1      145.5     325.2
1.4, 1.2                    61.5      49.7      157.2     354.6
=========================== ========= ========= ========= ========= ========= =================

A Miller capacitor 1.2 times larger brings the common-mode rows back (start-up 1.8 mV to 1.9 mV at
both ff corners and ss 125 C, overshoot 12 %), and a longer nulling resistor then buys back the
unity-gain frequency at ss 125 C, but only by raising it further at ff -40 C, where the phase
margin falls. The unity-gain frequency at ff -40 C stays about 2.2 times the one at ss 125 C, and
no pair of the two values above meets both rows. The spread of the tail current over the corners,
not the compensation, is what the next sizing round must narrow.

Planted faults
--------------

Four ``[[fault]]`` entries run in ``signoff run``, each a patch in ``tests/faults/`` whose first
lines say that it is a deliberate test bug:

* ``halve_emitter_area_noise`` and ``halve_emitter_area_offset`` (``halve_emitter_area.patch``, 24
  units a side in both views through ``make views``; the halved layout passes lvs): both miss, as
  listed in ``signoff/pending``. The noise at ss 125 C moved from 5.36 to 5.39 nV/sqrt(Hz), the
  about 1 % of the review table's case 3. The offset at tt moved from 1.76 to 1.95 mV against 3
  mV.
* ``halve_emitter_area_offset_hot``, the same patch on the own row at 125 C, also misses: -2.82 mV
  to 2.60 mV at ss 125 C against -2.62 mV to 2.38 mV with 48 units, inside 3 mV. The drawn
  schematic with the same patch gives -2.64 mV to 3.33 mV over seeds 1 to 60 (``sizing/ota.py``'s
  ``offsets``), which the row would catch. The halved pair's expected 3 sigma lies at 3.0 mV to
  3.3 mV, on the row's edge, where a 60-sample estimate scatters by about 0.3 mV.
* ``delete_guard_ring`` (``delete_guard_ring.patch``, ``ring=False`` for the pair in the
  generator): ``make check-rings`` passes on the clean copy and prints "no guard ring encloses
  npn13G2 at ..." on the faulty one. lvs cannot catch it, because the other ptap rings still tie
  the substrate to ``VSS``, so it has no lvs entry.

Known misses of the hand design (commit ``3b9a594``)
-----------------------------------------------------

* The stretch row flicker corner, 219 kHz to 264 kHz against 50 kHz. The folding sources are
  50/1 um; the sizing study holds their own corner below 150 kHz (finding 9).
* The tail's saturation voltage at ss -40 C is 96 mV, above the 80 mV that issue 3 asks of the
  tail's size (see Headroom).
* The phase margin at ff -40 C (55.3 deg) and the unity-gain frequency at ss 125 C (153.2 MHz)
  both sit within 3 % of their limits and inside the sizing study's 10 % guard. Moving Rz or
  the tail current trades one against the other, because a constant ``IBIAS`` gives the pair
  about 1.7 times the gm at -40 C that it has at 125 C (the ratio of the thermal voltages,
  finding 7).

Other weaknesses found and not mended:

* At ff 125 C the first-stage output sits at 0.23 V and the NMOS sink cascode leaves
  saturation, so the gain there is 65.2 dB against 82 dB to 92 dB elsewhere. The integrator
  needs at least 66 dB of loaded gain at the hot corners. The sinks sit 10 mV to 35 mV below
  their ``vdss`` at every corner.
* The first-stage loop's pair needs its tail to match the folding sources' share of the
  folding current: each 1 uA of difference moves ``VR`` by about 0.11 V (2 / gm_c + R). ``VR``
  sat between 0.85 V and 0.95 V over the corners of the run; its range was not swept.
* The benches start from node sets near the operating point that name nodes inside the cell
  (``VR``, ``LD``, ``SFS``, ``SFR`` among them), so renaming those nodes can cost convergence.
  They also add ``.options rshunt=1e12`` because the operating point at fs and 1.65 V did not
  converge without it.
* The start-up rows show the outputs reaching ``VCM`` at every corner from a 1 us ramp. No state
  with the pair cut off and the outputs held low was found in these runs; no run proves that
  none exists.
