OTA datasheet (draft)
=====================

The OTA is a fully differential two-stage Miller amplifier for the first integrator of the
continuous-time modulator. An npn13G2 pair drives a folded cascode, whose outputs drive NMOS
common-source stages with PMOS loads. Each side is compensated by a MIM capacitor with an rppd
nulling resistor in series. The netlist ``cells/ota.spice`` is written by ``python3
cells/netlist.py`` from ``sizing/ota.json``, which holds the point that the second sizing round's
attempt 3 chose (``doc/sizing.rst``), with every MOS drawn as the layout draws it (Drawn sizes,
below). The layout ``build/gds/ota.gds`` is written by ``python3 layout/ota.py`` from the same
file (Layout, below), in bands about a vertical axis with the folding devices over the pair.
After extraction the OTA misses two rows: the phase margin at both ff corners and the
common-mode overshoot at both hot corners. The drawn schematic misses both already (Specification
after extraction). Sections that describe the earlier hand design name its commit.

Pins
----

================ ========= ==========================================================================
pin              direction description
================ ========= ==========================================================================
``VDD``          supply    1.5 V
``VSS``          supply    ground and substrate
``INP``, ``INN`` input     common mode equal to ``VCM``
``OUTP``         output    rises with ``INP``; common mode held at ``VCM``
``OUTN``         output    rises with ``INN``
``VCM``          input     common-mode reference, 1.0 V; only MOS gates load it
``VDD_CLAMP``    supply    drains of the low clamps; tie to ``VDD``
``VSS_CLAMP``    supply    drains of the high clamps; tie to ``VSS``
``IBIAS``        input     10 uA into the pin, the gate and drain of the bias diode (about 0.45 V)
================ ========= ==========================================================================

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
the phase margin at both ff corners and the common-mode overshoot at both hot corners. A third
sizing round is needed that runs on the drawn sizes with the extracted wiring, and a common-mode
design whose input-to-output common-mode gain stays well under one. Further weaknesses of the
layout:

* Three of the layout's wiring targets are missed: the folding nodes (89.8 and 90.8 fF against
  60 fF), the emitter node (139.8 fF against 110 fF) and the outputs (95.0 and 108.3 fF against
  60 fF). The parts alone carry most of it (Layout, Targets).
* The folding band is three ntap rings side by side, the folding-source row's and one for each
  side's cascode and clamp row, not the plan's one ring, because every row of the library draws
  its own ring.
* Inside ``mirror_array`` rows the source track runs between the two drain tracks, so the
  supply couples to the drains: 21 fF of each folding node's wiring and 38 to 42 fF of each
  output's is to ``VDD``.
* The output loads' and the second stage's rows carry up to 370 uA on 0.3 um Metal2 tracks, 62 %
  of the kit's limit for 11 years at 105 C. The kit gives no limit at 125 C (Current density).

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

``layout/ota.py`` takes the device records of ``cells/netlist.py`` (``netlist.devices``: name,
model, nets, width, length, fingers and emitter count, the same records that write
``cells/ota.spice``) and draws each device once, with the library's primitives only. A test
compares the records with the netlist line by line.

* The input pair is drawn by ``npn_pair``: 8 rows of 12 units, rows of one device in the order A B
  B A B A A B, collectors on Metal3, bases on Metal5 (the two middle rows on Metal3) and emitters
  on Metal4, each track 0.2 um wide (``doc/primitives.rst``).
* The nine matched rows (the tail with its reference at 14:1, and the eight pairs of
  ``ROWS_OF_TWO``) are ``mirror_array`` rows with ``dummies="rail"``.
* Every other MOS stands in one of ten ``mos_row`` rows, each device on its own diffusion with one
  dummy at each end of the row.
* The sense pair and the nulling pair are ``ABBA`` rows of ``resistor_array``, and every other
  resistor is a chain of units of at most 25 um.
* Each capacitor is one ``capacitor_array`` unit.

Every dummy has its gate, source and drain on its ring's rail (``VSS`` in a ptap ring, ``VDD`` in
an ntap ring), so no dummy adds diffusion to a signal net. The cell is placed in seven bands from
the top down, each band a list of columns, symmetric about the vertical axis through the pair.
The pair, the folding sources, the tail, the sinks and the output loads are centred on the axis,
and every row that serves one side has its mirror on the other.

==== ==========================================================================================
band parts, left to right
==== ==========================================================================================
0    servo pair and load; low clamp ``MLCP``; high clamp and folding cascode ``MHCP``, ``MFCP``;
     folding sources ``MFSP``, ``MFSN``; ``MFCN``, ``MHCN``; ``MLCN``
1    string resistors ``RM``, ``RL``; tail shift ``RTS``, ``CTS``; input pair; ``RU``, ``RG``;
     ``CSV``, ``CCL``
2    nulling pair ``RZP``, ``RZN``; tail level, cascode and shift sink; tail ``MTAIL``, ``MTREF``;
     sink cascodes and sink bias
3    Miller capacitor ``CCP``; second stage ``MOSP``, ``MOSN`` under the sinks ``MSFP``, ``MSFN``;
     ``CCN``
4    sense pair ``RSP``, ``RSN``; PMOS bias row under the loads ``MOLP``, ``MOLN``; ``ROS``; ``RCFD``
5    common-mode loops' NMOS row under their PMOS row; NMOS bias row
6    the first-stage loop's tails ``MCFTS``, ``MCFTR`` and ``MCFPS``, ``MCFPR``
==== ==========================================================================================

The folding-cascode and clamp rows are flipped so that their drains and sources face the pair,
and each collector meets its folding node in the one channel between band 0 and the pair, on a
Metal3 track 27 um long. The tail stands under the pair, so the emitters reach its drain in the
channel below. Each pin has a Metal4 stub to a Metal3 track in the channel above or below its
band, and a net used in several channels is joined by Metal4 trunks between them. Spacing is
held to Mn.b, and to Mn.e wherever two lines run side by side for more than Mn.e's run length.
Trunks keep 1 um from ``FP``, ``FN``, ``E``, ``INP``, ``INN``, ``O1P`` and ``O1N``. The outputs'
and supplies' stubs are up to 2 um wide, so that their current crosses each via level on several
cuts, and the supplies and ``OS`` tap their rows' tracks in the middle.

The supplies run on Metal5 rails 1.3 um wide along every channel, ``VDD`` at its top and ``VSS``
at its foot, 0.7 um in from the channel's edge so that they keep Mn.f from a MIM plate. Two
TopMetal1 straps 3 um wide, ``VDD`` at x = -2.5 um and ``VSS`` at x = 2.5 um, join the rails of
each supply with three TopVia1 cuts at every crossing. No Metal5 or TopMetal1 lies over a MIM
capacitor, which a test checks. Every net carries its name as a text on its track, and the ten
ports a pin shape on their topmost rail or track, so that the extracted netlist keeps the
schematic's names (``xdut.fp`` and the rest of the benches' nodes).

``signoff run signoff/integrator.toml`` at commit ``41a7797`` (8 cores): drc, lvs and pex pass for
``ota``, and ``make check-rings`` passes (194 devices in 20 rings). The cell is 188.5 x 227.0 um,
42,786 um2 (``ota.area_um2``). The extracted netlist holds 672 devices against 754 for the first
layout, and 2,714 fF of wiring against 2,996 fF.

Targets
~~~~~~~

The targets are read from the netlist that signoff extracts, with ``make wiring``
(``jointcells/checks/wiring.py``, which sums every wiring capacitor on a net and counts each MOS
whose drain, gate and source share one net). Its total for the first layout, 2,996 fF, equals
signoff's ``ota.wiring_fF``.

=============================== ============== ============== ============ =========
quantity                        first layout   second layout  target       met
                                (``59fff6c``)  (``41a7797``)
=============================== ============== ============== ============ =========
area (um2)                      104,343        42,786         45,000       yes
``FP``, ``FN`` (fF)             110.9, 108.2   89.8, 90.8     60 each      no
``E`` (fF)                      159.8          139.8          110          no
``OUTP``, ``OUTN`` (fF)         108.6, 126.9   95.0, 108.3    60 each      no
``INP``, ``INN`` (fF)           54.0, 52.0     45.6, 46.7     50 each      yes
dummies shorted to a rail       74             38             40           yes
dummies on a signal net         46             0              0            yes
=============================== ============== ============== ============ =========

The three missed targets lie below what the parts carry by themselves. Each part was extracted
alone in a scratch configuration during the layout's work, with the part's own tracks and no
routing: ``FP`` gets about 78 fF before any routing (the pair's collector 40.3 fF, the folding
sources' row 23.9 fF, the cascode and high-clamp row 11.8 fF, the low clamp 2.1 fF), ``E`` about
120 fF (the pair's emitters 91.8 fF, the tail's row 28.0 fF) and ``OUTP`` about 64 fF (the load row
44.7 fF, the second-stage row 19.0 fF). The routing adds about 12 fF on ``FP``, 20 fF on ``E`` and
31 to 44 fF on the outputs. ``OUTN`` is higher than ``OUTP`` because the sense pair stands left of
the axis, so the ``OUTN`` track is 94 um long against 34 um. In the ``mirror_array`` rows the
source track runs between the two drains, which puts ``VDD`` beside the folding nodes (21 fF each)
and the outputs (38 to 42 fF). The largest shares of the nets that matter:

============== ============ ==========================================================================
net            wiring (fF)  largest shares
============== ============ ==========================================================================
``FP``         89.8         VSS 24.1, VDD 20.8, E 10.7, INP 6.7, O1P 6.7
``FN``         90.8         VSS 23.9, VDD 22.4, E 10.7, INN 7.3, O1N 6.9
``E``          139.8        VSS 67.6, INN 15.1, INP 15.0, FN 10.7, FP 10.7
``OUTP``       95.0         VDD 38.3, VSS 16.3, OS 16.3, PW 8.3, OUTN 5.3
``OUTN``       108.3        VDD 42.0, VSS 25.2, OS 21.4, PW 7.0, OUTP 5.3
``INP``        45.6         VSS 18.5, E 15.0, FP 6.7, INN 2.7, FN 1.1
============== ============ ==========================================================================

Current density
~~~~~~~~~~~~~~~

The kit's limits are those of the process specification, section 2.15, for 11 years at 105 C:
0.6 mA for a line of Metal2 to Metal5 0.2 um to 0.3 um wide and 2 mA/um above 0.3 um, 15 mA/um of
TopMetal1, and 0.4 mA for each Via1 to Via4 cut and 1.4 mA for each TopVia1 cut. The kit gives no
limit at 125 C, the hottest corner, so each ratio below is against the 105 C figure. The currents
are the largest of the seven corners at 1.5 V and 1.65 V, read from ``benches/ota_margins.sp``
(``tail_ua``, ``fold_ua``, ``load_ua``, ``second_stage_ua``, ``total_ua``) with ``sizing/ota.py``'s
``simulate`` on the schematic at commit ``41a7797``: 1.219 mA in all and 192 uA in the tail at ff 125 C
and 1.65 V, 135 uA in each folding source there, and 370.5 uA in each load and 741 uA in both at
ff -40 C and 1.65 V. The ``total_ua`` at ff 125 C and 1.5 V, 1187.3 uA, equals ``ota_op``'s
1.1873 mA of the sign-off run on the schematic.

=================== ========= ======================================= =========== =======
net                 current   narrowest metal on the path             limit       ratio
=================== ========= ======================================= =========== =======
``VDD``, ``VSS``    1.219 mA  Metal5 rail 1.3 um                      2.6 mA      47 %
                              TopMetal1 strap 3 um                    45 mA       3 %
``OS``              741 uA    Metal3 track 1 um                       2 mA        37 %
                    371 uA    each half of the rows' Metal2 track,    0.6 mA      62 %
                              0.3 um, tapped in the middle
``OUTP``, ``OUTN``  370.5 uA  Metal3 track 0.3 um                     0.6 mA      62 %
                              the loads' Metal2 drain track 0.3 um    0.6 mA      62 %
                              Via2 and Via3, four cuts                1.6 mA      23 %
load rows' ``VDD``  371 uA    each half of the Metal2 source track,   0.6 mA      62 %
                              0.3 um, tapped in the middle
``E``               192 uA    Metal3 track 0.3 um                     0.6 mA      32 %
                              the tail's Metal2 drain track 0.3 um    0.6 mA      32 %
                              Via2 and Via3, one cut                  0.4 mA      48 %
                    96 uA     each emitter bus, Metal4 0.3 um         0.6 mA      16 %
``FP``, ``FN``      135 uA    Metal3 track 0.3 um, one Via cut        0.4 mA      34 %
common-mode loops   118 uA    Metal3 tracks 0.3 um                    0.6 mA      20 %
=================== ========= ======================================= =========== =======

The high clamp carries about 95 uA of folding-source current into ``VSS_CLAMP`` during an
overload at ff 125 C (the folding source less its sink), on the same 0.3 um tracks, 16 % of the
limit. Every other net carries less than 50 uA.

The first layout (commit ``59fff6c``) drew every device in its own column about one routing
channel, every small MOS with its own ring and dummies. Its figures are in the first column of
the table above and in Loss after extraction of the first layout, below.

Specification after extraction
------------------------------

Every OTA row on the second layout's extracted netlist at the seven corners, from ``signoff run
signoff/integrator.toml`` at commit ``41a7797`` (8 cores, spec group 557 s, figures per corner
from ``build/signoff/integrator/spec/values.csv`` and the runs' logs), beside the drawn
schematic (the same configuration with no layout and no faults, ``signoff/wip_schematic.toml``,
on the same benches at commit ``a5693aa``, spec group 430 s on 4 cores). The circuit and sizes
are those of commit ``59fff6c``.

====================================== ======= ======= ======= ======= ======= ======= =======
row, extracted                         tt      ss 125  ss -40  ff 125  ff -40  sf      fs
====================================== ======= ======= ======= ======= ======= ======= =======
DC gain (dB), min 50                   89.8    84.6    93.2    85.7    93.7    90.0    89.7
UGF (MHz), min 150                     247.9   164.0   304.5   204.6   348.5   248.3   248.2
phase margin (deg), min 55             57.1    63.0    56.7    49.1    47.6    56.9    57.4
noise at 1 MHz (nV/sqrt(Hz)), max 6    4.09    5.36    3.64    4.73    3.18    4.09    4.10
supply current (mA), max 1.2           1.078   1.079   0.994   1.185   1.099   1.073   1.082
CM overshoot (%), max 20               0.017   25.8    0.043   39.9    0.0015  0.023   0.012
start-up error (mV), max 10            1.12    1.01    0.91    1.84    1.94    0.33    2.57
flicker corner (kHz), stretch max 50   57.7    55.5    61.5    56.0    58.5    56.6    58.8
output swing (Vpp), stretch min 1.2    1.56    1.50    1.59    1.47    1.59    1.55    1.56
DC gain at 1.65 V (dB), min 50         90.7    86.0    94.2    86.9    94.6    90.9    90.7
clamps idle, 1.5 V (uA), max 1         0.281   0.395   0.084   0.734   0.230   0.245   0.324
clamps idle, 1.65 V (uA), max 1        0.196   0.299   0.048   0.586   0.145   0.173   0.221
====================================== ======= ======= ======= ======= ======= ======= =======

====================================== ======= ======= ======= ======= ======= ======= =======
row, drawn schematic                   tt      ss 125  ss -40  ff 125  ff -40  sf      fs
====================================== ======= ======= ======= ======= ======= ======= =======
DC gain (dB), min 50                   89.8    84.6    93.2    85.7    93.8    90.1    89.8
UGF (MHz), min 150                     259.7   170.5   321.1   214.8   367.7   260.1   259.9
phase margin (deg), min 55             63.1    68.1    63.6    54.0    54.2    63.0    63.4
noise at 1 MHz (nV/sqrt(Hz)), max 6    4.06    5.34    3.62    4.70    3.15    4.06    4.08
supply current (mA), max 1.2           1.080   1.081   0.995   1.187   1.101   1.075   1.084
CM overshoot (%), max 20               0.015   16.9    0.040   25.2    0.0012  0.020   0.011
start-up error (mV), max 10            1.16    0.94    0.86    1.88    1.96    0.28    2.61
flicker corner (kHz), stretch max 50   57.8    55.7    61.6    56.2    58.6    56.7    59.0
output swing (Vpp), stretch min 1.2    1.56    1.50    1.59    1.47    1.59    1.55    1.56
DC gain at 1.65 V (dB), min 50         90.7    86.1    94.2    86.9    94.7    91.0    90.7
clamps idle, 1.5 V (uA), max 1         0.286   0.400   0.086   0.744   0.236   0.249   0.330
clamps idle, 1.65 V (uA), max 1        0.200   0.304   0.050   0.595   0.149   0.177   0.226
====================================== ======= ======= ======= ======= ======= ======= =======

=================================================== =========================================
offset row (mean -/+ 3 sigma, 60 samples)           extracted / drawn schematic
=================================================== =========================================
tt (row ``offset``, max 3 mV)                       -1.72 to 1.42 mV / -1.49 to 1.75 mV
ss 125 C (own row ``offset_hot``)                   -2.34 to 1.94 mV / -1.98 to 2.34 mV
ff 125 C (own row ``offset_hot``)                   -2.35 to 1.95 mV / -1.98 to 2.33 mV
=================================================== =========================================

The output swing is a DC sweep, which no wiring capacitor moves, so both netlists give it to
within 0.4 mV. The offset's mean moved by -0.15 mV at tt and -0.20 mV at 125 C, the layout's own systematic
share, which ``OUTN``'s heavier wiring suggests. The integrator's rows still run on its schematic
(its layout is issue 27) and are in ``doc/integrator.rst``.

Worst corner of every row, with what the layout took and the first layout's figure:

=================================== ============== ============== ============ ==============
row                                 drawn          second layout  loss         first layout
                                    schematic      extracted                   extracted
=================================== ============== ============== ============ ==============
DC gain, ss 125 C (dB)              84.6           84.6           0.06         84.6
UGF, ss 125 C (MHz)                 170.5          164.0          6.5          149.7
phase margin, ff -40 C (deg)        54.2           47.6           6.5          47.3
phase margin, ff 125 C (deg)        54.0           49.1           4.9          45.7
noise, ss 125 C (nV/sqrt(Hz))       5.34           5.36           0.03         5.36
supply current, ff 125 C (mA)       1.187          1.185          -0.002       1.185
CM overshoot, ff 125 C (%)          25.2           39.9           14.6         no figure
start-up, fs (mV)                   2.61           2.57           -0.04        180 at ff -40 C
offset, tt, mean + 3 sigma (mV)     1.75           1.42           -0.33        1.76
offset, 125 C, widest (mV)          2.34           -2.35          0.01         -2.62
clamps idle, ff 125 C (uA)          0.744          0.734          -0.010       0.734
=================================== ============== ============== ============ ==============

The unity-gain frequency and start-up rows, which the first layout missed, are met at every
corner. The phase margin at both ff corners is missed on the drawn schematic already, and the
layout takes 4.9 deg and 6.5 deg more, against 8.3 deg and 6.9 deg on the first layout. The
common-mode overshoot is missed at both hot corners, and on the drawn schematic already at
ff 125 C, because the common-mode loops share the Miller capacitor, whose gain from the input
common mode to the output common mode peaks near 1 at the ff corners (Loss after extraction of the
first layout, below). Its figure is sensitive to the layout's wiring at that peak: two earlier
states of the second layout during its work gave 34.2 % and 53.1 % at ff 125 C. The Miller banks
and the common-mode compensation of issue 25 and the third sizing round of issue 26 are the fix
of both rows.

Loss after extraction of the first layout
-----------------------------------------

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

=========================== ========= ========= ========== ========== ========= =================
Miller area, nulling length PM ff 125 PM ff -40 UGF ss 125 UGF ff -40 start-up  CM overshoot
                            (deg)     (deg)     (MHz)      (MHz)      ff        ff 125 C (%)
=========================== ========= ========= ========== ========== ========= =================
1.0, 1.0 (as drawn)         45.7      47.3      149.7      310.5      fails     no figure
1.1, 1.0                    50.1      50.9      143.5      304.6      passes    24.6
1.2, 1.0                    54.1      54.2      138.0      299.6      passes    12.1
1.2, 1.1                    55.0      50.7      149.9      328.0      passes
1.2, 1.2                    55.1      46.1      163.7      357.1      passes    11.9
1.3, 1.1                    58.6      53.1      145.5      325.2
1.4, 1.2                    61.5      49.7      157.2      354.6
=========================== ========= ========= ========== ========== ========= =================

A Miller capacitor 1.2 times larger brings the common-mode rows back (start-up 1.8 mV to 1.9 mV at
both ff corners and ss 125 C, overshoot 12 %), and a longer nulling resistor then buys back the
unity-gain frequency at ss 125 C, but only by raising it further at ff -40 C, where the phase
margin falls. The unity-gain frequency at ff -40 C stays about 2.2 times the one at ss 125 C, and
no pair of the two values above meets both rows. The spread of the tail current over the corners,
not the compensation, is what the next sizing round must narrow.

Planted faults
--------------

Four ``[[fault]]`` entries run in ``signoff run``, each a patch in ``tests/faults/`` whose first
lines say that it is a deliberate test bug. The figures are those of the faults group of
``signoff run signoff/integrator.toml`` at commit ``41a7797`` (696 s on 8 cores), on the second
layout.

* ``halve_emitter_area_noise`` and ``halve_emitter_area_offset`` (``halve_emitter_area.patch``, 24
  units a side in both views through ``make views``; the halved layout passes lvs): both miss, as
  listed in ``signoff/pending``. The noise at ss 125 C moved from 5.36 to 5.39 nV/sqrt(Hz), the
  about 1 % of the review table's case 3. The offset at tt moved from -1.72 to 1.42 mV to -2.03
  to 2.15 mV against 3 mV.
* ``halve_emitter_area_offset_hot``, the same patch on the own row at 125 C, also misses: -2.72 mV
  to 2.87 mV at ss 125 C and at ff 125 C, against -2.34 mV to 1.94 mV and -2.35 mV to 1.95 mV with
  48 units, inside 3 mV. The drawn schematic with the same patch gave -2.64 mV to 3.33 mV over
  seeds 1 to 60 (``sizing/ota.py``'s ``offsets``), which the row would catch. The halved pair's
  expected 3 sigma lies at 3.0 mV to 3.3 mV, on the row's edge, where a 60-sample estimate
  scatters by about 0.3 mV.
* ``delete_guard_ring`` (``delete_guard_ring.patch``, ``ring=False`` for the pair in the
  generator): ``make check-rings`` passes on the clean copy and prints "no guard ring encloses
  npn13G2 at ..." on the faulty one. lvs cannot catch it, because the other ptap rings still tie
  the substrate to ``VSS``, so it has no lvs entry.

Sign-off cost
-------------

``.ci/run`` must finish within 60 minutes on two cores, and the integrator's rows will run on an
extracted netlist once the integrator is laid out (issue 27). The sign-off is made cheaper
without cutting a sample, a corner, an ``at`` value or a row:

* Both configurations set ``num_threads=1`` through ``[spice]`` init, because the OpenMP build of
  ngspice otherwise runs two threads a simulation.
* ``integ_ac`` chooses the trim code inside the deck from the replica R and C, as
  ``post_integ.py`` does, and runs one AC sweep at that code at 5 points a decade, instead of one
  sweep at 20 points for each of the 16 codes. ``post_integ.py`` refuses a run whose code is not
  its own choice. The bit count is one parameter of the deck (``trim_bits``).
* ``ota_ac`` and ``ota_noise`` no longer solve an operating point before their sweep, which solves
  it again anyway.
* ``ota_offset`` sets all 40 inner nets near the extracted operating point at tt, where the
  operating point now converges in about 25 iterations without gmin stepping (738 to 852 before),
  3.1 s a run against 9.5 s. At 125 C it still steps, with the same 849 to 965 iterations, even
  from a node set taken at that corner or with ``itl1=1000`` (the cause is below).
* The own rows at 1.5 V (``clamps_idle``, ``vg_cm_overload``) run on the corner's own supply and
  share the binding rows' run, with their 1.65 V halves as rows of their own, so that ``ota_op``
  and ``integ_step`` run twice a corner instead of three times.
* The second layout has 38 dummies and 672 extracted devices, against 120 and 754.
* The OTA's generator draws in 23 s instead of 80 s (same GDS), which the pytest fixtures, ``make
  gds`` and every fault build pay.

Each bench change was compared on the drawn schematic and on the first layout's extraction at
every corner (commits ``277bffb``, ``4a00aa9`` and ``c568bc8``): ``integ_ac``, ``ota_ac`` and
``ota_noise`` give every figure unchanged to six digits, and the offsets of 60 samples at tt, ss
125 C and ff 125 C within 2e-5 mV. The resolutions held were 0.1 dB, 0.1 MHz, 0.1 deg, 0.01
nV/sqrt(Hz), 0.1 kHz, 0.1 %, 0.1 mV, 0.01 V for ``vce_max_v`` and 0.001 V for ``vg_cm_min_v``.
Four changes moved a figure by more and were not taken, with their predictions from every second
or fourth point of the existing runs: 20 points a decade in ``ota_ac`` (``ugf_mhz`` by up to 0.24
MHz), 10 in ``ota_noise`` (the flicker corner by 0.17 kHz), a 10 ns step in ``ota_cmstep``
(20.73 % to 22.38 % at ss 125 C), and a 3 ns step in ``integ_step`` (``vg_cm_min_v`` by up to
1.2 mV). A 10 ns step in ``ota_startup`` stopped with "timestep too small" at four corners.

Core-seconds of every bench at every corner on the second layout's extraction, from
``python3 benches/run_times.py build/signoff/integrator`` after the sign-off run at commit
``41a7797`` (8 cores). ``run_times.py`` counts each run from the command file that signoff writes
as it starts ngspice to the last write of its log, and the same for the post script. Each run
keeps to one thread, so that wall time is the run's core time. With eight runs at once on eight
cores a run takes longer than with two on two. The same benches took about 1.4 times as long per
run in the first layout's 8-core run as in its 2-core CI.

================ ===== ======= ======= ======= ======= ======= ======= ======= =======
bench            runs  tt      ss 125  ss -40  ff 125  ff -40  sf      fs      all
================ ===== ======= ======= ======= ======= ======= ======= ======= =======
``ota_ac``       14    18.1    23.2    21.0    27.5    25.5    19.3    21.9    156
``ota_noise``    7     9.8     12.5    10.8    9.4     11.0    13.5    8.3     75
``ota_op``       14    15.4    21.1    16.4    17.4    16.4    16.6    15.9    119
``ota_offset``   180   186.9   761.1           695.9                           1644
``ota_cmstep``   7     90.3    116.5   95.3    201.1   86.1    91.3    98.8    779
``ota_startup``  7     29.8    29.3    28.8    31.9    30.0    30.8    29.4    210
``ota_swing``    7     59.2    62.3    113.3   59.8    104.4   47.8    47.2    494
``integ_ac``     21    13.5    15.6    12.4    15.8    14.7    18.6    19.8    110
``integ_step``   14    129.0   126.3   100.8   106.2   94.2    110.5   110.1   777
all              271                                                           4366
================ ===== ======= ======= ======= ======= ======= ======= ======= =======

The offset runs at the hot corners are a third of the total, about 12 s each, because their
operating points still step. Their logs show why: at 125 C the direct Newton iterations end with
the npn13G2's "temperature limiting function received NaN", the self-heating node running away
in an early iteration, and dynamic gmin stepping then takes the rest. ``ota_cmstep`` at ff 125 C
takes twice the other corners, because the output common mode rings to the end of its window.

``.ci/run`` on a clean clone of commit ``41a5a09`` under ``env -i`` with no HOME, on two cores
(``taskset -c 0,1``), passed in 2,812 s (46.9 minutes). The steps' wall times are read from the
clone's build files' times, because signoff's own group times overlap where groups run side by side
(1,505 s for the spec group, whose runs took about 1,410 s after lvs and pex).

============================================ ==========
step                                         wall (s)
============================================ ==========
virtual environment and pytest (967 tests)   121
every layout built                           30
primitives: signoff run                      50
integrator: drc, lvs, pex of ``ota``         about 95
integrator: spec                             about 1,410
integrator: faults (four entries)            1,092
``make wiring`` and the pending list         14
============================================ ==========

The first layout's CI took 2,864 s, with 1,912 s of spec and 818 s of faults as signoff gives
them. The spec group gained about 400 s, and the faults group lost 274 s: each of its three
halved-pair entries rebuilds the views and runs its rows on the halved pair's extraction, and 180
of their 187 runs are offset samples, 120 of them at 125 C where the operating point steps. The
target of 35 minutes before the integrator's rows is missed by about 12 minutes.

The integrator's rows on an extracted netlist are planned from the same runs. ``integ_ac`` and
``integ_step`` take 887 core-seconds in the 8-core run with the schematic integrator, about 610
core-seconds on two cores. An extracted OTA inside them runs about 2.3 times as long (the first
layout's figure, 2.5 times, with 754 devices against 672), so they add about 400 s, and the
integrator's own drc, lvs and pex about 60 s. ``.ci/run`` would then take about 55 minutes,
under 60 with 5 minutes to spare. The lever left is the hot offset runs: a node set or start that
keeps the npn13G2's temperature from running away would take those 300 runs of the spec and
faults groups from about 12 s to about 3 s each, about 12 minutes on two cores.

KLU
~~~

ngspice 45 here is built with KLU and selects it with ``.options klu``, which a configuration
passes through ``[spice] options = "klu"``. It was evaluated on the first layout's extraction
(commit ``11ccbfe``), as the plan allows it: every bench at every corner with and without KLU,
``signoff run`` with ``--only spec`` on two copies of the configuration without faults, and the
plan's failing operating point, the nulling resistors 1.25 times long at ss 125 C, run with
ngspice on the deck that signoff wrote. ``benches/klu_nulling.py``, ``klu_cputime.py`` and
``klu_compare.py`` make those runs and comparisons. KLU is not adopted, because none of the three
conditions holds:

* The failing operating point does not converge under KLU with any option tried (node sets on the
  nulling nodes, ``pivrel``, ``pivtol``, ``gminsteps``, ``srcsteps``, ``noopiter``, ``itl1=1000``).
  ``gminfactor=3`` makes it converge, but the same netlist then fails at ff 125 C and fs.
* 17 of 285 runs fail under KLU and none under the default solver: every ``ota_noise`` run
  ("Noise simulation is not (yet) supported with 'option KLU'"), four ``ota_swing`` runs, two
  ``ota_op`` runs at ff 125 C, two offset samples at ss 125 C and two ``integ_ac`` runs with
  ``VCM`` moved.
* The figures differ. Most differ by less than 0.01 % of their row's limit, but ``ota_op`` at ss
  -40 C and 1.65 V reaches another operating point (0.952 uA of clamp current against 0.048 uA),
  and ``ota_swing`` gives 0 Vpp at ss -40 C.

KLU took 5,146 ngspice core-seconds against 6,078, 15 % less, part of it from runs that failed
early, and ``ota_cmstep`` and ``ota_startup`` were slower under it.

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
