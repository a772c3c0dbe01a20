argo_buf
========

argo_buf drives the BP pin and the 1 pF ADC load from filter node B. It is a PMOS-input flipped
voltage follower. The input device XMI has its own n-well tied to its source at OUT, so it has
no body effect and the small-signal gain stays near unity. XMI runs at a fixed current set by the
NMOS sink on its drain X, and the shunt PMOS XMSH supplies the load current into OUT. Every
figure on this page is from schematic simulation with the PDK's ngspice models.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 50

   * - Port
     - Use
   * - VDD, VSS
     - supply, 2.7 to 3.3 V
   * - IN
     - node B, at VDD/2 with up to 190 mV of swing
   * - OUT
     - BP output, about 0.7 to 0.9 V above IN, into 1 pF
   * - IBB
     - bias input. 10 uA (PTAT) is pulled out of the pin by the DAC. The pin sits near
       VDD - 1.2 V and is pulled to VDD in power-down.
   * - PDB
     - enable, high in operation

Design
------

The IBB diode (4 um / 2 um) feeds a 5 uA copy into an NMOS diode (2 um / 4 um). Its gate is
filtered by 50 kohm of rhigh and a 1 pF cap_cmim before 14 equal NMOS units copy it into the
70 uA sink at X. Without the filter, the diode noise copied 14 times would dominate the output
noise.

XMI (160 um / 1 um) carries 60 uA and has a gm near 0.65 mS. Its gate overdrive is small, so
OUT sits only 0.7 to 0.9 V above IN. The remaining 10 uA of the sink comes from a level shift
between X and the shunt gate XG (10 uA through 95 kohm of rhigh, bypassed by 1 pF). The shift
holds XG about 0.95 V above X, because with XG tied straight to X, XMI leaves saturation at
3.3 V once IN is 190 mV below mid-rail. The PTAT bias and the negative temperature coefficient
of rhigh partly cancel in the shift.

XMSH (60 um / 0.5 um) runs with a small overdrive to keep saturation with only 0.29 V between
VDD and OUT at ss_cold with IN at its top. The loop is compensated by 2 pF from XG to VDD. A
Miller capacitor across XMI was tried first, and it passes the output swing into XMI, which
raised HD2 above 2 %.

The supply current is 87 uA at tt (82 uA before the level shift was doubled). That is 27 uA
above the first budget, which was the price of the HD2 and noise figures below.

Power-down
----------

When PDB is low, a PMOS pulls IBB to VDD, a local inverter of PDB pulls the filtered sink gate to
VSS, and a PMOS pulls XG to VDD, which turns XMSH off. XMI then pulls OUT up to VDD, so OUT is
driven high in power-down (it does not float). The supply current in power-down is 55 pA at
ff_hot.

The filtered sink gate starts from VSS at wake, so the sink turns on last. At tt the supply
current of the buffer is within 5 % of its final value 1.06 us after PDB rises, and 1.5 us at
ss_cold. OUT is within 1 mV of its final value 2 us after wake at ss_cold.

Results
-------

Small signal, from ``benches/blocks/buf_ac.sp`` (the deck that ``make buf-ac`` runs) at each
corner, with IN at VDD/2 and 1 pF on OUT (schematic). The input capacitance is taken from the
imaginary part of the input source current at 10 MHz.

.. list-table::
   :header-rows: 1
   :widths: 12 12 12 14 14 14 12

   * - Corner
     - Supply (uA)
     - OUT - IN (V)
     - Gain at 10 MHz
     - -3 dB (MHz)
     - Peak gain
     - Input C (fF)
   * - tt
     - 87.2
     - 0.780
     - 1.023
     - 98
     - 1.24 at 42 MHz
     - 18.6
   * - ss_hot
     - 102.2
     - 0.793
     - 1.026
     - 92
     - 1.21 at 40 MHz
     - 17.0
   * - ss_cold
     - 67.4
     - 0.869
     - 1.027
     - 93
     - 1.21 at 38 MHz
     - 16.7
   * - ff_cold
     - 69.0
     - 0.762
     - 1.020
     - 101
     - 1.26 at 47 MHz
     - 20.6
   * - ff_hot
     - 104.4
     - 0.689
     - 1.018
     - 99
     - 1.27 at 47 MHz
     - 21.3

The gain at 10 MHz is 1.02 to 1.03 at every corner, above the 0.97 that the BP gain budget
needs. You should count the input capacitance (17 to 22 fF) in the parasitic of node B when you
size C2.

Loop stability, from ``benches/stab_buf.inc`` included in a deck with the corner header
(schematic). The FVF loop closes through XG inside the cell, which no bench source can open, so
the snippet uses the return ratio of the shunt transconductance. It injects a test current into
OUT, reads Z = V(XG)/I, takes gm of XMSH from the operating point, and computes
T = gm Z/(1 - gm Z). The last column is a 1 MH / 1 F break at the XMSH gate on a copy of the
cell with that gate brought out to a port, the lower of IN = VDD/2 - 190 mV and + 190 mV. The
two methods agree within 2 degrees, and the return ratio reads slightly higher.

.. list-table::
   :header-rows: 1
   :widths: 16 16 20 24

   * - Corner
     - Crossing (MHz)
     - Phase margin (deg)
     - Phase margin, gate break (deg)
   * - tt
     - 37.3
     - 59.1
     - 57.3
   * - ss_hot
     - 33.4
     - 62.4
     - 60.6
   * - ss_cold
     - 32.6
     - 62.5
     - 60.9
   * - ff_cold
     - 40.3
     - 56.9
     - 55.1
   * - ff_hot
     - 41.2
     - 55.8
     - 54.0

Large signal and noise, from working decks run outside the repository (schematic). THD is taken
from a 10 MHz, 190 mV peak sine at IN with 1 pF on OUT, over ten periods after 0.5 us. Noise is
the ``.noise`` output from 1 to 20 MHz with the bias from an ideal noiseless sink.

.. list-table::
   :header-rows: 1
   :widths: 16 22 26

   * - Corner
     - THD (%)
     - Output noise (uV rms)
   * - tt
     - 0.143
     - 33.5
   * - ss_cold
     - 0.241
     - 29.0
   * - ss_hot
     - 0.183
     - 36.9
   * - ff_cold
     - 0.141
     - 29.3
   * - ff_hot
     - 0.060
     - 37.7

The least saturation margin at IN = VDD/2 +- 190 mV is at ff_hot, where XMI has 0.28 V across
it against a saturation voltage of 0.18 V.

Open points
-----------

For the whole filter's start-up, the sink-gate filter capacitor was halved to 1 pF, and the level
shift was changed from 5 uA through 190 kohm to 10 uA through 95 kohm with one more sink unit, so
XG falls from VDD twice as fast at wake. The small-signal table above was rerun after both
changes (``make buf-ac``). The other tables and the THD, noise and wake figures come from runs
before them and have not been rerun. The sign-off run gives the buffer's phase margin after them
(56 to 63 degrees).

THD is 0.24 % at ss_cold against a budget of 0.2 %, and the output noise is 33.5 uV at tt and
up to 37.7 uV at 85 C against a budget of 30 uV. Both improve with more current in XMI, and the
noise also with a sink at higher overdrive. The wake of the sink (1.5 us at ss_cold with 2 pF) is set
by the 5 uA branch charging the filter from VSS. A 10 uA branch would halve it for 5 uA
more supply.

Design failures met on this block are listed in doc/failures.rst.
