argo_ctrl
=========

argo_ctrl is static HV CMOS with no static current. It buffers the tune code and PD, decodes T4 and
T3 into the one-hot range lines, and makes three power-down line sets for the rest of the macro:
PDBF for the output buffer, PDI and PDB for every bias branch and the VCM clamp, and PDH and PDHB for
the clamps of the filter nodes A, B and C. The three sets switch at different times, so that the
charge of each power-down entry and wake is taken by the OTA follower rather than by the divider tap.
Every figure on this page is from schematic simulation with the PDK's ngspice models.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 22 12 50

   * - Port
     - Type
     - Use
   * - VDD, VSS
     - supply
     - 2.7 to 3.3 V
   * - PD
     - input
     - high for power-down, static CMOS up to 3.3 V
   * - T0 to T4
     - input
     - tune code, static CMOS up to 3.3 V
   * - PDI, PDB
     - output
     - delayed PD and its complement for the bias branches and the VCM clamp, sized for 3 pF each
   * - PDBF
     - output
     - complement of PD without delay, enable of argo_buf
   * - R0 to R3, R0B to R3B
     - output
     - decoded T4T3 (R0 for 00) and complements
   * - L0 to L2, L0B to L2B
     - output
     - buffered T0 to T2 and complements
   * - PDH, PDHB
     - output
     - hold line for argo_hold and argo_buf and its complement. PDH rises with PD and falls a delay
       after PD falls.

Decoder
-------

Every input pin drives one minimum inverter, so it sees only a gate through its source resistance,
and the pins may sit at 3.3 V while VDD is 2.7 V. T4 and T3 go to a 2-to-4 NAND decoder that gives
R0B to R3B, and inverters give R0 to R3. L0 to L2 follow T0 to T2 through two inverters, and L0B to
L2B are one inverter further.

Power-down sequence
-------------------

The table gives the order of the edges. PD must stay high for at least 20 us, so every entry is
complete before the next wake.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Edge
     - PDBF (argo_buf)
     - PDH, PDHB (A, B and C clamps)
     - PDI, PDB (bias branches, VCM clamp)
   * - PD rises
     - two gates later
     - two gates later
     - 1.1 us later at tt (0.65 us at ff_hot, 1.7 us at ss_cold)
   * - PD falls
     - two gates later
     - 0.84 us later at tt (0.53 us at ff_hot, 1.25 us at ss_cold)
     - two gates later

At entry the buffer turns off and A, B and C are tied to VCM while the OTA follower still drives
it. The buffer output rises to VDD and kicks node B through the gate of the buffer's input device,
and the tone still on A, B and C is shorted to VCM. Both charges are taken by the follower. About
1 us later PDB falls, every bias branch stops and the VCM clamp ties VCM to VMID, so the divider tap
sees only the follower's own release charge, which argo_vref compensates.

At wake PDB and PDBF rise together, so the DAC, the follower, the gm cells and the buffer start at
once, and the VCM clamp opens. A, B and C stay tied to VCM until PDH falls, so the charge that the
buffer and the gm cells pull from the filter nodes while they wake goes to the follower. PDH also
shorts the buffer's bias filter until the release (see argo_buf).

Both delays are RC ramps of rhigh and cap_cmim, detected by inverters of 10 um long devices. The entry
ramp charges from pd_p through 3 x 150 um of rhigh into 1 pF. The release ramp is held at VDD in
power-down and discharges at wake through 2 x 150 um of rhigh into pd_p, which is then low, so the
release draws no charge from VDD, and XWFB pulls it to VSS once the detector has switched. The hold
NAND and the PDHB inverter use 1 um / 5 um devices, which keeps their crossing current at the release
under a few microamperes. With 2 um / 0.45 um gates the release drew a 60 uA spike at tt, inside the
start-up window. The stack nodes of both NAND gates are tied to VSS while both inputs are low.

The delays follow rhigh, which is slowest at ss_cold. The release delay is set for the gm cells of
a255883, whose bias lines settle last (see Results). A release at 0.41 us at ss_cold, before those
lines settle, let their unbalanced output currents move A, B and C by up to 86 mV from VCM (52 mV
with the release at 1.25 us), and the supply current settled later (1.40 us against 1.28 us).

Results
-------

Start-up, from ``signoff sim signoff/argo.toml start -j 2 --out build/pd/final2/start`` (schematic,
code 0). The runs were made on a copy of the tree in which argo_gm, argo_leak, argo_dac and argo_core
are those of commit a255883 and every other block is the one described here. The right column is the
sign-off run of a255883.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20

   * - Corner
     - start.t_start_us
     - a255883
   * - tt
     - 0.85
     - 0.78
   * - ss_hot
     - 1.01
     - 0.94
   * - ss_cold
     - 1.28
     - 1.22
   * - ff_cold
     - 1.18
     - 1.19
   * - ff_hot
     - 0.54
     - 0.51

The time at which each block's own supply current enters 5 % of its final value, from the same deck
with a separate supply source on each block (a working deck under build/, not in the repository,
schematic, code 0):

.. list-table::
   :header-rows: 1
   :widths: 20 14 14 14 14 14 14

   * - Corner
     - argo_buf
     - argo_vref
     - argo_dac
     - argo_leak
     - gm1
     - gm2
   * - tt
     - 0.31
     - 0.15
     - 0.18
     - 0.61
     - 0.79
     - 0.93
   * - ss_hot
     - 0.34
     - 0.15
     - 0.14
     - 0.48
     - 0.62
     - 0.73
   * - ss_cold
     - 0.44
     - 0.18
     - 0.25
     - 0.91
     - 1.15
     - 1.37
   * - ff_cold
     - 0.35
     - 0.16
     - 0.22
     - 0.79
     - 1.22
     - 1.18

At ss_cold and ff_cold the gm cells settle last, and the start-up figure follows them. In gm1 the PMOS
cascode bias (casc_p) is pulled to VDD in power-down and rises above VDD after wake (2.93 V at
ss_cold, 3.79 V at ff_cold) before it falls to its working level 1.2 us after PD. At ss_hot the
gm cells settle by 0.73 us, and the figure is set by the release itself at about 1.0 us.

Open points
-----------

The start-up row (1.0 us, budget 0.8 us) is missed at ss_cold, ss_hot and ff_cold. argo_ctrl, the
buffer, the follower and the DAC settle within 0.45 us at every corner, and the row waits on the gm
cells' own bias lines. The release delay should be set again once the gm cells are reworked: it must
fall after their bias lines settle and before 0.8 us.

Design failures met on this block are listed in doc/failures.rst.
