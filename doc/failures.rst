Design failures
===============

Each design failure met while the filter was built is kept here with its cause and its fix.
Figures are from schematic simulation with the PDK's ngspice models. The whole-filter cases come
first, then the cases met on each block in its own testbench.

Whole filter
------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - First whole-filter run at tt: Q of 1.51 at code 0 and 1.58 at code 31, BP peak gain
       +3.6 dB.
     - Excess phase of the first Gm cell, 11 to 12 deg at 3 MHz at code 0. In the
       two-integrator loop 1/Q falls by about twice the lag in radians.
     - Faster internal nodes in the Gm cell (lag 4 to 5 deg at f0, flat over the code), a
       0.39 pF feed-forward capacitor from A to B, and gm2 biased at 0.78 of gm1 so that Q
       falls without a change of the BP gain. Q is 1.015 and 1.002 at tt.
   * - LP sat 730 mV below VCM at code 0.
     - The PMOS and NMOS output copies of the Gm cell saw different vds, about 9 % of
       systematic offset, more than the leak's 0.25 uA tail can absorb.
     - Low-voltage cascode mirrors with equal vds on both sides. LP sits 37 mV below VCM at tt.
   * - In the mismatch samples of the q bench LP sat at a rail (up to 1.6 V from VCM).
     - The random offset of gm2's IOP output at code 0 is several tenths of a microampere, more
       than the 0.25 uA tail of the leak.
     - Leak tail at four times IB, with a pair and mirror four times wider. LP stays within
       -85 to +91 mV of VCM over the ten samples at tt, and the LP corner moves to about f0/4.
   * - The operating point of the whole circuit failed at ss_cold, and the transient
       fallback left LP 1.8 V off VCM.
     - Newton iterations reached NaN through the rhigh devices of the DAC.
     - 1e12 ohm shunts on every node (`rshunt` in the configuration's SPICE options).
   * - Lowering gm2's bias and adding Cff moved f0 at code 31 to 10.6 MHz at tt, which misses
       10 MHz at ss_hot.
     - Both lower the loop's Gm over C.
     - C1 and C3 cut to 1.82 pF and the Gm cell's internal copies raised by 1.11. f0 runs from
       2.25 to 12.55 MHz at tt.
   * - Start-up of the supply current took 1.05 us at tt and 2.3 us at ss_cold.
     - At wake the buffer's output falls from VDD by about 1 V, and its 160 um input device
       kicks node B by 320 mV and LP by 225 mV after the hold has released them. The Gm cells'
       cascode bias recharged from 0.1 uA, and the buffer's sink-gate filter from 5 uA.
     - Four attempts: the buffer's filter capacitor halved (tt 0.93 us), A, B and C held to
       VCM until a delayed release 0.73 us (tt) to 1.17 us (ss_cold) after PD falls, so the
       OTA follower absorbs the kick (ss_cold 1.47 us), three times the cascode bias current
       in the Gm cell (ss_cold 1.37 us), and the buffer's level shift at twice the current
       through half the resistance, so its shunt gate falls from VDD faster (tt 0.78 us,
       ss_cold 1.22 us). A shorter release delay made it worse (ss_cold 1.40 us), because the
       filter still rings after the release. The row is still missed at ss_cold and ff_cold.
   * - Integrated BP noise of 290 uV (3 MHz code) and 327 uV (10 MHz code) at tt.
     - The class-AB cell stacks followers, columns, pairs and cascoded mirrors, each of which
       adds its channel noise at the output. The cell's noise is about 25 times kT/C, where
       the plan assumed about 8. The reference's VCM line adds about 35 uV and the buffer
       about 75 uV.
     - Not fixed. Larger capacitors with the same Gm over C need more supply current than the
       power limit leaves.

Gm cell and leak (argo_gm)
--------------------------

- A plain NMOS source follower as the down-shift left the translinear loop unbalanced. The pair
  NMOS has its source near mid-rail and the follower NMOS near 0.5 V, so their thresholds differ
  by 0.15 to 0.2 V. The pair current fell from 0.27 (I+P) at code 31 to 0.15 (I+P) at code 0 at
  tt, and from 0.20 to 0.065 at ss_cold, which distorts the tuning law. The fix is the column,
  whose NMOS sits at the same level as the pair NMOS.
- The first sizing had no headroom window at ss_cold, code 31. The column sink kept 7 mV and the
  follower source 17 mV of margin. The fix was wider sources and sinks for a lower vdsat, a pair
  at lower overdrive, and a follower size that centres the window.
- The first netlist left the IBT pin unconnected from the bias diode, which the testbench showed
  as V(IBT) = -1 V and a supply current that did not follow the code. The diode node is now IBT.
- With large devices (L up to 2 um) and a PMOS-to-NMOS copy path in each output, Gm lagged
  31 degrees at 10 MHz at code 31. The fix was shorter devices and NMOS loads at the bottom of
  the pairs, which fit the headroom with the kit's thresholds and leave one mirror per output
  path. The lag is now 8.5 degrees.
- Shrinking the devices raised the Gm spread at code 0 to 7.2 %. Group runs with mismatch on one
  group at a time showed the bias mirrors and the bottom mirrors in weak inversion as the cause.
  The fix was an NMOS bias chain at 0.3 (I+P) with 60 um^2 devices and longer bottom loads, which
  brought the spread to 4.8 %.
- NMOS outputs at L = 0.75 um gave 0.53 uS of output conductance at code 0. L = 1 um brought it
  to 0.38 uS.
- The power-down figure first read 30 uA, because the testbench sinks kept pulling the bias pins
  while the cell was off. The testbench now stops them, as the DAC does.
- In the whole filter Q came out at 1.51 (code 0) and 1.58 (code 31) with a BP peak gain of
  +3.6 dB. The cause was the excess phase of the cell, 9.4 degrees at f0 at code 0. The internal
  nodes ran at 0.2 to 0.3 (I+P) and drove large gates in weak inversion, so their poles sat near
  10 to 40 MHz. The fix was an output ratio of 4/3 instead of 1.9 with the pair current raised
  to 0.55 (I+P), columns at 0.45 and followers at 0.3 (I+P), and 0.5 um devices on the signal
  path. The lag at f0 fell to 3.5 to 4.7 degrees, which is still above 3 degrees.
- In the same run node C (LP) sat 730 mV below VCM at code 0. The PMOS and NMOS output copies of
  each pair current saw different vds against their diodes, which gave about 9 % of systematic
  offset, more than the 0.25 uA tail of argo_leak can absorb. The fix was low-voltage cascode
  mirrors with equal vds on the input and output sides, which brought the offset below 1.2 %.
- The first cascode bias used diodes of only two to three times the cascode current density,
  which left the mirror devices with 3 to 90 mV of vds and 27 % of output offset. Much longer
  bias diodes fixed the offset, but the PMOS one at 0.5/5 starved the input cascodes at code 31
  at ss_cold (-118 mV), so it is now 1/3.
- With a simple 1:1 mirror and 0.55 (I+P) in the pairs, Gm was 24 and 119 uS at the end codes
  and the span fell below 5, because the pairs reached strong inversion at code 31. The 4/3
  output ratio brought Gm to 31 and 170 uS.
- The second cut had 9.2 % Gm spread at code 0 and negative saturation margins at code 31 with
  +-190 mV input (input cascodes XM24 and XM20, -34 mV at tt and -174 mV at ff_hot). A linear
  estimate, from a 1 mV gate offset on each device weighted by the kit's Vth mismatch, matched the
  samples (8.4 %) and showed the cause. The NMOS bias diode XM8 (10.7 um^2) and its PMOS copy
  XM7 set both column currents and gave 4.4 % and 2.0 %, and the 0.5 um bottom mirrors gave
  3.7 % and 3.2 %. The fix was an NMOS bias branch at 0.3 (I+P) with XM8 at 32/1.5, sinks at
  48/1.5, bottom mirror devices at 0.625 um, wider cascodes and cascode bias diodes of 0.5/6 and
  1/2.5. The spread fell to 6.8 % and the margin at tt to 48 mV at a cost of about 0.6 degree of
  lag and 7 uA of supply. Bottom mirrors at 1 um gave 5.5 % but 6.3 degrees of lag. A stacked
  cascode bias (a diode replica of the mirror under a wide diode) and a triode-device bias were
  both tried and gave worse margins than the single diode.
- A feed-forward capacitor from each up-shifted node to its down-shifted node gave no phase lead,
  because the column between them has a gain of 0.84 and the capacitor mostly loads the follower.

Tune current DAC (argo_dac)
---------------------------

- The outputs rose 0.7 % from 1.5 V to 3.0 V and the law read 0.4 to 0.7 % high.
  The 15 kohm cascode resistor left the bottom drains at about 0.22 V, at the
  edge of saturation. The resistor became 30 kohm (0.35 V).
- Every output rose 1.03 % from 1.5 V to 3.3 V at ff_cold, even on the fixed
  outputs. The cause was impact ionization in the cascodes (the rise grew
  steeply above 2.5 V and did not change with cascode length). A shield NMOS
  with its gate on PDB now sits on each pin, and the rise is 0.14 %.
- IBL read 18 % high at code 0 when its legs were single devices of a tenth of
  the width (0.3u to 0.45u), and single devices of twice the length missed by up
  to 10 %. Stacks of series devices replaced them, with widths trimmed in
  simulation. IBL stays within 3.5 % at every corner.
- Range 2 read 0.36 % high with 11 fingers of 1.015u. Current per micron
  depends on finger width in the model, so widening the fingers did not track
  the drawn width. The leg became 10 fingers of 1.11u, measured against the
  others.
- Wake-up at code 0 took 1.6 us to 1 % at ss_cold. The PMOS cascode bias was
  pulled to VDD in power-down and recharged from 0.5 uA, and the base diode's
  gate (about 1.7 pF) charged from 1 uA. The pull-up was removed, the bias doubled
  to 1 uA, the base side shrunk to 2.2u/2u units, the fold to 2u/1u fingers and
  the cascodes to L = 1u. Wake is now 0.67 us, and the cost is the pair mismatch
  given above.
- The first testbench crashed ngspice 45 with a double free after
  ``destroy all`` inside the code loop. The loop now keeps every plot, and
  every result vector is declared before the first analysis so that it stays in
  the constants plot. A parameter named ``ln`` failed too, because it is a
  function name in ngspice expressions.
- IBT2/IBT1 read 0.8 to 1.2 % high at tt and up to 2.1 % high at ss_cold when
  every IBT2 finger was 0.78 of its IBT1 partner's width. A narrow finger
  carries more current per micron, and the excess grows with the inversion
  level, so no single trim held every range. The base leg and the 4-unit step
  now use fingers near the unit width (5 x 2.055u and 3 x 2.335u), and the worst
  ratio error is 0.55 %.
- With the 16u IBT1 shield on both pins, IBT2 reached 1 % on wake 0.10 to
  0.17 ns after IBT1, because its shield source node ran at 0.78 of the current
  density. The IBT2 shield now has 3 of the 4 fingers, and the gap is 0.02 to
  0.08 ns. The rest comes from the trimmed fingers' own settling and is below
  0.02 % of the wake time.

Control decoder and hold release (argo_ctrl)
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The supply current rose by 70 uA at tt during the hold with a six-transistor Schmitt
       trigger as the release detector.
     - The feedback NMOS of the Schmitt trigger conducts against the input stack for as long as
       the slow ramp sits between the thresholds.
     - Long-channel inverter as detector, with a PMOS fed back from its output that pulls the
       ramp to VDD once it has switched.
   * - With a 0.5 us release at tt, the nodes still moved by 50 to 100 mV after the release.
     - The OTA follower needs about 0.5 us to pull VCM back after the buffer's kick, and the gm
       cells kept drawing output current while their cascode bias lines charged.
     - Release delay raised to 0.73 us at tt and 1.17 us at ss_cold.

Reference and hold switches (argo_vref)
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - VMID fell by 2.4 mV at PD entry at tt, above the 2 mV allowed for the OTA release.
     - Both pair devices leave strong inversion at once. XM1 discharges onto VMID and XM2 onto
       VCM, which the hold ties to VMID at the same moment.
     - XMD (2 um / 2 um) on VMID, whose channel follows IBR in the opposite sense. Entry step
       -1.7 mV and wake step -0.1 mV at tt.
   * - The first pair (8 um / 2 um) gave 31 kohm of VCM output resistance at low frequency and a
       loop crossing at 0.8 MHz.
     - The pair ran at a gm/ID near 6 with 5 uA each.
     - Pair changed to 16 um / 1 um at the same area, so the gate charge on VMID stays the same.

Output buffer (argo_buf)
------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Gain of 0.83 at 10 MHz at tt in the first cut, with XG tied to X.
     - With both gate-source drops near 0.8 V, XMI had only 0.18 V across it at tt and none at
       3.3 V.
     - rhigh level shift of about 0.95 V between X and XG, bypassed by 1 pF.
   * - Phase margin of -10 degrees at tt with no compensation.
     - The loop crossed near 270 MHz, above the OUT pole set by the XMI gm and 1 pF.
     - Capacitor from XG to VDD.
   * - THD of 2.2 % at 10 MHz with a 1.5 pF Miller capacitor from X to OUT.
     - The Miller current (about 18 uA peak) flows through XMI and modulates its gate-source
       voltage.
     - Compensation moved to XG. XMI widened to 160 um and its current raised to 60 uA, which
       brought THD to 0.14 % at tt.
   * - 0.12 uA in power-down at tt.
     - Once its bias stopped, the filtered sink gate decayed only slowly, and 13 sink units kept
       conducting through the level shift.
     - Local inverter of PDB and an NMOS that pulls the sink gate to VSS. 55 pA at ff_hot.
   * - Wake of the supply current took 2.0 us at tt with a 3.9 pF filter capacitor.
     - The 5 uA diode branch must charge the filter from VSS before the sink conducts.
     - Filter capacitor halved to 2 pF. 1.06 us at tt, at the cost of 2 uV of noise.
   * - Phase margins from a first bench copy were 20 degrees too high.
     - The open copy shared its AC input source with the closed instance.
     - Separate input sources. The committed snippet has a single instance.
