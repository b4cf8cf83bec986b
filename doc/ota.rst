OTA datasheet (draft)
=====================

The OTA is a fully differential two-stage Miller amplifier for the first integrator of the
continuous-time modulator. An npn13G2 pair drives a folded cascode, whose outputs drive NMOS
common-source stages with PMOS loads. Each side is compensated by a MIM capacitor with an rppd
nulling resistor in series. The netlist ``cells/ota.spice`` is written by ``python3
cells/netlist.py`` from ``sizing/ota.json``, which holds the hand design below until the sizing
study replaces it. Every figure in this draft is from the schematic, because the layout is not
drawn yet.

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
``VCM``         input     common-mode reference, 1.0 V; only gates and the base of a four-unit
                          npn13G2 replica load it (base current below 0.1 uA)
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
   own mismatch sample. The NMOS tail (280/1 um, 28 fingers) mirrors 10 uA at 14:1. Its reference
   device has its drain held at the level of the pair's emitters by a cascode whose gate is set
   by a diode on the emitter of a four-unit npn13G2 replica with its base at ``VCM``. A 90 kOhm
   rppd between the cascode's drain and the mirror gate, with 5 uA drawn from the gate, gives the
   cascode its headroom. A plain diode mirror gave up to 25 % more tail current at ff 125 C,
   because the tail's drain sits at 0.23 V to 0.47 V over the corners.

Folded cascode
   PMOS folding sources (50/1 um) carry the pair's collector current plus about 33 uA into PMOS
   cascodes (48/0.3 um) and NMOS cascoded sinks (15/2 um under 30/0.3 um). The folding nodes sit
   at ``VCM`` + 0.15 V. A resistor string carrying 5 uA hangs from a PMOS replica of the cascode,
   and a servo amplifier sets the cascode gate so that the string's middle node equals ``VCM``.
   The string's top and bottom nodes (``VCM`` + 0.25 V and ``VCM`` - 0.1 V) carry the replica
   clamps that set both clamp gates.

Clamps
   On each folding node a PMOS high clamp (30/0.3 um) conducts 1 uA at ``VCM`` + 0.25 V, and an
   NMOS low clamp (10/0.5 um) conducts 1 uA at ``VCM`` - 0.1 V. Their drains are the pins
   ``VSS_CLAMP`` and ``VDD_CLAMP`` and nothing else, so ``ota_op`` reads their currents at the pins.

Second stage
   NMOS common source (105/0.25 um, 21 fingers) with PMOS loads of 300 uA fixed and 50 uA set by
   the output loop. Cc = 1.70 pF (cmim, 33.6 um square) and Rz = 520 Ohm (rppd 2 x 3.97 um).

Common-mode loops
   Both loops sense the output common mode through two 50 kOhm rppd resistors. The first-stage
   loop sets the folding sources: an NMOS pair compares the sensed level with ``VCM`` and its
   sensed side feeds the folding sources' diode at 5:1. The output loop trims the PMOS loads
   through a second pair. The first-stage loop has full authority over the folding current, so a
   start-up with the outputs at either rail cannot leave the first stage without current.

Hand calculation
----------------

The figures below use the operating point printed by ``ota_op`` (collector current per side
Ic = 66.2 uA at tt and 65.5 uA at ss 125 C, read with probe decks on the schematic at commit ``86f66c4``) and
textbook relations. Each is set against the simulated figure of the same run.

============================================ ========================= ==================== =========
quantity                                     relation                  hand                 simulated
============================================ ========================= ==================== =========
pair gm, tt (27 C)                           Ic / VT                   2.56 mS              2.56 mS
pair gm, ss 125 C                            Ic / VT, VT = 34.3 mV     1.91 mS              1.91 mS
UGF, tt                                      gm / (2 pi Cc), 1.70 pF   240 MHz              see table
UGF, ss 125 C                                gm / (2 pi Cc), 1.87 pF   163 MHz              see table
output pole, tt                              gm2 / (2 pi 2.3 pF)       460 MHz (gm2 6.7 mS)
nulling zero, tt                             1 / (2 pi Cc (Rz - 1/gm2)) 250 MHz, left half
folding-node pole, tt                        from the phase at F       about 400 MHz
noise at 1 MHz, tt                           see below                 3.3 nV/sqrt(Hz)      4.28
supply current, tt                           branch sum below          1.17 mA              1.16 mA
============================================ ========================= ==================== =========

The UGF is measured higher than gm / (2 pi Cc) because the nulling zero lies below the output
pole and lifts the gain near crossover. The simulated phase margin carries both.

Noise at 1 MHz, input-referred, differential, tt: the pair's collector shot noise is
2 x 2 q Ic / gm^2 = (2.54 nV)^2. Each folding source adds 4 k T gamma gm_f / gm^2 with
gm_f = 0.82 mS and gamma = 0.8, (1.82 nV)^2 for the two, and each sink adds the same with
gm_s = 0.34 mS, (1.17 nV)^2 for the two. The white sum is 3.34 nV/sqrt(Hz). The sign-off run gives
4.28 nV/sqrt(Hz). The remainder is the folding sources' flicker noise (the OTA's corner is near
250 kHz) and the base and emitter resistances, which the hand figure leaves out.

Current by branch at tt: folding sources 2 x 99 uA (the tail's 133 uA flows in them), second
stage 2 x 390 uA (the PW mirror gives 13 % more than its 350 uA ratio), common-mode loops
38 + 20 uA, and 105 uA of bias including ``IBIAS``. The sum is 1.17 mA, against 1.160 mA
simulated.

Headroom
--------

======================================== ============= ============= =========================
node                                     ss -40 C      ff 125 C      needed
======================================== ============= ============= =========================
tail drain (pair emitters)               231 mV        473 mV        above the tail's vdsat
tail vdsat (PSP ``vdss``)                96 mV         155 mV        at most 80 mV at ss -40 C
folding node                             1.17 V        1.16 V        ``VCM`` + 0.15 V
folding source VDS                       0.33 V        0.34 V        above its vdsat
first-stage output (second-stage gate)   0.45 V        0.23 V        sink and cascode in saturation
======================================== ============= ============= =========================

The first-stage output follows the second stage's VGS, which with the kit's low-threshold NMOS
is only 0.23 V at ff 125 C. The NMOS cascoded sink then leaves saturation and the gain at that
corner falls to about 60 dB. The tail's saturation voltage at ss -40 C is 96 mV, above the
plan's 80 mV, so the tail needs about twice its width.

Specification on the schematic
------------------------------

Every OTA row on the schematic at the seven corners, from ``signoff run
signoff/integrator.toml`` at commit ``c3418e9`` (spec group 101 s). The run takes its figures
from the schematic because the layout is not drawn, and ends SIGNOFF OPEN.

==================================== ====== ====== ======= ====== ====== ====== ======
row                                  tt     ss 125 ss -40  ff 125 ff -40 sf     fs    
==================================== ====== ====== ======= ====== ====== ====== ======
DC gain (dB), min 50                 88.9   81.2   91.9    64.6   91.9   89.3   88.6  
UGF (MHz), min 150                   246    149    395     170    380    244    248   
phase margin (deg), min 55           66.5   70.3   58.6    58.5   56.9   66.8   66.4  
noise at 1 MHz (nV/sqrt(Hz)), max 6  4.28   5.93   3.29    5.75   3.18   4.3    4.27  
supply current (mA), max 1.2         1.16   1.09   1.15    1.16   1.21   1.16   1.16  
start-up error (mV), max 10          45.2   80.7   302     24.9   308    42.1   44.5  
flicker corner (kHz), stretch max 50 230    219    248     207    232    226    235   
output swing (Vpp), stretch min 1.2  1.63   1.14   1.78    1.3    1.73   1.62   1.62  
clamps idle, 1.5 V (uA), max 1       0.0487 0.0845 0.00764 0.192  0.036  0.0398 0.0589
DC gain at 1.65 V (dB), min 50       89.8   82.2   92.9    65.3   92.8   90.2   89.5  
CM overshoot (%), max 20             74.9   refused 66.4    88.0   101    79.6   73.1  
==================================== ====== ====== ======= ====== ====== ====== ======

=================================================== =========================================
row                                                 figure
=================================================== =========================================
offset, 3 sigma of 60 samples, tt                   1.78 mV (mean - 3 sigma -1.58 mV)
offset, 3 sigma of 60 samples, ss 125 C             2.35 mV
offset, 3 sigma of 60 samples, ff 125 C             2.36 mV (mean - 3 sigma -2.08 mV)
clamps idle at 1.65 V, largest of the seven corners 0.153 uA at ff 125 C
=================================================== =========================================

The common-mode overshoot is read by ``post_cmstep.py`` from each run's ``post.log``. At ss 125 C
the output common mode moved only 22.6 mV for the 50 mV step, and the script refused the run
rather than print an overshoot.

``signoff sim signoff/integrator.toml ota_op --schematic --corner ss_cold --at vcm=0.95`` at
commit ``86f66c4`` gives a tail VDS of 181 mV at 1.5 V and 180 mV at 1.65 V, against the tail's
saturation voltage of 96 mV at ss -40 C (PSP ``vdss`` at ``VCM`` = 1.0 V, read with a probe deck
at the same commit). The tail stays saturated with ``VCM`` 50 mV low. The output common mode
was 901 mV in that run, 49 mV below ``VCM``.

Known misses of the hand design
-------------------------------

The rows missed on the schematic stand in ``signoff/pending`` with their best figure, and the
sizing study (issue 5) is to close them.

* Unity-gain frequency at ss 125 C, 149.2 MHz against 150 MHz.
* Supply current at ff -40 C, 1.212 mA against 1.2 mA.
* Common-mode overshoot, 66 % to 101 %, and a refused run at ss 125 C. The first-stage loop
  senses the output common mode and sets the folding sources through their diode, whose pole
  (the folding sources' gate capacitance over 1/gm of a 20 uA diode) sits near the loop's
  crossover.
* Start-up error, 25 mV to 308 mV. The output common mode settles 35 mV to 60 mV below ``VCM``
  at most corners because both common-mode loops have low DC gain, and at the cold corners the
  loop is still moving 5 us after the ramp.
* The stretch rows flicker corner (207 kHz to 248 kHz, the folding sources are 50/1 um) and
  output swing at ss 125 C (1.14 Vpp).

Other weaknesses found and not mended:

* The output common mode is held only to within about 60 mV of ``VCM``, which no row reads
  directly.
* The tail's saturation voltage at ss -40 C is 96 mV, above the 80 mV of the plan.
* At ff 125 C the first-stage output sits at 0.23 V and the NMOS cascoded sink leaves
  saturation, so the gain there is 64.6 dB against 81 dB to 92 dB elsewhere. The integrator
  needs at least 66 dB of loaded gain at the hot corners.
* With the outputs tied to the inputs (``ota_offset``, ``ota_cmstep``, ``ota_startup``), a DC
  state with the pair cut off exists. The benches start from node sets near the operating
  point, and ``ota_startup`` did not end in that state at any corner, but nothing rules it out.
* The benches add ``.options rshunt=1e12`` because the operating point at fs and 1.65 V did not
  converge without it.
