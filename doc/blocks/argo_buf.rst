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
     - enable, high in operation. The macro connects PDBF of argo_ctrl, which falls as soon as PD
       rises, ahead of the bias removal.
   * - PDH
     - high while the filter nodes are held, which includes the first 0.5 to 1.25 us after a wake.
       It shorts the bias filter resistor.

Design
------

The IBB diode (4 um / 2 um) takes 5 uA from the DAC, and XMPM copies 4.9 uA of it into an NMOS
diode of two units (2 um / 4 um each). Its gate is filtered by 42 kohm of rhigh and a 1 pF
cap_cmim (corner near 3.8 MHz at typical) before 16 equal NMOS units copy it, 8 times, into the
39.5 uA sink at X. Without the filter, the diode noise would dominate the output noise.

XMI (320 um / 1 um, 40 fingers of 8 um) carries 34.5 uA. It is wide for a high gm/ID, which keeps
the output pole above the loop's crossover at this current, and OUT sits 0.57 to 0.79 V above IN.
The remaining 5 uA of the sink comes from a level shift between X and the shunt gate XG (5 uA
through 190 kohm of rhigh, bypassed by 1 pF). The shift holds XG about 0.95 V above X, because with
XG tied straight to X, XMI leaves saturation at 3.3 V once IN is 190 mV below mid-rail. The PTAT
bias and the negative temperature coefficient of rhigh partly cancel in the shift.

XMSH (36 um / 0.5 um, 6 fingers) runs with a small overdrive to keep saturation with only 0.29 V
between VDD and OUT at ss_cold with IN at its top. The loop is compensated by 1.2 pF from XG to
VDD. A Miller capacitor across XMI was tried first, and it passes the output swing into XMI, which
raised HD2 above 2 %.

The supply current is 49.4 uA at tt, within the plan's 50 uA. It came down from 90 uA so that the
current could go to the Gm cells, and the THD budget below is the price.

Power-down and wake
-------------------

When PDB is low, a PMOS pulls IBB to VDD, a local inverter of PDB pulls the filtered sink gate to
VSS, a PMOS pulls XG to VDD, which turns XMSH off, and XMPO pulls OUT to VDD, so no node of the
buffer floats.

The buffer is turned off at the start of a power-down entry, about 1 us before the bias removal.
OUT then rises to VDD and kicks node B through the gate of XMI, and this charge goes through the
held node B to VCM while the OTA follower still drives it. Without XMPO, OUT rose only through XMI
and the 190 kohm level shift, for several microseconds, and the kick went on after VCM had been
handed to VMID: VMID rose 8.4 mV in power-down at ss_cold and the wake row gave no value. With
XMPO the wake bench reads VMID 1.05 mV at entry and 1.60 mV at wake and a wake of 1.03 us at
ss_cold (`signoff sim signoff/argo.toml wake --corner ss_cold`, extracted core). OUT cannot be
kept near its working level in power-down without a current: no level between VMID and VDD is on
offer there except the divider taps, and BP's 1.3 pF moved to a tap puts about half of its charge
on VMID.

At wake the diode branch charges the sink gate directly, because PDH holds XBYP on, and the filter
resistor comes back when PDH falls. The buffer's own wake time was measured at 0.31 us at tt and
0.44 us at ss_cold with a 10 uA branch (start deck with a separate supply source on the buffer,
schematic) and was not rerun at the 4.9 uA branch of the 49 uA design; the whole filter's start
and wake rows are met with it (README).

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
     - 49.4
     - 0.680
     - 1.027
     - 69
     - 1.18 at 34 MHz
     - 37.9
   * - ss_hot
     - 58.1
     - 0.672
     - 1.031
     - 66
     - 1.17 at 30 MHz
     - 33.9
   * - ss_cold
     - 37.9
     - 0.791
     - 1.032
     - 67
     - 1.17 at 30 MHz
     - 33.9
   * - ff_cold
     - 38.9
     - 0.685
     - 1.024
     - 71
     - 1.19 at 36 MHz
     - 41.9
   * - ff_hot
     - 59.3
     - 0.571
     - 1.023
     - 70
     - 1.19 at 36 MHz
     - 43.2

The gain at 10 MHz is 1.02 to 1.03 at every corner, above the 0.97 that the BP gain budget
needs. You should count the input capacitance (34 to 43 fF) in the parasitic of node B when you
size C2.

Loop stability comes from the whole filter's stab bench (benches/stab.sp with
benches/stab_buf.inc), row stab_buf of `signoff run signoff/argo.toml` with the extracted core.
The FVF loop closes through XG inside the cell, which no bench source can open, so the snippet
uses the return ratio of the shunt transconductance. It injects a test current into OUT, reads
Z = V(XG)/I, takes gm of XMSH from the operating point, and computes T = gm Z/(1 - gm Z).

.. list-table::
   :header-rows: 1
   :widths: 16 20

   * - Corner
     - Phase margin (deg)
   * - tt
     - 55.4
   * - ss_hot
     - 57.4
   * - ss_cold
     - 58.4
   * - ff_cold
     - 53.6
   * - ff_hot
     - 52.5

Large signal and noise, from ``make buf-large`` (benches/blocks/buf_large.sp, schematic). THD is
taken from a 10 MHz, 190 mV peak sine at IN with 1 pF on OUT, over ten periods after 0.5 us. Noise
is the ``.noise`` output from 1 to 20 MHz with the bias from an ideal noiseless sink.

.. list-table::
   :header-rows: 1
   :widths: 16 22 26

   * - Corner
     - THD (%)
     - Output noise (uV rms)
   * - tt
     - 0.324
     - 36.2
   * - ss_hot
     - 0.318
     - 40.1
   * - ss_cold
     - 0.526
     - 30.6
   * - ff_cold
     - 0.353
     - 31.5
   * - ff_hot
     - 0.584
     - 41.5

The least saturation margin at IN = VDD/2 +- 190 mV is at ff_hot, where XMI has 0.28 V across
it against a saturation voltage of 0.18 V.

Open points
-----------

THD at 190 mV peak is 0.32 to 0.58 % against the plan's block budget of 0.2 %, and the output
noise is 31 to 42 uV against the plan's 60 uV share of the filter's noise. Both tables above and
the small-signal table were run on the buffer as it is now. THD falls with more current in XMI,
which the power at code 31 now gives to the Gm cells. The THD budget is listed in
signoff/pending; the whole filter's THD row is judged on its own.

BP is driven to VDD in power-down rather than held near its working level, for the reason given in
Power-down and wake.

Design failures met on this block are listed in doc/failures.rst.
