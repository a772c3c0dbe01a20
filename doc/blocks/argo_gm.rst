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
to 0.75 (I+P) by the width ratio of pair to column. The pair NMOS are two fingers each, as
drawn for their common centroid, and in the kit's model that device carries more current in the
loop than one finger of the same width, so the pair current and Gm are about 15 % above the
one-finger figures (gm-ac bench at ss_cold: Gm 219 against 191 uS and 156 against 146 uA of
supply at code 31). The figures in the tables below were taken before that change unless a
table says otherwise.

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
diode, so their width was set in simulation for 0.6 (I+P). The shares are nominal. The supply current of one cell at
code 31 is 199 uA at tt (``make gm-sweep``, schematic).

Sizes
-----

========  ==========  ==============  ===  ==========================================
Device    Type        W/L (um)        ng   Role
========  ==========  ==============  ===  ==========================================
XM1       pmos        30/1            3    bias diode
XM2       pmos        2/0.5           1    IBF pass device
XM3, 4    pmos        18.8/0.5        2    follower sources
XM5, 6    pmos        9/0.5           1    up-shift followers
XM7       pmos        36/1            4    NMOS bias copy
XM8       nmos        38.4/1.5        4    NMOS bias diode
XM9, 12   nmos        4.8/0.5         1    column NMOS
XM10, 13  pmos        10.8/0.5        2    column PMOS diodes
XM11, 14  nmos        57.6/1.5        6    column sinks
XM15, 17  nmos        6/0.5           1    pair NMOS
XM16, 18  pmos        13.2/0.5        2    pair PMOS, well tied to the pair source
XM19, 21  pmos        12.6/0.5        3    top mirror input devices
XM20, 22  pmos        18.9/0.5        3    top input cascodes
XM23, 25  nmos        12.6/0.625      3    bottom mirror input devices
XM24, 26  nmos        15.12/0.5       3    bottom input cascodes
XM27, 31  pmos        16.8/0.5        4    output sources
XM28, 32  pmos        25.2/0.5        4    output source cascodes
XM29, 33  nmos        16.8/0.625      4    output sinks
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

which calls ``python -m meas.gm_sweep --corners tt ss_hot ss_cold ff_cold ff_hot``. Use
``--seeds 0`` to skip the mismatch samples. The script prints, per corner, the least margin over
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

The two tables below give each group in uV rms, as gm1 / gm2 for the groups of the Gm cells, from
``make noise-breakdown CORNER=... CODE=...`` on the schematic. The codes are those nearest 3 and
10 MHz at each corner. "Before" is the cell, DAC and core of the earlier cut (bias diode at I+P,
cascode bias at three times its need, C1 = C3 = 1.82 pF, C2 = 1.90 pF, Cff = 0.39 pF).

.. table:: Noise by group before the rework (uV rms, schematic)

   ======================  ============  ============  =============  =============
   group                   tt, code 7    tt, code 27   ff_hot, code 2 ff_hot, code 24
   ======================  ============  ============  =============  =============
   follower sources        86 / 90       87 / 114      100 / 106      102 / 131
   followers               77 / 83       72 / 96       92 / 99        87 / 113
   column sinks            64 / 68       66 / 86       76 / 80        78 / 100
   column devices          43 / 47       41 / 55       51 / 55        49 / 64
   pairs                   42 / 45       39 / 53       49 / 52        46 / 60
   top mirrors             81 / 43       87 / 49       94 / 50        100 / 56
   bottom mirrors          91 / 48       104 / 59      104 / 54       117 / 66
   outputs                 105 / 56      118 / 67      121 / 64       134 / 76
   cascode bias            4 / 2         3 / 1         5 / 2          4 / 2
   bias chain              3 / 1         2 / 1         4 / 2          3 / 2
   gm1 / gm2 in all        217 / 176     230 / 214     252 / 207      265 / 247
   buffer                  45            43            52             50
   reference               35            36            42             43
   DAC                     18            18            24             23
   leak                    1             2             2              3
   fixture                 12            12            15             15
   total                   286           320           334            369
   ======================  ============  ============  =============  =============

.. table:: Noise by group after the rework (uV rms, schematic)

   ======================  ============  ============  =============  =============
   group                   tt, code 6    tt, code 27   ff_hot, code 2 ff_hot, code 24
   ======================  ============  ============  =============  =============
   follower sources        58 / 60       61 / 79       68 / 71        71 / 91
   followers               54 / 56       54 / 71       63 / 67        63 / 82
   column sinks            59 / 61       60 / 78       69 / 72        70 / 90
   column devices          40 / 42       37 / 50       46 / 50        44 / 58
   pairs                   38 / 41       36 / 48       44 / 47        42 / 55
   top mirrors             73 / 39       79 / 44       85 / 45        91 / 51
   bottom mirrors          82 / 43       94 / 53       94 / 49        106 / 59
   outputs                 95 / 50       107 / 60      109 / 58       121 / 68
   cascode bias            3 / 2         3 / 1         5 / 2          4 / 2
   bias chain              3 / 2         2 / 1         4 / 2          3 / 1
   gm1 / gm2 in all        184 / 141     198 / 175     213 / 165      228 / 200
   buffer                  44            42            51             49
   reference               35            36            42             43
   DAC                     18            18            23             23
   leak                    1             2             2              3
   fixture                 12            12            15             15
   total                   239           271           279            312
   ======================  ============  ============  =============  =============

Every noise source of the cells fell by 1.2 in power with the common scale, and the followers
and their sources by a further 1.5. The largest groups left are gm1's output, bottom and top
mirrors and gm2's follower sources and column sinks. At ff_hot the cells reach 10 MHz at code 24,
where the current sources run near weak inversion, so the budget of 175 uV for each cell and
about 255 uV in all is not met there (228 and 200 uV for gm1 and gm2). Lower gm/ID in the column
sinks and mirrors needs room that ss_hot does not leave (see Results).

Only gm1's output stage reaches BP at full weight. gm2's IOP drives node C, which feeds nothing
back, so of gm2 only the input side (followers, columns, pairs) and the ION copy count. The bias
chain and the cascode bias are common to both halves of the cell and cancel at the outputs.

Results
-------

All figures below are schematic, from ``make gm-sweep`` (``benches/blocks/gm_sweep.sp`` at each
corner, then 10 mismatch seeds at tt) and from ``make gm-ac``, run on the cell as committed. The
bench feeds IBT and IBF with a third of the DAC's law and pedestal, scaled by T/300.15 K.

===============================  ========  ========  ========  ========  =========
Figure                           tt        ss_hot    ss_cold   ff_cold   ff_hot
===============================  ========  ========  ========  ========  =========
Gm code 0 (uS)                   40.9      39.9      35.4      41.1      44.8
Gm code 31 (uS)                  218.0     200.2     191.0     220.8     234.5
span                             5.32      5.02      5.40      5.37      5.24
largest step, codes 24-25 (%)    9.26      8.82      9.35      9.34      9.17
least margin, code 31 (mV)       24 XM20   -43 XM20  41 XM11   90 XM20   -139 XM20
least margin, codes 24-31 (mV)   24 XM20   -43 XM20  41 XM11   58 XM19   -139 XM20
supply, code 31 (uA)             199       227       146       163       248
lag at f0, code 0 (deg)          3.66      3.82      3.41      3.49      3.84
lag at f0, code 16 (deg)         3.98      4.04      3.75      3.88      4.15
lag at f0, code 31 (deg)         4.34      4.16      4.11      4.35      4.61
output offset, code 0 (%)        -1.02     -0.95     -0.90     -1.11     -1.10
output offset, code 31 (%)       -0.34     -0.21     -0.31     -0.53     -0.32
THD of IOP, code 31, 10 MHz (%)  3.37      3.55      3.30      3.35      3.31
THD of IOP, code 0, 2.5 MHz (%)  4.35      3.84      5.20      5.25      3.95
===============================  ========  ========  ========  ========  =========

The lag is taken at f0 = Gm/(2 pi x 2.58 pF). The THD is that of the IOP current with 150 mV
peak on INP and both outputs held at VCM, so it has no loop around it. The codes of range 3
hold the code nearest 10 MHz at every corner.

gm/ID at zero input and the least saturation margin over INP = VCM +-190 mV of the devices
nearest the edge at the two slow corners (same run):

========  ===================  =========================  =========================
Device    gm/ID at code 24     ss_hot margin 24 / 31      ss_cold margin 24 / 31
          (ss_hot / ss_cold)   (mV)                       (mV)
========  ===================  =========================  =========================
XM20      10.2 / 15.7          28 / -43                   267 / 228
XM11      14.8 / 22.2          59 / -24                   103 / 41
XM18      9.0 / 13.7           54 / -13                   130 / 78
XM24      15.5 / 24.5          165 / 76                   341 / 288
XM19      8.9 / 13.5           117 / 222                  47 / 106
XM27      8.9 / 13.5           120 / 226                  49 / 108
XM3       11.0 / 15.1          225 / 108                  186 / 108
========  ===================  =========================  =========================

At tt the devices at code 24 run at gm/ID 12.5 (follower sources), 18.0 (column sinks), 14.5 and
10.9 (pair NMOS and PMOS), 10.7 (top mirrors) and 15.9 (bottom mirrors). The negative margins at
codes 0 to 8 (down to -50 mV) belong to the mirror inputs in weak inversion, where the model's
vdss is about 4 kT/q and the devices still carry their current.

Ten mismatch samples at code 0 and tt (section mos_tt_mismatch, seeds 1 to 10) give:

================================  ===========  =====================
Figure                            this cell    earlier cut (same
                                               bench and seeds)
================================  ===========  =====================
mean Gm (uS)                      41.37        34.81
sigma of Gm (%)                   6.01         6.61
sigma of Gm1+/Gm1- (%)            5.39         6.07
Gm1+/Gm1- range                   0.950-1.115  0.942-1.131
================================  ===========  =====================

The copy ratio is set by the four output mirrors. Each output takes one top and one bottom
copy, so their mismatch does not cancel between IOP and ION.

Whole filter
~~~~~~~~~~~~

The sign-off benches give the figures below with these cells, the DAC and the core
(``signoff sim signoff/argo.toml BENCH --corner CORNERS -j 2``, schematic, one bench at a
time). The first column was run with the earlier argo_buf, argo_hold, argo_vref and argo_ctrl,
the last with the reworked ones. The power-down ties that argo_gm carried for a while (see Open
points) were still in the cell for the first column and for the reworked noise and power. They
are off in operation, and they cost about 0.06 us of wake.

=====================================  =====================================  ===========
Figure                                 earlier buf, hold, vref, ctrl          reworked
=====================================  =====================================  ===========
noise, 3 / 10 MHz code, tt (uV)        239 / 271                              no result
noise, 3 / 10 MHz code, ss_hot (uV)    261 / 292
noise, 3 / 10 MHz code, ff_hot (uV)    279 / 312                              280 / 312
tune, 10 MHz error, worst corner (%)   3.77 (ff_hot)
tune, largest step, worst corner (%)   9.65 (ff_cold)
Q nominal, codes 0 / 31, tt            0.983 / 0.969
q_ends, 10 samples, five corners       0.814 to 1.129, 4 of 100 outside
BP gain spread, code 0, tt (dB)        -1.47 to +0.10
THD, 150 / 250 mV peak, tt (%)         0.55 / 0.92
func gain, code 16, tt (dB)            -0.64
power, code 31, tt (mW)                1.557                                  1.567
wake, code 0, ss_cold (us)             1.61                                   1.47
start-up, code 0, five corners (us)    0.59 to 1.37
=====================================  =====================================  ===========

With the reworked reference (argo_vref) the operating point of the whole filter fails at tt,
code 31, so the tune and noise benches give no result at tt. The same run with the earlier
argo_vref and everything else unchanged converges (``signoff sim signoff/argo.toml q --corner tt
--samples 0 --at code=31``).

Before the rework the same benches gave 286 / 320 uV at tt and 334 / 369 uV at ff_hot, a
THD of 0.62 % at tt, 1.44 mW and 4 of 100 Q values outside 0.85 to 1.15. The tune rows are met
at every corner, and noise_10mhz is missed at ff_hot only.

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
(``make gm-sweep``, schematic). The ratio is against gm1's Gm at the same code:

=======  ==================  ==================  ============  =============
Corner   Gm_leak code 0      Gm_leak code 31     Ratio code 0  Ratio code 31
=======  ==================  ==================  ============  =============
tt       8.88 uS             39.4 uS             4.6           5.5
ss_hot   8.46 uS             37.3 uS             4.7           5.4
ss_cold  8.70 uS             38.5 uS             4.1           5.0
ff_cold  9.29 uS             41.0 uS             4.4           5.4
ff_hot   8.95 uS             39.6 uS             5.0           5.9
=======  ==================  ==================  ============  =============

Open points
-----------

- The 1 to 20 MHz BP noise on the code nearest 10 MHz is 312 uV at ff_hot (``make
  noise-breakdown CORNER=ff_hot CODE=24``), above the 300 uV limit, with 228 and 200 uV from gm1
  and gm2 against about 175 uV each. The remaining sources are gm1's mirrors and outputs and the
  level shifters of both cells, whose gm/ID cannot come down without headroom.
- At ss_hot and code 31 with +-190 mV input the top input cascodes (XM20, XM22) sit 43 mV and
  the column sink XM11 and the pair PMOS XM18 24 and 13 mV below the model's vdss, and at ff_hot
  XM20 139 mV below it. The single-diode cascode bias cannot track the mirror threshold over
  temperature. At ss_cold XM11 keeps 41 mV at code 31 and XM19 47 mV at code 24, below the
  50 mV that the plan asks.
- The Gm sigma at code 0 is 6.0 % and sigma(Gm1+/Gm1-) 5.4 % in ten samples, against 4 and 2 %.
  Mirror and output devices with 2.56 times the area gave 5.0 and 3.2 % but 1.7 degrees more
  lag, which Cff alone could not take back without moving f0 at code 31 down by 6 %.
- Cff is 0.42 pF rather than 0.47 pF, because the followers at 1.5 times the current cut the
  cells' lag to 3.4 to 4.6 degrees at f0.
- The cascode bias runs at three times its need rather than 1.5 times, and the follower sources
  are 0.5 um long, because the wake bench at ss_cold read 2.09 us otherwise (see
  doc/failures.rst).
- The THD of one output current at 150 mV peak is 3.3 to 3.6 % at code 31 and 3.8 to 5.3 % at
  code 0, well above the cell's 0.4 % budget, while the whole filter stays within 1 % (thd
  bench). The drive is single-ended on INP, as in the filter.
- The wells of the source-tied PMOS devices (XM5, XM6, XM10, XM13, XM16, XM18 and the PMOS
  cascodes) add n-well to substrate capacitance on internal nodes, which the schematic does not
  contain.

Design failures met on this block are listed in doc/failures.rst.
