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
     - 0.37 us later at tt (0.25 us at ff_hot, 0.52 us at ss_cold)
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

The delays follow rhigh, which is slowest at ss_cold. The release cap (XCW, 13 x 13 um) releases A, B
and C 0.52 us after PD falls at ss_cold (PDH within 5 mV of VSS, from a copy of the start deck with
PDH written out, schematic). The Gm cells step their bias lines to near their working
level on the wake edge, and every bias line is within 5 mV of its final value 0.36 us after PD at
ss_cold, so the release falls after the cells have settled. A release before they settle lets their
unbalanced output currents move A, B and C away from VCM, and the filter then rings after the release.
At tt and ff_hot the release (0.37 and 0.25 us) comes before casc_p and casc_n of the Gm cells are
within 5 mV (0.38 and 0.43 us), because the DAC's outputs overshoot for the first 0.2 us and pull the
cascode lines past their working level. The supply current is already within 5 % there.

Results
-------

Start-up, from ``signoff sim signoff/argo.toml start --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --at
code=0 -j 2 --out build/start/d_start`` (schematic, code 0). Wake, from ``signoff sim
signoff/argo.toml wake --corner ss_cold --at code=0 -j 1 --out build/start/d_wake`` (schematic).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20

   * - Corner
     - start.t_start_us
     - wake.t_wake_us
   * - tt
     - 0.36
     -
   * - ss_hot
     - 0.42
     -
   * - ss_cold
     - 0.51
     - 1.51
   * - ff_cold
     - 0.34
     -
   * - ff_hot
     - 0.24
     -

At ss_cold the supply current is within 5 % from about 0.45 us on, and the release adds a short bump
of about 10 % at 0.52 us, which sets the start-up figure there.

The wake figure is set by VMID rather than by the release. VMID falls 5.1 mV below its settled value
during the 20 us power-down of the wake bench, and BP follows it. The same deck with the simulator's
node shunts at 1e12 ohm instead of 1e10 ohm leaves VMID 1.5 mV low and reads 0.80 us (a copy of the
wake deck under build/start/wprobe, schematic, before the DAC's reference-leg ties). This points to
the 1e10 ohm shunts of the configuration, which would have to draw about 3 nA from the divider tap
(an estimate from the drift and the divider's 1.7 Mohm).

Design failures met on this block are listed in doc/failures.rst.
