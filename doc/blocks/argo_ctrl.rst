argo_ctrl
=========

argo_ctrl is static HV CMOS with no static current. It buffers the tune code and PD, decodes T4 and
T3 into the one-hot range lines, and makes the power-down lines for the rest of the macro. Besides
PDI and PDB, it makes a second, delayed power-down line pair (PDH and PDHB) that keeps the filter
nodes A, B and C held while the bias branches wake. Every figure on this page is from schematic
simulation with the PDK's ngspice models.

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
     - buffered PD and its complement, sized for 3 pF each
   * - R0 to R3, R0B to R3B
     - output
     - decoded T4T3 (R0 for 00) and complements
   * - L0 to L2, L0B to L2B
     - output
     - buffered T0 to T2 and complements
   * - PDH, PDHB
     - output
     - hold line for argo_hold and its complement. PDH rises with PD and falls a delay after PD
       falls.

Decoder
-------

Every input pin drives one minimum inverter, so it sees only a gate through its source resistance,
and the pins may sit at 3.3 V while VDD is 2.7 V. T4 and T3 go to a 2-to-4 NAND decoder that gives
R0B to R3B, and inverters give R0 to R3. L0 to L2 follow T0 to T2 through two inverters, and L0B to
L2B are one inverter further. PD goes through a tapered chain to PDB and then to PDI, whose last
stages switch 3 pF in about 2 ns.

Power-down sequence
-------------------

argo_hold ties the VCM line to VMID on PDI and PDB, and ties A, B and C to VCM on PDH and PDHB. The
two pairs differ only when PD falls.

.. list-table::
   :header-rows: 1
   :widths: 22 40 40

   * - Edge
     - PDI, PDB (VCM switch, every bias branch)
     - PDH, PDHB (A, B and C switches)
   * - PD rises
     - after the driver chain
     - one gate after PDB falls
   * - PD falls
     - after the driver chain
     - 0.44 to 1.17 us later (table below)

When PD falls, the DAC, the OTA follower, the gm cells and the output buffer start together. The
buffer's output starts from VDD and falls by about 0.8 V when its sink turns on, and the gate and
well capacitance of its 160 um input device pulls node B down with it. The gm cells also draw
uneven output currents while their bias lines charge. With A, B and C still tied to VCM, this
charge is taken by the OTA follower rather than by the divider tap, and the filter starts from
nodes that sit at VCM once PDH falls.

The delay is an RC ramp. pd_n charges a 1 pF cap_cmim through 2 x 150 um of rhigh (about 0.82 Mohm
at tt). A long-channel inverter detects the ramp, and a small PMOS fed back from its output pulls
the ramp to VDD once it has switched, so the slow crossing ends in about 70 ns. A NAND2 of PDB and
the detected release gives PDH, so PDH rises one gate after PDB falls and does not wait for the
ramp. An NMOS on pd_p empties the capacitor when PD rises. Every branch of the delay is static
CMOS or a charged capacitor, so it draws no current in operation or in power-down.

The delay follows rhigh, which is slowest at ss_cold. That is also the corner where the bias
branches wake last.

Results
-------

Hold release after PD falls, from the node traces of the start bench at code 0 (schematic).

.. list-table::
   :header-rows: 1
   :widths: 20 20

   * - Corner
     - PDH release (us)
   * - tt
     - 0.73
   * - ss_cold
     - 1.17
   * - ff_hot
     - 0.44

Figures of the whole macro with the sequenced hold, from ``signoff sim signoff/argo.toml BENCH
--corner CORNER`` (design-time runs, schematic, code 0 unless noted). The right column is the same
deck with the earlier argo_ctrl and argo_hold, in which A, B and C were released with PD, run with
the same gm cell and DAC netlists.

.. list-table::
   :header-rows: 1
   :widths: 34 14 16 16

   * - Figure
     - Corner
     - Sequenced hold
     - Earlier hold
   * - start.t_start_us
     - tt
     - 0.98
     - 1.60
   * - start.t_start_us
     - ss_cold
     - 1.47
     - 2.34
   * - start.t_start_us
     - ff_hot
     - 0.54
     - not run
   * - wake.t_wake_us
     - ss_cold
     - 1.45
     - 1.62
   * - wake.vmid_entry_mv
     - ss_cold
     - 8.50
     - 8.81
   * - wake.vmid_wake_mv
     - ss_cold
     - 1.04
     - 1.25
   * - ramp.t_wake_us
     - ss_cold
     - 1.96
     - 2.15
   * - pd.i_pd_ua
     - ff_hot
     - 0.746
     - not run
   * - func.gain_db (code 16)
     - tt
     - -0.52
     - not run
   * - q.q at code 0 and 31
     - tt
     - 1.015 and 1.002
     - not run

Open points
-----------

The start-up row (1.0 us) is still missed at ss_cold. The PMOS and NMOS cascode bias lines of each
gm cell are reset to the rails in power-down and recharged from 0.04 and 0.056 of the cell current,
which is about 0.1 uA at code 0. In gm1 they settle within 10 mV only 1.1 us (tt) and 1.65 us
(ss_cold) after PD falls, and while they settle each cell draws up to 1 uA of common-mode output
current into A, B and C. The hold release at ss_cold (1.17 us) is placed after most of this, so
the remaining start-up time at ss_cold is set by the gm cells. The output buffer's own supply
current settles to 5 % in 0.71 us at tt and 0.99 us at ss_cold.

Note that the PD-entry step on VMID (8.5 mV at ss_cold after a 100 mV tone) is the charge of A, B,
C and VCM landing on the divider tap, and it is larger than the 2 mV allowed for the OTA release.

Design failures met on this block are listed in doc/failures.rst.
