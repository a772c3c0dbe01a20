Drawn core
==========

argo_core (both Gm cells, the leak, the DAC and the capacitors C1, C2, C3 and Cff) is drawn by
hand in KLayout scripts from the kit's PCells (nmosHV, pmosHV, cmim, rhigh, ptap1, ntap1). Each
block has its own script with a placement table, and layout/argo_core.py places the blocks and
joins them:

.. list-table::
   :header-rows: 1

   * - Script
     - Draws
   * - layout/gm.py
     - argo_gm1, argo_gm and argo_leak (both Gm cells from the same rows)
   * - layout/dac.py
     - argo_dac
   * - layout/caps.py
     - the capacitor array (cell argo_caps, inside argo_core only)
   * - layout/argo_core.py
     - the floorplan, the wiring between the blocks, the supply rails and the ports
   * - layout/draw.py, layout/kit.py
     - PCells, vias, the kit's layer map and the netlist reader

A table row names the devices of one row of a block in their order, finger by finger, with the
dummies and the well ties. Device sizes are read from ``ip/*.spice`` when the script runs, so a
resized device moves without an edit of the table, and a script stops with an error where a
device is missing, has the wrong number of fingers or sits on a net without a track. Nets are
joined by straight wires on tracks fixed in the tables.

.. image:: img/layout_core.png
   :width: 600

Build the layout with::

    make layout

which writes build/gds/argo_core.gds and the block views argo_dac.gds, argo_gm1.gds,
argo_gm.gds and argo_leak.gds. `make layout-png` renders the picture above. GDS files are never committed.

Floorplan
---------

The upper row holds gm1, the capacitor array and gm2. gm1 is mirrored, so both cells turn their
signal pins (INP, INN, IOP, ION, IBT) towards the array. The DAC and the leak form the lower
row. Every net that joins two blocks runs on Metal4 tracks and Metal5 lanes, which no block uses
inside:

- A and B run on two tracks above the upper row, 2.5 um apart. Their lanes beside each Gm cell
  have the VCM lane between them as a shield.
- C, VCM, PDB and the bias lines (IBT1, IBF1, IBT2, IBF2, IBL) run on a band of tracks over the
  DAC's upper edge. The DAC's outputs drop onto them from its upper edge, the leak's lanes rise
  from below, and the Gm cells' lanes come down beside and over the cells.
- VSS runs on a 4 um Metal4 rail between the two rows and VDD on a 4 um rail along the top edge.
  The supply pins are labelled at the middle of each rail.

No Metal5 runs over the capacitor array, whose plates are Metal5 and TopMetal1.

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Area (um2)
     - Wiring (fF)
   * - argo_core
     - 223.9 x 224.0
     - 50,154
     - see below
   * - argo_dac
     - 174.0 x 85.0
     - 14,793
     - 1,731
   * - argo_gm1 (gm1)
     - 50.2 x 123.7
     - 6,206
     - 480
   * - argo_gm (gm2)
     - 50.2 x 118.9
     - 5,965
     - 454
   * - argo_leak
     - 25.3 x 45.9
     - 1,161
     - 51
   * - capacitor array
     - 114.4 x 117.8
     - 13,481
     - part of argo_core

Areas and wiring are the figures CELL.area_um2 and CELL.wiring_fF of `signoff run
signoff/core.toml` on the drawn layout (Magic's extraction, C only; the wells are counted apart,
below). The plan's budgets are 6,000 um2 and 300 fF for a Gm cell, 20,000 um2 for argo_dac,
50,000 um2 for argo_core and 0.1 pF of wiring on A and on B. argo_gm1, argo_core and the wiring
of both Gm cells miss them (signoff/pending). argo_gm1's larger output mirrors make it 4.8 um
taller than argo_gm, and the core's upper row with it. A large part of a Gm cell's wiring is
the poly of the gates themselves, which Magic's extraction counts with the wiring (87.4 aF/um2
and 44.5 aF/um of gate), so it grows with the gate area.

The total capacitance on A and on B in Magic's netlist of argo_core, summed over every element
that touches the net (`python3 layout/coupling.py build/extracted/argo_core.spice --nets A B` after
`make wells`):

.. list-table::
   :header-rows: 1

   * - Net
     - Total (fF)
     - Largest parts (fF)
   * - A
     - 139.5
     - VSS 39.4, VIN 26.9, B 25.3, C 8.5
   * - B
     - 114.9
     - VSS 47.7, A 25.3, VDD 9.7, C 8.0

About 2.4 fF per unit is the edge of each unit's top plate over its own bottom-plate margin,
which Magic reports as wiring, so A to VIN and B to VSS are mostly the array's own. The 0.1 pF
budget is missed on both nets and stays open in signoff/pending.

Matching
--------

Gm cell
~~~~~~~

- The floating pair NMOS XM15 and XM17 are two fingers each in ABBA order with dummies. The pair
  PMOS XM16 and XM18 sit in three wells in the order src_a, src_b, src_a.
- The followers XM3 and XM4, and XM5 and XM6, are side by side.
- Each mirror row holds both inputs and all four output copies interleaved, mirrored about the
  row's centre (``d 27 31 19 21 27 31 19 | 21 31 27 19 21 31 27 d`` for the PMOS), so IOP's and
  ION's copies share the row's centroid and each input sits half a finger from it. The NMOS
  mirrors (XM23, XM25, XM29, XM33) and their cascodes follow the same pattern. argo_gm1 and
  argo_gm use the same rows, and their larger ION (and in argo_gm1 IOP) fingers only change the
  rows' height and the gaps between fingers of unequal width.
- The PMOS cascodes XM20, XM28, XM32 and XM22 need one well each, so they sit as four wells in a
  symmetric order, not interleaved.
- Dummies end every interleaved row. A ptap ring surrounds the NMOS and an ntap ring the PMOS,
  with ptap bars under every NMOS row.

DAC
~~~

- The IBT1 and IBT2 legs are interleaved around the base diode XBASE, with the step-1 legs at
  both ends of the row. The range legs, IBR and IBB are interleaved around the reference diode
  XREF over three rows: XREF is split 7, 6 and 7, the outer rows are end-for-end copies of each
  other and the middle row is symmetric, so every leg's centroid is the array's centre.
- IBF1 and IBF2 are built from equal units (XIBF1_0 to 3, XIBF2_0 to 2) placed F1 F2 F1 F2 F1 F2
  F1 with dummies at both ends.

Capacitors
~~~~~~~~~~

Every capacitor is built from one cmim unit of 12.5 um square. The 34 units (C1 10, C2 12, C3
10, Cff 2) fill the inside of an 8 x 8 array of 14.3 um pitch with a ring of dummy units (both
plates on VSS) around them. C1 sits in the middle, C2 wraps round it on three sides, C3 forms two
side columns and the two Cff units are a symmetric pair. C2's centroid lies 2.4 and 4.8 um from
the array's centre, C1's 4.3 um. C1's bottom plates are on VIN and Cff's on A, the driven sides, and the top
plates are joined by TopMetal1 bridges between neighbouring units. The pattern is the PATTERN
table of layout/caps.py.

Wells
-----

Every PMOS whose body is its source sits in a well of its own potential, and every well tied to an
inner node carries a junction capacitance that the netlist below adds. Each Gm cell has ten such
wells (228 fF at zero bias in all, from 18.6 fF on col_p to 37.6 fF on src_a, which has two), and
the leak one (29 fF on its tail). The VDD wells hold 1,023 fF.

Supply rails and drop
---------------------

The drop is worked from the kit's sheet resistances in
libs.tech/parasitics/itf/sg13g2_typ.itf (CONDUCTOR entries: Metal1 0.110 ohm/sq, Metal2 to
Metal5 0.088 ohm/sq; VIA entries: 9 ohm per Via1 to Via4) for the currents at code 31 at
ff_hot, where they are largest: 256 uA in gm1 and 205 uA in gm2 (the cell of the first
hand-drawn core in `make gm-ac`, schematic), 89 uA into the DAC's VSS and 33 uA from its VDD
(`python3 -m meas.blockrun benches/blocks/dac_law.sp ff_hot`, schematic), and about 31 uA in the
leak. argo_gm1 and argo_gm now draw 253 and 195 uA there (`make gm-ac` with CELL=argo_gm1 and
without), less than the figures worked, so the drops below bound the rails and joints. Inside
the Gm cells the taller mirror rows lengthen the paths by up to 13 um, about 10 %, which the
table does not include. Each path is taken from the rail pin at the middle of the rail, with every
block's current entering at its own joint.

.. list-table::
   :header-rows: 1

   * - Path
     - Core rail (mV)
     - Joint and strap (mV)
     - Inside the block (mV)
     - Total (mV)
   * - VDD to gm1
     - 0.49
     - 0.18
     - 0.44
     - 1.11
   * - VDD to gm2
     - 0.49
     - 0.15
     - 0.44
     - 1.08
   * - VDD to the DAC
     - 0.37
     - 0.47
     - 0.78
     - 1.62
   * - VSS to gm1
     - 0.66
     - 0.18
     - 0.53
     - 1.37
   * - VSS to gm2
     - 0.45
     - 0.15
     - 0.53
     - 1.13
   * - VSS to the DAC
     - 0.71
     - 0.22
     - 0.85
     - 1.78

The rails are 4 um of Metal4 (0.022 ohm/um). The Gm cells join them through a 2 um Metal3 jog
and a 4 x 5 via array, the DAC and the leak through Metal5 straps (3 um, and 1.2 um for the
DAC's VDD) with 4 x 4 arrays at the side rail and a 3 x 5 or 2 x 5 array at the core rail. The
figures inside the blocks are worked the same way on each block's own bars and tracks, for the
row farthest from its pins, each fed from one end only. The densest conductors carry 0.13 mA per
um of width (the Gm cell's Metal3 jog) and 0.09 mA/um (the VSS rail). The kit's table of
allowed current densities is in its layout rules document (SG13G2_os_layout_rules.pdf), which
could not be read on this machine, so the densities are given here without a comparison.

Ports
-----

Every port of argo_core is labelled in the top cell: A and B on their tracks above the array, C,
VCM and PDB on their band tracks, VIN on the array's VIN pad, VDD and VSS at the middle of their
rails, and the DAC's own ports (IREF, R0 to R3, R0B to R3B, L0 to L2, L0B to L2B, IBR, IBB) on
the DAC's Metal3 pins.

Verification
------------

DRC, LVS and extraction come from::

    make wells
    signoff run signoff/core.toml

which judges argo_core and, on their own, argo_dac, argo_gm1, argo_gm and argo_leak, against the
netlists in ip/. The sign-off's DRC runs the kit's deck
libs.tech/klayout/tech/drc/ihp-sg13g2.drc, table main, in two passes (drc/front.log with the
front-end rules, among them LU.b, and drc/back.log with the metal rules, among them the
wide-metal rules M1.e to M5.e and TM2.bR), so the project keeps no rule check of its own. The
last run passes DRC and LVS on all five cells (argo_core with 305 devices and 25 ports, argo_dac
127, each Gm cell 68 and argo_leak 8), extracts them, meets core_q and catches the three planted
faults of doc/faults.rst.

To judge a layout built in another folder, set the folders of the configuration::

    signoff run signoff/core.toml -D gds=build/mine/gds -D wells=build/mine/wells -j 2 --out build/mine/run

Q of the BP response at node B comes from benches/core.sp, which drives the core through
200 ohm, loads B with an argo_buf and its 1 pF, takes VCM from an argo_vref, sets the decoded
code as static levels through 1 kohm and puts 50 fF on A and C.

.. list-table::
   :header-rows: 1

   * - Corner
     - Q, code 0
     - f0, code 0 (MHz)
     - Q, code 31
     - f0, code 31 (MHz)
   * - tt
     - 0.986
     - 2.09
     - 1.059
     - 12.15
   * - ss_cold
     - 0.957
     - 1.62
     - 1.023
     - 9.75
   * - ff_cold
     - 0.988
     - 2.34
     - 1.092
     - 13.88

The figures come from `signoff run signoff/core.toml` on the extracted core with its wells
(build/signoff/core/spec/core). The core bench reads f0 about 1 % lower than the whole filter's
tune bench, which gives 9.83 MHz at code 31 at ss_cold (`signoff run signoff/argo.toml`,
extracted core).

The extracted DAC has one floating net, the body of the rhigh resistor XRCAS as Magic reads it
(about 21 um2 of poly with 3.9 fF to VSS and a 1e15 ohm resistor to ground in Magic's netlist).
Ties around the resistor do not remove it, because the node is the resistor body itself and the
extracted resistor's third terminal is already VSS; it is listed in signoff/pending.

Well junctions
--------------

Magic's extraction for this kit gives no n-well junction capacitance, and the PSP model has no
well diode, so the PMOS wells tied to the Gm cells' inner nodes would be simulated nowhere.
`make wells` therefore extracts argo_core with Magic through layout/magic.toml, a configuration
that does not name the ``extracted`` key (an extraction of a cell that names it returns the
named file), and layout/wells.py adds one capacitor from each drawn n-well to VSS. The layout
script writes build/gds/argo_core.wells beside the GDS, one line per well with its flat net
name and a point inside it (``xgm1_inp_up 12.310 336.525``). The script merges NWell.drawing of
the flattened core, finds each well's line and stops with an error where a well has no line, a
line lies in no well, one well holds two nets or a net is not in Magic's netlist.

Each capacitor holds the zero-bias junction of the kit's ddnwpsub model (libs.tech/ngspice/models
/diodes.lib, section isolbox): 70.13 aF/um2 of area, 471.3 aF/um of edge and 5.61 fF for the
corners. The sign-off's match of an extracted netlist takes only kit devices, resistors and
capacitors, so the kit's diode itself can't be used. The capacitors overstate each junction at
its working reverse bias, by about 1.6 times at 2 V. The core has 27 wells, 1,508 fF in all.
