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
at tt come from ``make model-records`` on the extracted core (its tt run,
build/model/records_runs/tt).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - tt, code 0
     - tt, code 16
     - tt, code 31
   * - c1, cff
     - C1 (VIN to A) and Cff (A to B), wiring included (pF)
     - 2.391, 0.579
     - 2.391, 0.586
     - 2.391, 0.594
   * - cbc, cac, cvin
     - coupling B to C and A to C, and VIN's bottom-plate capacitance (fF)
     - 8.0, 9.0, 57.9
     - 8.0, 8.6, 57.9
     - 8.0, 8.4, 57.9
   * - ca, cb, cc
     - node capacitance of A, B and C to ground (pF)
     - -0.044, 2.849, 2.471
     - -0.059, 2.842, 2.472
     - -0.074, 2.835, 2.475
   * - gm1p, gm1m
     - gm1's IOP copy to B and ION copy to A (uS)
     - 46.6, 44.4
     - 101.6, 96.6
     - 259.6, 246.5
   * - gm2p, gm2m
     - gm2's IOP copy to C and ION copy to A (uS)
     - 35.9, 34.5
     - 80.8, 77.2
     - 212.5, 202.7
   * - gml
     - the leak's transconductance (uS)
     - 11.7
     - 21.7
     - 47.9
   * - ga, gb, gc
     - output conductance at A, B and C (nS)
     - 163, 27, -217
     - 158, 38, -507
     - -39, 65, -1139
   * - tau1, tau2, taul
     - excess-phase time constants (ns)
     - 8.62, 6.91, 0.00
     - 4.42, 3.41, 0.00
     - 1.93, 1.46, 0.00
   * - k3_1, k5_1
     - gm1's compression (1/V^2, 1/V^4)
     - 6.66, -12.24
     - 1.99, -1.27
     - 0.14, -0.43
   * - k3_2, k5_2
     - gm2's compression
     - 8.81, -15.87
     - 2.75, -1.57
     - 0.29, -0.15
   * - k3_l, k5_l
     - the leak's compression
     - -7.86, 30.52
     - -3.15, 2.50
     - -0.71, -0.21
   * - vmax_1, vmax_2, vmax_l
     - end of the fitted range (V)
     - 0.3
     - 0.3
     - 0.3

ca reads negative because argo_gm1's damping copy (ION) lags more than its IOP copy, while
one lag serves both copies of a cell: the extra lag of gm1m acts at A as a negative capacitance
of about tau x gm1m, and the fit puts it into ca. gc reads negative because the leak's transconductance seen from C, less the conductance that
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
signoff/argo.toml model --corner tt -j 2 --out build/model/extra`` gives the model's f0 0.22 %
below the transistors at code 8 and 0.58 % below at code 24, and Q 2.0 and 2.5 % above, close to
the full codes on either side.

Running the model
-----------------

The bench compiles the model into its run folder with ``openvaf model/argo_core.va -o
argo_core.osdi``. Load it in your own deck with ``pre_osdi`` in the control section, give a
model card and instantiate it on the five pins:

.. code-block:: text

   .model argo_fit argo_core_va c1=2.391p cff=0.579p gm1p=46.6u gm1m=44.4u ...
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

f0 and Q at B at codes 0, 16 and 31 from ``make model-records`` (the model bench at each
corner, build/model/records_runs), the model against the extracted core in the core fixture at
the same corner. Each cell gives model / transistors.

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
     - 2.096 / 2.094
     - 4.641 / 4.664
     - 12.03 / 12.13
     - 1.002 / 0.986
     - 1.044 / 1.020
     - 1.087 / 1.059
     - 0.81
     - 8.75
   * - ss_hot
     - 1.857 / 1.856
     - 4.049 / 4.069
     - 10.16 / 10.21
     - 1.000 / 0.984
     - 1.029 / 1.009
     - 1.056 / 1.033
     - 0.56
     - 5.58
   * - ss_cold
     - 1.633 / 1.621
     - 3.686 / 3.691
     - 9.66 / 9.71
     - 0.966 / 0.957
     - 1.006 / 0.989
     - 1.044 / 1.023
     - 0.71
     - 4.44
   * - ff_cold
     - 2.347 / 2.343
     - 5.250 / 5.280
     - 13.71 / 13.85
     - 1.006 / 0.989
     - 1.059 / 1.034
     - 1.126 / 1.092
     - 1.03
     - 12.57
   * - ff_hot
     - 2.569 / 2.578
     - 5.594 / 5.642
     - 14.35 / 14.52
     - 1.042 / 1.019
     - 1.088 / 1.058
     - 1.148 / 1.113
     - 1.16
     - 14.82

model_f0 (at most 3 %) is met at every corner. The model's Q reads 0.9 to 3.3 % above the
transistors' at these codes, most at code 31 at the fast corners, because argo_gm1's damping
copy lags more than its IOP copy and one lag per cell follows only part of it. Above f0 the cells'
transconductances fall faster in magnitude than one lag with their phase allows (the model's
gm1 and gm2 terms read 1.2 to 1.5 % high at 2.7 f0 at code 16), which one lag per cell cannot
follow. model_q, which judges the model's own Q, therefore reads up to about 3.5 points higher
than the transistors' Q would give (14.8 % at ff_hot against 11.3 % for the transistors).

Tuning
------

f0 (MHz) and Q at B of the model at every code, from ``make model-records``
(build/model/records/tuning_<corner>.csv). Codes 0, 16 and 31 are characterised in full and
the others are set from the DAC currents as above.

.. image:: img/model_tuning.png

====  =======  =======  =======  =======  =======  =====  ==============
Code  tt       ss_hot   ss_cold  ff_cold  ff_hot   Q, tt  Q, 5 corners
====  =======  =======  =======  =======  =======  =====  ==============
0     2.096    1.857    1.633    2.347    2.569    1.002  0.966 to 1.042
1     2.211    1.957    1.725    2.478    2.706    1.005  0.969 to 1.045
2     2.323    2.055    1.816    2.606    2.841    1.008  0.971 to 1.048
3     2.434    2.152    1.905    2.731    2.973    1.010  0.973 to 1.051
4     2.542    2.246    1.993    2.856    3.103    1.012  0.976 to 1.053
5     2.649    2.339    2.078    2.977    3.230    1.014  0.978 to 1.055
6     2.754    2.430    2.163    3.096    3.355    1.016  0.980 to 1.058
7     2.856    2.520    2.245    3.213    3.478    1.018  0.981 to 1.060
8     2.961    2.607    2.331    3.332    3.598    1.021  0.984 to 1.062
9     3.195    2.809    2.519    3.597    3.876    1.024  0.987 to 1.066
10    3.420    3.004    2.701    3.854    4.144    1.028  0.991 to 1.070
11    3.639    3.193    2.877    4.103    4.404    1.031  0.994 to 1.074
12    3.850    3.374    3.048    4.344    4.656    1.034  0.996 to 1.077
13    4.056    3.551    3.214    4.578    4.901    1.036  0.999 to 1.079
14    4.257    3.724    3.376    4.807    5.140    1.039  1.001 to 1.082
15    4.453    3.891    3.534    5.030    5.373    1.041  1.003 to 1.085
16    4.641    4.049    3.686    5.250    5.594    1.044  1.006 to 1.088
17    5.075    4.418    4.036    5.745    6.109    1.048  1.010 to 1.093
18    5.488    4.767    4.370    6.217    6.599    1.052  1.013 to 1.097
19    5.882    5.101    4.688    6.667    7.067    1.055  1.016 to 1.101
20    6.257    5.417    4.989    7.093    7.514    1.057  1.018 to 1.104
21    6.621    5.723    5.283    7.509    7.946    1.060  1.021 to 1.107
22    6.971    6.016    5.567    7.911    8.362    1.062  1.023 to 1.110
23    7.310    6.299    5.841    8.299    8.763    1.064  1.025 to 1.113
24    7.648    6.580    6.116    8.681    9.160    1.067  1.027 to 1.116
25    8.385    7.190    6.713    9.527    10.033   1.071  1.031 to 1.121
26    9.076    7.759    7.272    10.320   10.851   1.074  1.034 to 1.126
27    9.728    8.292    7.800    11.069   11.623   1.078  1.037 to 1.131
28    10.337   8.794    8.288    11.762   12.352   1.080  1.038 to 1.135
29    10.926   9.271    8.765    12.440   13.048   1.082  1.040 to 1.139
30    11.489   9.725    9.221    13.088   13.714   1.085  1.042 to 1.144
31    12.028   10.158   9.658    13.710   14.351   1.087  1.044 to 1.148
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

THD at BP from the same run at tt (build/model/records/thd_tt.csv), at code 8 (2.96 MHz) and
code 27 (9.73 MHz):

=========  ==============  ===============
Peak (mV)  3 MHz code (%)  10 MHz code (%)
=========  ==============  ===============
50         0.044           0.095
100        0.154           0.192
150        0.283           0.292
200        0.380           0.399
250        0.421           0.513
300        0.417           0.639
=========  ==============  ===============

At 150 mV the model gives 0.29 % at the 10 MHz code, against 0.91 % from the thd bench on the
whole filter with the extracted core at tt in the sign-off run. Use the model's THD for its trend
with amplitude, not for its level.
