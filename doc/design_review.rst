Design review
=============

The plan of the OTA and the first integrator was reviewed three times before any block was built, a fourth time after the hand design, when the plan gave the tail a temperature shape, and a fifth time after the first layout, when the plan made the Miller capacitors follow the trim code and set the second layout's targets and the sign-off's cost. The first review worked each case by hand from the kit's model cards and the process specification, and the plan was fixed after it. The second review read the fixed plan and the specification, and neither of these two ran a simulation. The third review read the changed OTA sections and simulated single devices. Each finding below names the case that fails, the fix taken into the design, and the test or sign-off run that will show the fix holds. A run marked *planned* has not landed yet, and the finding stays open in ``signoff/pending`` through the row it names.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - The kit's mismatch model draws a 10 % area error for every npn13G2 instance, whatever its emitter count. With two units per side (ABBA) the pair alone gives 3 x 25.85 mV x 0.1 x sqrt(2/2) = 7.9 mV of 3 sigma offset against 3 mV.
     - high
     - 32 separate Nx = 1 instances per side in one 8 x 8 common-centroid array, never written with ``m``. Offset budget 1.94 mV for the pair and 2.2 mV for the MOS devices. The sizing is accepted only after 60 samples at two seeds.
     - The test cell ``tc_npn_pair_8x8`` (32 separate instances per side, named ``tc_npn_pair_max`` until commit c761121) and its row ``npn_pair_offset`` in ``signoff/primitives.toml``: 60 samples on the extracted cell at tt gave mean plus and minus 3 sigma of 1.89 and -2.01 mV against the hand figure of 1.94 mV. Planned: ``ota_offset`` with 60 samples at two seeds on the schematic. The ``offset`` row on the extracted OTA (48 instances a side in rows of one device, ``signoff run signoff/integrator.toml`` on the tree of commit 8c2131b): -1.95 to 1.76 mV at tt, -2.62 to 2.38 mV at both 125 C corners (``doc/ota.rst``).
   * - 2
     - The OTA rows do not carry the integrator row. At 100 kHz an OTA of 55 dB and 165 MHz gives a complex error of 17.8 %, and the 5.1 kOhm next-stage load lowers the second stage's gain, which ``ota_ac`` never sees.
     - high
     - Error budget with every term. At the hot corners the loaded gain must be at least 66 dB and the unity-gain frequency at least 170 MHz. The sizing study simulates ``integ_ac`` itself, and the wiring capacitance across the feedback capacitor is taken off its drawn fixed part.
     - ``tests/test_post_integ.py`` checks ``post_integ.py`` against the hand value, 17.75 % at 100 kHz (A0 = 562, 165 MHz). ``integ_ac`` ran on the schematic at all seven corners in ``signoff run`` at commit 12fad0a (``doc/integrator.rst``), 2.96 % to 11.0 %. Planned: ``integ_ac`` on the extracted netlist.
   * - 3
     - Halving the emitter area cannot fail the noise row. At a fixed tail current gm and shot noise stay the same, and only the base and emitter resistance double. With 32 instances per side they are under 10 Ohm, so noise rises by about 1 % (5.40 to 5.44 nV/sqrt(Hz) at ss 125 C).
     - high
     - The ``[[fault]]`` entry on ``spec:input_noise`` stays, and its miss is listed with this calculation. A second entry with the same patch fails ``spec:offset``, where 3 sigma rises by sqrt(2).
     - The pair now has 48 instances per side. The kit's model card gives rbx = 37.5 Ohm, rbi = 118.9 Ohm and re = 32.2 Ohm for one Nx = 1 instance at 125 C with the wcs factors, 189 Ohm in all, so halving to 24 instances per side adds 7.9 Ohm in series with the differential input. Its 4 k T R = (0.42 nV)^2 takes the noise at 1 MHz from 5.745 to 5.760 nV/sqrt(Hz) (+0.26 %). ``ota_noise`` at ss 125 C on the schematic of commit 9adf2ac, run with a probe deck and the pair cut to 24 instances per side, gave 5.776 nV/sqrt(Hz) (+0.54 %), against 5.745 for the committed pair. The simulated rise is twice the hand figure, and both are far below what the row can see. On the point of the second round's attempt 3 (``sizing/ota.json`` at commit ``4ac54e9``), the study's ``ota_offset`` runs over seeds 1 to 60 on the schematic gave -1.50 mV to 1.74 mV at tt and -1.99 mV to 2.32 mV at ss 125 C with 48 instances per side, the sign-off's own figures, and -2.00 mV to 2.48 mV at tt and -2.65 mV to 3.32 mV at ss 125 C with 24. The patch therefore does not fail the locked ``offset`` row, which judges mean + 3 sigma at tt against 3 mV, and does fail the own row ``offset_hot`` at ss 125 C. On the extracted netlist (``signoff run signoff/integrator.toml`` on the tree of commit 8c2131b, faults group) the halved pair, which passes lvs, gave 5.39 against 5.36 nV/sqrt(Hz) at ss 125 C (+0.6 %), and -2.11 mV to 1.95 mV at tt against -1.95 mV to 1.76 mV: both entries miss and are listed in ``signoff/pending``. A third entry with the same patch, on ``spec:offset_hot``, also missed: -2.82 mV to 2.60 mV at ss 125 C against -2.62 mV to 2.38 mV, where the drawn schematic with the same patch gives -2.64 mV to 3.33 mV over the same 60 seeds. The halved pair's 3 sigma sits on the row's edge, inside the scatter of a 60-sample estimate.
   * - 4
     - A deleted guard ring passes DRC and LVS. The npn13G2 PCell draws its own Activ and pSD ring, which with the neighbouring rings meets LU.b, and LVS takes taps as wires while the substrate is still tied by the other rings.
     - high
     - The project's own check, ``jointcells.checks.guard_rings``, demands a closed, contacted ring on its tie net round every npn13G2 and MOS device. It is run as a ``command`` fault entry with ``says``, and ``lvs`` as a second entry where the deleted ring is a well's only tie.
     - Tests of the check in ``tests/test_guard_rings.py`` (a gap, an uncontacted ring, a device outside every ring, the npn13G2's own ring alone, a missing and a garbled file). The entry ``delete_guard_ring`` in ``signoff/integrator.toml``: ``make check-rings`` passes on the clean copy and prints "no guard ring encloses npn13G2" on the copy whose generator draws the pair with ``ring=False`` (``signoff run`` on the tree of commit 8c2131b). No lvs entry: every other ptap ring of the OTA still ties the substrate to ``VSS``, so the deleted ring is no well's only tie.
   * - 5
     - The npn13G2 VCE passes 1.4 V when an output clips. The switched-off npn's folding source drives its collector to VDD, so VCE = 1.5 - 1.0 + 0.83 = 1.33 V at ss -40 C, and a dip of the virtual grounds of 70 mV or more passes BVCEO. At 1.65 V it is 1.48 V with no dip.
     - high
     - A clamp on each folding node near VCM + 0.3 V. ``integ_step`` records the lowest virtual-ground common mode and the tail's VDS.
     - Planned: ``integ_step`` at all seven corners and at 1.65 V on the extracted netlist.
   * - 6
     - The input common-mode window at -40 C was 20 mV, not 50 mV. The plan added 0.83 + 0.15 V to 0.95 V, but the sum is 0.98 V, so a 50 mV step of ``VCM`` or the DAC's common-mode current takes the tail out of saturation.
     - medium
     - 2.2 uA per instance (VBE about 0.79 V at ss -40 C) and a tail of at most 0.08 V saturation voltage, so the pair works down to 0.87 V. ``ota_cmstep`` steps ``VCM`` both ways, and the DAC returns its common-mode current within 1.3 uA.
     - On the schematic at commit 9adf2ac: ``signoff sim signoff/integrator.toml ota_op --schematic --corner ss_cold --at vcm=0.95`` gives a tail VDS of 180 mV against a ``vdss`` of 96 mV, so the tail stays saturated, although its saturation voltage is above the 0.08 V of this fix (``doc/ota.rst``, Headroom). In ``signoff run`` at the same commit the downward step of ``ota_cmstep`` settles at every corner with at most 0.009 % overshoot. Planned: both on the extracted netlist.
   * - 7
     - The phase-margin corner was never sized. With a constant ``IBIAS`` the pair's gm is 1.7 times higher at -40 C than at 125 C, and with bcs capacitors the unity-gain frequency rises about 2.1 times from ss 125 C to ff -40 C while the non-dominant poles rise less. 60.5 deg at ss 125 C becomes 52 to 55 deg at ff -40 C.
     - medium
     - Every sizing trial simulates all seven corners, with a guard of 60.5 deg at each.
     - Planned: ``sizing/ota.json`` with the phase margin at every corner. ``ota_ac`` on the extracted netlist (tree of commit 8c2131b): 47.3 deg at ff -40 C and 45.7 deg at ff 125 C, both under the 55 deg row and listed in ``signoff/pending`` (``doc/ota.rst``, Loss after extraction).
   * - 8
     - CI passed when no verdict was printed. It failed only on the text SIGNOFF FAIL or ERROR, so a failing pytest that stopped ``make test`` before sign-off, or a killed run, both passed.
     - medium
     - ``.ci/run`` runs under ``set -euo pipefail``, fails on any non-zero exit, and fails whenever a run's last line is not SIGNOFF PASS or SIGNOFF OPEN.
     - ``.ci/run`` and the ``signoff-%`` rule of the ``Makefile``. In a scratch clone, a planted failing test made ``.ci/run`` exit 2 before sign-off, and a stand-in for ``signoff`` that printed no verdict and exited 0 made it exit 2 as well.
   * - 9
     - The flicker target misses the stretch row. With the folding sources at half the pair's white noise the OTA's corner is about 0.29 times theirs, so a corner of theirs below 1 MHz allows 290 kHz against 50 kHz.
     - low
     - The folding sources' own flicker corner is held below 150 kHz.
     - Planned: the ``flicker_corner`` stretch row at all corners.

Two details were left to the designers: the exact clamp device, with whether the output pull-down is also limited for symmetric clipping, and the split of the offset budget among the MOS devices.

Second review
-------------

The second review read the fixed plan and the specification. Its cases concern the OTA and the integrator, which are not built yet, so none could be simulated on the block. Only the input pair's share of case 2 could be run, on the pair's test cell. Each case is taken into the plan below and stands in ``signoff/pending`` on the row it bears on.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - In overload the conducting npn must carry the whole 140 uA tail, but its folding source gives only 100 uA. Its cascode turns off, it saturates, and its base supplies the missing 40 uA through 15.625 kOhm, pulling the virtual ground down by about 0.63 V to the input pair's lower limit. On release the tail collapses. The VCE row still passes, because ``vg_cm_min_v`` is only recorded.
     - high
     - The amplifier must limit without loading its virtual ground: either each folding source carries more than the tail current, with the noise budgeted again, or a low-side clamp on each folding node supplies the difference. ``integ_step`` gets a pass limit on ``vg_cm_min_v``.
     - Planned: ``integ_step`` at all seven corners with the new limit, as a row of ``signoff/integrator.toml``.
   * - 2
     - The offset budget holds at 27 C only. The pair's offset is proportional to VT, which is 34.3 mV at 125 C, so the pair gives 3 x 34.3 mV x 0.1 x sqrt(2/32) = 2.57 mV, and with 2.2 mV from the MOS devices the total is 3.4 mV against 3 mV. The sizing study's 60-sample check names no corner.
     - high
     - Budget the offset at 125 C: the MOS devices are held to 1.5 mV there, or the pair gets at least 51 instances per side. The two-seed acceptance check runs at both hot corners.
     - The pair's share is as calculated. ``signoff sim signoff/primitives.toml prim_npn_offset --corner tt --schematic --samples 60`` gave a sigma of 0.675 mV at 27 C on the 8 x 8 cell (figure ``offset_8x8_mv`` since commit c761121), and with ``--at temp=125`` 0.909 mV, so 3 sigma rises from 2.03 to 2.73 mV, in the ratio of the thermal voltages. Planned: ``ota_offset`` with 60 samples at ss 125 C and ff 125 C in the sizing study, and a row of ``signoff/integrator.toml`` at the hot corners.
   * - 3
     - At 1.65 V the clamp turns the first stage off. The folding node sits about 0.25 V below VDD, which at 1.65 V is above the clamp level of VCM + 0.3 V, so the clamp takes the cascodes' current and the OTA has no gain before the overload step. The row at 1.65 V reads only VCE, which the clamp keeps low, so it passes on a dead amplifier. A ``VCM`` 50 mV low removes the whole margin at 1.5 V too.
     - high
     - The PMOS cascode bias is derived from ``VCM``, so that the folding node stays well below the clamp at either supply. ``integ_step`` fails when the clamp conducts significantly at the operating point.
     - Planned: ``integ_step`` at 1.5 V and 1.65 V with a limit on the clamp current at the operating point.

Third review
------------

The third review read the changed OTA sections against the specification and simulated single sg13_lv devices at ss, tt and ff from -40 C to 125 C (DC sweeps only, no OTA). Each of its five cases is taken into the plan and stands in ``signoff/pending`` on the row it bears on. The cases keep the numbers under which they were filed. Case 15 replaces the fix of the second review's case 2: the pair grows to 48 instances per side instead of 51, and the budget keeps a guard against the scatter of a 60-sample estimate.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 13
     - The low clamp conducts at the operating point. With its gate at VCM + 0.45 V, the kit's NMOS, whose threshold with body effect is 0.15 to 0.3 V below the value assumed, carries 0.4 to 3.7 uA at ff 125 C (W = 5 to 20 um, L = 0.5 um) with the folding node at 1.25 V, and more at 1.65 V. It trips at 1.22 to 1.30 V rather than 0.95 V, and its conductance shunts the folding source.
     - high
     - The trip level is set instead of the gate voltage. A diode-connected replica of the clamp carries about 1 uA with its source held at VCM - 0.1 V, and its gate drives the clamp's gate (1.1 to 1.35 V over the corners). The folding node then sits 0.25 V above the trip.
     - The project's row "clamps idle" (``ota_op.clamp_current_ua`` at most 1 uA) at every corner, at 1.5 V and 1.65 V: on the schematic in ``signoff run`` at commit 9adf2ac, 0.19 uA at ff 125 C and 1.5 V is the largest of the 14 runs. Planned: the same row on the extracted netlist.
   * - 14
     - The clamp-current row cannot be read after extraction. A device current needs an ``@m`` name, and extraction renumbers the devices, so the run would stop with an error and the row would fail at every corner.
     - high
     - The clamps' supply terminals are the OTA pins ``VDD_CLAMP`` and ``VSS_CLAMP``, which the integrator ties to ``VDD`` and ``VSS``, and ``ota_op`` reads the currents in these pins.
     - Planned: ``ota_op`` on the extracted OTA, with LVS matching both pins.
   * - 15
     - The hot offset budget lies inside the scatter of its own estimate. Mean plus 3 sigma over 60 samples scatters by about 0.3 mV, so a design at 2.9 mV fails a fixed-seed row about one time in three, and 32 instances per side already take 2.73 mV at 125 C.
     - high
     - The budget is 2.7 mV at 125 C. The pair has 48 instances per side in an 8 x 12 array (2.23 mV scaled from the 8 x 8 cell) at 1.46 uA each, the MOS devices are held to 1.5 mV, and the sizing is accepted only after 300 samples.
     - The pair's share: the test cell ``tc_npn_pair_max`` (8 x 12, 48 instances per side at 1.46 uA) and its row ``npn_pair_offset_ota`` in ``signoff/primitives.toml``. ``signoff sim signoff/primitives.toml prim_npn_offset --corner tt --samples 60`` at commit 09fab1d gave 3 sigma of 1.58 mV at 27 C and, with ``--at temp=125``, 2.14 mV at 125 C on the extracted cell, against the hand figures 3 x VT x 0.1 x sqrt(2/48) of 1.58 and 2.10 mV and the budget's 2.23 mV. Planned: the sizing study's acceptance with 300 samples at tt, ss 125 C and ff 125 C, and the project's row "offset when hot".
   * - 16
     - The folding source's headroom falls when ``VCM`` rises. With the folding node at VCM + 0.25 V the folding source has 0.20 V at VCM = 1.05 V, and a PMOS sized for its noise share (W/L = 128/2 at 100 uA) falls from 202 kOhm at 0.5 V to 9.8 kOhm at 0.20 V. That costs about 9 dB of loaded gain at ss 125 C, where the hand-sized point had 9.7 dB of margin.
     - medium
     - The folding node sits at VCM + 0.15 V, and gain and the integrator response are checked with ``VCM`` 50 mV high and low.
     - Planned: the project's row "integrator response with VCM moved" (``integ_ac`` with ``VCM`` at 0.95 V and 1.05 V) at every corner, and the sizing study's check of gain with ``VCM`` moved.
   * - 17
     - A narrow high clamp cannot both stay idle and hold the node. At ss -40 C the subthreshold slope is 56 mV per decade, so going from 1 uA to 70 uA takes 258 mV at W/L = 20. The switched-off side's node then rises to 1.51 V at 1.65 V, and VCE reaches 1.41 V with the virtual ground at its 0.90 V floor.
     - medium
     - A wide high clamp (W/L about 200) trips at VCM + 0.25 V, so the node stays near 1.38 V and VCE at or below 1.3 V. Its capacitance is counted in the folding node's pole.
     - Planned: ``integ_step`` at ss -40 C at 1.5 V and 1.65 V, and the phase margin of ``ota_ac`` at ff -40 C, both on the extracted netlist.

The replica references of both clamps and of the cascode gates, and the clamp sizes, were left to the design.

Fourth review
-------------

The fourth review read the plan's temperature shape of the tail, simulated the change at every
corner with ideal sources in place of the generator and its own operating-point decks, and found
five faults. All are taken into the plan and into issue 16. The cases keep the numbers
under which they were filed. The runs named below are on the schematic of the point that the
second sizing round's attempt 3 chose (``sizing/ota.json`` at commit ``4ac54e9``), with the
transistor-level generator: ``signoff run signoff/integrator.toml`` at commit ``dba522c`` unless
another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 18
     - The first-stage common-mode loop cannot follow the folding current. With an exponent of 0.75 and Cc of 37 um the folding sources' diode current spans 17.7 uA at ss -40 C to 24.3 uA at ss 125 C, about 0.45 V of ``VR`` at the loop's 9.2 uS. ``VR`` sits at its floor at 125 C, the output common mode is 1.068 V to 1.073 V at ss 125 C, and ``ota_startup`` reads 69 mV to 74 mV against 10 mV.
     - high
     - Each of the loop's two tails has a constant part from ``IBIAS`` and a part mirrored from the generator, in proportions fitted so that the tail follows the folding current over the folding diode's ratio at every corner; the loop pair is symmetric (8/1 um on both sides), and its degeneration is 51 kOhm.
     - ``ota_op``'s output common mode at the seven corners: 997.1 mV to 999.4 mV at 1.5 V and 1000.2 mV to 1002.4 mV at 1.65 V (the clamp rows' runs). ``ota_startup`` at the seven corners: 0.56 mV to 2.92 mV (row ``startup``). The sizing study's ``output_cm`` constraints read the same in every trial.
   * - 19
     - The overload virtual-ground row gets worse, and no trial of the sizing runs ``integ_step``. At ss 125 C ``vg_cm_min_v`` is 0.888 V on the hand design and 0.861 V to 0.864 V with the share, and at 1.65 V 0.886 V.
     - high
     - Every trial of the sizing runs ``integ_step`` at ss 125 C and ff 125 C, at 1.5 V and 1.65 V, with a floor of 0.91 V as a constraint; the low clamp's trip is a knob.
     - The own row ``vg_cm_overload`` at the 14 runs: 0.920 V at ff 125 C and 1.5 V is the least, met against 0.90 V and above the sizing's 0.91 V constraint. The point of attempt 1 gave 0.907 V at ss 125 C, under that constraint (``doc/sizing.rst``).
   * - 20
     - The output common-mode constraint of the sizing (15 mV) is looser than the start-up row: with an exponent of 0.3 ``ota_op`` reads 1014.6 mV at ss 125 C, inside 15 mV, and ``ota_startup`` then reads 14.7 mV and 14.0 mV at the hot corners against 10 mV.
     - medium
     - The constraint is 9 mV, and ``ota_startup`` runs at both hot corners in every trial with a 9 mV constraint.
     - ``ota_startup`` at the seven corners: 2.92 mV at fs is the most (row ``startup``).
   * - 21
     - The current budget has no room for the generator. The schematic draws 1.124 mA at tt; with the share and Cc of 37 um it draws 1.178 mA at ff 125 C and about 1.202 mA with a 10 uA generator branch. The second stage's load mirror gives 394 uA per side against its 350 uA ratio.
     - medium
     - The generator's own branch carries about 2 uA and is mirrored up with fingers of one width; the wide family's sink is sized so that its diode carries its ratio, and the loads carry 349 uA per side at tt.
     - Row ``supply_current`` at the seven corners: 1.186 mA at ff 125 C is the most. The budget by branch at tt and ff 125 C is in ``doc/ota.rst`` (``benches/ota_margins.sp`` at commit ``4ac54e9``): 1.078 mA and 1.186 mA, of which 84 uA and 111 uA in the common-mode loops, twice the plan's share.
   * - 22
     - The generator's formula and its start-up claim contradict each other: n VT ln K / R holds only when a mirror forces equal currents, the self-biased cell with a zero-current state. Fed from ``IBIAS``, I2 R = n VT ln(K I1 / I2), whose exponent is L / (1 + L).
     - low
     - The ``IBIAS``-fed form, with no zero-current state and no start-up circuit, K = 30 on the chosen point.
     - The tail at -40 C, 27 C and 125 C at tt against the hand formula (``doc/ota.rst``, ``benches/ota_generator.sp`` at commit ``4ac54e9``): with n the mean of the two devices' slope factors the generator's current lies 2.5 % to 3.9 % above the simulated one and the tail 0.8 % to 4.9 %; with the n of the wide device alone 6.8 % to 7.4 % below. ``ota_startup`` with the transistor-level generator at the seven corners, as for case 20.


Fifth review
------------

The fifth review read the plan after the first layout (commit ``59fff6c``), which made the Miller
capacitors follow the integrator's trim code, set the second layout's targets and planned the
sign-off's cost, and simulated on copies of that layout's extracted netlist and the sign-off's
decks. It found five faults, all taken into the plan. Cases 24 and 26 are covered by the second
layout and the cheaper sign-off, and cases 23, 25 and 27 come with the Miller banks and the fifth trim
bit (issue 25). The runs named below are ``signoff run signoff/integrator.toml`` at commit
``41a7797`` on 8 cores and ``.ci/run`` on a clean clone of commit ``41a5a09`` on two cores
(``doc/ota.rst``, Layout and Sign-off cost).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 24
     - CI stays over 60 minutes unless KLU is adopted, and the extracted device target cannot be met. ``.ci/run`` took 47.7 minutes with the integrator's rows on its schematic, and those rows on an extracted netlist add about 34, about 82 in all. Cutting 80 of the 120 dummies saves at most a sixth. The schematic's fingers alone extract to 564 devices, against a target of 600 less 40 dummies. KLU failed one operating point in 84, so a CI of about 475 simulations would fail about five. ``integ_ac`` ran one AC sweep for each of 16 codes.
     - high
     - The sign-off is planned to 60 minutes without KLU. ``integ_ac`` chooses the code in the deck and runs one sweep, ``ota_ac`` and ``ota_noise`` drop their separate operating point, ``ota_offset`` has node sets at the extracted operating point, and the own rows at 1.5 V share the binding rows' runs. The dummies are at most 40, every one on its ring's rail. The device target is dropped for the dummy count. KLU is taken only once its failing point converges and every bench agrees.
     - Per-bench core-seconds on the second layout's extraction (``benches/run_times.py``): 4,366 in the spec group on 8 cores, ``integ_ac`` 730 to 110 on the first layout. ``.ci/run`` on two cores: 46.9 minutes, spec about 1,410 s and faults 1,092 s; with the integrator extracted about 55 minutes are planned. Missed: the 35 minutes planned before the integrator's rows, because the offset runs at 125 C still go through gmin stepping (the npn13G2's self-heating runs away in the first Newton iterations). KLU, evaluated on the first layout's extraction: the failing point still fails, 17 of 285 runs fail (every ``ota_noise`` run among them), and ``ota_op`` at ss -40 C and 1.65 V finds another operating point, so it is not adopted. The second layout has 38 dummies and 672 extracted devices.
   * - 26
     - Three wiring targets of the second layout lie at or below what the pair array carries by itself. The pair's test cell ``tc_npn_pair_rows`` (the OTA's 8 x 12 array) extracts 45.1 fF on each base against a 30 fF target for ``INP``, about 94 fF on the joined emitters against 60 fF for ``E``, and 43.4 fF on each collector, which left 7 fF of the 50 fF target for ``FP`` outside the array.
     - medium
     - Targets from the array's floor (``FP`` and ``FN`` 60 fF, ``E`` 110 fF, ``INP`` and ``INN`` 50 fF). The pair's tracks are 0.2 um wide and move up, collectors to Metal3, bases to Metal5 and emitters to Metal4, and the test cell is extracted again.
     - ``tc_npn_pair_rows`` in the primitives' sign-off (``doc/primitives.rst``): bases 45.1 to 42.0 fF, collectors 43.4 to 40.3 fF, joined emitters 94.1 to 91.8 fF. The units' own metal is most of each emitter's 49.8 fF. The second layout (``make wiring`` on the sign-off's extraction): ``INP`` 45.6 fF and ``INN`` 46.7 fF, met; ``FP`` 89.8 fF, ``FN`` 90.8 fF and ``E`` 139.8 fF, missed, because the folding rows add about 38 fF to ``FP`` and the tail row 28 fF to ``E`` before any routing.
