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
carries less than 1.1 % of its quiescent current as offset at every corner.

The Gm at code 0 follows the pair currents one to one, and they follow the column sinks, which copy
the NMOS bias branch (XM7, XM8). That chain and the NMOS mirrors dominate the Gm spread, so the
bias branch runs at 0.3 (I+P) with long devices, the sinks are 1.5 um long and the bottom mirror
devices 0.625 um long. Every size on the signal path trades matching against excess phase, because
a mirror or column device keeps its W/L for headroom at code 31, so its area grows as L squared
and its gate capacitance with it.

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
NMOS bias                       XM7, XM8      0.3 (I+P)
columns                         XM9 to XM14   0.45 (I+P) each
floating pairs at zero input    XM15 to XM26  0.55 (I+P) each
outputs at zero input           XM27 to XM34  0.73 (I+P) each
cascode bias                    XM35 to XM38  0.04 and 0.056 (I+P)
==============================  ============  ====================

The supply current is about 5.2 (I+P), which is 158 uA at code 31 at tt.

Sizes
-----

========  ==========  ==============  ===  ==========================================
Device    Type        W/L (um)        ng   Role
========  ==========  ==============  ===  ==========================================
XM1       pmos        100/1           10   bias diode
XM2       pmos        2/0.5           1    IBF pass device
XM3, 4    pmos        30/1            4    follower sources
XM5, 6    pmos        5/0.5           1    up-shift followers
XM7       pmos        30/1            3    NMOS bias copy
XM8       nmos        32/1.5          4    NMOS bias diode
XM9, 12   nmos        4/0.5           1    column NMOS
XM10, 13  pmos        9/0.5           1    column PMOS diodes
XM11, 14  nmos        48/1.5          5    column sinks
XM15, 17  nmos        5/0.5           1    pair NMOS
XM16, 18  pmos        11/0.5          2    pair PMOS, well tied to the pair source
XM19, 21  pmos        10.5/0.5        3    top mirror input devices
XM20, 22  pmos        15.75/0.5       3    top input cascodes
XM23, 25  nmos        10.5/0.625      3    bottom mirror input devices
XM24, 26  nmos        12.6/0.5        3    bottom input cascodes
XM27, 31  pmos        14/0.5          4    output sources
XM28, 32  pmos        21/0.5          4    output source cascodes
XM29, 33  nmos        14/0.625        4    output sinks
XM30, 34  nmos        16.8/0.5        4    output sink cascodes
XM35      pmos        4/1             1    casc_n bias source
XM36      nmos        0.5/6           1    casc_n diode
XM37      nmos        6/1.5           1    casc_p bias sink
XM38      pmos        1/2.5           1    casc_p diode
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
One corner takes about 10 s.

The second testbench, ``benches/blocks/gm_ac.sp``, runs an AC analysis of one cell with both
inputs at VDD/2 and both outputs held at VDD/2, at codes 0, 8, 16, 24 and 31. It prints the Gm magnitude of
IOP and ION, their excess phase (lag) at f0 = Gm/(2 pi x 2.15 pF), the lag at 1.6 and 2.5 MHz at
code 0 and at 13 MHz at code 31, and the DC output current of IOP and ION as a percentage of the
output quiescent current. Last it drives INP with a 150 mV peak sine against INN at VDD/2, at
10 MHz on code 31 and at 2.5 MHz on code 0, with both outputs still held at VDD/2. It prints the
THD of the IOP current in percent from the second to the sixth harmonic, taken over five periods
after five periods of settling. Run it at the five corners with::

    python -m meas.blockrun benches/blocks/gm_ac.sp tt ss_hot ss_cold ff_cold ff_hot

Results
-------

All figures below are schematic, from ``make gm-sweep`` (``benches/blocks/gm_sweep.sp`` at each
corner and ten mismatch seeds at tt) and from the ``gm_ac`` run above, both with the netlist of the
third cut.

Gm over the code at tt (3.0 V, 27 C), with the least margin over INP = VCM +-190 mV:

=====  ========  =======  ========  ========  =========  ================
Code   I+P (uA)  Gm (uS)  gm/ID n   gm/ID p   Supply     Margin
=====  ========  =======  ========  ========  =========  ================
0      2.50      31.7     24.8      18.9      13.2 uA    -49 mV (XM23)
8      3.86      44.2     22.7      17.1      20.3 uA    -27 mV (XM23)
16     7.07      68.3     19.3      14.4      37.1 uA    12 mV (XM23)
24     14.64     110.9    15.3      11.3      76.7 uA    62 mV (XM19)
31     30.29     173.2    11.7      8.6       157.9 uA   48 mV (XM20)
=====  ========  =======  ========  ========  =========  ================

Excess phase of IOP at f0 (lag in degrees), output offset and THD:

========================  =====  ======  =======  =======  ======
Figure                    tt     ss_hot  ss_cold  ff_cold  ff_hot
========================  =====  ======  =======  =======  ======
lag at f0, code 0         4.46   4.48    4.14     4.44     4.70
lag at f0, code 8         4.59   4.58    4.28     4.60     4.82
lag at f0, code 16        4.77   4.72    4.48     4.81     4.98
lag at f0, code 24        4.96   4.86    4.69     5.03     5.17
lag at f0, code 31        5.10   4.91    4.84     5.20     5.37
ION lag at f0, code 0     4.34   4.37    4.03     4.32     4.58
ION lag at f0, code 31    5.01   4.81    4.74     5.09     5.27
lag at 1.6 MHz, code 0    3.05   3.14    3.31     3.02     2.92
lag at 2.5 MHz, code 0    4.76   4.90    5.16     4.72     4.56
lag at 13 MHz, code 31    5.18   5.33    5.60     5.22     5.06
offset code 0 (%)         -0.96  -0.96   -0.81    -1.01    -1.07
offset code 31 (%)        -0.35  -0.22   -0.33    -0.56    -0.35
THD code 31, 10 MHz (%)   3.33   3.42    3.28     3.30     3.32
THD code 0, 2.5 MHz (%)   4.47   3.89    5.50     5.50     3.99
========================  =====  ======  =======  =======  ======

IOP and ION carry the same offset, and their Gm magnitudes agree within 0.01 %.

Corner summary:

==============================  ======  ======  =======  =======  ======
Figure                          tt      ss_hot  ss_cold  ff_cold  ff_hot
==============================  ======  ======  =======  =======  ======
Gm code 0 (uS)                  31.7    30.9    27.1     31.8     34.9
Gm code 31 (uS)                 173.2   161.8   151.8    175.1    186.5
span                            5.47    5.24    5.61     5.51     5.35
largest code step, 24-25 (%)    9.4     9.1     9.6      9.5      9.3
least margin, code 31 (mV)      48      -17     57       85       -120
device at that margin           XM20    XM20    XM11     XM19     XM20
supply code 31 (uA)             157.9   185.9   115.8    123.8    195.8
phase at 10 MHz, code 0 (deg)   -18.8   -19.3   -20.4    -18.6    -18.0
phase at 10 MHz, code 31 (deg)  -4.0    -4.1    -4.3     -4.0     -3.9
INP capacitance, code 0 (fF)    0.96    0.93    0.93     0.99     0.99
INP capacitance, code 31 (fF)   0.88    0.87    0.86     0.91     0.92
IOP conductance, code 0 (uS)    0.019   0.027   0.015    0.013    0.022
IOP conductance, code 31 (uS)   0.102   0.104   0.091    0.099    0.109
IOP capacitance, code 0 (fF)    12.1    12.2    12.2     12.1     12.1
IOP capacitance, code 31 (fF)   11.6    11.8    11.6     11.5     11.8
power-down supply (nA)          0.01    0.08    0.00     0.09     1.11
==============================  ======  ======  =======  =======  ======

Ten mismatch samples at code 0 and tt (section mos_tt_mismatch, seeds 1 to 10) give a mean Gm of
32.1 uS and a standard deviation of 6.8 %, with samples from 28.4 to 34.9 uS. A linear estimate
from a 1 mV gate offset on each device in turn, weighted by the kit's Vth mismatch (7 mV um for
NMOS and 4.5 mV um for PMOS), gives 6.4 %. The largest shares are the bottom mirror pair of each
output (XM25 and XM29, 2.8 and 2.4 %), the NMOS bias diode XM8 (2.0 %), and the pair and column
NMOS (XM9, XM12, XM15, XM17, 1.7 to 1.9 % each).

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

- The Gm spread at code 0 is 6.8 % in ten samples, above the 4 % that the Q limit needs. The
  remaining shares sit on the signal path, where a larger device costs excess phase at the same
  current. Halving the spread needs about four times the area on every signal device, which at
  the same current would put the lag near 7 degrees, or more current than the supply budget leaves.
- The input cascodes (XM20, XM24) still lose saturation at code 31 with +-190 mV input at the hot
  corners (-120 mV at ff_hot, -17 mV at ss_hot). The single-diode cascode bias cannot track the
  threshold of the mirror devices over temperature. At ff_hot the sum of the mirror and cascode
  margins is near zero, so a different cascode bias alone is not enough. At low codes the bottom
  mirror devices (XM23, XM25) sit below the model's vdss by up to 70 mV.
- The THD of one output current at 150 mV peak is 3.3 to 3.4 % at code 31 and 3.9 to 5.5 % at
  code 0, well above the cell's 0.4 % budget. The committed second cut gives the same figures
  (3.3 % and 4.4 % at tt), so it comes from the class-AB pairs in weak and moderate inversion and
  not from the new sizes. Note that the drive is single-ended on INP, as in the filter.
- The excess phase at f0 is 4.1 to 5.4 degrees and rises by 0.7 degree from code 0 to code 31 at
  every corner. It is above 5 degrees at code 31 at tt, ff_cold and ff_hot.
- The largest code step is 9.6 % at ss_cold and 9.5 % at ff_cold (codes 24 to 25).
- The supply current at code 31 is 158 uA at tt, and 196 uA at ff_hot.
- The wells of the source-tied PMOS devices (XM5, XM6, XM10, XM13, XM16, XM18 and the PMOS
  cascodes) add n-well to substrate capacitance on internal nodes, which the schematic does not
  contain.
- The NMOS bias node now carries about 0.3 pF more gate area than before. Its start-up current
  doubled with it, but the wake time at code 0 at ss_cold must be checked in the whole filter.

Design failures met on this block are listed in doc/failures.rst.
