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
cascode bias                    XM35 to XM38  0.13 and 0.19 (I+P)
==============================  ============  ====================

The shares are those of a 100 um diode. The diode is 90 um wide, so every copy runs 1.11 times
its share, and the supply current is 179 uA at code 31 at tt.

Sizes
-----

========  ==========  ==============  ===  ==========================================
Device    Type        W/L (um)        ng   Role
========  ==========  ==============  ===  ==========================================
XM1       pmos        90/1            9    bias diode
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
XM35      pmos        12/1            1    casc_n bias source
XM36      nmos        1.5/6           1    casc_n diode
XM37      nmos        18/1.5          1    casc_p bias sink
XM38      pmos        3/2.5           1    casc_p diode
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
corner, then 10 mismatch seeds at tt) and from
``.venv/bin/python -m meas.blockrun benches/blocks/gm_ac.sp tt ss_hot ss_cold ff_cold ff_hot``,
both run on the cell as committed with the 90 um bias diode and the tripled cascode bias. The
bench feeds IBT and IBF with the DAC's law and pedestal, scaled by T/300.15 K.

Gm, gm/ID of the pair NMOS and PMOS, and the least saturation margin over INP = VCM +-190 mV
(device named), at the codes that start a range and at code 31:

====  =====================================  =====================================
Code  ss_cold (2.7 V, -40 C)                 ff_cold (3.3 V, -40 C)
====  =====================================  =====================================
0     29.4 uS, 31.3 / 23.8, -49 mV (XM23)    34.6 uS, 31.7 / 23.8, -31 mV (XM23)
8     41.1 uS, 28.5 / 21.4, -28 mV (XM23)    48.0 uS, 28.8 / 21.3, -12 mV (XM23)
16    63.6 uS, 24.2 / 17.8, 5 mV (XM19)      73.9 uS, 24.3 / 17.8, 18 mV (XM19)
24    103.3 uS, 19.0 / 13.8, 44 mV (XM19)    119.3 uS, 19.1 / 13.8, 54 mV (XM19)
31    161.5 uS, 14.4 / 10.4, 48 mV (XM11)    186.5 uS, 14.5 / 10.5, 92 mV (XM20)
====  =====================================  =====================================

Corner summary:

===============================  ======  ======  =======  =======  ======
Figure                           tt      ss_hot  ss_cold  ff_cold  ff_hot
===============================  ======  ======  =======  =======  ======
Gm code 0 (uS)                   34.4    33.5    29.4     34.6     37.8
Gm code 31 (uS)                  184.2   171.0   161.5    186.5    198.2
span                             5.35    5.10    5.49     5.40     5.24
largest step, codes 24-25 (%)    9.27    8.91    9.49     9.39     9.20
least margin, any code (mV)      -50     -67     -49      -31      -137
lag at f0, code 0 (deg)          4.50    4.51    4.18     4.49     4.74
lag at f0, code 16 (deg)         4.80    4.75    4.52     4.85     5.02
lag at f0, code 31 (deg)         5.12    4.91    4.85     5.22     5.43
output offset, code 0 (%)        -0.99   -0.91   -0.85    -1.08    -1.08
output offset, code 31 (%)       -0.34   -0.21   -0.32    -0.55    -0.33
supply, code 31 (uA)             179     210     131      140      222
THD of IOP, code 31, 10 MHz (%)  3.35    3.47    3.30     3.33     3.30
THD of IOP, code 0, 2.5 MHz (%)  4.34    3.81    5.26     5.29     3.92
===============================  ======  ======  =======  =======  ======

The lag is taken at f0 = Gm/(2 pi x 2.15 pF). The THD is that of the IOP current with 150 mV
peak on INP and both outputs held at VCM, so it has no loop around it. In the whole filter the
thd bench gives 0.61 to 0.85 % at the 10 MHz code (signoff run, schematic). The negative margins
at codes 0 to 8 belong to the bottom mirror inputs in weak inversion, where the model's vdss
is about 4 kT/q and the devices still carry their current, and at the hot corners to the top
input cascodes at codes above 24.

Ten mismatch samples at code 0 and tt (section mos_tt_mismatch, seeds 1 to 10) give a mean Gm of
34.8 uS with a sigma of 6.6 % (30.99 to 37.82 uS).

argo_leak
---------

argo_leak (ports VDD VSS INP INN OUT IB PDB) is a five-transistor OTA with a PMOS input pair
(8/2 um, wells tied to the tail) and an NMOS mirror (16/2 um). The IB current flows out of the
pin through the PMOS diode XM1, and the tail XM2 copies it four times, so the tail carries
0.4 (I+P). OUT sources +Gm_leak (V(INP) - V(INN)), so with INP at VCM and INN tied to OUT it
pulls node C to VCM. Node C feeds nothing back into the filter, so the leak shapes only the LP
tap. With PDB low XM7 pulls the diode to VDD and the cell draws no current.

The tail is four times IB because the mismatch offset of gm2's IOP output reaches several tenths
of a microampere at code 0. With a tail equal to IB (0.25 uA) the q bench put LP at a rail in
most mismatch samples. The stronger leak moves the LP corner from about f0/20 to about f0/4,
which costs the LP tap about 0.3 dB at f0.

The gm_sweep testbench runs it on its own supply at IB = (I+P)/10 with OUT held at VDD/2
(``make gm-sweep``, schematic). The ratio is against gm1's Gm at the same code:

=======  ==================  ==================  ============  =============
Corner   Gm_leak code 0      Gm_leak code 31     Ratio code 0  Ratio code 31
=======  ==================  ==================  ============  =============
tt       7.81 uS             35.6 uS             4.4           5.2
ss_hot   7.47 uS             33.8 uS             4.5           5.1
ss_cold  7.71 uS             34.8 uS             3.8           4.6
ff_cold  8.15 uS             37.0 uS             4.2           5.0
ff_hot   7.84 uS             35.8 uS             4.8           5.5
=======  ==================  ==================  ============  =============

In the whole filter the q bench puts LP within -85 to +91 mV of VCM over ten mismatch samples at
tt and both end codes (signoff sim, q bench, schematic), with a sigma of 48 to 60 mV.

Open points
-----------

- The Gm spread at code 0 is 6.6 % in ten samples, above the 4 % that the Q limit needs. The
  remaining shares sit on the signal path, where a larger device costs excess phase at the same
  current. Halving the spread needs about four times the area on every signal device, which at
  the same current would put the lag near 7 degrees, or more current than the supply budget leaves.
- The input cascodes (XM20, XM24) still lose saturation at code 31 with +-190 mV input at the hot
  corners (-137 mV at ff_hot, -41 mV at ss_hot). The single-diode cascode bias cannot track the
  threshold of the mirror devices over temperature. At ff_hot the sum of the mirror and cascode
  margins is near zero, so a different cascode bias alone is not enough. At low codes the bottom
  mirror devices (XM23, XM25) sit below the model's vdss by up to 70 mV.
- The THD of one output current at 150 mV peak is 3.3 to 3.4 % at code 31 and 3.9 to 5.5 % at
  code 0, well above the cell's 0.4 % budget. The committed second cut gives the same figures
  (3.3 % and 4.4 % at tt), so it comes from the class-AB pairs in weak and moderate inversion and
  not from the new sizes. Note that the drive is single-ended on INP, as in the filter.
- The excess phase at f0 is 4.2 to 5.4 degrees and rises by 0.6 to 0.7 degree from code 0 to
  code 31 at every corner. The core's feed-forward capacitor trims it for Q.
- The largest code step is 9.49 % at ss_cold (codes 24 to 25), above the 9.4 % that guarantees
  a code in every 4.5 % window. The tune bench still meets its rows at every corner.
- The supply current at code 31 is 179 uA at tt and 222 uA at ff_hot.
- The wells of the source-tied PMOS devices (XM5, XM6, XM10, XM13, XM16, XM18 and the PMOS
  cascodes) add n-well to substrate capacitance on internal nodes, which the schematic does not
  contain.
- The cascode bias lines are pulled to the rails in power-down and recharge from 0.13 and
  0.19 (I+P). They still settle only about 0.5 us after PD falls at ss_cold, which is part of
  the start-up figure of the whole filter.

Design failures met on this block are listed in doc/failures.rst.
