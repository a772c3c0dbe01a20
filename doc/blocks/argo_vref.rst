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
     - argo_hold VCM clamp control, high in power-down (PDI of argo_ctrl, which rises about 1 us
       after the PD pin). PD and PDB must be complementary.
   * - PDH, PDHB
     - argo_hold clamp control for A, B and C (PDH and PDHB of argo_ctrl). PDH rises with the PD
       pin, ahead of PDI, and falls a delay after the pin falls. PDH and PDHB must be complementary.

Divider and tap
---------------

The divider has 20 equal rhigh segments (w = 0.5 um, l = 105 um, about 340 kohm each) for
6.8 Mohm at typical (4.5 Mohm on res_bcs at 85 C, 9.9 Mohm on res_wcs at -40 C), with VMID between
segments 10 and 11. The Thevenin resistance at the tap is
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

When PDB is low, a small PMOS pulls IBR to VDD, so the tail turns off. XTT then ties the tail to VCM,
so the pair sits at zero vgs and wakes from weak inversion, and XMDN pulls the mirror gate to VSS.
Without XMDN the mirror gate decays through its own diode for tens of microseconds, and XM4 keeps
draining VCM, which the hold has tied to VMID.

The bias is removed about 1 us after A, B and C have been tied to VCM (see argo_ctrl), so the
follower has already taken their charge and that of the buffer's output. What is left at entry is
the follower's own release: the channels of XM1 and XM2 vanish and the tail well falls by about
0.85 V, and this charge lands on VMID and VCM, which the VCM clamp joins at the same moment (about
24 pF). At wake the VCM clamp opens with PDB, so only XM1 draws on VMID (about 12 pF).

Two PMOS devices with their gates on VMID and VCM and their channels on IBR compensate this. IBR moves
from about VDD - 1.2 V to VDD in power-down, so their channels form when the pair's vanish and vanish
when the pair's form. XMD (4 um / 2 um) on VMID is matched to XM1 for the wake, and XMDC (3 um / 2 um)
on VCM adds the rest of the entry charge. IBR falls about 30 ns before the tail rises, which left a
glitch of 2.3 to 2.8 mV at tt and ff_cold, so XMD's gate is fed from VMID through 0.8 Mohm of rhigh,
which spreads its charge over the tail's rise.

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

The A, B and C clamps close with the PD pin, about 1 us before the VCM clamp, and at wake they open
0.53 to 1.25 us after it (see argo_ctrl). Their charge at both edges lands on VCM while the follower
drives it, and not on VMID. The VMID steps in the first table below were taken with all four clamps
on PD and PDB, before the hold was sequenced. The wake bench figures that follow it are from the
sequenced power-down.

When the bias is removed, the Gm cells' inputs, the leak and the OTA pair release charge onto VCM
just as the VCM clamp joins it to VMID. With the extracted core this charge is about 80 fC at
2.7 V and 110 fC at 3.3 V, and it pulled the joined node 3.9 mV low at ss_cold and 5.5 mV low at
3.3 V and -40 C. BP then settled with VMID's slow tail, and wake took 3.1 us at 3.3 V. XCPV, a
36 fF MIM capacitor from the PD pin (PDI) to VCM, returns a charge of the same sign as PD rises by
VDD, so the compensation grows with the supply the way the release does. At wake PD falls while the
clamp opens, and because the clamp's time constant is near 70 ns against a 2 ns edge, nearly all of
that charge stays on VCM, where the OTA absorbs it, and the wake step of VMID is unchanged with
XCPV.

.. list-table::
   :header-rows: 1
   :widths: 22 12 16 16 16 14

   * - Corner
     - XCPV
     - vmid_entry_mv
     - vmid_wake_mv
     - vmid_pd_end_mv
     - t_wake_us
   * - ss_cold
     - none
     - 3.89
     - 2.19
     - -3.63
     - 0.96
   * - ss_cold
     - 36 fF
     - 1.09
     - 2.15
     - -0.93
     - 0.91
   * - ff_cold
     - none
     - 5.15
     - 3.15
     - -3.60
     - 0.94
   * - ff_cold
     - 36 fF
     - 1.16
     - 3.10
     - -1.15
     - 0.91
   * - ff_hot
     - none
     - 3.30
     - 2.73
     - -2.25
     - 0.75
   * - ff_hot
     - 36 fF
     - 1.21
     - 2.68
     - -0.24
     - 0.71
   * - ss_3v3_cold
     - none
     - 5.51
     - 2.62
     - -4.93
     - 3.11
   * - ss_3v3_cold
     - 36 fF
     - 1.63
     - 2.58
     - -1.62
     - 0.93
   * - ss_3v3_hot
     - 36 fF
     - 1.58
     - 2.29
     - -1.58
     - 0.78

These come from ``signoff sim signoff/argo.toml wake --corner CORNER --at code=0 --samples 0 -j 1``
for ss_cold, ff_cold and ff_hot and from ``signoff sim benches/crossings.toml wake --corner CORNER --at
code=0 --samples 0 -j 1`` for the 3.3 V crossings (extracted core, the four other blocks as
schematic, code 0). Without XCPV, ``make crossings`` gave 2.22 us at ss_3v3_hot. With 44 fF the
ends of the power-down came nearer to the settled VMID (-0.31 mV at ss_cold, -0.87 mV at
ss_3v3_cold), but VMID then stepped 2.1 mV up at ff_hot, where the release is smallest.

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

With the sequenced power-down, from ``signoff sim signoff/argo.toml wake --corner CORNER -j 2 --out
build/pd/final2/wake_CORNER`` (schematic, code 0, a 100 mV tone at f0 into a 20 us power-down). The
runs were made on a copy of the tree in which argo_gm, argo_leak, argo_dac and argo_core are those of
commit a255883. vmid_entry_mv is the largest VMID excursion during the power-down from its value
before entry, vmid_wake_mv the largest excursion after the wake from its value just before it, and
vmid_pd_end_mv the offset from the settled VMID that is left when PD falls.

.. list-table::
   :header-rows: 1
   :widths: 16 18 18 18 18

   * - Corner
     - vmid_entry_mv
     - vmid_wake_mv
     - vmid_pd_end_mv
     - t_wake_us
   * - tt
     - 1.69
     - 0.80
     - -1.43
     - 0.75
   * - ss_hot
     - 1.84
     - 0.63
     - -1.73
     - 0.66
   * - ss_cold
     - 1.60
     - 0.78
     - -1.40
     - 1.06
   * - ff_cold
     - 1.71
     - 1.31
     - -0.56
     - 1.30
   * - ff_hot
     - 1.55
     - 1.70
     - -0.14
     - 0.88

Before the rework the same bench gave 7.2 mV at entry at ss_cold, and VMID was still 4.3 mV off
when PD fell.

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

The table was taken again after the power-down rework (``signoff sim signoff/argo.toml stab``,
schematic) and no figure moved by more than 0.01 degree.

Noise on VCM at tt (schematic, ``.noise`` with 0.5 pF on VCM) is 30.7 uV rms from 1 to 20 MHz.
Most of it is the OTA's, because the tap pole near 8 kHz leaves only about 1.4 uV of divider
noise above 1 MHz (hand estimate).

Supply-on
---------

After supply-on with PD high, the divider must charge the tap, VCM and the three held nodes
(about 24 pF with the hold closed) through its Thevenin resistance, with a time constant near 70 us
on res_wcs at -40 C. ``benches/blocks/vref_ramp.sp`` (``make vref-ramp``) ramps VDD from 0 to the
corner supply in 10 us with PD following VDD and 2 pF on each of A, B and C, and prints the last
time at which VMID is more than 5 mV and more than 1 mV from its value at 1 ms (schematic).

.. list-table::
   :header-rows: 1
   :widths: 20 25 25

   * - Corner
     - 5 mV, from VDD valid (us)
     - 1 mV, from VDD valid (us)
   * - tt
     - 230
     - 296
   * - ss_cold
     - 355
     - 458

You must keep PD high for at least 500 us after VDD is valid, so that VMID is within 1 mV of its
settled value when the filter wakes and the wake charge (up to 1.3 mV) still leaves room in the
5 mV window. The supply-on bench (``benches/ramp.sp``, row wake_supply_on) releases PD exactly 500 us
after VDD is valid. At ss_cold VMID is then 0.80 mV from its settled value and BP is within 5 mV of
its settled DC 1.27 us after PD falls (``signoff sim signoff/argo.toml ramp -j 2 --out
build/pd/final2/ramp``, schematic, same tree as the wake table). With 400 us the same bench gave
3.0 mV and 1.14 us.

Design failures met on this block are listed in doc/failures.rst.
