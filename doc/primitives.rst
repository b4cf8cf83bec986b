Primitives library
==================

``jointcells`` draws the matched devices of the analog blocks on IHP SG13G2. Every primitive is a Python function that takes a ``klayout.db.Layout`` and its parameters, places the kit's ``SG13_dev`` PCells, draws its own routing, taps and guard ring with ``klayout.db`` shapes, and returns a ``Block``: the cell and its labelled pins by net name. The same parameters give the same GDS bytes.

All coordinates are in nm (the database unit is 1 nm) and lie on the 5 nm grid. Parameters are given in um and snapped to the grid before a PCell is called, and MOS finger widths are snapped to 10 nm.

Kit and layers
--------------

``jointcells.pdk.load_kit(name="ihp-sg13g2")`` reads the kit under ``$PDK_ROOT``. Layer numbers come from the kit's KLayout layer table (``sg13g2.lyp``) and rule values from the PCell library's technology file (``sg13g2_tech.json``). Any other kit name raises ``KitError``.

.. list-table::
   :header-rows: 1

   * - call
     - returns
   * - ``kit.layer("Metal1")``, ``kit.layer("Metal1.pin")``, ``kit.layer("Metal1.text")``
     - layer and datatype: drawing (8/0), pin (8/2) and the label layer the kit's LVS reads (8/25)
   * - ``kit.rule_um("M1.b")``, ``kit.rule_nm("Cnt.a")``
     - a rule under its name in the layout rules, in um, or in nm rounded up to the grid
   * - ``kit.snap(um)``
     - a length in nm on the 5 nm grid

PCell front end
---------------

``jointcells.pcell.place(layout, device, **parameters)`` makes one variant of ``nmos``, ``pmos``, ``nmosHV``, ``pmosHV``, ``rppd``, ``cmim``, ``npn13G2``, ``ptap1`` or ``ntap1``. Lengths are numbers in um, and ``w`` of a MOS device is the total width of all ``ng`` fingers. The library is loaded headless from the kit's ``python`` folder. After the call the cell is checked for every layer the device must hold, and a MOS device for one contacted Metal1 rail per source and drain, and ``PCellError`` names what is missing.

Routing helpers
---------------

.. list-table::
   :header-rows: 1

   * - function
     - draws
   * - ``box(cell, layer, db.Box)``
     - one rectangle; off-grid corners raise ``RouteError``
   * - ``wire(cell, layer, start, end, width)``, ``path(cell, layer, points, width)``
     - Manhattan wires, extended by half their width at each end, no narrower than the layer's minimum width
   * - ``via_stack(cell, bottom, top, db.Box)``
     - cuts and metal from ``Activ`` or ``GatPoly`` up to any metal, as many cuts as fit; the Activ and its implant belong to the caller
   * - ``pin(cell, name, metal, db.Box, block)``
     - the metal, its pin shape and a text label on the metal's label layer, and records the pin in the block

A pin must be labelled in the top cell of a layout for sign-off, so a block that places primitives labels its own pins.

Patterns
--------

Matched devices are placed from a pattern of letters: ``A``, ``B``, ``C`` name devices and ``D`` marks a dummy. Rows are separated by ``/``, for example ``AB/BA``. ``jointcells.pattern.common_centroid(pattern, devices)`` refuses a pattern with an unknown letter, ragged rows, a device with no unit, or devices whose centroids do not coincide, and every primitive calls it before it draws anything. ``two_device_grid(rows, columns)`` gives a checkerboard where a half turn keeps each unit's device, and otherwise rows of ``ABBA`` mirrored about both axes.

Guard ring
----------

``guard_ring(layout, enclosed, kind="ptap", width_um=0.42, space_um=0.6, name=None, parent=None, label=True, net="TIE")`` draws a closed ring round a box: Activ, a row of contacts along each side and Metal1, all continuous. A ``ptap`` ring has pSD grown by pSD.c on every side, and an ``ntap`` ring sits in an NWell that covers the whole enclosed box and grows by NW.e past the ring. The contacts along the vertical sides are spread between the top and bottom rows with equal gaps, so that no gap round the corners is much larger than Cnt.b. With ``parent`` the ring is drawn into that cell, and with ``label=False`` its net is left for the primitive to name. The returned block also carries the ring's ``outer`` and ``inner`` boxes. The default space clears the ring's pSD from a device's n+ Activ, and a resistor's pSD and EXTBlock need at least 0.5 um.

npn13G2 pair
------------

``npn_pair(layout, pattern, nx=1, dummies=False, name=None, ring_space_um=None, ring=True)`` places one npn13G2 PCell instance for every letter of the pattern and never uses ``m``, because the kit's mismatch model draws a 10 % area error for each instance. The pattern must give A and B equal unit counts about one centroid, and a dummy must reach the edge of the array through other dummies. ``dummies=True`` adds a border of dummies, whose collector, base and emitter are tied to the substrate. ``ring=False`` leaves out the substrate ring and the ``SUB`` pin, for the OTA's deleted-ring fault, and refuses dummies.

The units sit at the pitch read from the PCell (5.80 x 6.21 um at Nx = 1), so that neighbouring units share their own Activ and pSD rings. Rows below the middle are drawn upside down. In a row with both devices, collector and base tracks run on Metal2 along the row and emitter tracks on Metal3, and the device that takes the far track alternates from row to row, so that A and B have the same wire lengths on the same layers. Metal4 buses over the end columns, 0.3 um wide at a 0.8 um pitch, gather each net, A on the left and B on the right. A ptap guard ring encloses the whole array, 10 nm outside the units' pSD.

.. list-table::
   :header-rows: 1

   * - pin
     - layer
     - net
   * - ``CA``, ``BA``, ``EA``, ``CB``, ``BB``, ``EB``
     - Metal4
     - collector, base and emitter of A and B
   * - ``SUB``
     - Metal1
     - the substrate ring, and every dummy

A row that holds units of one device only draws that device's three tracks, and a row with both devices draws all six. Rows of one device thus keep the two sides' collectors, bases and emitters from running side by side. Their tracks are 0.2 um wide, and collector, base and emitter each take their own metal outside the two middle rows.

.. list-table::
   :header-rows: 1

   * - track in a row of one device
     - metal
     - place
   * - collector
     - Metal3
     - in the gap, next to the collector strips
   * - base
     - Metal5, or Metal3 in the two rows whose bases face each other across the middle
     - in the gap, next to the base strips
   * - emitter
     - Metal4
     - over the middle of the emitters' Metal2

Collector and base reach their tracks by a Metal1 riser and a via stack at every unit, and the emitter by a stack from its Metal2. A landing that no track or strip joins on its metal is grown to a 0.38 um square, the least that meets Mn.d (0.144 um2). The two facing base tracks stay on Metal3 because on Metal5 they couple more to each other. The currents are small against the kit's limits, which stand in the process specification (``SG13G2_os_process_spec.pdf`` in ``$PDK_ROOT/ihp-sg13g2/libs.doc/doc``, section 2.15, for 11 years at 105 C) and not in the layout rules. Metal2 to Metal5 lines of 0.2 to 0.3 um carry 0.6 mA, Metal1 lines of 0.16 to 0.36 um carry 0.36 mA, and each Via1 to Via4 cut carries 0.4 mA. With at most 1.5 uA a unit on any terminal, a row track carries at most 18 uA and a bus at most 72 uA.

The input pair of the OTA is 8 rows of 12 units in rows of one device, A B B A B A A B from the top (test cell ``tc_npn_pair_rows``), without dummies, 48 units a side. The order is common-centroid to second order in y (the sums of the row indices and of their squares are equal for A and B), each row is symmetric in x, and each side has 18 of the 36 edge units. It replaced the checkerboard ``two_device_grid(8, 12)`` (``tc_npn_pair_max``), whose six tracks in every row coupled the two sides. Extracted by ``signoff run signoff/primitives.toml`` (pex, parasitics ``c``), each collector carried 43.4 fF of wiring in rows against 111.5 fF in the checkerboard, and the coupling between the sides fell from 48.7 fF to 0.0 fF between the collectors, 54.5 fF to 1.5 fF between the bases and 56.2 fF to 2.7 fF between the emitters. These figures precede the lighter tracks below. Its offset row over 60 mismatch samples at tt is -1.51 mV to 1.71 mV (mean -/+ 3 sigma) against -1.57 mV to 1.60 mV for the checkerboard; the mean moves by about 0.1 mV, the rows' own systematic share, against the row's 1.8 mV. A dummy border would take the checkerboard from 3747 um2 to 5388 um2. With an odd number of active rows in a checkerboard the middle row cannot be balanced, and A's risers there are 0.8 um longer per unit.

The narrow tracks on Metal3 to Metal5 lowered the wiring of ``tc_npn_pair_rows`` as below. Both columns come from ``make gds`` and ``signoff extract signoff/primitives.toml tc_npn_pair_rows``, at commit 11ccbfe before the change and at commit 0d5bf1b after it. Each figure is the sum of a net's capacitances to every other net and to the substrate in ``build/extracted/tc_npn_pair_rows.spice``, added up by a one-off command that is not kept. The joined emitter is ``EA`` and ``EB`` taken as one net, as in the OTA.

.. list-table::
   :header-rows: 1

   * - net
     - before (fF)
     - after (fF)
   * - ``BA``, ``BB`` each
     - 45.1
     - 42.0
   * - ``EA``, ``EB`` each
     - 49.8
     - 49.8
   * - ``EA`` and ``EB`` joined
     - 94.1
     - 91.8
   * - ``CA``, ``CB`` each
     - 43.4
     - 40.3
   * - ``BA`` to ``BB``
     - 1.5
     - 2.7
   * - ``CA`` to ``CB``
     - 0.0
     - 1.5
   * - ``EA`` to ``EB``
     - 2.7
     - 3.9

Most of what remains is set by the units and by the length of the tracks, not by their metal. The PCell's own strips and emitter Metal2 lie under every one of the 96 units. Each net of a side has four row tracks of about 65 um, and narrowing a track from 0.3 um to 0.2 um changes little, because its fringe dominates. A higher metal lowers a track's capacitance to the substrate, but the via landings that it needs at every unit give much of that back. The capacitance between the two sides rises by up to 1.5 fF. Each emitter alone keeps its 49.8 fF, and the joined emitter gains only from the larger share that lies between ``EA`` and ``EB``.

Mirror array
------------

``mirror_array(layout, flavour="lv", polarity="n", w=1.0, l=0.5, fingers=2, pattern="DABBAD", gates="common", name=None, dummy_fingers=1, ring=True, ring_width_um=None, dummies="source")`` draws matched MOS devices as the fingers of one PCell on a shared Activ. ``flavour`` selects sg13_lv or sg13_hv devices and ``polarity`` NMOS or PMOS. ``w`` and ``l`` are per finger, and ``fingers`` is the even number of fingers for each letter of the pattern, so that every unit starts and ends on a source shared with its neighbour. The pattern is one row with a dummy at each end, and devices are lettered A, B, C, E and on. By default the dummies are fingers of the same PCell with gate, source and drain on ``S``.

The PCells draw no gate contacts, so every finger gets its own poly pad, contact and Metal1 below the row. Drains and sources leave on Metal2 tracks above the row, gates on Metal2 tracks below it. With two or more devices the source track runs between the first two drain tracks (``DA``, ``S``, ``DB``, then the rest), so that the drains of a pair never run side by side: in the OTA's extracted layout the folding nodes' coupling across the folding-source row fell from 14.4 fF to none, and the sink nodes' from 18.8 fF to 0.3 fF. The bulk is tied by the array's own guard ring: ptap for NMOS, ntap in an NWell over the whole array for PMOS. ``ring=False`` leaves the ring, and the bulk, to the caller.

.. list-table::
   :header-rows: 1

   * - pin
     - layer
     - net
   * - ``DA``, ``DB``, ...
     - Metal2
     - drain of each device
   * - ``G`` or ``GA``, ``GB``, ...
     - Metal2
     - common gate, or one gate for each device with ``gates="separate"``
   * - ``S``
     - Metal2
     - common source, and the dummies by default
   * - ``B``
     - Metal1
     - the guard ring, and the dummies with ``dummies="rail"``

``PATTERNS`` lists the patterns the library offers: ``DABBAD``, ``DABBBBAD``, ``DABBAABBAD``, ``DABDBAD``, ``DABCCBAD`` and ``DABCDCBAD``. A width or length below the kit's minimum, a finger under 0.3 um after snapping, or an odd finger count is refused before anything is drawn.

With ``dummies="rail"`` the dummies at each end of the pattern are a PCell of their own, with the devices' finger width and length and ``dummy_fingers`` fingers for each dummy letter, placed Act.b (0.21 um) from the devices' Activ. Their gates, sources and drains are joined on Metal1 at the level of the gate pads and strapped sideways onto the ring, so every dummy terminal is on ``B`` and no dummy adds diffusion to ``S``. The pins stay as above, the cell name ends in ``_rail``, and ``block.rail_dummies`` holds the Activ box of the dummies at each end (empty by default). A pattern with an inner dummy is refused, because that dummy shares diffusion with the devices beside it, and so is ``ring=False``, which leaves the dummies no rail. Any other value of ``dummies`` is refused. The default draws the same shapes as before the option existed, which the tests check against digests of the five test cells taken at commit 11ccbfe.

MOS row
~~~~~~~

``mos_row(layout, flavour, polarity, devices, name=None, dummy_fingers=1, ring_width_um=None)`` draws unlike devices of one flavour and polarity side by side in one guard ring, for bias devices that need no common centroid. ``devices`` lists ``RowDevice(drain, gate, source, w, l, fingers=1)``, or dicts with those keys, with ``w`` and ``l`` per finger in um. Each device is a PCell of its own, Act.b from its neighbours, so devices on different sources never share diffusion. The row starts and ends with a dummy of ``dummy_fingers`` fingers, sized as the device beside it, so a row has two dummies whatever its length. Finger widths and lengths may differ from one device to the next, any finger count from one up is drawn, and the Activ of every device starts at the same height.

Each net has one Metal2 track and one pin of its own name. Sources and drains go up to tracks above the row and gates down to tracks below it, each track only as long as its connections (and at least long enough for Mn.d), and tracks that do not overlap share a line at least Mn.b apart. A net that is both a gate and a source or drain, such as a diode's, is joined from its lower track to its upper one on Metal3 at its first source or drain rail, and only the upper track carries the pin. The ring's net is the rail, ``VSS`` in a ptap ring for NMOS and ``VDD`` in an ntap ring for PMOS. It ties every bulk and both dummies, and a source, drain or gate on the rail goes to a track that runs onto both sides of the ring.

.. list-table::
   :header-rows: 1

   * - pin
     - layer
     - net
   * - every net of the devices but the rail, by its own name
     - Metal2
     - its one track above the row, or below it for a net that is only a gate
   * - ``VSS`` or ``VDD``
     - Metal1
     - the guard ring, with every bulk, both dummies and the rail's tracks

The returned ``Block`` carries:

.. list-table::
   :header-rows: 1

   * - attribute
     - holds
   * - ``pins``
     - one ``Pin`` for each net, by name
   * - ``ring``
     - the guard ring's block, with its ``outer`` and ``inner`` boxes
   * - ``rail``
     - ``"VSS"`` or ``"VDD"``
   * - ``spec``
     - the checked row: ``flavour``, ``polarity``, ``device``, ``model``, ``rail``, ``dummy_fingers`` and ``members``, one ``RowMember`` for each device with its nets and its snapped ``finger_nm``, ``length_nm`` and ``fingers``
   * - ``parts``
     - the Activ box of each device, in the order given
   * - ``rail_dummies``
     - the Activ boxes of the two dummies, left then right

Before anything is drawn, ``RowError`` (a subclass of ``MirrorError``) refuses an unknown flavour or polarity, an empty list or anything that is not a list, a device that is neither a ``RowDevice`` nor a dict of its fields, a net name that does not start with a letter and go on in letters, digits and underscores, a net that differs from the rail or from another net only in case (netlists fold case), a drain and source on one net, a finger count under one, and every finger width and length that the mirror array refuses.

Resistor array
--------------

``resistor_array(layout, w, l, units, pattern, dummies=True, name=None)`` draws straight rppd units (no bends) in one row, ``w`` and ``l`` per unit. Each resistor's units are joined in series on Metal1 above and below the heads. The pattern names every unit, for example ``ABBAABBA`` for two resistors of four units, and is refused if it is not common-centroid, if a letter does not have ``units`` units, or if two resistors' joins would cross (``ABABBABA``; the mirrored ``ABBAABBA`` serves). ``dummies=True`` adds a unit at each end whose heads run to the ptap ring. A pattern of one letter (``AAAA``) draws one resistor alone, its units in series between ``A1`` and ``A2``. The units are 0.82 um apart, so that SalBlock, pSD and EXTBlock stay separate.

Each resistor has its two ends as pins on Metal1 (``A1`` and ``A2``, ``B1`` and ``B2``, ...), and ``SUB`` is the ring, which is also the resistors' body terminal. The model gives each unit rsh l / (w + 0.012 um) plus 35 Ohm, about 0.3 % below the value the PCell prints, so the integrator's 15.625 kOhm takes eight units of 2 x 14.845 um.

Capacitor array
---------------

``capacitor_array(layout, w, l, units, pattern, dummies=True, name=None)`` draws cmim units in a 2-D common-centroid grid with a ring of dummies. Each unit has a TopMetal1 tab upward and a Metal5 tab downward into horizontal channels with Metal4 buses. Bottom plates and the dummies go to Metal5 trunks on the left and top plates to TopMetal1 trunks on the right, and no Metal5 runs under another unit's MIM. A pattern of one letter draws one capacitor alone, with pins ``TA`` and ``BA`` (and ``DUM`` with dummies). The capacitors take turns next to the plates from one channel to the next, which brings the extracted ratio error of the typical cell from 0.10 % to 0.03 %.

Pins are the top and bottom plate of each capacitor, top first (``TA`` on TopMetal1, ``BA`` on Metal5, then ``TB``, ``BB``), and ``DUM``, which ties both plates of every dummy and is joined to a quiet net by the block. A unit below 1.145 um on a side, below 1.3 um2 (MIM.f) or above 5625 um2 (MIM.g) is refused.

Test cells
----------

``layout/primitives.py`` writes every primitive at three or more fixed points to ``build/gds/``, each with a hand-written schematic in ``cells/``. ``signoff/primitives.toml`` signs them off with DRC on the kit's deck, LVS, extraction, and benches on the extracted netlists at tt, ss 125 C and ff -40 C. The areas below come from ``signoff run signoff/primitives.toml`` at commit 09fab1d, which ended SIGNOFF PASS in 17 s, and those of the two single-device cells, added later, from the same command at commit ffe7359, which ended SIGNOFF PASS with all 20 cells clean in DRC, LVS and extraction. Those of ``tc_mirror_array_rail`` and ``tc_mos_row`` come from the same command at commit 5847450, which ended SIGNOFF PASS in 88 s with all 23 cells clean in DRC, LVS and extraction and all eight specification rows met. In the extracted netlist of ``tc_mirror_array_rail`` the eight device fingers are the only devices on ``S`` and both dummies have every terminal on ``B``, and in that of ``tc_mos_row`` both dummies have every terminal on ``VDD``.

.. list-table::
   :header-rows: 1

   * - cell
     - point
     - area (um2)
   * - ``tc_guard_ring_min``
     - ptap ring 0.3 um wide round a 0.5 x 0.5 um rppd
     - 10.5
   * - ``tc_guard_ring_typ``
     - ntap ring round a pmos whose well it ties
     - 18.6
   * - ``tc_guard_ring_max``
     - ptap ring 1 um wide round a box that holds the input pair's array
     - 4915
   * - ``tc_npn_pair_min``
     - ``AB/BA``
     - 206
   * - ``tc_npn_pair_typ``
     - 2 x 4 with a dummy border
     - 1012
   * - ``tc_npn_pair_max``
     - 8 x 12 checkerboard, 48 units a side, the OTA's input pair until issue 17
     - 3747
   * - ``tc_npn_pair_rows``
     - 8 x 12 in rows of one device, A B B A B A A B, 48 units a side, the OTA's input pair
     - 3747
   * - ``tc_npn_pair_8x8``
     - 8 x 8, 32 units a side, the input pair of the first review
     - 2535
   * - ``tc_mirror_array_min``
     - lv NMOS, 0.3 / 0.13 um, ``DABBAD``
     - 35.1
   * - ``tc_mirror_array_typ``
     - lv PMOS 1:2, 1 / 1 um, ``DABBBBAD``
     - 139
   * - ``tc_mirror_array_max``
     - lv PMOS, 5 / 2 um, four fingers a letter, ``DABBAABBAD``, the second-stage load
     - 845
   * - ``tc_mirror_array_hvn``
     - hv NMOS, separate gates
     - 65.9
   * - ``tc_mirror_array_hvp``
     - hv PMOS, three outputs and an inner dummy
     - 117
   * - ``tc_mirror_array_rail``
     - lv NMOS, 1 / 0.5 um, ``DABBAD``, ``dummies="rail"``, source on a signal net
     - 65.1
   * - ``tc_mos_row``
     - lv PMOS row of five devices on sources ``VDD`` and ``SC``, three on gate ``VB``, finger widths of 0.5, 1 and 2 um, lengths of 0.5 and 1 um
     - 131
   * - ``tc_resistor_array_min``
     - 0.5 x 0.5 um, two units, ``ABBA`` with dummies
     - 52.9
   * - ``tc_resistor_array_typ``
     - 2 x 10 um, four units, ``ABBAABBA``
     - 485
   * - ``tc_resistor_array_max``
     - 2 x 14.845 um, eight units, the integrator's input resistors
     - 1103
   * - ``tc_resistor_array_single``
     - 1 x 10 um, four units of one resistor, ``AAAA`` with dummies
     - 189
   * - ``tc_capacitor_array_min``
     - 1.145 um square, ``AB/BA``
     - 643
   * - ``tc_capacitor_array_typ``
     - 5 um square, ``AB/BA``
     - 1580
   * - ``tc_capacitor_array_max``
     - 15.76 um square, four units a side, 1.5 pF each
     - 9790
   * - ``tc_capacitor_array_single``
     - one 12 um square unit alone, no dummies
     - 285

A text on a metal's text layer, without a pin shape, names its net in the extracted netlist and adds no port. Nets without such a text keep Magic's names (``net_5_46_10``), matched or not, so every inner net that a bench names must carry one. This was seen on a copy of ``tc_resistor_array_single`` with the join between its second and third unit labelled ``na2``, with ``signoff run ... --only lvs,pex`` at commit ``ffe7359``: the matched cell kept the ports ``A1 A2 SUB`` and the name ``na2``, and so did a copy with the join between the first two units cut, which failed lvs.

The benches check that the extracted cells still match as drawn:

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
     - at commit 09fab1d
   * - ``npn_pair_systematic_offset``
     - VBE difference of ``tc_npn_pair_typ`` at 2.2 uA a unit, no mismatch
     - 20 uV
     - 0 uV
   * - ``npn_pair_offset``
     - mean plus and minus 3 sigma of the offset of ``tc_npn_pair_8x8`` at 2.2 uA a unit over 60 mismatch samples at tt
     - -2.5 to 2.5 mV
     - -2.01 to 1.89 mV
   * - ``npn_pair_offset_ota``
     - mean plus and minus 3 sigma of the offset of ``tc_npn_pair_max`` at 1.46 uA a unit over 60 mismatch samples at tt
     - -1.8 to 1.8 mV
     - -1.57 to 1.60 mV
   * - ``npn_pair_offset_rows``
     - the same for ``tc_npn_pair_rows`` (row added in issue 17; figure from ``signoff run signoff/primitives.toml`` on the working tree of commit af2d942 with the issue's library changes, before they were committed)
     - -1.8 to 1.8 mV
     - -1.51 to 1.71 mV
   * - ``mirror_ratio``
     - current ratio error of ``tc_mirror_array_typ``
     - 0.5 %
     - 0.0003 %
   * - ``resistor_ratio``
     - ratio error of ``tc_resistor_array_typ``, wire resistance extracted
     - 0.1 %
     - 0.031 %
   * - ``capacitor_ratio``
     - ratio error of ``tc_capacitor_array_typ``
     - 0.1 %
     - 0.032 %

The other figures are the worst over the three corners. The mismatch model draws a 10 % area error for each npn13G2 instance, so the hand figure for the offset of a pair of N instances a side is 3 x VT x 0.1 x sqrt(2/N): 1.94 mV for the 8 x 8 cell and 1.58 mV for the 8 x 12 cell at 27 C, and 2.10 mV for the 8 x 12 cell at 125 C (VT = 34.3 mV). ``signoff sim signoff/primitives.toml prim_npn_offset --corner tt --samples 60``, with ``--schematic`` and ``--at temp=125`` as listed, gave these sigmas at commit 09fab1d, each run taking 5 to 11 s:

.. list-table::
   :header-rows: 1

   * - run
     - ``tc_npn_pair_8x8``, sigma (3 sigma)
     - ``tc_npn_pair_max``, sigma (3 sigma)
   * - extracted, 27 C
     - 0.650 (1.95) mV
     - 0.528 (1.58) mV
   * - schematic, 27 C
     - 0.675 (2.03) mV
     - 0.537 (1.61) mV
   * - extracted, 125 C
     - 0.875 (2.63) mV
     - 0.712 (2.14) mV
   * - schematic, 125 C
     - 0.909 (2.73) mV
     - 0.723 (2.17) mV

Each lies within the 9 % that 60 samples allow of its hand figure. The rows are judged at 27 C only, and at 125 C both cells would miss them (8 x 8 at -2.71 mV, 8 x 12 at 2.15 mV, mean and 3 sigma), as the offset grows with VT. The OTA's own offset rows carry the hot case.

Kit traps
---------

These were met while the primitives were drawn, and the library avoids each of them.

- The MOS PCells draw no gate contacts, and their Metal1 rails are exactly one contact wide (M1.c is 0), too narrow for Via1. The mirror array widens them outside the Activ.
- A MOS finger under 0.3 um that is not a multiple of 10 nm loses its contacts, and the PCell carries on. Finger widths are snapped to 10 nm and the front end counts the contacted rails.
- The poly end cap stops 180 nm past the Activ, which equals M1.b, so a 300 nm gate pad that touches the cap is exactly at Metal1 spacing from the rails.
- Bent rppd units crash or break EXTB.b for some ``ps``, so only straight units are drawn. Below 0.5 um the rppd PCell clamps the size without a word, so the resistor array refuses it first.
- The kit's minimum cmim of 1.14 um square has 1.2996 um2 of MIM and breaks MIM.f; the smallest legal square is 1.145 um. On small units the PCell's TopMetal1 is under TM1.a and is widened to 1.64 um, and Metal5 plates over 10 um wide need 0.6 um of space (Mn.f).
- The npn13G2 PCell draws its own uncontacted Activ and pSD ring, swaps ``le`` and ``we`` (the 0.9 um emitter is drawn vertically), has an outline that is uneven top to bottom (-3.33 to +3.78 um), and a Metal2 pin box narrower than its emitter metal.
- The PCells put their annotation texts (on TEXT, 63/0) off the 5 nm grid. The grid tests check every shape and every text the library draws, and leave those texts out.
- The kit's PCell package writes preprocessed modules under fixed names into the temp folder when it is imported, which races between processes. ``jointcells.pcell`` gives the import a temp folder of its own.
- Size limits such as ``rppd_minW`` are text (``"0.50u"``) in the kit's technology file. ``Kit.device_limits(device)`` reads them.
- With self-heating on and an emitter fed from a current source, ngspice reports a NaN in the temperature limiting function on the first iteration and recovers through gmin stepping.
- SPICE node names are case-insensitive, so an inner node ``a1`` in a schematic is the port ``A1``, and LVS then reports what looks like a size mismatch.

Guard-ring check
----------------

Neither the kit's DRC deck nor LVS notices a missing ring, because the npn13G2 PCell draws its own Activ and pSD ring and LVS takes taps as wires. ``python -m jointcells.checks.guard_rings FILE.gds [--cell NAME]`` fails unless every npn13G2 and MOS device is enclosed by a ring of its tie: ptap (Activ with pSD, outside NWell) round NMOS and npn13G2 devices, ntap (Activ in the same NWell, no pSD) round PMOS devices. The ring's Activ and Metal1 must each close round the device, the contacts must leave no gap longer than 0.4 um (two Cnt.b1) round it, and the ring's metal must reach a label. A ring counts for an npn13G2 only if it encloses no MOS device and nothing of another array, and for a MOS device only if it encloses no npn13G2. Another array is an npn13G2 that a contacted ring separates from the device, a contacted ring that leaves the device out, or a poly resistor or MIM capacitor. A ring drawn round a whole block therefore cannot stand in for the input pair's own ring, whichever side of the pair the other arrays lie. A device without a ring that counts gives a finding with the words ``no guard ring encloses``, which names the rings that were ruled out and why, and devices with the same finding are reported together. The last line is ``guard rings: PASS`` or ``guard rings: FAIL``, with exit 0, 1 for findings, and 2 for a layout that cannot be judged (a missing or garbled file, no single top cell, or no device at all).

The check has these known limits:

- A ring round several MOS arrays counts for each of them, so a block ring round the NMOS arrays would hide a deleted ring of one of them.
- Any label on the ring's metal counts as a tie net.
- MOS devices are counted per Activ island, and a device whose Activ merges with its ring's Activ is reported as having no ring.
- Contact gaps are measured by square growth, so contacts diagonally across a corner count as bridged.
