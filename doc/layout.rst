Drawn core
==========

argo_core (both Gm cells, the leak, the DAC and the capacitors C1, C2, C3 and Cff) is drawn by
one KLayout script, layout/argo_core.py, from the kit's PCells (nmosHV, pmosHV, cmim, rhigh,
ptap1, ntap1). The script reads the size of every transistor, resistor and capacitor from
ip/*.spice when it runs, so a resized device is redrawn by `make layout` without an edit. The
placement and the wiring are written in the script by hand: each block is a list of rows, and
each row names its transistors in order and the order of its wiring tracks. The script stops
with an error if a device of the netlist is missing from the rows, is drawn with the wrong
number of fingers, or has a terminal on a net without a track.

.. image:: img/layout_core.png
   :width: 600

Build the layout with::

    make layout

which writes build/gds/argo_core.gds and the block views argo_dac.gds, argo_gm.gds and
argo_leak.gds. `make layout-png` renders the picture above. GDS files are never committed.

Floorplan
---------

The DAC and the capacitor array fill the lower half, the array turned so that its plates' bars
face the channel. Above them gm1 and gm2 lie side by side in the same orientation, followed by
the leak. A channel of Metal4 buses runs between the two halves and carries every net that
joins two blocks (A, B, C, VCM, VIN, VDD, VSS, PDB, IBT1, IBF1, IBT2, IBF2, IBL). The signal
buses are kept apart by the supply and bias buses. The upper row is slid sideways until every
strap that comes down from it is 0.8 um clear of every strap that rises from the lower row, where
the two would meet in the channel.

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
   * - argo_core
     - 319.1 x 374.2
   * - argo_dac
     - 209.5 x 196.8
   * - argo_gm (each)
     - 93.9 x 159.0
   * - argo_leak
     - 52.6 x 32.8
   * - capacitor array
     - 103.6 x 108.5

Inside a block every row of transistors sits over its own channel of Metal2 tracks, one per
net, and each terminal drops to its track on a Metal3 stub. Source and drain strips are joined
by Metal2 bars below the fingers, and the gates by a poly bar with contacts above them. A net
that spans several rows, and every port, has a strap in a corridor in the middle of the
block, and each row is split in two halves around that corridor so that its tracks stay short.
The straps are on Metal3 in the DAC and the leak, and on Metal4 in the Gm cell, where they cross
the Metal2 tracks two layers apart. No block uses Metal5 or above.

The Gm cell is drawn for the least wiring on its inner nodes, because every femtofarad there
adds excess phase and raises Q. Its tracks and straps keep a 0.8 um pitch, and an empty track
slot separates inp_dn, inn_dn, col_p and col_n from their other neighbours. The power-down
switches sit at the ends of the rows that already carry their nodes' tracks (those of the a side
on the left, those of the b side on the right), and only XM39, XM41 and XM44 keep a row of
their own. The followers and columns (XM5, XM10, XM13, XM16, XM18, XM6) lie in the row next to
the floating pairs, which keeps the level-shifted nodes inp_up, inn_up, inp_dn, inn_dn, col_p
and col_n short. Do not put supply shields between the tracks. They turn the coupling into
capacitance to the supplies, which raises Q further.

Matching
--------

Matched transistors are cut into single fingers and woven in one row in alternating order
(ABCD DCBA ...), so that each device of a group has the same centroid within a finger:

.. list-table::
   :header-rows: 1

   * - Row
     - Woven devices
   * - bottom mirrors and NMOS output copies
     - XM23, XM25, XM29, XM33
   * - their cascodes
     - XM24, XM26, XM30, XM34
   * - top mirrors and PMOS output copies
     - XM19, XM21, XM27, XM31
   * - column sinks around their bias diode
     - XM11, XM14, XM8
   * - floating pairs
     - XM15, XM17

gm1's two output copies (IOP and ION) therefore come from one interdigitated arrangement of
each mirror. In the DAC, the reference XREF is cut into four parts that sit in the middle of four
rows, with IBR, IBB, XR2 and XR3 split into parts on both sides of it, and XBASE sits between the
IBT1 and IBT2 legs. Every mirror row of the DAC ends in shorted dummies on VSS, which LVS drops.

The capacitors are built from 13 unit capacitors in one array. C1, C2 and C3 have four units
each, placed in a 3 x 4 pattern whose centroid is the same for all three, and Cff is one unit
in a fourth row. The unit side of each capacitor is the square root of a quarter of its area in
the netlist (19.05 um for C1 and C3, 19.445 um for C2 and 16.68 um for Cff at present). Top plates
are joined by TopMetal2 lanes over the array and TopMetal1 bars on its channel side, bottom
plates by Metal4 lines under the units. C1's bottom plate is on VIN, so its substrate capacitance stays off A.

Substrate and well ties
-----------------------

Every NMOS row has a ptap1 at each end and one more wherever the next transistor would end more
than 30 um past the last tie. Each run of PMOS on one body net shares a well with an ntap1 at its
start, and gets another whenever the next transistor would end more than 18 um past the last
one, so no P+ area lies 20 um from a well tie (LU.a). PMOS on different bodies get separate wells
2 um apart. The project's own check (below) puts the farthest N+ corner 15.5 um from a
substrate tie.

Ports
-----

The ports of the DAC alone (IREF, R0..R3, R0B..R3B, L0..L2, L0B..L2B, IBR, IBB) are labelled on
Metal5 at the bottom edge of argo_core. Each is a Metal5 line from its DAC strap straight down over
the DAC, which has no Metal4 or Metal5 of its own. The other ports are labelled on Metal3 in the top
cell, on the strap that comes down from their block into the bus channel (at y = 195 to 207 um).
A, B and C are kept off the edge, because a longer lead adds to the filter's capacitors, so the
level above must reach them, and VDD, VSS, VCM, PDB and VIN, in the channel.

.. list-table::
   :header-rows: 1

   * - Ports
     - Strap of
   * - VDD, VSS, A, VCM, B, PDB
     - gm1 (Metal3)
   * - C
     - gm2 (Metal3)
   * - VIN
     - capacitor array (Metal3)
   * - IREF, R0..R3, R0B..R3B, L0..L2, L0B..L2B, IBR, IBB
     - argo_dac (Metal5, bottom edge)

Verification
------------

DRC, LVS and extraction come from::

    make wells
    signoff run signoff/core.toml

which judges argo_core and, on their own, argo_dac, argo_gm and argo_leak, against the
netlists in ip/. ip/argo_core.spice writes each capacitor as its drawn units, because LVS
compares the summed area and perimeter of parallel capacitors, and it carries no estimated wire
loads, because the extraction brings the real ones.

.. list-table::
   :header-rows: 1

   * - Check
     - State
   * - DRC (kit deck, no density, no antenna)
     - no violation in argo_core, argo_dac, argo_gm, argo_leak
   * - LVS
     - argo_core matches with 255 devices and 25 ports, argo_dac with 106 and 25, argo_gm
       with 64 and 9, argo_leak with 8 and 7
   * - extraction (C only)
     - 5803 fF of wiring in argo_core, 863 fF in argo_gm
   * - area (argo_core.area_um2)
     - 1.194e5 um2, far over the plan's 180 x 140 um
   * - core_q, extracted
     - met, 1.038 to 1.129

To judge a layout built in another folder, set the folders of the configuration::

    signoff run signoff/core.toml -D gds=build/mine/gds -D wells=build/mine/wells -j 2 --out build/mine/run

Q of the BP response at node B comes from benches/core.sp, which drives the core through
200 ohm, loads B with an argo_buf and its 1 pF, takes VCM from an argo_vref, sets the decoded
code as static levels through 1 kohm and puts 50 fF on A and C.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0, schematic
     - Code 0, extracted
     - Code 31, schematic
     - Code 31, extracted
   * - tt
     - 0.985
     - 1.066
     - 1.021
     - 1.106
   * - ss_cold
     - 0.968
     - 1.038
     - 1.002
     - 1.075
   * - ff_cold
     - 0.991
     - 1.072
     - 1.038
     - 1.129

The schematic column comes from
`signoff sim signoff/core.toml core --schematic -j 2`, the extracted column from
`signoff run signoff/core.toml -j 2`, both on the netlists of the same working tree. The
extraction raises Q by 0.07 to 0.09 and lowers f0 by about 8 %. Most of the rise comes from
wiring capacitance on the inner nodes of the Gm cells, both between them and to the supplies.
The level-shifted nodes (inp_up, inn_up, inp_dn, inn_dn, col_p, col_n) are the most sensitive,
at about 0.3e-3 of Q per fF at ff_cold and code 31, then top_a and top_b. Check the wiring of a
changed Gm cell with::

    python3 layout/coupling.py build/signoff/core/netlists/argo_gm.spice

which prints the capacitance between each inner net and its mirror image, each one's
capacitance to the supplies, and the sum of all capacitors between the two halves (63 fF at
present). Give `--prefix xgm1_` to read the flat argo_core netlist instead.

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

Each capacitor holds the zero-bias junction of the kit's ddnwpsub model (diodes.lib, isolbox):
70.13 aF/um2 of area, 471.3 aF/um of edge and 5.61 fF for the corners. The sign-off's match of
an extracted netlist takes only kit devices, resistors and capacitors, so the kit's diode itself
can't be used. The capacitors overstate each junction at its working reverse bias, by about 1.6
times at 2 V. The core has 45 wells, 1172 fF in all, 217 fF per Gm cell on its ten source-tied
inner nodes (20 to 24 fF each).

.. list-table::
   :header-rows: 1

   * - Figure, Magic only / with wells
     - tt
     - ss_cold
     - ff_cold
   * - core_q, code 0
     - 0.986 / 1.016
     - 0.955 / 0.976
     - 0.990 / 1.014
   * - core_q, code 31
     - 1.070 / 1.115
     - 1.036 / 1.071
     - 1.099 / 1.148

The figures come from `signoff sim signoff/core.toml core --corner CORNER`, with ``-D
wells=build/extracted`` for Magic's netlist alone.

Own rule check
--------------

layout/rules.py measures two of the kit's rules on the built GDS itself, with the layer numbers
from the kit's layer properties (sg13g2.lyp) and the rule values from its DRC defaults::

    make rules

LU.b is held in its strict form: every part of an N+ active area outside an n-well must lie
within 20 um of a substrate tie (P+ active outside an n-well). The wide-metal rules M1.e, M1.f,
M2.e to M5.e, M2.f to M5.f and TM2.bR set the spacing beside a line wider than the rule's width
over a parallel run longer than the rule's run. The script prints what it measured for
each rule, exits with 1 on a violation and with 2 when the GDS is missing or cannot be read.
Its tests (tests/test_rules.py) draw a passing and a failing layout for each rule into a
temporary folder. They need the klayout Python module, which `$PYTHON_EXE` has.

Not drawn yet
-------------

The capacitor array has no dummy ring, because a ring of units would widen the core by about
50 um. The blocks have no guard rings, and only the ports of the DAC lie on the cell's edge.
argo_vref, argo_hold, argo_buf and argo_ctrl are not drawn.
