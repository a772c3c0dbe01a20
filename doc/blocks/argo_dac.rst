argo_dac and argo_ctrl
======================

Design
------

argo_dac turns the outside reference current into every bias current of the
filter. IREF (10 uA at 27 C, proportional to absolute temperature) is sunk on a
diode of 20 NMOS units (1u/4u, 0.5 uA each) with a self-biased cascode. IREF
flows through a 30 kohm rhigh resistor between the cascode gate line and the
diode gate, so every bottom device sits about 0.35 V above ground and every
cascode shares that one gate line. No extra bias branch is needed for it.

The fixed outputs (IBR, IBB, IBF1, IBF2 and the pedestal share of IBL) are
plain cascoded copies of the reference diode. IBF1 is a third of the Gm cell's
pedestal (0.5 uA) and IBF2 is 0.75 of it, built from four and three equal units.
IBB is 5 uA, half of IREF, for the 49 uA buffer.

The tuned current is built in two steps. Four range legs hang on the reference
diode with weights 1 : 2.36 : 5.57 : 13.14 (1.0 to 13.14 uA). Exactly one of them
is on, chosen by the one-hot lines R0 to R3. Its current is folded by a
cascoded 1:1 PMOS mirror into a base diode of 18 units. Every tuned output is
mirrored from that base diode, as a base leg of 6 units and three step legs of
1, 2 and 4 units, so each step is 0.17 of the base leg. This gives

   I(code) = I0 x 2.36^r x (1 + 0.17 k), with I0 = IREF/10, r = T4T3 and k = T2T1T0,

and IBT1 = I(code)/3, because each Gm cell takes a third of its bias I+P into
its bias diode and copies it three times over. The base diode units run at a
third of the reference's density on range 3 (2.2u/2u at 0.73 uA), so the one
cascode line leaves them more vds than the reference. IBL is the pedestal share
(0.22 uA) plus 0.147 of I(code), built from stacks of four devices at 1.76 of the IBT1
widths, scaled by 1.47 with gm2.

The second Gm cell is biased at 0.78 of the first. IBT2 is 0.78 of IBT1 within 0.54 % over
the 32 codes and IBF2 is 0.75 of IBF1 within 0.04 % at tt (``make dac-law``, schematic, run on
the netlist as it is now). The BP peak gain does not depend on Gm2 while Q goes with its square
root, so this ratio sets Q without moving the gain. It was lowered to 0.53 for the first drawn
core and is back at 0.78 for the hand-drawn one, whose wiring is smaller. Every IBT2 leg is a
scaled copy of the matching IBT1 leg on the same base diode gate, so the ratio holds on every
range and IBT2 wakes up with IBT1. The leak's legs (IBL) were scaled by 1.47 with gm2.

Range and step legs are switched on their cascode gates. A transmission gate
connects the gate to the cascode line when the leg is selected, and an NMOS
pulls it to VSS otherwise. No switch carries DC current, so the switches cost
neither accuracy nor compliance. Each output pin has a shield NMOS above its
cascodes, with its gate on PDB. It keeps the cascodes below about 2 V of drain
voltage, where impact ionization would otherwise raise the output current.

Every output is a cascoded NMOS sink. The consumer takes its current on a PMOS
diode at VDD, so the pin sits between 0.8 V and VDD. All outputs hold their
value within 0.3 % over that range at every corner.

The internal branches at code 31 are the range leg and the fold output (13.14 uA
each) and the PMOS cascode bias (1 uA). The PMOS cascode diode (1u/8u) leaves the
fold devices 145 mV above saturation at code 31 at ss_cold. The DAC
supply current at code 31 is 27.3 uA at tt, not counting IREF or the output
currents.

Power-down
----------

With PDB low, a series transmission gate opens the IREF path and a PMOS clamps
the IREF pin to VDD, so the outside PMOS mirror stops with no voltage across it.
The reference and cascode lines are pulled to VSS, the fold gate is pulled to
VDD and every shield gate is at VSS, so every output is off. PDI is made inside
the block from PDB, and argo_dac needs no other power-down line.

The base gate is pulled to VDD (XOFFBASE), not to VSS. Its legs then hold their
stack nodes at VSS through their own channels while the cascodes and shields are
off, and the base diode draws nothing because its cascode gate is at VSS. With
the base gate at VSS the line took about 0.8 us to charge from the 1 uA of range
0 at ss_cold, and the IBL stack nodes were kicked to -0.28 V at entry.

The stack nodes of the legs on the reference gate (the reference, IBR, IBB,
IBF1, IBF2, the IBL pedestal stack, the PMOS cascode bias and the range legs)
and the IBR and IBB shield sources are tied to VSS by minimum NMOS devices on
PDI (XTREF to XTSHB). Without them these nodes fell to -0.26 V at entry, when
the reference and cascode lines fell together.

At wake the cascode line rises first, and the base diode then pulls the base
gate down from VDD. The outputs sink more than their final current for about
0.2 us, which brings the Gm cells' bias diodes down fast as well. The base gate
is within 5 mV of its final value 0.25 us after PD falls at ss_cold, code 0
(schematic, from a copy of the start bench with the node written out).

argo_ctrl
---------

argo_ctrl is static HV CMOS with no static current. Every input pin drives one
minimum inverter, so it sees only a gate through its source resistance. The
pins may sit at 3.3 V while VDD is 2.7 V. T4 and T3 go to a 2-to-4 NAND decoder
that gives R0B to R3B, and inverters give R0 to R3 (R0 for T4T3 = 00, R3 for 11).
L0 to L2 follow T0 to T2 through two inverters, and L0B to L2B are one inverter
further. PD goes through a tapered chain to PDB and then to PDI. The last
stages (10u NMOS, 20u PMOS) switch 3 pF in about 2 ns.

Ports
-----

.. table:: argo_dac ports

   ========================= ======== ============================================================
   port                      type     use
   ========================= ======== ============================================================
   VDD, VSS                  supply   2.7 to 3.3 V
   IREF                      input    10 uA PTAT sunk from the outside PMOS mirror, clamped to VDD in power-down
   R0 to R3, R0B to R3B      input    one-hot range select and complements, full swing
   L0 to L2, L0B to L2B      input    step bits (weights 0.17, 0.34, 0.68 of the base) and complements
   PDB                       input    high to run, low for power-down
   IBT1                      sink     I(code)/3, 0.33 to 9.6 uA at 27 C
   IBT2                      sink     0.78 I(code)/3, 0.26 to 7.5 uA at 27 C
   IBF1                      sink     0.5 uA (0.05 IREF)
   IBF2                      sink     0.375 uA (0.75 IBF1)
   IBR                       sink     10 uA (IREF)
   IBB                       sink     5 uA (IREF/2)
   IBL                       sink     0.147 (I(code) + 1.5 uA)
   ========================= ======== ============================================================

.. table:: argo_ctrl ports

   ========================= ======== ============================================================
   port                      type     use
   ========================= ======== ============================================================
   VDD, VSS                  supply   2.7 to 3.3 V
   PD                        input    high for power-down, static 3.3 V CMOS
   T0 to T4                  input    tune code, static 3.3 V CMOS
   PDI, PDB                  output   buffered PD and its complement, sized for 3 pF each
   R0 to R3, R0B to R3B      output   decoded T4T3 and complements
   L0 to L2, L0B to L2B      output   buffered T0 to T2 and complements
   ========================= ======== ============================================================

Unit counts
-----------

Holding the range weights within 0.5 % with integer counts of one unit takes
11 : 26 : 61 : 145 units. Each range leg instead takes the nearest integer count
of 2 x 2.36^r reference units and trims its finger width to the exact ratio.
Note that the finger width itself moves the current per micron slightly in the
kit's model (about +0.2 % at 1.11u against 1.0u), which was measured and
compensated. The step unit is trimmed the same way, to 1.0205 of the base unit.

IBT2 is built the same way at 0.78 of its partner. A finger at 0.78
of the unit width carries about 1 % more current per micron than the unit at tt
and up to 2 % more on the cold corners, and the excess grows with the inversion
level. A single trim of such fingers cannot hold across ranges and corners, so
each leg keeps its fingers near the unit width where its count allows (5 x
2.055u for the base leg, 3 x 2.335u for the 4-unit step). The 1- and 2-unit
steps need 0.78 fingers (1.735u). IBF1 and IBF2 are four and three equal 1u/16u units, so
their ratio of 0.75 is set by the count. Every IBT2 width was trimmed
in simulation against its IBT1 partner at tt. The IBT2 shield has 3 of
the 4 IBT1 shield fingers, so both run at nearly the same current density.

.. table:: argo_dac unit counts (bottom devices, L = 4u on the reference side, 2u on the base side), currents at 27 C

   ================ ========================== ============= ==================
   leg              units                      ratio         current at 27 C
   ================ ========================== ============= ==================
   reference diode  20 x 1.0u                  1             10 uA
   IBR              20 x 1.0u                  1             10 uA
   IBB              10 x 1.0u                  0.5           5 uA
   IBF1             4 x 1.0u/16u               0.05          0.5 uA
   IBF2             3 x 1.0u/16u               0.0375        0.375 uA
   IBL pedestal     stack of 4 x 1.76u         0.022         0.22 uA
   PMOS bias        2 x 1.0u                   0.1           1 uA
   range 0          2 x 1.0u                   0.1           1.0 uA
   range 1          5 x 0.945u                 0.236         2.36 uA
   range 2          10 x 1.11u                 0.557         5.57 uA
   range 3          26 x 1.01u                 1.313         13.14 uA
   fold             8 x 2u/1u PMOS per side    1:1           range current
   base diode       18 x 2.2u                  1             range current
   IBT1 base leg    6 x 2.2u                   1/3           a third of range
   IBT1 steps       1, 2, 4 x 2.245u           0.17 each     0.17 of base leg
   IBT2 base leg    5 x 2.055u                 0.78/3        0.78 of IBT1 base
   IBT2 steps       1, 2 x 1.735u, 3 x 2.335u  0.133 each    0.133 of base leg
   IBL tuned        stacks of 4, 1.2 width     0.1           tenth of I(code)
   ================ ========================== ============= ==================

Results
-------

Every figure here is from the schematic with the kit's models, made by the
testbench below. The law table is the tt run at 3.0 V and 27 C with the outputs
at 1.5 V, from ``.venv/bin/python -m meas.blockrun benches/blocks/dac_law.sp tt``
(``make dac-law``). The law is I(code)/3 from the measured IREF (10.016 uA).
The tables below were made with the earlier 0.78 legs of IBT2, before IBF1 and IBF2 were built
from equal units, IBB was halved and the IBL legs were scaled by 1.47; they were not run again.
On the netlist as it is now, ``make dac-law`` at tt gives the IBT2/IBT1 ratio within 0.54 % of
0.78 over the 32 codes, IBF2/IBF1 within 0.04 % of 0.75, IBF1 2.0 % low, IBL 2.1 % high at
code 0 and 2.7 % low at code 31, and 27.3 uA of DAC supply at code 31. The IBL column of the
tables is therefore 1.47 times too low for the current design.

.. table:: Law at tt, schematic

   ==== ======= ========= ======== ========= ======= ======= =======
   code IBT1/uA law/uA    error/%  IBT2/IBT1 IBF1/uA IBL/uA  IBR/uA
   ==== ======= ========= ======== ========= ======= ======= =======
   0    0.3345  0.3339    0.19     0.7790    0.501   0.2507  10.022 
   1    0.3914  0.3906    0.20     0.7787    0.501   0.2658  10.022 
   2    0.4483  0.4474    0.20     0.7784    0.501   0.2837  10.022 
   3    0.5052  0.5041    0.20     0.7781    0.501   0.2988  10.022 
   4    0.5621  0.5609    0.20     0.7794    0.501   0.3174  10.022 
   5    0.6189  0.6177    0.21     0.7791    0.501   0.3325  10.022 
   6    0.6758  0.6744    0.21     0.7789    0.501   0.3504  10.022 
   7    0.7327  0.7312    0.21     0.7787    0.501   0.3655  10.022 
   8    0.7900  0.7879    0.26     0.7796    0.501   0.3810  10.022 
   9    0.9243  0.9219    0.26     0.7795    0.501   0.4166  10.022 
   10   1.0586  1.0558    0.26     0.7794    0.501   0.4585  10.022 
   11   1.1929  1.1898    0.26     0.7793    0.501   0.4940  10.022 
   12   1.3272  1.3237    0.26     0.7796    0.501   0.5374  10.022 
   13   1.4615  1.4577    0.26     0.7795    0.501   0.5730  10.022 
   14   1.5958  1.5916    0.26     0.7794    0.501   0.6149  10.022 
   15   1.7302  1.7256    0.26     0.7794    0.501   0.6504  10.022 
   16   1.8598  1.8595    0.02     0.7801    0.501   0.6888  10.022 
   17   2.1760  2.1757    0.01     0.7802    0.501   0.7727  10.022 
   18   2.4921  2.4918    0.01     0.7803    0.501   0.8712  10.022 
   19   2.8082  2.8079    0.01     0.7803    0.501   0.9551  10.022 
   20   3.1244  3.1240    0.01     0.7798    0.501   1.0572  10.022 
   21   3.4405  3.4401    0.01     0.7799    0.501   1.1411  10.022 
   22   3.7566  3.7563    0.01     0.7799    0.501   1.2395  10.022 
   23   4.0728  4.0724    0.01     0.7800    0.501   1.3234  10.022 
   24   4.3930  4.3885    0.10     0.7803    0.501   1.4304  10.022 
   25   5.1397  5.1345    0.10     0.7806    0.501   1.6311  10.022 
   26   5.8864  5.8806    0.10     0.7807    0.501   1.8656  10.022 
   27   6.6330  6.6266    0.10     0.7808    0.501   2.0663  10.022 
   28   7.3797  7.3727    0.10     0.7799    0.501   2.3094  10.022 
   29   8.1263  8.1187    0.09     0.7800    0.501   2.5101  10.022 
   30   8.8730  8.8648    0.09     0.7802    0.501   2.7446  10.022 
   31   9.6197  9.6108    0.09     0.7803    0.501   2.9453  10.022 
   ==== ======= ========= ======== ========= ======= ======= =======

The step at every range start (codes 0-1, 8-9, 16-17, 24-25) is 17.0 % at every
corner.

The ratio table gives the error of IBT2/IBT1 and IBF2/IBF1 against 0.78 in
percent, with the outputs at 1.5 V unless stated.

.. table:: Ratio error against 0.78 in %, schematic, from ``.venv/bin/python -m meas.blockrun benches/blocks/dac_law.sp tt ss_hot ss_cold ff_cold ff_hot``

   ================================== ======= ======= ======= ======= =======
   figure                             tt      ss_hot  ss_cold ff_cold ff_hot
   ================================== ======= ======= ======= ======= =======
   IBT2/IBT1, code 0                  -0.12   -0.10   -0.23   -0.24   -0.09
   IBT2/IBT1, code 7                  -0.17   -0.15   -0.29   -0.30   -0.13
   IBT2/IBT1, code 8                  -0.05   -0.06   -0.07   -0.09   -0.06
   IBT2/IBT1, code 15                 -0.08   -0.10   -0.10   -0.12   -0.10
   IBT2/IBT1, code 16                 +0.01   -0.04   +0.08   +0.05   -0.05
   IBT2/IBT1, code 23                 +0.00   -0.07   +0.10   +0.06   -0.08
   IBT2/IBT1, code 24                 +0.04   -0.05   +0.19   +0.16   -0.06
   IBT2/IBT1, code 31                 +0.04   -0.08   +0.24   +0.20   -0.09
   IBT2/IBT1, worst of 32 codes       -0.24   -0.20   -0.44   -0.46   -0.18
   IBF2/IBF1, every code              -0.16   -0.07   +0.06   -0.36   -0.31
   both, worst at 0.8 V, 1.5 V, VDD   0.24    0.20    0.44    0.46    0.32
   ================================== ======= ======= ======= ======= =======

.. table:: Corners, schematic, same command

   ================================== ======= ======= ======= ======= =======
   figure                             tt      ss_hot  ss_cold ff_cold ff_hot
   ================================== ======= ======= ======= ======= =======
   IREF/uA                            10.02   11.93   7.77    7.79    11.96
   worst law error, 32 codes/%        0.26    0.45    0.26    0.41    0.77
   IBL error, code 0/%                0.0     -0.3    -0.3    0.8     0.5
   IBL error, code 31/%               -3.0    -2.5    -4.8    -3.4    -1.5
   worst output change, 0.8 V/%       0.07    0.06    0.09    0.11    0.11
   worst output change, VDD/%         0.04    0.01    0.01    0.10    0.10
   IBT1 output resistance, code 31/M  449     1180    1513    246     234
   IBT2 output resistance, code 31/M  568     1501    1924    312     298
   V(IREF)/V                          1.12    1.26    1.22    0.97    0.99
   DAC supply, code 31/uA             27.3    32.6    21.2    21.3    32.7
   DAC supply, power-down/nA          0.45    0.53    0.36    0.40    0.79
   argo_ctrl supply, power-down/nA    0.04    0.11    0.01    0.07    1.56
   V(IREF) in power-down/V            3.0     2.7     2.7     3.3     3.3
   IBT1 wake to 1 %, code 0/us        0.73    0.89    1.17    0.87    0.60
   fold device margin, code 31/mV     190     236     145     145     232
   fold cascode margin, code 31/mV    285     197     484     374     93
   base cascode margin, code 31/mV    211     113     294     313     150
   PDB fall into 3 pF/ns              2.0     2.7     2.1     1.5     1.9
   ================================== ======= ======= ======= ======= =======

The output changes compare every output at 0.8 V and at VDD with its value at
1.5 V, over all 32 codes. The fold device margin is the lower of the two fold
devices. The power-down currents are averaged from 2 to 3 us after PD rises,
with the output pins at VDD as the consumers leave them. IBT2 reaches 1 % within
0.01 us of IBT1 at every corner. The wake figures include argo_ctrl's PD drivers
of the committed netlist. They were taken with the base gate pulled to VSS in
power-down and have not been run again since it is pulled to VDD.

Mismatch
~~~~~~~~

Six samples at tt (mos_tt_mismatch, seeds 1 to 6, schematic, from the same
testbench with the mismatch header) gave an rms error of IBT2/IBT1 against 0.78
of 4.2 % at code 0 and 1.6 % at code 31 (worst sample 8.8 %, in range 0). IBF2/IBF1
had an rms error of 2.1 % (worst 4.3 %). The rms law error was 8.4 % at code 0
and 2.8 % at code 31, mostly a gain error shared by the eight codes of a range.
The range-start steps stayed between 15.9 and 18.0 %. The base diode and its
outputs run in weak inversion on range 0, which sets this. With the base side at
4.4u/4u units the pair mismatch halves, but the wake at ss_cold grows to
1.9 us. These samples were run on the earlier cut, with a base diode of 6 units
and IBF legs three times as wide, and were not rerun after the change.

Running the testbench
---------------------

Run the testbench from the repository root. ``make dac-law`` runs it at tt, and
you can name any corners of signoff/argo.limits.toml:

   .venv/bin/python -m meas.blockrun benches/blocks/dac_law.sp tt ss_hot ss_cold ff_cold ff_hot

The runner writes each corner's header (model .lib lines, .temp and
``.param vdd``) as corner.spice and the kit's OSDI start-up file into
build/blocks/dac_law/CORNER, runs ngspice there and prints every
``dac.NAME = value`` line. The law table with both ratios per code is in the
run.log of that folder. One corner takes about a minute. For a mismatch sample,
call ``meas.blockrun.simulate("benches/blocks/dac_law.sp", "tt", seed)``.

The outside reference is an ideal PTAT current into a PMOS mirror (8u/4u), so
the IREF pin has a real compliance. Code and PD pins are driven at 3.3 V through
1 kohm, and PDB and PDI carry 3 pF each.

Design failures met on this block are listed in doc/failures.rst.
