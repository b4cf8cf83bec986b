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

Guard-ring check
----------------

Neither the kit's DRC deck nor LVS notices a missing ring, because the npn13G2 PCell draws its own Activ and pSD ring and LVS takes taps as wires. ``python -m jointcells.checks.guard_rings FILE.gds [--cell NAME]`` fails unless every npn13G2 and MOS device is enclosed by a ring of its tie: ptap (Activ with pSD, outside NWell) round NMOS and npn13G2 devices, ntap (Activ in the same NWell, no pSD) round PMOS devices. The ring's Activ and Metal1 must each close round the device, the contacts must leave no gap longer than 0.4 um (two Cnt.b1) round it, and the ring's metal must reach a label. A device without such a ring gives a finding with the words ``no guard ring encloses``. The last line is ``guard rings: PASS`` or ``guard rings: FAIL``, with exit 0, 1 for findings, and 2 for a layout that cannot be judged (a missing or garbled file, no single top cell, or no device at all).

The check accepts any good ring that encloses a device, so a block-level ring round the input pair would hide a deleted pair ring, and any label counts as a tie net.
