argo_gm transconductor
======================

Design
------

argo_gm is the tunable transconductor of the biquad. It is a class-AB floating-current-source
cell in the sense of *Electronically Controllable Resistorless Dual-Mode Multifunction Filter*
(Mongkolwai and Tangsrirat), section II. Two complementary pairs carry the signal. Pair A is an
NMOS (XM15) whose gate follows INP and a PMOS (XM16) whose gate follows INN, with their sources
joined. Pair B (XM17, XM18) is the mirror image. At zero input both pairs carry the same
quiescent current, and a differential input raises one pair and lowers the other without limit,
so the output current is not clipped by a tail. Gm is the sum of the series transconductances of
the two pairs, times the output mirror ratio.

The gates of a floating pair must lie about Vgs(n) + Vsg(p) apart. At ss_cold (2.7 V, -40 C)
with the nodes at VCM +-190 mV, two thresholds stacked in one path do not fit, so each input is
shifted in two branches that each stack one threshold:

- The up-shift is a PMOS source follower (XM5, XM6) in its own n-well, fed by a PMOS copy of the
  bias (XM3, XM4). Its output drives the pair NMOS.
- The down-shift is a column (XM9, XM10 with sink XM11, and XM12 to XM14 for INN). The column
  NMOS follows the up-shifted node, and a diode-connected PMOS below it sets the node that drives
  the pair PMOS.

Each column is a copy of a floating pair with its PMOS diode-connected, at the same current
density. Each translinear loop then contains two NMOS devices (a pair NMOS and a column NMOS)
with their sources at nearly the same level, so their body effect cancels. The pair current is set
to 0.55 (I+P) by the width ratio of pair to column.

The pair NMOS drains go to low-voltage cascode PMOS mirrors at the top (XM19 to XM22) and the
pair PMOS drains to low-voltage cascode NMOS mirrors at the bottom (XM23 to XM26). Each output
takes one cascoded PMOS copy of one pair and one cascoded NMOS copy of the other, so IOP sources
4/3 (I_A - I_B) and ION sources 4/3 (I_B - I_A). The mirror devices on the input and output sides
run at the same small vds, set by the cascode bias branches XM35, XM36 (casc_n) and XM37, XM38
(casc_p). The PMOS and NMOS copies of a pair current therefore match, and an output held at VCM
carries less than 1.2 % of its quiescent current as offset at every corner.

IBT and IBF are summed on the PMOS diode XM1. The IBF pin joins the diode node through the
always-on PMOS XM2. Every internal branch is a fixed copy of I+P, as listed below.

Ports
-----

=====  ===============================================================================
Port   Function
=====  ===============================================================================
VDD    supply, 2.7 to 3.3 V
VSS    ground
INP    non-inverting input (gate only)
INN    inverting input (gate only)
IOP    output, sources +Gm (V(INP) - V(INN))
ION    output, sources -Gm (V(INP) - V(INN))
IBT    tuned bias I, 1.0 to 28.8 uA pulled out of the pin
IBF    pedestal bias P, 1.5 uA pulled out of the pin
PDB    enable, high for operation
=====  ===============================================================================

Both bias pins sit 0.45 to 0.9 V below VDD, which is inside the compliance of the DAC outputs.

Bias shares
-----------

==============================  ============  ====================
Branch                          Devices       Current
==============================  ============  ====================
bias diode                      XM1           I+P
follower sources                XM3, XM4      0.3 (I+P) each
NMOS bias                       XM7, XM8      0.15 (I+P)
columns                         XM9 to XM14   0.45 (I+P) each
floating pairs at zero input    XM15 to XM26  0.55 (I+P) each
outputs at zero input           XM27 to XM34  0.73 (I+P) each
cascode bias                    XM35 to XM38  0.04 (I+P) each
==============================  ============  ====================

The supply current is about 5.0 (I+P), which is 151 uA at code 31 at tt.

Sizes
-----

========  ==========  ==============  ===  ==========================================
Device    Type        W/L (um)        ng   Role
========  ==========  ==============  ===  ==========================================
XM1       pmos        100/1           10   bias diode
XM2       pmos        2/0.5           1    IBF pass device
XM3, 4    pmos        30/1            4    follower sources
XM5, 6    pmos        5/0.5           1    up-shift followers
XM7       pmos        15/1            2    NMOS bias copy
XM8       nmos        10.7/1          2    NMOS bias diode
XM9, 12   nmos        4/0.5           1    column NMOS
XM10, 13  pmos        9/0.5           1    column PMOS diodes
XM11, 14  nmos        32/1            4    column sinks
XM15, 17  nmos        5/0.5           1    pair NMOS
XM16, 18  pmos        11/0.5          2    pair PMOS, well tied to the pair source
XM19, 21  pmos        10.5/0.5        3    top mirror input devices
XM20, 22  pmos        10.5/0.5        3    top input cascodes
XM23, 25  nmos        8.4/0.5         3    bottom mirror input devices
XM24, 26  nmos        8.4/0.5         3    bottom input cascodes
XM27, 31  pmos        14/0.5          4    output sources
XM28, 32  pmos        14/0.5          4    output source cascodes
XM29, 33  nmos        11.2/0.5        4    output sinks
XM30, 34  nmos        11.2/0.5        4    output sink cascodes
XM35      pmos        4/1             1    casc_n bias source
XM36      nmos        0.5/10          1    casc_n diode
XM37      nmos        4/1             1    casc_p bias sink
XM38      pmos        1/3             1    casc_p diode
XM39      pmos        1/0.5           1    power-down inverter
XM40      nmos        0.5/0.5         1    power-down inverter
XM41-44   pmos        1/0.5           1    power-down switches to VDD
XM45-50   nmos        1/0.5           1    power-down switches to VSS
========  ==========  ==============  ===  ==========================================

Every PMOS has its n-well tied to its source. Fingers are at most 10 um wide, the upper limit of
the kit's model. Devices with one finger carry as = ad = W x 0.34 um and ps = pd = 2 (W + 0.34 um).
Devices with more fingers carry the kit's own multi-finger values for a drain in the
middle, written out as numbers (with an odd count, source and drain each get one outer strip).

Power-down
----------

With PDB low, XM41 pulls the bias diode to VDD and XM42 to XM44 pull the top mirror gates and
casc_p to VDD. A local inverter (XM39, XM40) drives NMOS switches that pull the up-shifted
nodes, the NMOS bias, the bottom mirror gates and casc_n to VSS. With the up-shifted nodes at VSS both pairs and both columns are
off. The cell then draws at most 1 nA at ff_hot (table below), with the bias sinks stopped as
the DAC stops them.

Testbench
---------

The block testbench is ``benches/blocks/gm_sweep.sp``. It holds INN at VDD/2, sweeps INP over
VDD/2 +-190 mV, holds both outputs at VDD/2 with voltage sources and feeds IBT and IBF from
ideal current sinks. For each of the 32 codes it sets I(code) = 1.0 uA x 2.36^r (1 + 0.17 k) and
P = 1.5 uA, both scaled by T/300.15 K, and prints Gm at zero input, gm/ID of the pair devices,
the supply current and the least saturation margin (vds - vdss from the PSP model) of every
device other than the switches over the sweep. At codes 0 and 31 it also prints the phase of Gm
at 10 MHz, the frequency where that phase reaches -45 degrees, the input capacitance of INP, the
output conductance and capacitance of IOP and the Gm of argo_leak. Last it prints the supply
current with PDB low.

The deck includes ``corner.spice``, which sets the models, ``vdd`` and the temperature of one
corner. ``meas/blockrun.py`` writes that file into a run folder under ``build/blocks`` and runs
ngspice there. To run the five corners and then ten mismatch samples at tt, use::

    make gm-sweep

which calls ``python -m meas.gm_sweep --corners tt ss_hot ss_cold ff_cold ff_hot``. Use
``--seeds 0`` to skip the mismatch samples. You can also tabulate logs that already exist, with
``python -m meas.gm_sweep tt=run.log`` or ``--spread`` for a Gm spread over several logs. The
script exits with an error for a missing file, a garbled or missing line, or a simulator error.
One corner takes about 3 s.

The second testbench, ``benches/blocks/gm_ac.sp``, runs an AC analysis of one cell with both
inputs at VDD/2 and both outputs held at VDD/2, at codes 0, 8, 16, 24 and 31. It prints |Gm| of
IOP and ION, their excess phase (lag) at f0 = Gm/(2 pi x 2.15 pF), the lag at 1.6 and 2.5 MHz at
code 0 and at 13 MHz at code 31, and the DC output current of IOP and ION as a percentage of the
output quiescent current. Run it at the five corners with::

    python -m meas.blockrun benches/blocks/gm_ac.sp tt ss_hot ss_cold ff_cold ff_hot

Results
-------

All figures below are schematic, from ``make gm-sweep`` (``benches/blocks/gm_sweep.sp`` at each
corner and ten mismatch seeds at tt) and from the ``gm_ac`` run above.

Gm over the code at tt (3.0 V, 27 C):

=====  ========  =======  ========  ========  =========  ==========
Code   I+P (uA)  Gm (uS)  gm/ID n   gm/ID p   Supply     Margin
=====  ========  =======  ========  ========  =========  ==========
0      2.50      31.1     24.9      19.0      12.7 uA    -22 mV
8      3.86      43.4     22.8      17.2      19.5 uA    -4 mV
16     7.07      67.1     19.4      14.5      35.6 uA    28 mV
24     14.64     108.8    15.4      11.4      73.4 uA    47 mV
31     30.29     169.8    11.8      8.7       150.8 uA   -34 mV
=====  ========  =======  ========  ========  =========  ==========

The span Gm(31)/Gm(0) is 5.45. The largest step between adjacent codes is 9.4 % (codes 24 to 25).

Headroom at the cold corners, with gm/ID of the pair NMOS and PMOS and the least margin of any
device over INP = VCM +-190 mV:

=====  ==========================  ==========================
Code   ss_cold (2.7 V, -40 C)      ff_cold (3.3 V, -40 C)
=====  ==========================  ==========================
0      32.2, 24.7, -37 mV (XM19)   32.3, 24.4, -18 mV (XM19)
8      29.6, 22.3, -24 mV (XM19)   29.5, 22.0, -4 mV (XM19)
16     25.3, 18.7, 0 mV (XM19)     25.2, 18.5, 19 mV (XM19)
24     20.1, 14.6, 40 mV (XM19)    19.9, 14.5, 58 mV (XM19)
31     15.3, 11.1, 70 mV (XM11)    15.3, 11.0, 15 mV (XM24)
=====  ==========================  ==========================

Excess phase of IOP at f0 (lag in degrees, ION is 0.1 degree less at every point) and output
offset:

======================  =====  ======  =======  =======  ======
Figure                  tt     ss_hot  ss_cold  ff_cold  ff_hot
======================  =====  ======  =======  =======  ======
lag at f0, code 0       3.88   3.86    3.54     3.90     4.14
lag at f0, code 8       4.00   3.96    3.67     4.03     4.25
lag at f0, code 16      4.16   4.11    3.85     4.21     4.40
lag at f0, code 24      4.34   4.25    4.04     4.40     4.59
lag at f0, code 31      4.48   4.32    4.18     4.55     4.65
lag at 1.6 MHz, code 0  2.69   2.77    2.95     2.66     2.57
lag at 2.5 MHz, code 0  4.21   4.33    4.61     4.16     4.01
lag at 13 MHz, code 31  4.63   4.79    5.01     4.64     4.71
offset code 0 (%)       -0.78  -0.62   -0.66    -1.04    -0.89
offset code 31 (%)      -0.51  -0.40   -0.45    -0.78    -1.14
======================  =====  ======  =======  =======  ======

The offset is the DC current out of each output pin with the output at VCM. IOP and ION carry the
same offset, and their |Gm| agrees within 0.01 %.

Corner summary:

==============================  ======  ======  =======  =======  ======
Figure                          tt      ss_hot  ss_cold  ff_cold  ff_hot
==============================  ======  ======  =======  =======  ======
Gm code 0 (uS)                  31.1    30.1    25.9     31.7     34.9
Gm code 31 (uS)                 169.8   158.4   146.5    172.2    184.1
span                            5.45    5.26    5.66     5.44     5.28
largest code step (%)           9.4     9.1     9.6      9.4      9.2
least margin, code 31 (mV)      -34     -92     70       15       -174
supply code 31 (uA)             150.8   177.1   108.7    118.7    189.4
phase at 10 MHz, code 0 (deg)   -16.7   -17.2   -18.3    -16.5    -15.9
phase at 10 MHz, code 31 (deg)  -3.6    -3.7    -3.9     -3.6     -3.6
INP capacitance, code 0 (fF)    0.96    0.93    0.93     0.99     0.99
INP capacitance, code 31 (fF)   0.88    0.87    0.86     0.91     0.92
IOP conductance, code 0 (uS)    0.016   0.019   0.012    0.014    0.019
IOP conductance, code 31 (uS)   0.121   0.125   0.108    0.121    0.131
IOP capacitance (fF)            8.1     8.1     8.1      8.1      8.1
power-down supply (nA)          0.01    0.07    0.00     0.08     0.95
==============================  ======  ======  =======  =======  ======

Ten mismatch samples at code 0 and tt (section mos_tt_mismatch, seeds 1 to 10) give a mean Gm of
31.6 uS and a standard deviation of 9.2 %, with samples from 26.7 to 35.2 uS.

argo_leak
---------

argo_leak (ports VDD VSS INP INN OUT IB PDB) is a five-transistor OTA with a PMOS input pair
(2/2 um, wells tied to the tail) and an NMOS mirror (4/2 um). The IB current flows out of the
pin through the PMOS diode XM1, and the tail XM2 copies it 1:1. OUT sources
+Gm_leak (V(INP) - V(INN)), so with INP at VCM and INN tied to OUT it pulls node C to VCM. With
PDB low XM7 pulls the diode to VDD and the cell draws no current.

The gm_sweep testbench runs it on its own supply at IB = (I+P)/10 with OUT held at VDD/2:

==========  ===============  ======================  ======================
Corner      Code             Gm_leak (uS)            Gm / Gm_leak
==========  ===============  ======================  ======================
tt          0                1.98                    16.3
tt          31               9.07                    19.0
ss_cold     0                1.94                    14.5
ss_cold     31               8.90                    16.9
ff_hot      31               9.12                    20.6
==========  ===============  ======================  ======================

The tail keeps 0.22 V of saturation margin at ss_cold with INN at VCM + 190 mV. Its tail current
(0.25 uA at code 0) is about 18 times the systematic output offset of argo_gm at code 0, so the
leak is unchanged. Its own offset and the exact ratio are still to be checked in the q bench.

Open points
-----------

- The excess phase at f0 is 3.5 to 4.7 degrees at every code and corner, above the 3 degrees that
  keeps the Q error small. It is nearly constant over the code (within 0.7 degree at one
  corner), so a fixed feed-forward capacitor in the core can cancel most of it. Most of the lag
  comes from the down-shift columns (about 3.2 degrees on the down-shifted node at 2.5 MHz at
  code 0) and the up-shift followers (about 1.5 degrees).
- The Gm spread at code 0 is 9.2 % in ten samples, well above the 4.2 % that a 2-sigma Q spread
  of 6 % allows. The pair and column NMOS at 0.5 um length and the 0.5 um mirrors cost the area
  that the first cut used for matching.
- The input cascodes (XM20, XM24) lose saturation at the peak of the +-190 mV sweep at code 31
  at tt and at the hot corners (down to -174 mV at ff_hot), and the mirror devices (XM19) sit
  below the model's vdss at low codes. The cascode bias is one diode per rail, which cannot
  give a good mirror vds in weak and in strong inversion at once. A stacked bias would fix it.
- The largest code step is 9.6 % at ss_cold (codes 24 to 25), just above 9.4 %.
- The supply current at code 31 is 151 uA at tt, above the 135 uA budget, and 189 uA at ff_hot.
- The wells of the source-tied PMOS devices (XM5, XM6, XM10, XM13, XM16, XM18 and the PMOS
  cascodes) add n-well to substrate capacitance on internal nodes, which the schematic does not
  contain.

Design failures
---------------

- A plain NMOS source follower as the down-shift left the translinear loop unbalanced. The pair
  NMOS has its source near mid-rail and the follower NMOS near 0.5 V, so their thresholds differ
  by 0.15 to 0.2 V. The pair current fell from 0.27 (I+P) at code 31 to 0.15 (I+P) at code 0 at
  tt, and from 0.20 to 0.065 at ss_cold, which distorts the tuning law. The fix is the column,
  whose NMOS sits at the same level as the pair NMOS.
- The first sizing had no headroom window at ss_cold, code 31. The column sink kept 7 mV and the
  follower source 17 mV of margin. The fix was wider sources and sinks for a lower vdsat, a pair
  at lower overdrive, and a follower size that centres the window.
- The first netlist left the IBT pin unconnected from the bias diode, which the testbench showed
  as V(IBT) = -1 V and a supply current that did not follow the code. The diode node is now IBT.
- With large devices (L up to 2 um) and a PMOS-to-NMOS copy path in each output, Gm lagged
  31 degrees at 10 MHz at code 31. The fix was shorter devices and NMOS loads at the bottom of
  the pairs, which fit the headroom with the kit's thresholds and leave one mirror per output
  path. The lag is now 8.5 degrees.
- Shrinking the devices raised the Gm spread at code 0 to 7.2 %. Group runs with mismatch on one
  group at a time showed the bias mirrors and the bottom mirrors in weak inversion as the cause.
  The fix was an NMOS bias chain at 0.3 (I+P) with 60 um^2 devices and longer bottom loads, which
  brought the spread to 4.8 %.
- NMOS outputs at L = 0.75 um gave 0.53 uS of output conductance at code 0. L = 1 um brought it
  to 0.38 uS.
- The power-down figure first read 30 uA, because the testbench sinks kept pulling the bias pins
  while the cell was off. The testbench now stops them, as the DAC does.
- In the whole filter Q came out at 1.51 (code 0) and 1.58 (code 31) with a BP peak gain of
  +3.6 dB. The cause was the excess phase of the cell, 9.4 degrees at f0 at code 0. The internal
  nodes ran at 0.2 to 0.3 (I+P) and drove large gates in weak inversion, so their poles sat near
  10 to 40 MHz. The fix was an output ratio of 4/3 instead of 1.9 with the pair current raised
  to 0.55 (I+P), columns at 0.45 and followers at 0.3 (I+P), and 0.5 um devices on the signal
  path. The lag at f0 fell to 3.5 to 4.7 degrees, which is still above 3 degrees.
- In the same run node C (LP) sat 730 mV below VCM at code 0. The PMOS and NMOS output copies of
  each pair current saw different vds against their diodes, which gave about 9 % of systematic
  offset, more than the 0.25 uA tail of argo_leak can absorb. The fix was low-voltage cascode
  mirrors with equal vds on the input and output sides, which brought the offset below 1.2 %.
- The first cascode bias used diodes of only two to three times the cascode current density,
  which left the mirror devices with 3 to 90 mV of vds and 27 % of output offset. Much longer
  bias diodes fixed the offset, but the PMOS one at 0.5/5 starved the input cascodes at code 31
  at ss_cold (-118 mV), so it is now 1/3.
- With a simple 1:1 mirror and 0.55 (I+P) in the pairs, Gm was 24 and 119 uS at the end codes
  and the span fell below 5, because the pairs reached strong inversion at code 31. The 4/3
  output ratio brought Gm to 31 and 170 uS.
