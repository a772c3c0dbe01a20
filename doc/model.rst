Verilog-A model of argo_core
============================

Design
------

model/argo_core.va (module ``argo_core_va``) describes the biquad core by its three node
equations. Its pins are VIN, A (HP), B (BP), C (LP) and VCM. Every current below is the
current that flows from a node into the model, and s stands for ``ddt``:

.. code-block:: text

   x1 (1 + s tau1) = f1(V(A) - V(VCM))          gm1's excess-phase node
   x2 (1 + s tau2) = f2(V(B) - V(VCM))          gm2's excess-phase node
   xl (1 + s taul) = fl(V(C) - V(VCM))          the leak's excess-phase node

   I(VIN) = s c1 (V(VIN) - V(A)) + s cvin V(VIN)
   I(A)   = s c1 (V(A) - V(VIN)) + s cff (V(A) - V(B)) + s cac (V(A) - V(C)) + s ca V(A)
            + ga (V(A) - V(VCM)) + gm1m x1 + gm2m x2
   I(B)   = s cff (V(B) - V(A)) + s cbc (V(B) - V(C)) + s cb V(B) + gb (V(B) - V(VCM)) - gm1p x1
   I(C)   = s cbc (V(C) - V(B)) + s cac (V(C) - V(A)) + s cc V(C) + gc (V(C) - V(VCM))
            - gm2p x2 + gml xl

gm1 integrates A onto B through its IOP copy (gm1p) and damps A through its ION copy (gm1m).
gm2 feeds B back into A through its ION copy (gm2m) and drives the LP tap C through its IOP
copy (gm2p), where the leak (gml) holds C at VCM. The capacitances ca, cb and cc are each
node's capacitance to ground beyond the named capacitors, the wiring and the cells' own
devices included. The output conductances are written against VCM so that A, B and C settle
at VCM, which gives the same small-signal behaviour as a conductance to ground while VCM is
quiet.

Each cell's excess phase is one first-order lag, on an internal node of unit conductance, and
both output copies of a cell share it. Each cell's compression is an odd polynomial

.. code-block:: text

   f(x) = x (1 + k3 x^2 + k5 x^4)   for |x| <= vmax, continued with the slope at vmax beyond it

The model uses ``ddt`` and plain arithmetic only, so it compiles with OpenVAF into an OSDI
library for ngspice.

Parameters
----------

Every parameter is set per corner and code from the characterisation below. The values
at tt come from ``signoff sim signoff/argo.toml model -j 2 --out build/model/five`` on the
extracted core.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - tt, code 0
     - tt, code 16
     - tt, code 31
   * - c1, cff
     - C1 (VIN to A) and Cff (A to B), wiring included (pF)
     - 1.730, 0.414
     - 1.730, 0.415
     - 1.730, 0.416
   * - cbc, cac, cvin
     - coupling B to C and A to C, and VIN's bottom-plate capacitance (fF)
     - 41.7, 25.8, 73.8
     - 41.7, 25.6, 73.8
     - 41.7, 25.7, 73.8
   * - ca, cb, cc
     - node capacitance of A, B and C to ground (pF)
     - 0.152, 1.921, 1.816
     - 0.152, 1.920, 1.823
     - 0.153, 1.919, 1.831
   * - gm1p, gm1m
     - gm1's IOP copy to B and ION copy to A (uS)
     - 41.3, 41.1
     - 87.7, 87.3
     - 219.2, 218.3
   * - gm2p, gm2m
     - gm2's IOP copy to C and ION copy to A (uS)
     - 25.2, 25.3
     - 56.4, 56.5
     - 150.9, 150.7
   * - gml
     - the leak's transconductance (uS)
     - 8.94
     - 17.1
     - 38.7
   * - ga, gb, gc
     - output conductance at A, B and C (nS)
     - 232, 15, -150
     - 395, 26, -306
     - 807, 68, -529
   * - tau1, tau2, taul
     - excess-phase time constants (ns)
     - 6.82, 10.7, 1.01
     - 3.41, 5.01, 0.95
     - 1.44, 2.02, 0.60
   * - k3_1, k5_1
     - gm1's compression (1/V^2, 1/V^4)
     - 5.35, -5.26
     - 1.53, 0.08
     - 0.08, -0.48
   * - k3_2, k5_2
     - gm2's compression
     - 10.4, -19.6
     - 3.38, -1.94
     - 0.44, -0.01
   * - k3_l, k5_l
     - the leak's compression
     - -9.8, 45.6
     - -4.7, 9.4
     - -1.06, -0.33
   * - vmax_1, vmax_2, vmax_l
     - end of the fitted range (V)
     - 0.3
     - 0.3
     - 0.3

gc reads negative because the leak's transconductance seen from C, less the conductance that
gm2's IOP output adds, is slightly smaller than the one seen from VCM. The sum gc + gml, which
sets C's DC level and the LP corner, is positive at every code and corner. At code 0 both
Gm cells expand (k3 above zero) with signal, because their class-AB floating pairs run in
weak inversion there.

Characterisation
----------------

The model bench (``[[bench]] model`` in signoff/argo.toml, benches/model.py) characterises the
extracted argo_core at the corner it runs at. For each fully characterised code it takes the
operating point of the core fixture of benches/core.sp, then forces VIN, A, B and C at those
levels in benches/model_force.sp and reads the pin currents through zero-volt sources. VCM
comes from argo_vref through a series source, B keeps the buffer and its 1 pF load, and the
50 fF probe loads stay on the forced side, so the pin currents belong to the core alone. Five
AC runs (0.1 to 300 MHz, AC 1 on VIN, A, B, C and VCM in turn) give the 5 x 5 admittance
matrix, solved from the measured pin voltages. meas/model_fit.py reads the parameters from it
over f0/2 to 2 f0, where f0 is the transistors' centre frequency at that code from the same
run. That f0 sets only the band over which the admittances are averaged, and the model's own f0
then comes from its AC run. The parameters are read in this order:

1. c1, cbc and cac from the reciprocal couplings, which no cell drives.
2. gm2p and tau2 from the C row of the B column, then gm2m and cff from the A row of the B
   column with tau2.
3. gm1p and tau1 from the B row of the A column with cff, gm1m from the A row of the VCM
   column, and gml and taul from the C row of the VCM column.
4. The node conductances and capacitances from the diagonal, less the cell terms.

DC sweeps of A, B and C by +-0.35 V about their levels, with the other nodes held, give each
cell's transfer, and a fifth-order fit over +-0.3 V gives its k3 and k5.

Codes 0, 16 and 31 are characterised in full. The other codes take their parameters along
each cell's bias current: the schematic of argo_dac (benches/model_dac.sp, outputs held at
the core's levels) gives I+P of gm1 and gm2 and the leak's bias at every code, and every
parameter is interpolated through the three full codes as a quadratic in the logarithm of
that current. Transconductances and the products tau x Gm go in log-log. The DAC's DC
currents do not change with a C-only extraction, so the schematic stands for the drawn DAC
here. A whole characterisation of all 32 codes would take about 15 CPU-minutes per corner,
since every operating point of the extracted core needs gmin stepping unless it starts from
a nearby solution, while the bench as built takes about 2 CPU-minutes.

To check the interpolation, set ``ARGO_MODEL_CHECK_CODES`` to a list of codes. The bench then
also runs the transistors at those codes and prints check_f0_err_pct_<code> and
check_q_err_pct_<code>, outside the rows. ``ARGO_MODEL_CHECK_CODES=8,24 signoff sim
signoff/argo.toml model --corner tt -j 2 --out build/model/extra`` gives the model's f0 0.19 %
above the transistors at code 8 and 0.08 % below at code 24, and Q 1.4 % above at both, the
same as at the full codes.

Running the model
-----------------

The bench compiles the model into its run folder with ``openvaf model/argo_core.va -o
argo_core.osdi``. Load it in your own deck with ``pre_osdi`` in the control section, give a
model card and instantiate it on the five pins:

.. code-block:: text

   .model argo_fit argo_core_va c1=1.73p cff=0.414p gm1p=41.3u gm1m=41.1u ...
   Ncore vin a b c vcm argo_fit
   .control
   pre_osdi argo_core.osdi
   ac dec 200 0.3e6 60e6
   .endc

benches/model_va.sp is the fixture that the bench uses: the same 200 ohm source, probe loads,
argo_vref and argo_buf with its 1 pF load as the core fixture, with the DAC schematic biasing
the reference and the buffer. benches/model.py prints each code's full parameter set in its
log, and writes the model's tuning to tuning.csv in its run folder.

Model against transistors
-------------------------

f0 and Q at B at codes 0, 16 and 31 from ``signoff sim signoff/argo.toml model -j 2 --out
build/model/five``, the model against the extracted core in the core fixture at the same
corner. Each cell gives model / transistors.

.. list-table::
   :header-rows: 1

   * - Corner
     - f0, code 0 (MHz)
     - f0, code 16 (MHz)
     - f0, code 31 (MHz)
     - Q, code 0
     - Q, code 16
     - Q, code 31
     - model_f0 (%)
     - model_q (%)
   * - tt
     - 2.227 / 2.217
     - 4.845 / 4.847
     - 12.50 / 12.54
     - 0.999 / 0.987
     - 1.037 / 1.022
     - 1.086 / 1.069
     - 0.48
     - 8.57
   * - ss_hot
     - 1.992 / 1.985
     - 4.287 / 4.288
     - 10.66 / 10.66
     - 0.995 / 0.983
     - 1.024 / 1.010
     - 1.068 / 1.054
     - 0.38
     - 6.78
   * - ss_cold
     - 1.774 / 1.754
     - 3.876 / 3.865
     - 10.08 / 10.09
     - 0.964 / 0.956
     - 1.000 / 0.990
     - 1.048 / 1.036
     - 1.13
     - 4.80
   * - ff_cold
     - 2.461 / 2.445
     - 5.372 / 5.372
     - 13.96 / 14.01
     - 1.003 / 0.992
     - 1.053 / 1.038
     - 1.118 / 1.099
     - 0.64
     - 11.76
   * - ff_hot
     - 2.675 / 2.669
     - 5.773 / 5.787
     - 14.79 / 14.84
     - 1.040 / 1.023
     - 1.080 / 1.061
     - 1.141 / 1.118
     - 0.34
     - 14.10

model_f0 (at most 3 %) is met at every corner. The model's Q reads 0.8 to 2.1 % above the
transistors' at these codes, and at the interpolated codes alike. Above f0 the cells'
transconductances fall faster in magnitude than one lag with their phase allows (the model's
gm1 and gm2 terms read 1.2 to 1.5 % high at 2.7 f0 at code 16), which one lag per cell cannot
follow. model_q, which judges the model's own Q, therefore reads up to about 2.3 points higher
than the transistors' Q would give.

Tuning
------

f0 (MHz) and Q at B of the model at every code, from ``make model-records``
(build/model/records/tuning_<corner>.csv). Codes 0, 16 and 31 are characterised in full and
the others are set from the DAC currents as above.

.. image:: img/model_tuning.png

====  =======  =======  =======  =======  =======  =====  ==============
Code  tt       ss_hot   ss_cold  ff_cold  ff_hot   Q, tt  Q, 5 corners
====  =======  =======  =======  =======  =======  =====  ==============
0     2.227    1.992    1.774    2.461    2.675    0.999  0.964 to 1.040
1     2.345    2.097    1.867    2.591    2.816    1.001  0.966 to 1.043
2     2.461    2.201    1.959    2.718    2.954    1.003  0.967 to 1.045
3     2.574    2.302    2.049    2.842    3.089    1.005  0.969 to 1.047
4     2.682    2.399    2.135    2.962    3.219    1.006  0.970 to 1.048
5     2.791    2.496    2.222    3.082    3.350    1.008  0.971 to 1.050
6     2.899    2.592    2.307    3.200    3.478    1.010  0.973 to 1.052
7     3.005    2.685    2.391    3.316    3.605    1.011  0.974 to 1.054
8     3.115    2.778    2.484    3.442    3.728    1.014  0.979 to 1.057
9     3.355    2.990    2.676    3.708    4.013    1.018  0.982 to 1.060
10    3.588    3.195    2.862    3.966    4.289    1.022  0.985 to 1.064
11    3.813    3.393    3.043    4.215    4.557    1.025  0.988 to 1.067
12    4.024    3.579    3.210    4.447    4.809    1.026  0.988 to 1.069
13    4.237    3.765    3.381    4.682    5.061    1.028  0.991 to 1.072
14    4.444    3.946    3.547    4.912    5.307    1.031  0.993 to 1.074
15    4.646    4.122    3.709    5.136    5.547    1.033  0.995 to 1.077
16    4.845    4.287    3.876    5.372    5.773    1.037  1.000 to 1.080
17    5.294    4.675    4.239    5.873    6.303    1.041  1.005 to 1.085
18    5.722    5.042    4.584    6.351    6.808    1.046  1.009 to 1.089
19    6.131    5.392    4.914    6.807    7.290    1.049  1.013 to 1.093
20    6.506    5.716    5.210    7.217    7.739    1.050  1.012 to 1.095
21    6.884    6.036    5.516    7.640    8.185    1.053  1.015 to 1.099
22    7.248    6.344    5.811    8.048    8.614    1.056  1.018 to 1.102
23    7.600    6.640    6.096    8.442    9.029    1.059  1.021 to 1.105
24    7.952    6.930    6.393    8.847    9.431    1.062  1.026 to 1.108
25    8.719    7.569    7.018    9.710    10.333   1.067  1.031 to 1.114
26    9.439    8.165    7.604    10.522   11.180   1.071  1.036 to 1.120
27    10.119   8.723    8.157    11.288   11.979   1.075  1.040 to 1.125
28    10.732   9.234    8.637    11.956   12.716   1.076  1.038 to 1.128
29    11.347   9.733    9.139    12.652   13.438   1.079  1.042 to 1.132
30    11.935   10.208   9.620    13.318   14.130   1.083  1.045 to 1.137
31    12.499   10.660   10.078   13.957   14.793   1.086  1.048 to 1.141
====  =======  =======  =======  =======  =======  =====  ==============

Records
-------

``make model-records`` runs the model bench at every corner of signoff/argo.toml, one corner
at a time, and writes build/model/records:

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - tuning_<corner>.csv
     - code, f0_mhz, q at the 32 codes
   * - response_tt.csv
     - freq_hz, then bp_db, hp_db and lp_db at codes 0, 16 and 31 (at B, A and C)
   * - thd_tt.csv
     - vpk_mv, thd_3mhz_pct, thd_10mhz_pct, 50 to 300 mV peak at the codes nearest 3 and 10 MHz

Each file begins with a comment line that names the model and the command, and the run also
draws doc/img/model_tuning.png and doc/img/model_response_tt.png. Far above f0 the model's BP
response levels off near -19 dB at code 0 and -20 dB at code 16 (up to 60 MHz), where Cff
couples A to B.

.. image:: img/model_response_tt.png

THD comes from model transients at BP (the buffer is transistors) with the cells' DC
compression only, so it leaves out the cells' dynamic distortion.

THD at BP from the same run at tt (build/model/records/thd_tt.csv), at code 7 (3.00 MHz) and
code 27 (10.12 MHz):

=========  ==============  ===============
Peak (mV)  3 MHz code (%)  10 MHz code (%)
=========  ==============  ===============
50         0.004           0.052
100        0.012           0.104
150        0.045           0.160
200        0.136           0.220
250        0.289           0.288
300        0.484           0.367
=========  ==============  ===============

At 150 mV the model gives 0.16 % at the 10 MHz code, against 0.44 % from the thd bench on the
whole filter with the extracted core in the sign-off run. Use the model's THD for its trend
with amplitude, not for its level.
