argo_gm and argo_gm1 transconductors
=====================================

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
to 0.75 (I+P) by the width ratio of pair to column. The pair NMOS are two fingers each, as
drawn for their common centroid, and in the kit's model that device carries more current in the
loop than one finger of the same width, so the pair current and Gm are about 15 % above the
one-finger figures (gm-ac bench at ss_cold, on the cell before its pair NMOS were widened: Gm
219 against 191 uS and 156 against 146 uA of supply at code 31). The tables below are from the
cells as committed.

The pair NMOS drains go to low-voltage cascode PMOS mirrors at the top (XM19 to XM22) and the
pair PMOS drains to low-voltage cascode NMOS mirrors at the bottom (XM23 to XM26). Each output
takes one cascoded PMOS copy of one pair and one cascoded NMOS copy of the other, so IOP sources
4/3 (I_A - I_B) and ION sources 4/3 (I_B - I_A). The mirror devices on the input and output sides
run at the same small vds, set by the cascode bias branches XM35, XM36 (casc_n) and XM37, XM38
(casc_p). The PMOS and NMOS copies of a pair current therefore match, and an output held at VCM
carries less than 1 % of its quiescent current as offset at every corner.

The DAC delivers a third of the cell's bias, (I+P)/3, into the PMOS diode XM1, and every internal
branch is a fixed copy of I+P at the diode's density. The IBF pin joins the diode node through
the always-on PMOS XM2. The Gm at code 0 follows the pair currents one to one, and they follow
the column sinks, which copy the NMOS bias branch (XM7, XM8). That chain and the mirrors set the
Gm spread, so the bias devices are long and the bottom mirror devices 0.625 um long. Every size
on the signal path trades matching against excess phase, because a mirror or column device keeps
its W/L for headroom at code 31, so its area grows as L squared and its gate capacitance with it.

The biquad uses two sizings of this cell. gm1 (argo_gm1) takes A at INP, drives B from IOP and
feeds ION back into A as the damping. gm2 (argo_gm) takes B, drives C (the LP tap) from IOP and
feeds ION back into A. Q follows the Gm of gm1's IOP and gm2's ION, which close the loop, over
the Gm of gm1's ION, so the copy ratio of gm1's damping output enters Q one to one. At code 0
every mirror runs in weak inversion (gm/ID 22 to 30 at ff_cold), where a copy ratio spreads by
gm/ID times the threshold mismatch, and the two cells differ only in the area of their output
mirrors:

=================================  ===============================  ==========================
Mirror (input, copy)               argo_gm1 (gm1)                   argo_gm (gm2)
=================================  ===============================  ==========================
top_a (XM19, XM27), feeds IOP      2 x area, copy ratio 1.39        1 x area, ratio 4/3
bottom_b (XM25, XM29), feeds IOP   2 x area, copy ratio 1.39        1 x area, ratio 4/3
top_b (XM21, XM31), feeds ION      4 x area, ratio 4/3              2 x area, ratio 1.28
bottom_a (XM23, XM33), feeds ION   4 x area, ratio 4/3              2 x area, ratio 1.28
=================================  ===============================  ==========================

The area is against the first mirrors (12.6/0.5 um PMOS and 12.6/0.625 um NMOS inputs), and
every mirror keeps their W/L, so its gate voltage and the headroom of the pair above it stay the
same. A larger mirror adds lag at its gate node. In gm1's ION the lag sits in the damping path,
where it lowers Q slightly and raises f0, so that mirror takes four times the area. In gm1's IOP
and gm2's ION the lag is inside the loop and raises Q, so those mirrors take twice the area, and
gm2's ION copy ratio of 1.28 takes the added Q back out. gm1's IOP ratio of 1.39 restores the BP
gain that the twelfth unit of C2 takes. gm2's IOP only drives C, so its mirrors stay small.

Most of the cell's noise comes from the devices that bias the signal path rather than from the
pairs (see the noise breakdown below). The level-shift followers and their sources give the most
noise for the least current, so they run at 0.6 (I+P), 1.5 times the scale of the rest of the
cell. The other current sources cannot run at a lower gm/ID, because at ss_hot and 2.7 V the
column sinks and the top input cascodes already sit at the edge of saturation at code 31.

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
IBT    a third of the tuned bias I, 0.33 to 9.6 uA pulled out of the pin
IBF    a third of the pedestal bias P, 0.5 uA pulled out of the pin
PDB    enable, high for operation
=====  ===============================================================================

Both bias pins sit 0.45 to 0.9 V below VDD, which is inside the compliance of the DAC outputs.

Bias shares
-----------

==============================  ============  ====================
Branch                          Devices       Current
==============================  ============  ====================
bias diode                      XM1           (I+P)/3
follower sources                XM3, XM4      0.6 (I+P) each
NMOS bias                       XM7, XM8      0.4 (I+P)
columns                         XM9 to XM14   0.6 (I+P) each
floating pairs at zero input    XM15 to XM26  0.75 (I+P) each
outputs at zero input           XM27 to XM34  1.0 (I+P) each
cascode bias                    XM35 to XM38  0.16 and 0.23 (I+P)
==============================  ============  ====================

The cascode bias branches carry three times the current their diodes need, so the cascode
gates recharge soon after power-down. The follower sources are 0.5 um long against the 1 um
diode, so their width was set in simulation for 0.6 (I+P). The shares are nominal. The supply
current of one cell at code 31 is 202 uA (argo_gm) and 204 uA (argo_gm1) at tt (``make
gm-sweep``, schematic).

Sizes
-----

The table gives argo_gm (gm2). argo_gm1 (gm1) differs only in the mirror devices listed after it.

========  ==========  ==============  ===  ==========================================
Device    Type        W/L (um)        ng   Role
========  ==========  ==============  ===  ==========================================
XM1       pmos        30/1            3    bias diode
XM2       pmos        2/0.5           1    IBF pass device
XM3, 4    pmos        18.8/0.5        2    follower sources
XM5, 6    pmos        9/0.5           1    up-shift followers
XM7       pmos        36/1            4    NMOS bias copy
XM8       nmos        38.4/1.5        4    NMOS bias diode
XM9, 12   nmos        9.6/0.5         1    column NMOS
XM10, 13  pmos        10.8/0.5        2    column PMOS diodes
XM11, 14  nmos        57.6/1.5        6    column sinks
XM15, 17  nmos        12/0.5          2    pair NMOS
XM16, 18  pmos        13.2/0.5        2    pair PMOS, well tied to the pair source
XM19      pmos        12.6/0.5        3    top mirror input, IOP side
XM21      pmos        18/0.7          3    top mirror input, ION side
XM20, 22  pmos        18.9/0.5        3    top input cascodes
XM25      nmos        12.6/0.625      3    bottom mirror input, IOP side
XM23      nmos        18/0.875        3    bottom mirror input, ION side
XM24, 26  nmos        15.12/0.5       3    bottom input cascodes
XM27      pmos        16.8/0.5        4    IOP source
XM31      pmos        23/0.7          4    ION source
XM28, 32  pmos        25.2/0.5        4    output source cascodes
XM29      nmos        16.8/0.625      4    IOP sink
XM33      nmos        23/0.875        4    ION sink
XM30, 34  nmos        20.16/0.5       4    output sink cascodes
XM35      pmos        14.4/1          2    casc_n bias source
XM36      nmos        1.8/6           1    casc_n diode
XM37      nmos        21.6/1.5        3    casc_p bias sink
XM38      pmos        3.6/2.5         1    casc_p diode
XM39      pmos        1/0.5           1    power-down inverter
XM40      nmos        4/0.5           1    power-down inverter
XM41-44   pmos        1/0.5           1    power-down switches to VDD
XM45-50   nmos        1/0.5           1    power-down switches to VSS
XM51      nmos        10/5            1    IBT start-up step
XM52      nmos        6.5/4.5         1    casc_p start-up step
XM53      nmos        10/8            1    bias_n start-up step
XM54      nmos        6.4/4           1    casc_n start-up step
XM55-64   nmos        1/0.5           1    power-down ties to VSS
XM65-68   pmos        1/0.5           1    power-down ties to VDD
========  ==========  ==============  ===  ==========================================

========  ==========  ==============  ===  ==========================================
argo_gm1  Type        W/L (um)        ng   Role
========  ==========  ==============  ===  ==========================================
XM19      pmos        18/0.7          3    top mirror input, IOP side
XM21      pmos        25.2/1          3    top mirror input, ION side
XM25      nmos        18/0.875        3    bottom mirror input, IOP side
XM23      nmos        25.2/1.25       3    bottom mirror input, ION side
XM27      pmos        25/0.7          4    IOP source
XM31      pmos        33.6/1          4    ION source
XM29      nmos        25/0.875        4    IOP sink
XM33      nmos        33.6/1.25       4    ION sink
========  ==========  ==============  ===  ==========================================

Every PMOS has its n-well tied to its source. Fingers are at most 10 um wide, the upper limit of
the kit's model. Devices with one finger carry as = ad = W x 0.34 um and ps = pd = 2 (W + 0.34 um).
Devices with more fingers carry the kit's own multi-finger values for a drain in the
middle, written out as numbers.

Power-down
----------

With PDB low, XM41 pulls the bias diode to VDD and XM42 to XM44 pull the top mirror gates and
casc_p to VDD. A local inverter (XM39, XM40) drives NMOS switches that pull the up-shifted
nodes, the NMOS bias, the bottom mirror gates and casc_n to VSS. With the up-shifted nodes at
VSS both pairs and both columns are off.

Every other inner node is tied as well. Minimum NMOS devices (XM55 to XM64) pull the NMOS cascode
sources, the output cascode sources, the down-shifted nodes and the column and pair sources to
VSS, and minimum PMOS devices (XM65 to XM68) pull the PMOS cascode sources to VDD. Left floating,
these nodes were kicked up to 0.3 V past the rails at entry.

Start-up
--------

At code 0 the bias currents are a few microamperes, and the bias lines carry up to 1.2 pF of
gate. Slewing them from the rails took about 1 us at ss_cold, one line after the other (IBT, then
bias_n, then casc_p and casc_n). Four MOS capacitors step the lines close to their working level
on the wake edge instead:

=======  ===========  =================  ==========================================
Device   Line         Driven by          Step at wake
=======  ===========  =================  ==========================================
XM51     IBT          power_down         down from VDD
XM52     casc_p       power_down         down from VDD
XM53     bias_n       PDB                up from VSS
XM54     casc_n       PDB                up from VSS
=======  ===========  =================  ==========================================

Each is an NMOS with its channel on the edge and its gate on the line (or the reverse), so the
step grows with VDD less the threshold. The lines then settle on their own diodes, which take back
an overshoot fast because they then carry more than their share of current. XM40 is 4 um wide so that power_down falls
within a few nanoseconds into XM51 and XM52. The capacitors couple in the other direction at
entry as well, where the power-down switches take the charge.

With these steps, the DAC's base gate held at VDD in power-down (see argo_dac) and the release at
0.52 us, the whole filter's supply current is within 5 % of its final value 0.36 us (tt), 0.42 us
(ss_hot), 0.51 us (ss_cold), 0.34 us (ff_cold) and 0.24 us (ff_hot) after PD falls at code 0, from
``signoff sim signoff/argo.toml start --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --at code=0 -j 2``
(schematic). Every bias line of both cells is within 5 mV of its final value 0.36 us after PD at
ss_cold and 0.43 us at ff_hot (from a copy of the start deck with the nodes written out). Because the
DAC's outputs overshoot for the first 0.2 us, casc_n reaches 1.69 V (final 0.81 V) at ss_cold and
1.78 V (final 0.68 V) at ff_hot before its diode takes it back.

Testbench
---------

The block testbench is ``benches/blocks/gm_sweep.sp``. It holds INN at VDD/2, sweeps INP over
VDD/2 +-190 mV, holds both outputs at VDD/2 with voltage sources and feeds IBT and IBF from
ideal current sinks. For each of the 32 codes it sets I(code) = 1.0 uA x 2.36^r (1 + 0.17 k) and
P = 1.5 uA, both scaled by T/300.15 K, and pulls a third of each out of the pins, as the DAC
does. It prints Gm of IOP and ION at zero input, gm/ID of every device at zero input, the supply
current and the least saturation margin (vds - vdss from the PSP model) of every device other
than the switches over the sweep. At codes 0 and 31 it also prints the phase of Gm at 10 MHz, the
frequency where that phase reaches -45 degrees, the input capacitance of INP, the output
conductance and capacitance of IOP and the Gm of argo_leak. Last it prints the supply current and
every internal node voltage with PDB low.

The deck includes ``corner.spice``, which sets the models, ``vdd`` and the temperature of one
corner. ``meas/blockrun.py`` writes that file into a run folder under ``build/blocks`` and runs
ngspice there. To run the five corners and then ten mismatch samples at tt, use::

    make gm-sweep

which calls ``python -m meas.gm_sweep --corners tt ss_hot ss_cold ff_cold ff_hot``. Both block
benches instantiate argo_gm; ``make gm-sweep CELL=argo_gm1`` (``--cell argo_gm1``) puts argo_gm1 in
its place. Use ``--seeds 0`` to skip the mismatch samples. The script prints, per corner, the least margin over
the codes of range 3 (codes 24 to 31, where the 10 MHz code lies at every corner) and at code 31
with the device named, and a table of gm/ID and least margin of every device at codes 0, 24 and
31. Over the mismatch samples it prints the sigma of Gm at code 0 and of the copy ratio
Gm1+/Gm1- (the Gm of IOP over that of ION). You can also tabulate logs that already exist, with
``python -m meas.gm_sweep tt=run.log`` or ``--spread`` for the spread over several logs. The
script exits with an error for a missing file, a garbled or missing line, or a simulator error.
One corner takes about 10 s.

The second testbench, ``benches/blocks/gm_ac.sp``, runs an AC analysis of one cell with both
inputs at VDD/2 and both outputs held at VDD/2, at codes 0, 8, 16, 24 and 31. It prints the Gm
magnitude of IOP and ION, their excess phase (lag) at f0 = Gm/(2 pi x 2.58 pF), the lag at 1.6
and 2.5 MHz at code 0 and at 13 MHz at code 31, and the DC output current of IOP and ION as a
percentage of the output quiescent current. Last it drives INP with a 150 mV peak sine against
INN at VDD/2, at 10 MHz on code 31 and at 2.5 MHz on code 0, with both outputs still held at
VDD/2. It prints the THD of the IOP current in percent from the second to the sixth harmonic,
taken over five periods after five periods of settling. Run it at the five corners with::

    make gm-ac

Noise breakdown
---------------

``make noise-breakdown`` runs ``.noise`` on the whole filter (argo_bandpass in the channel
fixture, as the noise bench does) at one corner and code and prints the share of the 1 to 20 MHz
BP output noise of every device group. The defaults are tt and the code nearest 10 MHz, which it
finds with an AC run of all 32 codes first. Set ``CORNER`` and ``CODE`` to choose, for example::

    make noise-breakdown CORNER=ff_hot CODE=25

The script (``meas/noise_breakdown.py``) integrates each device's own spectrum from the
``noise1`` plot, because ngspice's per-device totals in ``noise2`` are wrong for PSP devices. It
fails unless the device spectra add up to the total output noise within 1 %. It also lists the
largest single devices. One run takes about 10 s once the code is known.

The table below gives each group in uV rms, as gm1 / gm2 for the groups of the Gm cells, from
``make noise-breakdown CORNER=... CODE=...`` on the schematic, at the codes nearest 3 and 10 MHz
in the sign-off run of the extracted core.

.. table:: Noise by group (uV rms, schematic)

   ======================  ==============  ==============  ==============  ==============
   group                   tt, code 8      tt, code 27     ff_hot, code 3  ff_hot, code 25
   ======================  ==============  ==============  ==============  ==============
   follower sources        57 / 58         61 / 78         66 / 68         71 / 90
   followers               52 / 54         54 / 69         62 / 64         63 / 81
   column sinks            55 / 57         56 / 72         64 / 66         65 / 83
   column devices          37 / 39         35 / 46         44 / 46         42 / 54
   pairs                   35 / 37         34 / 44         41 / 43         39 / 51
   top mirrors             66 / 35         71 / 39         77 / 40         81 / 46
   bottom mirrors          72 / 38         80 / 45         83 / 43         92 / 52
   outputs                 84 / 45         92 / 53         96 / 52         105 / 61
   cascode bias            3 / 1           3 / 1           4 / 2           4 / 1
   bias chain              2 / 1           1 / 0           2 / 1           2 / 1
   gm1 / gm2 in all        168 / 131       178 / 163       195 / 152       206 / 189
   buffer                  44              43              52              50
   reference               34              36              41              42
   DAC                     15              15              19              20
   leak                    1               2               2               3
   fixture                 8               9               10              11
   total                   221             249             257             288
   ======================  ==============  ==============  ==============  ==============

The largest groups are gm1's outputs and mirrors and both cells' follower sources, followers and
column sinks. Larger mirror area at the same W/L leaves a mirror's gm, and so its noise, as it
was, so argo_gm1's mirrors add no noise of their own.

Only gm1's output stage reaches BP at full weight. gm2's IOP drives node C, which feeds nothing
back, so of gm2 only the input side (followers, columns, pairs) and the ION copy count. The bias
chain and the cascode bias are common to both halves of the cell and cancel at the outputs.

Results
-------

All figures below are schematic, from ``make gm-sweep`` and ``make gm-ac`` on argo_gm and the
same targets with ``CELL=argo_gm1`` (``benches/blocks/gm_sweep.sp`` and ``gm_ac.sp`` at each
corner, then 10 mismatch seeds at tt), run on the cells as committed. The bench feeds IBT and IBF
with a third of the DAC's law and pedestal, scaled by T/300.15 K, and reads Gm at IOP.

===============================  ===========  ===========  ===========  ===========  ===========
argo_gm (gm2)                    tt           ss_hot       ss_cold      ff_cold      ff_hot
===============================  ===========  ===========  ===========  ===========  ===========
Gm code 0 (uS)                   44.7         43.1         39.1         45.7         48.5
Gm code 31 (uS)                  246.0        227.8        218.2        252.2        263.2
span                             5.51         5.29         5.57         5.52         5.43
least margin, code 31 (mV)       19 XM20      -48 XM20     67 XM11      87 XM20      -142 XM20
least margin, codes 24-31 (mV)   19 XM20      -48 XM20     27 XM19      37 XM19      -142 XM20
supply, code 31 (uA)             202          230          149          167          250
lag IOP / ION, code 0 (deg)      4.3 / 5.3    4.5 / 5.5    4.0 / 5.0    4.1 / 5.1    4.5 / 5.5
lag IOP / ION, code 31 (deg)     5.3 / 6.7    5.1 / 6.4    5.1 / 6.4    5.3 / 6.8    5.6 / 7.0
THD of IOP, code 31, 10 MHz (%)  3.40         3.42         3.34         3.39         3.34
THD of IOP, code 0, 2.5 MHz (%)  4.72         4.11         5.69         5.74         4.24
===============================  ===========  ===========  ===========  ===========  ===========

===============================  ===========  ===========  ===========  ===========  ===========
argo_gm1 (gm1)                   tt           ss_hot       ss_cold      ff_cold      ff_hot
===============================  ===========  ===========  ===========  ===========  ===========
Gm code 0 (uS)                   46.3         44.7         40.5         47.1         50.2
Gm code 31 (uS)                  255.2        237.0        226.3        261.1        273.1
span                             5.51         5.30         5.58         5.54         5.44
least margin, code 31 (mV)       36 XM20      -38 XM20     67 XM11      95 XM20      -129 XM20
least margin, codes 24-31 (mV)   36 XM20      -38 XM20     32 XM27      43 XM23      -129 XM20
supply, code 31 (uA)             204          233          151          169          253
lag IOP / ION, code 0 (deg)      5.7 / 7.9    5.9 / 8.1    5.4 / 7.5    5.5 / 7.8    6.0 / 8.3
lag IOP / ION, code 31 (deg)     7.1 / 10.1   6.9 / 9.7    6.8 / 9.7    7.3 / 10.4   7.5 / 10.6
THD of IOP, code 31, 10 MHz (%)  3.41         3.42         3.34         3.41         3.38
THD of IOP, code 0, 2.5 MHz (%)  4.67         4.07         5.58         5.69         4.22
===============================  ===========  ===========  ===========  ===========  ===========

The lag is taken at f0 = Gm/(2 pi x 2.58 pF), on IOP and on ION. ION's lag in argo_gm1 sits in
the damping path, so it does not add to the Q of the filter the way IOP's does. The THD is that
of the IOP current with 150 mV peak on INP and both outputs held at VCM, so it has no loop around
it. The output offset of either output is within 2.1 % of its quiescent current at every corner.
The codes of range 3 hold the code nearest 10 MHz at every corner.

The least saturation margin over INP = VCM +-190 mV of the devices nearest the edge at the two
slow corners (same run, argo_gm / argo_gm1):

========  =================================  =================================
Device    ss_hot margin, code 24 / 31 (mV)   ss_cold margin, code 24 / 31 (mV)
========  =================================  =================================
XM20      22 / -48, 31 / -38                 265 / 225, 279 / 239
XM11      96 / 18, 96 / 18                   124 / 67, 124 / 67
XM18      87 / 24, 101 / 34                  148 / 100, 149 / 98
XM24      142 / 57, 123 / 41                 328 / 278, 314 / 267
XM19      99 / 201, 101 / 202                27 / 83, 34 / 91
XM27      102 / 205, 98 / 199                29 / 85, 32 / 88
XM3       225 / 108, 225 / 108               186 / 108, 186 / 108
========  =================================  =================================

The negative margins at codes 0 to 8 (down to -82 mV) belong to the mirror inputs in weak
inversion, where the model's vdss is about 4 kT/q and the devices still carry their current.

Ten mismatch samples at code 0 and tt (section mos_tt_mismatch, seeds 1 to 10) give:

================================  ===========  ===========
Figure                            argo_gm1     argo_gm
================================  ===========  ===========
mean Gm (uS)                      46.65        45.25
sigma of Gm (%)                   4.61         5.46
sigma of Gm+/Gm- (%)              2.79         4.19
Gm+/Gm- range                     1.011-1.104  0.998-1.140
================================  ===========  ===========

Gm+/Gm- is the Gm of IOP over that of ION, 1.042 by design in both cells (1.39 against 4/3 in
argo_gm1, 4/3 against 1.28 in argo_gm). Each output takes one top and one bottom copy, so their
mismatch does not cancel between IOP and ION. The first cut, with every mirror at argo_gm's IOP
size, read 5.39 % on the same seeds.

Whole filter
~~~~~~~~~~~~

The figures of the whole filter with these cells, from the sign-off run on the extracted core,
are in the README.

argo_leak
---------

argo_leak (ports VDD VSS INP INN OUT IB PDB) is a five-transistor OTA with a PMOS input pair
(8/2 um, wells tied to the tail) and an NMOS mirror (16/2 um). The IB current flows out of the
pin through the PMOS diode XM1, and the tail XM2 copies it 4.8 times, so the tail carries
0.48 (I+P). OUT sources +Gm_leak (V(INP) - V(INN)), so with INP at VCM and INN tied to OUT it
pulls node C to VCM. Node C feeds nothing back into the filter, so the leak shapes only the LP
tap. With PDB low XM7 pulls the diode to VDD, the cell draws no current, and XM8 ties the tail
to INP (VCM), where the pair stays off and the wells stay above the drains.

The tail is 4.8 times IB because the mismatch offset of gm2's IOP output reaches several tenths
of a microampere at code 0, and the ratio follows gm2's own scale of 1.2. With a tail equal to
IB the q bench put LP at a rail in most mismatch samples. The stronger leak moves the LP corner
to about f0/4, which costs the LP tap about 0.3 dB at f0.

The gm_sweep testbench runs it on its own supply at IB = (I+P)/10 with OUT held at VDD/2
(``make gm-sweep CELL=argo_gm1``, schematic). The ratio is against gm1's Gm at the same code:

=======  ==================  ==================  ============  =============
Corner   Gm_leak code 0      Gm_leak code 31     Ratio code 0  Ratio code 31
=======  ==================  ==================  ============  =============
tt       8.88 uS             39.4 uS             5.2           6.5
ss_hot   8.46 uS             37.3 uS             5.3           6.4
ss_cold  8.70 uS             38.5 uS             4.7           5.9
ff_cold  9.29 uS             41.0 uS             5.1           6.4
ff_hot   8.95 uS             39.6 uS             5.6           6.9
=======  ==================  ==================  ============  =============

Open points
-----------

- At ss_hot and code 31 with +-190 mV input the top input cascode XM20 sits 48 mV (argo_gm) and
  38 mV (argo_gm1) below the model's vdss, and at ff_hot 142 and 129 mV below it. The
  single-diode cascode bias cannot track the mirror threshold over temperature. At ss_cold XM19
  keeps 27 and 34 mV at code 24, below the 50 mV that the plan asks.
- sigma(Gm+/Gm-) of argo_gm1 at code 0 is 2.79 % and its Gm sigma 4.61 % in ten samples, against
  the plan's 2.5 and 4 %. The pair and column loops and the bias chains, which set each cell's Gm,
  now carry about half of the Q spread of the filter at code 0, and larger devices there add lag
  inside the loop (doc/failures.rst).
- The THD of one output current at 150 mV peak is 3.3 to 3.4 % at code 31 and 4.1 to 5.7 % at
  code 0, well above the cell's 0.4 % budget. The drive is single-ended on INP, as in the filter.
- The wells of the source-tied PMOS devices (XM5, XM6, XM10, XM13, XM16, XM18 and the PMOS
  cascodes) add n-well to substrate capacitance on internal nodes, which the schematic does not
  contain and layout/wells.py adds to the extracted netlist.

Design failures met on this block are listed in doc/failures.rst.
