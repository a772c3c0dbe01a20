argo_vref and argo_hold
=======================

The mid-rail reference is an rhigh divider with a large tap capacitor, buffered by a
five-transistor OTA follower. The divider stays on in power-down, and argo_hold then ties the
VCM line to the divider tap and the filter nodes A, B and C to VCM through transmission gates. Every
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
   * - IBR
     - bias input of argo_vref. 10 uA (PTAT) is pulled out of the pin by the DAC. The pin is
       pulled to VDD in power-down.
   * - PDB
     - enable, high in operation
   * - VMID
     - divider tap at VDD/2, always on
   * - VCM
     - follower output, feeds INN of both gm cells and of the leak cell
   * - A, B, C
     - filter nodes held by argo_hold
   * - PD
     - argo_hold VCM clamp control, high in power-down (PDI of argo_ctrl). PD and PDB must be
       complementary.
   * - PDH, PDHB
     - argo_hold clamp control for A, B and C (PDH and PDHB of argo_ctrl). PDH rises with PD and
       falls a delay after PD falls. PDH and PDHB must be complementary.

Divider and tap
---------------

The divider has 20 equal rhigh segments (w = 0.5 um, l = 105 um, about 340 kohm each) for
6.8 Mohm in all, with VMID between segments 10 and 11. The Thevenin resistance at the tap is
1.7 Mohm at typical and rises to about 2.45 Mohm on res_wcs at -40 C. Four cap_cmim units of
45 um x 45 um (12.2 pF, at least 10.9 pF on cap_bcs) are placed from VMID to VSS. The tap
capacitor goes to VSS rather than being split to VDD, so supply noise above a few kHz is filtered
off VMID. The cost is the slow settling after supply-on described below.

OTA follower
------------

The bias is taken on a PMOS diode at IBR (4 um / 2 um) and copied 1:1 into the tail. The input
pair is PMOS (16 um / 1 um) in its own n-well tied to the tail, with an NMOS mirror load
(2 um / 4 um). The output at VCM carries two cap_cmim units of 44 um x 44 um (5.8 pF, at least
5.2 pF on cap_bcs), which set the dominant pole. The mirror pole is above 100 MHz, so the phase
margin stays near 89 degrees at every corner. The OTA draws 20 uA in operation, 10 uA in the
bias diode and 10 uA in the tail.

VCM has about 17.7 kohm of output resistance at 100 kHz (the inverse of the input pair gm).
Above the loop crossing near 1.5 MHz the output capacitor takes over, and the impedance is
1.27 kohm at 20 MHz.

Power-down and wake
-------------------

When PDB is low, a small PMOS pulls IBR to VDD, so the tail turns off. No other branch is
switched. The common source of the pair then floats down until the pair carries only leakage,
about 0.25 V above VMID. The pair therefore wakes from weak inversion, which draws the least gate
charge from VMID. The pair's gate charge on VMID is compensated by XMD, a 2 um / 2 um PMOS with
its gate on VMID and its channel on IBR. IBR moves from about VDD - 1.2 V to VDD in power-down,
so the channel of XMD forms when the pair's collapses and vanishes when the pair's forms.

At PD entry, the pair's release charge and the VCM line both land on VMID, because argo_hold
closes at the same time. At wake the VCM switch opens with PD and only the input device XM1 draws
charge from VMID. A, B and C stay tied to VCM until PDH falls, so the follower also takes the charge
that the waking buffer and gm cells pull from the filter nodes.

argo_hold
---------

Each of the four clamps is a transmission gate of a 1 um / 0.5 um NMOS and a 1 um / 0.5 um PMOS
(n-well on VDD). The VCM clamp ties VCM to VMID on PD and PDB. The clamps of A, B and C tie each
node to VCM on PDH and PDHB, so in power-down the nodes reach VMID through two gates in series. A
transmission gate was chosen over a single NMOS because near mid-rail at 2.7 V a single NMOS has
little overdrive left after its body effect, and because the equal NMOS and PMOS areas inject
opposite channel and overlap charge when the gate opens. The on-resistance is 4.5 kohm at typical
and 5.4 kohm at ss_cold, so the held nodes and VCM follow VMID with a time constant of about
70 ns.

The A, B and C clamps open 0.44 to 1.17 us after the VCM clamp (see argo_ctrl). Their release
charge lands on VCM, which the follower drives, and not on VMID. The VMID steps in the table below
were taken with all four clamps on PD and PDB, before the hold was sequenced. With the sequenced
hold, the wake bench at ss_cold gives 8.50 mV at PD entry after a 100 mV tone and 1.04 mV at wake
(``signoff sim signoff/argo.toml wake --corner ss_cold``, schematic).

Results
-------

Operation and power-down, from working decks run outside the repository at each corner
(schematic). The steps are taken from VMID 1 us before and 1 us after the PD edge. The bias pin
is driven by an ideal PTAT sink that stops 20 ns after PD rises and restarts with PD falling,
with 2 pF on each of A, B and C and 0.5 pF on VCM.

.. list-table::
   :header-rows: 1
   :widths: 14 12 14 14 14 14 16

   * - Corner
     - VMID (V)
     - VCM - VMID (mV)
     - Supply in operation (uA)
     - VMID step at PD entry (mV)
     - VMID step at wake (mV)
     - Supply in power-down (uA)
   * - tt
     - 1.500
     - -1.09
     - 20.4
     - -1.72
     - -0.10
     - 0.44
   * - ss_hot
     - 1.350
     - -0.54
     - 24.1
     - -1.98
     - 0.31
     - 0.36
   * - ss_cold
     - 1.350
     - -0.63
     - 15.8
     - -1.18
     - -0.20
     - 0.27
   * - ff_cold
     - 1.650
     - -1.50
     - 16.1
     - -1.30
     - -0.65
     - 0.56
   * - ff_hot
     - 1.650
     - -1.61
     - 24.6
     - -2.26
     - 0.01
     - 0.74

The power-down supply is the divider plus the leakage of the OTA, so the divider draws at most
0.74 uA at ff_hot. The PD-entry step includes the share of the VCM offset (about 0.38 mV at
ff_hot), so the OTA's own release moves VMID by at most 1.9 mV. The wake step stays below
0.7 mV at every corner.

Loop stability, from ``benches/stab_ref.inc`` included in a deck with the corner header
(schematic). The snippet drives VMID through a 1 F capacitor and takes the loop gain as
T = H/(1 - H) with H = VCM/VMID, which is exact for a unity-feedback follower whose two inputs
enter the same pair. On a copy of the cell with the feedback gate brought out to a port, a
1 MH / 1 F break gave 89.64 degrees against 89.85 degrees from H/(1 - H) at tt, with the first
cut of the pair.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20

   * - Corner
     - Crossing (MHz)
     - Phase margin (deg)
   * - tt
     - 1.46
     - 89.5
   * - ss_hot
     - 1.28
     - 89.6
   * - ss_cold
     - 1.30
     - 89.5
   * - ff_cold
     - 1.65
     - 89.4
   * - ff_hot
     - 1.63
     - 89.4

Noise on VCM at tt (schematic, ``.noise`` with 0.5 pF on VCM) is 30.7 uV rms from 1 to 20 MHz.
Most of it is the OTA's, because the tap pole near 8 kHz leaves only about 1.4 uV of divider
noise above 1 MHz (hand estimate).

Supply-on
---------

After supply-on with PD high, the divider must charge the tap, VCM and the three held nodes
(about 24 pF with the hold closed) through its Thevenin resistance. ``benches/blocks/vref_ramp.sp``
(``make vref-ramp``) ramps VDD from 0 to the corner supply in 10 us with PD following VDD and
2 pF on each of A, B and C, and prints the last time at which VMID is more than 5 mV from its
value at 1 ms (schematic).

.. list-table::
   :header-rows: 1
   :widths: 20 25 30

   * - Corner
     - From start of ramp (us)
     - From VDD valid (us)
   * - tt
     - 239
     - 229
   * - ss_cold
     - 364
     - 354

You must keep PD high for at least 360 us after VDD is valid. Releasing PD earlier starts the
filter from a VMID that is still moving.

Design failures met on this block are listed in doc/failures.rst.
