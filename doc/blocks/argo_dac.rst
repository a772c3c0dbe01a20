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
plain cascoded copies of the reference diode. IBF2 is 0.78 of IBF1 (1.17 uA).

The tuned current is built in two steps. Four range legs hang on the reference
diode with weights 1 : 2.36 : 5.57 : 13.14 (1.0 to 13.14 uA). Exactly one of them
is on, chosen by the one-hot lines R0 to R3. Its current is folded by a
cascoded 1:1 PMOS mirror into a base diode of 6 units. Every tuned output is
mirrored from that base diode, as a base leg of 6 units and three step legs of
1, 2 and 4 units, so each step is 0.17 of the selected range's base current.
This gives

   I(code) = I0 x 2.36^r x (1 + 0.17 k), with I0 = IREF/10, r = T4T3 and k = T2T1T0.

The base diode units have the same current density as the reference on range 3
(2.2u/2u at 2.19 uA), so the one cascode line also serves the base diode and its
outputs. IBL is the pedestal share (0.15 uA) plus a tenth of the tuned
current, built from stacks of four 2u devices at 0.4 of the IBT1 widths.

The second Gm cell is biased at 0.78 of the first. IBT2 is 0.78 of IBT1 at
every code and IBF2 is 0.78 of IBF1, so gm2 runs at 0.78 (I + P). The BP peak
gain does not depend on Gm2 while Q goes with its square root, so this ratio
takes back the Q that the Gm cells' excess phase adds. Every IBT2 leg is a
scaled copy of the matching IBT1 leg on the same base diode gate, so the ratio
holds on every range and IBT2 wakes up with IBT1. The ratios must stay within
0.5 % of 0.78 at tt and within 1 % at every corner.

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
each) and the PMOS cascode bias (1 uA). The DAC supply current at code 31 is
27.3 uA at tt, not counting IREF or the output currents.

Power-down
----------

With PDB low, a series transmission gate opens the IREF path and a PMOS clamps
the IREF pin to VDD, so the outside PMOS mirror stops with no voltage across it.
The reference, cascode and base gate lines are pulled to VSS, the fold gate is
pulled to VDD and every shield gate is at VSS, so every output is off. PDI is
made inside the block from PDB, and argo_dac needs no other power-down line.

Coming out of power-down, IBT1 at code 0 is within 1 % of its final value 0.42
to 0.65 us after PD falls (slowest at ss_cold). IBT2 reaches 1 % within 0.1 ns
of IBT1.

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
   IBT1                      sink     I(code), 1.0 to 28.8 uA at 27 C
   IBT2                      sink     0.78 I(code), 0.78 to 22.5 uA at 27 C
   IBF1                      sink     1.5 uA (0.15 IREF)
   IBF2                      sink     1.17 uA (0.117 IREF)
   IBR, IBB                  sink     10 uA (IREF)
   IBL                       sink     (I(code) + 1.5 uA)/10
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

IBT2 and IBF2 are built the same way at 0.78 of their partners. A finger at 0.78
of the unit width carries about 1 % more current per micron than the unit at tt
and up to 2 % more on the cold corners, and the excess grows with the inversion
level. A single trim of such fingers cannot hold across ranges and corners, so
each leg keeps its fingers near the unit width where its count allows (5 x
2.055u for the base leg, 3 x 2.335u for the 4-unit step, 2 x 1.165u for IBF2).
Only the 1- and 2-unit steps need 0.78 fingers (1.735u). Every width was trimmed
in simulation against its IBT1 or IBF1 partner at tt. The IBT2 shield has 3 of
the 4 IBT1 shield fingers, so both run at nearly the same current density.

.. table:: argo_dac unit counts (bottom devices, L = 4u on the reference side, 2u on the base side)

   ================ ========================== ============= ==================
   leg              units                      ratio         current at 27 C
   ================ ========================== ============= ==================
   reference diode  20 x 1.0u                  1             10 uA
   IBR, IBB         20 x 1.0u each             1             10 uA
   IBF1             3 x 1.0u                   0.15          1.5 uA
   IBF2             2 x 1.165u                 0.117         1.17 uA
   IBL pedestal     stack of 4 x 1.2u          0.015         0.15 uA
   PMOS bias        2 x 1.0u                   0.1           1 uA
   range 0          2 x 1.0u                   0.1           1.0 uA
   range 1          5 x 0.945u                 0.236         2.36 uA
   range 2          10 x 1.11u                 0.557         5.57 uA
   range 3          26 x 1.01u                 1.313         13.14 uA
   fold             8 x 2u/1u PMOS per side    1:1           range current
   base diode       6 x 2.2u                   1             range current
   IBT1 base leg    6 x 2.2u                   1             range current
   IBT1 steps       1, 2, 4 x 2.245u           0.17 each     0.17 of range
   IBT2 base leg    5 x 2.055u                 0.78          0.78 of range
   IBT2 steps       1, 2 x 1.735u, 3 x 2.335u  0.133 each    0.133 of range
   IBL tuned        stacks of 4, 0.4 width     0.1           tenth of I(code)
   ================ ========================== ============= ==================

Results
-------

Every figure here is from the schematic with the kit's models, made by the
testbench below. The law table is the tt run at 3.0 V and 27 C with the outputs
at 1.5 V, from ``.venv/bin/python -m meas.blockrun benches/blocks/dac_law.sp tt``
(``make dac-law``). The law uses the measured IREF (10.016 uA). IBF2/IBF1 is
0.7789 at every code (IBF2 = 1.1709 uA).

.. table:: Law at tt, schematic

   ==== ======= ========= ======== ========= ======= ======= =======
   code IBT1/uA law/uA    error/%  IBT2/IBT1 IBF1/uA IBL/uA  IBR/uA
   ==== ======= ========= ======== ========= ======= ======= =======
   0    1.0037  1.0016    0.20     0.7798    1.503   0.2495  10.022
   1    1.1743  1.1719    0.20     0.7797    1.503   0.2663  10.022
   2    1.3449  1.3422    0.20     0.7797    1.503   0.2824  10.022
   3    1.5155  1.5124    0.20     0.7796    1.503   0.2992  10.022
   4    1.6862  1.6827    0.20     0.7796    1.503   0.3155  10.022
   5    1.8568  1.8530    0.20     0.7796    1.503   0.3323  10.022
   6    2.0274  2.0233    0.20     0.7796    1.503   0.3484  10.022
   7    2.1980  2.1935    0.20     0.7796    1.503   0.3652  10.022
   8    2.3703  2.3638    0.27     0.7802    1.503   0.3807  10.022
   9    2.7732  2.7657    0.27     0.7803    1.503   0.4211  10.022
   10   3.1761  3.1675    0.27     0.7804    1.503   0.4591  10.022
   11   3.5790  3.5694    0.27     0.7805    1.503   0.4995  10.022
   12   3.9819  3.9712    0.27     0.7798    1.503   0.5372  10.022
   13   4.3848  4.3731    0.27     0.7799    1.503   0.5776  10.022
   14   4.7877  4.7749    0.27     0.7800    1.503   0.6156  10.022
   15   5.1905  5.1767    0.27     0.7801    1.503   0.6560  10.022
   16   5.5803  5.5786    0.03     0.7804    1.503   0.6952  10.022
   17   6.5287  6.5270    0.03     0.7806    1.503   0.7921  10.022
   18   7.4771  7.4753    0.02     0.7807    1.503   0.8825  10.022
   19   8.4256  8.4237    0.02     0.7809    1.503   0.9794  10.022
   20   9.3740  9.3720    0.02     0.7799    1.503   1.0686  10.022
   21   10.3224 10.3204   0.02     0.7801    1.503   1.1655  10.022
   22   11.2709 11.2688   0.02     0.7802    1.503   1.2559  10.022
   23   12.2193 12.2171   0.02     0.7803    1.503   1.3528  10.022
   24   13.1883 13.1655   0.17     0.7802    1.503   1.4610  10.022
   25   15.4299 15.4036   0.17     0.7804    1.503   1.6929  10.022
   26   17.6715 17.6417   0.17     0.7805    1.503   1.9125  10.022
   27   19.9131 19.8799   0.17     0.7806    1.503   2.1445  10.022
   28   22.1547 22.1180   0.17     0.7798    1.503   2.3622  10.022
   29   24.3963 24.3561   0.16     0.7800    1.503   2.5941  10.022
   30   26.6378 26.5943   0.16     0.7801    1.503   2.8137  10.022
   31   28.8793 28.8324   0.16     0.7802    1.503   3.0457  10.022
   ==== ======= ========= ======== ========= ======= ======= =======

The step at every range start (codes 0-1, 8-9, 16-17, 24-25) is 17.0 % at every
corner.

The ratio table gives the error of IBT2/IBT1 and IBF2/IBF1 against 0.78 in
percent, with the outputs at 1.5 V unless stated. The ratio grows on the upper
ranges at the cold corners, where the narrower IBT2 fingers read high, most of all
the 0.78 fingers of steps 0 and 1.

.. table:: Ratio error against 0.78 in %, schematic, from ``.venv/bin/python -m meas.blockrun benches/blocks/dac_law.sp tt ss_hot ss_cold ff_cold ff_hot``

   ================================== ======= ======= ======= ======= =======
   figure                             tt      ss_hot  ss_cold ff_cold ff_hot
   ================================== ======= ======= ======= ======= =======
   IBT2/IBT1, code 0                  -0.03   -0.06   -0.03   -0.05   -0.06
   IBT2/IBT1, code 7                  -0.05   -0.09   -0.04   -0.07   -0.09
   IBT2/IBT1, code 8                  +0.02   -0.04   +0.12   +0.09   -0.05
   IBT2/IBT1, code 15                 +0.02   -0.07   +0.14   +0.11   -0.08
   IBT2/IBT1, code 16                 +0.05   -0.06   +0.21   +0.18   -0.07
   IBT2/IBT1, code 23                 +0.04   -0.09   +0.26   +0.23   -0.10
   IBT2/IBT1, code 24                 +0.03   -0.10   +0.25   +0.23   -0.10
   IBT2/IBT1, code 31                 +0.02   -0.15   +0.31   +0.29   -0.14
   IBT2/IBT1, worst of 32 codes       +0.11   -0.20   +0.55   +0.52   -0.19
   IBF2/IBF1, every code              -0.14   -0.22   -0.18   +0.02   -0.10
   both, worst at 0.8 V, 1.5 V, VDD   0.14    0.22    0.55    0.52    0.20
   ================================== ======= ======= ======= ======= =======

.. table:: Corners, schematic, same command

   ================================== ======= ======= ======= ======= =======
   figure                             tt      ss_hot  ss_cold ff_cold ff_hot
   ================================== ======= ======= ======= ======= =======
   IREF/uA                            10.02   11.93   7.77    7.79    11.96
   worst law error, 32 codes/%        0.27    0.24    0.27    0.41    0.52
   IBL error, worst code/%            -2.1    -2.0    -3.5    -2.2    2.3
   worst output change, 0.8 V/%       0.12    0.09    0.10    0.18    0.27
   worst output change, VDD/%         0.05    0.01    0.01    0.14    0.20
   IBT1 output resistance, code 31/M  116     354     619     60      28
   IBT2 output resistance, code 31/M  148     453     788     77      36
   V(IREF)/V                          1.12    1.26    1.22    0.97    0.99
   DAC supply, code 31/uA             27.3    32.6    21.2    21.3    32.7
   DAC supply, power-down/nA          0.44    0.52    0.35    0.39    0.79
   argo_ctrl supply, power-down/nA    0.01    0.07    0.00    0.04    1.43
   V(IREF) in power-down/V            3.0     2.7     2.7     3.3     3.3
   IBT1 wake to 1 %, code 0/us        0.51    0.46    0.65    0.60    0.42
   IBT2 wake less IBT1 wake/ns        0.04    0.03    0.08    0.07    0.02
   PDB fall into 3 pF/ns              2.0     2.7     2.1     1.5     1.9
   ================================== ======= ======= ======= ======= =======

The output changes compare every output at 0.8 V and at VDD with its value at
1.5 V, over all 32 codes. The power-down currents are averaged from 2 to 3 us
after PD rises, with the output pins at VDD as the consumers leave them. IBT2
reaches 1 % a few hundredths of a nanosecond after IBT1, and the gap stayed the
same with a 1 ns time step at tt and ss_cold.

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
1.9 us.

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
