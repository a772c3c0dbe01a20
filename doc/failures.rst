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
   * - The wake figure read 1.07 us at ss_cold against the tail of its own run, and 1.40 us against
       the settled DC of BP.
     - VMID was still 4.3 mV off its settled value at the end of the run, so the final DC that the
       bench took was not settled.
     - The wake and supply-on benches take the final DC from a settled operating run at the same code
       (operating point, then 6 us of transient, which must move less than 0.5 mV per us). Wake then
       reads 1.40 us with the old power-down and 1.06 us with the sequenced one.
   * - The transient of the wake and pd benches stopped with "timestep too small" (node nref) where
       the delayed bias removal of the sequenced entry begins, at ss_cold and ff_hot.
     - Not found in the circuit. The stop moved or vanished with the time-step sequence: without
       the rshunt option, with trtol=1, with vntol=1e-5, or with another tstart. Slower PDB drivers,
       ideal resistors in the entry delay, short detector devices, sparse instead of KLU and a plain
       current source in the fixture all still stopped.
     - `.options trtol=1` in the decks that cross a power-down entry (wake, pd, ramp). They run at
       every corner.
   * - Start-up missed at ss_cold (1.22 us), ff_cold (1.19 us) and ss_hot after the rework of the
       power-down.
     - The gm cells' own bias lines settle last: gm1 enters its 5 % band 1.15 us and gm2 1.37 us after
       PD at ss_cold, 1.22 and 1.18 us at ff_cold. gm1's casc_p rises above VDD after wake (2.93 V at
       ss_cold, 3.79 V at ff_cold).
     - Three attempts, all with the faster buffer and the spike-free release below. Release at 0.41 us
       at ss_cold: 1.40 us (A, B and C move up to 86 mV because the gm cells are not settled),
       release at 0.75 us: 1.41 us, release at 1.25 us: 1.28 us at ss_cold, 1.18 us at ff_cold,
       1.01 us at ss_hot (the release bump), 0.85 us at tt. Not met. The gm cells' bias start must
       be faster; the release delay is then set again.
   * - BP was to be kept near its working level in power-down. It is still driven to VDD.
     - BP sits about 0.8 V above VMID and 0.5 to 0.95 V below VDD. With no current drawn in
       power-down, the only levels on offer are the rails, VMID and the divider taps. A tap near
       0.75 VDD lies 0.15 to 0.2 V from the working level, and the charge of BP's 1.3 pF lands half
       on VMID (about 5 mV). A separate divider for BP needs more than the 0.5 uA that the
       power-down budget leaves at ff_hot.
     - Not met. The buffer is turned off at the start of the entry instead, so the BP swing and its
       kick on B are taken by the OTA follower through the hold, and at wake B stays held until BP
       has settled. vmid_entry_mv is 1.60 and vmid_wake_mv 0.78 at ss_cold, at most 1.84 and 1.70
       at every corner.
   * - With argo_core extracted in the whole filter, Q read 1.099 and 1.106 at codes 0 and 31
       at tt and f0 7.4 to 8.0 % lower than the schematic (2.10 against 2.26 MHz at code 0,
       ``signoff sim`` of the q bench with the drawn core listed, tt).
     - The core's wiring adds about 0.23 pF to A and to B and loads the Gm cells' inner nodes,
       which adds excess phase.
     - Three attempts at tt. Cff from 0.42 to 0.60 pF: Q 1.074, f0 5 % lower, gain 0.5 dB
       lower, not kept. C1 to C3 7 % smaller: f0 back up by 5.9 %, Q unchanged. gm2's bias
       lowered from 0.78 to 0.53 of gm1's with C1 to C3 21 % smaller than the schematic design
       and Cff scaled with them: nominal Q 0.953 to 1.059 at both end codes and five corners
       and f0 placed as before. Kept. The smaller capacitors raise the BP noise to 311 and
       345 uV at ss_hot, so both noise rows are missed on the extracted core.
   * - The sign-off run with the extracted core stopped at tt code 0 in the func and start decks
       with "Transient op failed" at rshunt=1e11 (.ci/run on a clean clone).
     - The operating point of the whole circuit reaches NaN through the reference's rhigh
       devices; 1e11 ohm shunts were enough for the q and tune decks but not for these.
     - Shunts of 1e10 ohm: func at tt -0.06 dB and start at tt 0.52 us (``signoff sim`` of
       both benches at tt). With them the wake deck at ss_cold ended before BP settled, because
       VMID moved about 5 mV in power-down, so the wake and ramp decks set 1e11 ohm for
       themselves: wake 0.96 us at ss_cold (``signoff sim signoff/argo.toml wake --corner
       ss_cold``, extracted core).
   * - The tune bench's operating point falls back on dynamic gmin stepping at every code: 3.7 s
       of the 4.3 s of one code at ss_cold on the schematic, and about 15 s a code on the
       extracted core (run folder of `signoff sim signoff/argo.toml tune --corner ss_cold
       --schematic`, one code at a time from its run.sp).
     - Newton's first iteration does not converge from the default start. Node sets help only
       where they are the solution itself: all 279 nodes from the same corner and code converge
       directly (1.6 s), but node sets from tt code 16, from ss_cold or ss_hot at code 16, or from
       ss_cold code 31 applied to codes 30, 27 and 15 all fall back on gmin stepping. Node sets on
       the six mid-rail nodes alone, source stepping (gminsteps=0, 4.8 s), true gmin stepping
       (gminsteps=10, 4.5 s), itl1=400 (3.8 s) and an optran start (3.9 s) gave no gain.
       Changing the code through the sources without a reset saves the parse with the same curves
       to 1e-9 (67 s against 120 s for 32 codes in the deck alone, 112 s against 122 s for the
       bench through signoff sim while other jobs shared the machine), but the operating point
       still steps.
     - None. Stepping the code through the sources was not kept, because it repeats the code
       decoding of benches/code.inc in the control language for a gain that the bench run through
       signoff sim did not show clearly. The gmin stepping stays, and the run times are listed in
       signoff/pending.
   * - THD at 150 mV peak on the 10 MHz code rose to 1.207 % at ff_cold, 1.139 % at ss_hot and
       1.033 % at ss_cold on the hand-drawn core (0.45 to 0.77 % before), against 1 % (`signoff
       run signoff/argo.toml`, extracted core).
     - The second harmonic dominates. Written at node B instead of BP, the thd bench reads 0.955 %
       at ff_cold, so the core makes most of it and the buffer at 49 uA adds 0.25 %. The schematic
       reads 0.977 % at BP, so the extraction adds about 0.23 %. Attempts, each the thd bench at
       ff_cold on the schematic (`signoff sim signoff/argo.toml thd --corner ff_cold
       --schematic` in a copy of the project): (1) the pair PMOS XM16 and XM18 15 % wider, to
       rebalance the pair after its NMOS took two fingers, 1.031 %; (2) the pair NMOS 13 % narrower,
       which restores the pair current, 0.924 % at a lower code; (3) the pair NMOS as one finger
       each, as before the drawing, 0.844 %, which gives back the 15 % of Gm that the larger
       capacitors were bought with.
     - None reaches 1 % with the extraction's share on top, so the row stays open in
       signoff/pending. With the damping cell argo_gm1 of the next entry it reads 1.296 % at
       ff_cold and 1.051 % at ss_cold and is met at the other three corners. On the buffer alone (`make buf-large` in a copy, 190 mV at
       ff_cold), XCC at 0.8 pF cuts its THD from 0.354 to 0.239 % but leaves 44.8 degrees of phase
       margin at ff_hot against 45 (`signoff sim signoff/argo.toml stab`), XCC at 1.0 pF gives
       0.293 %, and XMI at 480 um 0.309 %; none of these was kept. The buffer's share falls with
       the current given back to XMI, and the core's with a lower swing at A and C.
   * - Q at code 0 left 0.85 to 1.15 over 30 mismatch samples while the ten fixed samples of
       q_ends passed: mean +-3 sigma 0.785 to 1.258 at ff_cold (`signoff sim signoff/argo.toml
       q --corner ff_cold --at code=0 --samples 30`, extracted core of fc25896), 0.914 to 1.128
       over the fixed samples.
     - At code 0 the Gm cells run in weak inversion (gm/ID 22 to 33 at ff_cold), where a current
       copy spreads by gm/ID times its threshold mismatch. Mismatch on one device group at a time
       (30 paired seeds, ff_cold, code 0, schematic, the kit's draw scaled per instance in a copy
       of its model, outside the project) put 39 of a Q variance of 47e-4 in gm1's NMOS bottom
       mirrors, 6 in its top mirrors, 5 and 6 in the two cells' pair and column loops, 3 and 4 in
       their bias chains and 0.7 in the DAC. gm1's ION copy is the damping and enters Q one to one.
     - Three attempts, each at ff_cold, code 0, on netlist copies (`signoff sim signoff/argo.toml
       q ... --schematic` and the tune, noise and thd benches in a copy of the project). (1) Both
       cells' bottom mirrors at four times the area and the same W/L: sigma 6.2 % against 7.2 %
       over 30 samples, but the lag in the loop raised the nominal Q by 0.06 at code 0 and 0.09
       at code 31. With Cff at three units and the pair PMOS 1.5 times wider to win back f0, Q
       stayed 0.04 to 0.07 high and THD read 1.20 % at ff_cold; each unit of Cff or C2 that takes
       Q back costs 0.55 or 0.75 dB of BP gain. Not kept. (2) Lower gm/ID: the bottom mirrors at
       half the W/L and four times the area left the pair PMOS 60 mV less headroom at ss_hot, and
       in gm1's damping mirrors alone read 1.69 % THD at ff_cold; the pair and column devices at twice the area by their length
       read sigma 4.7 %, but 303 uV of noise at ff_hot, 1.78 % THD at ss_hot and f0 at code 31 at
       ss_hot 2.5 % lower. Not kept. (3) gm1 as a cell of its own, argo_gm1, whose damping (ION)
       mirrors have four times and whose IOP mirrors twice the area, because the damping copy's
       lag lowers Q instead of raising it; gm2's ION mirrors at twice the area, the column and
       pair NMOS of both cells twice as wide, C2 at twelve units, gm1's IOP ratio 1.39 and gm2's
       ION ratio 1.28 to keep Q and the BP gain centred. Sigma 6.0 % against 8.5 % over 100
       samples (schematic). Kept. On the extracted core (`signoff run signoff/argo.toml`) the
       row reads 0.833 to 1.129 at tt, 0.777 to 1.130 at ss_cold and 0.786 to 1.178 at ff_cold at
       code 0 (sigma 5.0, 6.2 and 6.7 %) and is met at ss_hot, at ff_hot and at code 31 at every
       corner, so it stays missed and open in signoff/pending. The other rows hold at every
       corner, with noise at most 293.0 uV and THD met at ss_hot. The largest tune step rose from 9.55 to 9.94 %
       (ff_cold), because the wider pairs bring Gm closer to proportional to the current. gm1's
       own cell alone, without the later changes, read sigma 6.8 % over 100 samples on the
       extracted core, and its new device order drew 5 of the 100 fixed samples of q_ends outside
       0.85 to 1.15 (0.818 and 1.202): ten fixed samples a corner judge a spread of 6 to 7 % only
       loosely.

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
- The first noise breakdown of the whole filter put 96 % of the 1 to 20 MHz BP noise in the
  two Gm cells (320 uV at tt and 369 uV at ff_hot on the code nearest 10 MHz, ``make
  noise-breakdown`` at tt and ff_hot, schematic). The level-shift followers, their current
  sources and the column sinks made about half of it, and gm1's output, top and bottom mirrors
  most of the rest. Attempt 1 on noise_10mhz: every copy of the cell scaled by 1.2 at the same
  densities, the bias diode at a third of I+P, the cascode bias at 1.5 times its need, and
  C1 to C3 and Cff scaled with the cells. 291 uV at tt and 337 uV at ff_hot (codes 27 and 24).
- Attempt 2 on noise_10mhz: the follower current raised by a further 1.5 at the same density.
  273 uV at tt and 316 uV at ff_hot (``signoff sim signoff/argo.toml noise --corner tt`` and
  ``--corner ff_hot``). Followers twice as wide at the same current gave the same noise, but
  moved the up-shift down by about 60 mV and left the column sink XM11 at -65 mV and the pair
  PMOS XM18 at -47 mV of saturation margin at ss_hot, code 31 (``python -m meas.gm_sweep
  --corners ss_hot --seeds 0``). Followers at twice the current reached 264 and 304 uV, but put
  the power at code 31 near 1.59 mW against the 1.6 mW limit.
- Attempt 3 on noise_10mhz: the final cell (follower sources 0.5 um long, cascode bias at three
  times its need, Cff at 0.42 pF). 271 uV at tt, 292 uV at ss_hot and 312 uV at ff_hot on the
  10 MHz code (``signoff sim signoff/argo.toml noise --corner tt,ff_hot,ss_hot``, schematic), so
  the row is still missed at ff_hot only, best figure 312 uV. At ff_hot the cells reach 10 MHz
  at code 24, where every current source runs near weak inversion. Lower gm/ID in the column
  sinks, follower sources and mirrors needs headroom that ss_hot at 2.7 V does not leave (XM11
  at -8 mV and the top input cascode XM20 at -36 mV at code 31 before any such change).
- Column devices and pair PMOS devices 1.5 and 2 times wider, to lift the down-shifted node and
  give the column sinks and XM18 more room, raised Gm at code 31 by 11 and 19 % at ss_hot but
  took the room from the top input cascodes (XM20 at -48 and -56 mV) and added 0.2 to 0.4
  degree of lag at 10 MHz, with no gain in noise at the same code (variant netlists through
  ``python -m meas.gm_sweep --corners ss_hot ss_cold --seeds 0``, schematic). Not kept.
- Attempt 1 on sigma(Gm1+/Gm1-): every top and bottom mirror and output device 1.6 times wider
  and longer (2.56 times the area at the same W/L). Over ten mismatch samples at tt the copy
  ratio sigma fell from 5.4 to 3.2 % and the Gm sigma at code 0 from 6.0 to 5.0 % (``python -m
  meas.gm_sweep --corners tt``, schematic), but the lag at f0 rose from 4.2 to 4.8 degrees to
  5.9 to 6.9 degrees (``python -m meas.blockrun benches/blocks/gm_ac.sp tt``). With Cff at 0.62
  and 0.70 pF the nominal Q stayed at 1.04 to 1.05 and 1.03 to 1.04 at the end codes while f0
  at code 31 fell from 12.5 to 11.7 MHz (``signoff sim signoff/argo.toml q --corner tt
  --samples 0 --at code=0,31``). Not kept, because the Q must then be trimmed by gm2's bias
  ratio or C2 and the 10 MHz code moves toward the top of the range at ss_hot.
- Attempt 2 on the Gm sigma: the NMOS bias chain and the column sinks (XM1, XM7, XM8, XM11,
  XM14) at twice the width and twice the length. The Gm sigma at code 0 fell only from 6.0 to
  5.7 % over ten samples at tt, the copy ratio sigma stayed at 5.5 %, and the change cost 1.1
  degree of phase at 10 MHz at code 0 and the margin of the top mirror inputs at ss_cold, code
  24 (-23 mV). The mirrors, not the bias chain, now set the spread. Not kept. sigma(Gm1+/Gm1-)
  stays at 5.4 % and the Gm sigma at 6.0 % (6.1 and 6.6 % before the rework), against 2 and 4 %.
- Attempt 3 on q_ends, on the extracted core: every top and bottom mirror device and every
  output mirror device (XM19, XM21, XM23, XM25, XM27, XM29, XM31, XM33) at twice its length and
  the same width, so twice the gate area, with the drawn core rebuilt from the changed netlist.
  Over the ten samples at code 0 the Q sigma fell from 0.079 to 0.058 at ss_cold and from 0.093
  to 0.065 at ff_cold, and the BP gain span at ss_cold from 2.4 to 1.4 dB. The longer mirrors
  add lag, so the nominal Q at tt rose from 0.983 to 1.051 at code 0 and from 1.020 to 1.158 at
  code 31, and f0 at code 31 fell 2 % to 12.48 MHz. The samples read 0.971 to 1.150 at ss_cold
  and 1.024 to 1.227 at ff_cold, so the row still missed (``signoff sim signoff/argo.toml q
  --corner ss_cold --at code=0`` and likewise at ff_cold, and ``--samples 0 --at code=0,31`` at
  tt, on a copy of the project). Not kept. The change would need Cff refitted against the added
  lag, and then every row, the crossings, the faults' patches and the model rerun on the new
  drawn core, which was not done. As an estimate from these sigmas, centred again the spread
  it leaves (about 5.5 % sigma at code 0) would fit the window over ten samples but not at
  three sigma.
- With the cells scaled and Cff scaled with them to 0.46 pF, the code nearest 10 MHz at ff_hot
  read 4.504 % off (codes 24 and 25 at 9.55 and 10.45 MHz, on either side of 10 MHz), against
  4.5 % (``signoff sim signoff/argo.toml tune --corner ff_hot``). The followers at 1.5 times the
  current had cut the cells' lag at f0 from 4.5 to 5.1 degrees to 4.2 to 4.8 degrees at tt, so
  Cff was refitted to 0.42 pF in proportion, which raised f0 by about 1 %. In the final cell
  code 24 at ff_hot lies 3.8 % from 10 MHz and the nominal Q at tt is 0.983 and 0.969 at codes
  0 and 31 (``signoff sim signoff/argo.toml q --corner tt --samples 0 --at code=0,31``).
- With the cascode bias at 1.5 times its need, as planned, the wake bench read 2.09 us at
  ss_cold against 2 us (1.07 us before the rework). BP settled within 1 mV by 1.0 us after PD
  fell, but the release of the hold at 1.17 us kicked it by 42 mV and the filter rang, because
  the bias lines had not settled. Back at three times its need the wake read 1.94 us, and with
  the follower sources shortened from 1 to 0.5 um (a third of the gate load on IBT, which the
  bias diode charges from (I+P)/3) 1.61 us (``signoff sim signoff/argo.toml wake --corner
  ss_cold``, schematic). Both are kept, at a cost of about 10 uA at code 31. Without the
  power-down ties the wake read 1.88 us against 1.94 us with them.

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
- The first way to bring the tuned and pedestal outputs to a third of I+P made every IBT and
  IBF leg three times as long (6 um against the 2 um base diode). The legs carried 0.46 instead
  of 0.33 of the earlier current, so the law read 38 % high at tt, and the IBT2 and IBF2 ratios
  moved to -1.6 and +1.4 % (``python -m meas.blockrun benches/blocks/dac_law.sp tt``,
  schematic). The fix was a base diode of 18 units instead of 6 with the IBT legs unchanged,
  and IBF1 and IBF2 as one unit and one 0.777 um finger. The law error is 0.26 % and both ratios
  lie within 0.24 % at tt.
- The 18-unit base diode slows IBT1 at wake: it reaches 1 % at code 0 after 1.17 us at ss_cold
  (``python -m meas.blockrun benches/blocks/dac_law.sp ss_cold``, schematic). A 6-unit base
  with IBT legs a third as wide woke in 0.41 us at tt, but the 0.748 um step fingers carried
  16 % more current per micron than the 2.2 um base fingers and the 0.578 um IBT2 step fingers
  34 % more, so the law read 10 % high at code 15 and IBT2/IBT1 9 % high (same command at tt).
  Trimming fingers that narrow would not hold across corners, so the 18-unit base was kept.
- With the 1u/4u PMOS cascode diode the fold devices kept only 29 and 30 mV above saturation at
  code 31 at tt, and less at ss_cold. With 1u/8u they keep 145 mV at ss_cold and 190 mV at tt,
  and the fold cascodes 93 mV at ff_hot, their lowest (``python -m meas.blockrun benches/blocks/dac_law.sp tt ss_hot ss_cold ff_cold
  ff_hot``, schematic).
- Minimum ties in argo_gm for every node that floats in power-down (NMOS to VSS on the
  down-shifted nodes, the column and pair sources and the NMOS cascode sources, PMOS to VDD on
  the PMOS cascode sources, gates on the local power_down line and on PDB) held every node at a
  rail with PDB low (``python -m meas.gm_sweep --corners tt ss_hot ss_cold ff_cold ff_hot``).
  With the reworked reference, hold and decoder of the same tree, the operating point of the
  whole filter then failed at ss_cold, code 0 (``signoff sim signoff/argo.toml q --corner
  ss_cold --samples 0 --at code=0``, "Transient op failed, timestep too small") and at tt,
  code 31 in the noise bench's code search. Without the ties in argo_gm the same run converges.
  The ties were taken out of argo_gm, and only argo_leak's tail tie (to INP) is kept. Not
  fixed: the floating nodes of argo_gm in power-down remain.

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
   * - The hold release drew a 60 uA spike from VDD at tt, 0.84 us after PD fell, inside the start-up
       window (start-up 0.92 us at tt).
     - The hold NAND and the PDHB inverter (2 um / 0.45 um) conducted through both stacks while the
       detector output crossed mid-rail.
     - NAND and inverter of 1 um / 5 um devices; the release draws a few microamperes. tt 0.85 us.
   * - NAND stack nodes sat at -0.25 V (PDB NAND, in operation) and -0.17 V (hold NAND, in power-down)
       at ss_cold.
     - With both inputs low the stack node floats and is kicked below VSS by the gate that falls last.
     - A minimum NMOS on each stack node, on while both inputs are low.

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
   * - With the OTA tail tied to VCM in power-down, VMID fell 3.2 mV at the bias removal and kept
       falling (ss_cold, working deck build/pd/exp/entry_x.sp).
     - The mirror gate decayed through its own diode for tens of microseconds, and XM4 drained VCM,
       which the clamp had tied to VMID.
     - XMDN pulls the mirror gate to VSS in power-down. -2.6 mV.
   * - -2.6 mV at entry remained, and a larger XMD (4 um / 4 um) brought the entry to -1.3 mV but the
       wake to -2.0 mV at ss_cold.
     - The pair's channel and the tail well (0.85 V down) release their charge onto VMID and VCM
       together at entry, on about 24 pF. At wake VCM is released at once, so only XM1 draws on VMID,
       which carries 12 pF alone.
     - XMD (4 um / 2 um) on VMID matched to XM1 for the wake and XMDC (3 um / 2 um) on VCM for the
       rest of the entry charge. Entry 1.44 mV, wake 1.81 mV peak (0.1 mV net) at ss_cold.
   * - The wake step of VMID peaked at 2.34 mV at tt and 2.83 mV at ff_cold (net step under 1 mV).
     - IBR falls about 30 ns before the tail rises, so XMD releases its charge before the pair draws
       its own. A compensating device with its gate on the mirror node and its channel on VMID was
       tried for the timing, and its charge has the wrong sign (wake +3.8 mV at ss_cold).
     - XMD's gate fed from VMID through 0.8 Mohm of rhigh. vmid_wake_mv 0.63 to 1.70 and
       vmid_entry_mv 1.55 to 1.84 at the five corners.
   * - Wake missed at the 3.3 V crossings: 3.11 us at ss_3v3_cold (``signoff sim
       benches/crossings.toml wake --corner ss_3v3_cold --at code=0 --samples 0 -j 1``, extracted
       core, the four other blocks as schematic) and 2.22 us at ss_3v3_hot (``make crossings``).
       VMID stepped 5.51 mV down at entry and was still 4.93 mV low when PD fell. At ss_cold the
       same bench gave 0.96 us with a 3.89 mV entry step. The 1.60 mV in the block table had been
       taken with the schematic core.
     - When the bias is removed, the Gm cells' inputs, the leak and the OTA pair release charge onto
       VCM just as the VCM clamp joins it to VMID. In a working deck with the clamp held open
       (build/wake/probe, ss corners, -40 C), VMID alone moved +0.47 mV at 3.3 V and +0.03 mV at
       2.7 V, while VCM fell 9.3 mV and 6.6 mV, about 110 and 80 fC on its 12 pF. Joined, the two
       nodes settled 5.4 and 4.0 mV low, and BP then followed VMID's slow tail through the
       power-down. XMDC's channel charge also grows with VDD but covers only a small part of this.
     - XCPV in argo_hold, a cap_cmim from PD (PDI) to VCM, which returns a charge that grows with VDD
       as PD rises. At wake its charge stays on VCM, because PD falls while the clamp opens.
       Attempt 1, 36 fF (4.6 um x 4.6 um), kept: wake 0.93 us at ss_3v3_cold (entry 1.63 mV),
       0.78 us at ss_3v3_hot (entry 1.58 mV), 0.91 us at ss_cold (entry 1.09 mV against 3.89 mV,
       wake step 2.15 mV against 2.19 mV), 0.91 us at ff_cold (entry 1.16 mV against 5.15 mV) and
       0.71 us at ff_hot (entry 1.21 mV against 3.30 mV). Attempt 2, 44 fF (5.1 um x 5.1 um), not
       kept: VMID ended the power-down closer to its settled value (-0.31 mV at ss_cold, -0.87 mV
       at ss_3v3_cold, wake 0.90 and 0.92 us), but stepped 2.12 mV up at ff_hot, over the 2 mV
       allowed for an entry charge. Commands as above with ``--corner CORNER``, ss_cold, ff_cold
       and ff_hot from signoff/argo.toml.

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
   * - The buffer's supply current entered its 5 % band 0.99 us after PD fell at ss_cold.
     - The 5 uA diode branch charged the sink-gate filter from VSS and then settled with the
       filter's time constant.
     - The branch at 10 uA (two diode units) and a switch across the filter resistor while PDH is
       high. 0.44 us at ss_cold (0.91 us with the switch alone, 0.74 us with the current alone).
   * - THD at 190 mV peak and 10 MHz rose from 0.14 % to 0.32 % at tt (0.58 % at ff_hot) when the
       buffer's current came down from 90 uA to 49.4 uA at tt to give current to the Gm cells
       (`make buf-large`, schematic). The plan's block budget is 0.2 %.
     - XMI's gm/ID and the output pole move with the current. With fewer sink units, or with
       XMI kept at 160 um, THD and the 30 MHz peaking were both higher than in the chosen sizing.
     - XMI at 320 um (40 fingers of 8 um), 16 sink units of 2.5 uA, XCC at 1.2 pF. Gain at 10 MHz
       1.022 to 1.032, phase margin 52.5 to 58.4 degrees. The THD budget stays open in
       signoff/pending; the whole filter's THD row is judged on its own.
   * - Wake at ss_cold gave no value after the buffer went to 49 uA: BP stayed 5 to 6 mV off its
       settled level to the end of the 8 us after wake (`signoff run signoff/argo.toml`, extracted
       core).
     - VMID rose 8.4 mV during power-down. With XG pulled up, OUT rose to VDD only through XMI and
       the 190 kohm level shift, for several microseconds, and kept kicking node B through XMI's
       gate (now 320 um wide) after VCM had been handed to VMID.
     - XMPO pulls OUT to VDD when PDB falls. Wake 1.03 us, VMID 1.05 mV at entry and 1.60 mV at
       wake (`signoff sim signoff/argo.toml wake --corner ss_cold`, extracted core).

Drawn core
----------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - First LVS of the DAC: every net matched but the resistor, which was not drawn.
     - XRCAS (rhigh) had no place in the DAC rows.
     - The resistor is laid along the switch row, outside its thick-oxide region. The DAC
       matches, 106 devices and 25 ports (`signoff run signoff/core.toml --only drc,lvs`).
   * - First DRC of the DAC: NW.e1 at every PMOS tie and LU.b along the long mirror rows.
     - The wells enclosed the ntap1 ties by 0.4 um (0.62 needed), and the rows had substrate
       ties only at their ends.
     - Wells 0.7 um around every tie, and a substrate tie wherever the next part would end
       more than 30 um past the last one. DRC clean.
   * - Off-grid vias in the Gm cell (V1.a, V2.a, M3.c) and in the capacitor array (TV2.a).
     - Centres of 0.625 um gates and of 17.75 um capacitor units fall on 2.5 nm, and each
       edge of a via was snapped on its own.
     - Every via centre is snapped to the 5 nm grid before its edges are drawn.
   * - Whole core shorted VSS to PDB after the bus order changed.
     - The DAC's straps, which rise into the bus channel, fell 0.2 um from a strap of gm2 that
       comes down into it.
     - The DAC slides sideways until all its straps are 0.8 um clear of every strap from the
       upper row. LVS matches (255 devices, 25 ports).
   * - core_q on the extracted core, attempt 1: Q 10.7 (code 0) and 15.3 (code 31) at tt, BP
       gain +17 and +20 dB, against 1.04 and 1.09 on the schematic
       (`signoff sim signoff/core.toml core --corner tt`).
     - Coupling between the two halves of each Gm cell through adjacent channel tracks and
       edge straps: 85 fF inp_up to inn_up, 79 fF top_a to top_b, 71 fF bottom_a to bottom_b
       in gm1. Without those capacitors the same netlist gave Q 1.00.
     - Tracks of the a and b halves ordered apart, with the supply, bias and power-down
       tracks between them. Q 1.35 and 1.40 at tt.
   * - core_q, attempt 2: Q 1.35 and 1.40 at tt.
     - Long Metal2 tracks at 0.52 um pitch, each running from its devices to a strap at the
       block's edge.
     - A 1.0 um track pitch gave 1.16 and 1.20 at tt. Straps in a corridor in the middle of
       every block with a 0.52 um pitch gave 1.18 and 1.22. Both together, with a 0.8 um pitch
       in the Gm cells, give Q 1.089 to 1.206 over tt, ss_cold and ff_cold at codes 0 and 31,
       3 of 6 values above 1.15, worst 1.206 at ff_cold code 31 (`signoff run
       signoff/core.toml`). The schematic reads 0.983 to 1.061 (`signoff sim
       signoff/core.toml core --schematic -j 2 --out build/layout/core_sch`).
   * - core_q, attempt 3: Gm-cell track pitch 1.2 um and strap pitch 2.0 um. Q 1.093 to 1.213,
       worst 1.213 at ff_cold code 31 (`signoff sim signoff/core.toml core -j 2`), and the
       cell grew from 100.6 x 172.7 to 127.0 x 213.5 um.
     - The coupling inside gm1 fell only from 368 to 341 fF. Most of it sits in the wiring of
       each transistor (source and drain bars and strips, gate bars, stubs), not in the
       channels. At tt and code 0 the extracted netlist reads Q 0.974 with no wiring
       capacitance, 1.028 with only the capacitance to the supplies, and 1.037 with all but
       the coupling inside the Gm cells.
     - Reverted to the 0.8 um pitch. Row stopped after three attempts. Best figure 1.089 to
       1.206 (attempt 2). Cff or gm2's bias ratio has to be refitted on the extracted core,
       or the cells redrawn with shorter local wiring.
   * - Core area 1.503e5 um2 (`signoff run signoff/core.toml`, figure argo_core.area_um2)
       against the plan's 180 x 140 um (2.52e4 um2).
     - Every row has its own wiring channel of one Metal2 track per net, every multi-row net a
       strap, and each PMOS run on one body its own well and tie. The DAC is 216 x 197 um
       against 60 x 40, a Gm cell 101 x 173 um against 40 x 40. The DAC under the whole upper
       row left most of the lower half empty.
     - The capacitor array moved beside the DAC, turned so its straps face the bus channel:
       1.311e5 um2, 338.0 x 387.9 um. Still missed.
   * - Hand-drawn core, first extraction: f0 at code 31 at ss_cold read 11.27 MHz with the
       whole filter against 10.01 MHz on the schematic, and the Gm cell's Gm at code 31 219 uS
       against 191 uS (gm-ac bench at ss_cold with the cell's extracted netlist, `signoff
       extract signoff/core.toml argo_gm`).
     - The pair NMOS XM15 and XM17 are drawn as two 3 um fingers for their common centroid,
       while the schematic gave one 6 um finger. The kit's two-finger device carries more current
       in the cell's loop, which raised the pair current from 18.6 to 21.6 uA and the supply of
       the cell from 146 to 156 uA. LVS compares only the total width, so it matched.
     - The schematic gives both devices two fingers as drawn, which reproduces the extracted Gm
       exactly. The extra Gm was spent on capacitance: the unit went from 11.8 to 12.5 um (C up
       by 1.12), which brought f0 at code 31 at ss_cold back to 9.90 MHz in the core bench
       (`signoff sim signoff/core.toml core`, extracted core with its wells).
   * - Hand-drawn core: the DAC's VDD strap shorted VDD to A, B and VCM after the capacitor unit
       grew.
     - The wider array moved gm2's signal lanes over the DAC's side rail, where the strap rose.
     - The strap steps out of the side rail on Metal4 into the gap beside the leak. LVS matches.
   * - Hand-drawn core: 38 fF from A to B, with 138 fF on A and 110 fF on B (`python3
       layout/coupling.py build/extracted/argo_core.spice --nets A B`, Magic's netlist).
     - The A and B tracks over the array ran 0.8 um apart for about 160 um, and their lanes beside
       each Gm cell were neighbours.
     - A VCM lane between the A and B lanes and 2.5 um between the tracks took A to B down to
       21 fF (127 fF on A, 97 fF on B). After the unit grew to 12.5 um the array's own share rose
       and the totals are 138 fF on A and 110 fF on B. The budget of 100 fF stays open in
       signoff/pending.
   * - Hand-drawn core: the faults check of `signoff run signoff/core.toml -j 3` failed the
       cff_via_open build with "No such file or directory: /tmp/via_stack_code_pre.py".
     - The kit's PCell library writes each preprocessed PCell module under a fixed name in the
       temporary folder and deletes it after loading, so two layout builds at once (the fault
       builds) removed each other's file.
     - `make layout` gives each build a temporary folder of its own through TMPDIR. The faults
       check then caught all three faults in the same run.
   * - Hand-drawn Gm cell: LU.a and LU.b at the NMOS rows in the first DRC.
     - The rows drew substrate ties only in the ring around the NMOS region.
     - Ptap bars under every NMOS row and an ntap bar under the top PMOS row. DRC clean.
   * - Hand-drawn DAC: the script stopped with XIBB drawn with 20 fingers for 10.
     - The buffer's bias had come down to 5 uA, which halved XIBB in the netlist, while the table
       still named the old finger count.
     - XIBB cut across the reference rows in a symmetric pattern. The script refuses a table that
       draws a device with the wrong number of fingers, so such a slip can't reach DRC or LVS.

Drawn core, inner wiring of the Gm cell
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - core_q on the extracted core, after the block netlists changed in the working tree: Q 1.064
       to 1.173, 1 of 6 above 1.15 (ff_cold code 31), with the layout of commit 569392e
       (`signoff run signoff/core.toml -D gds=build/layout2/gds -D lvs=build/layout2 -j 2 --out
       build/layout2/base`).
     - Wiring capacitance on the inner nodes of the Gm cells, not only the coupling between their
       halves. Rerunning the ff_cold code 31 deck with groups of extracted capacitors removed gave
       1.128 without the 124 fF between the two halves of both cells, 1.068 without any capacitor
       between two inner nets, 1.085 without those on inp_dn, inn_dn, col_p and col_n, 1.121
       without those on inp_up and inn_up, and 1.121 without those on top_a and top_b. The
       level-shifted nodes are the most sensitive, about 0.3e-3 of Q per fF.
     - See the three attempts below. Their single-deck figures come from the ff_cold code 31
       deck of that run, rerun in ngspice with the new extracted argo_core in place of the old
       one (scratch script build/layout2/exp/strip.py, not part of the project).
   * - core_q, attempt 1: a Metal2 supply shield between every two signal tracks of the Gm cell.
       Q 1.228 at ff_cold code 31 (deck rerun on build/layout2/shield1) and the cell 40 um taller.
     - The coupling between inner nets fell from 236 to 137 fF in argo_gm, but their capacitance
       to the supplies rose from 412 to 771 fF. To the cell, a supply is as much a load as the
       other half.
     - Shields removed. The Gm cell's straps moved to Metal4 at the same time, which changed
       nothing measurable (236 fF between inner nets before and after) and was kept.
   * - core_q, attempt 2: Gm-cell tracks 0.2 um wide instead of 0.29 um. Q 1.167 at ff_cold code
       31 (build/layout2/w02), and M2.b notches where two vias of one net sit 0.09 um apart on a
       track.
     - The width is a small share of a track's capacitance, which is mostly fringe and crossings.
     - Back to 0.29 um.
   * - core_q, attempt 3: every NMOS power-down switch moved to an end of the row that carries its
       node's track, and the PMOS switches of top_a, top_b, top_a_c, top_b_c, iop_p and ion_p into
       the top mirror rows, so the NMOS switch row and most of the PMOS one are gone. The
       follower and column row moved next to the floating pairs.
     - Met. With the strap pitch of the Gm cell at 0.8 um, Q reads 1.043 to 1.137 (ss_cold code 0 to
       ff_cold code 31) on the extracted core, and argo_gm's wiring falls from 1008 to 863 fF
       (`signoff run signoff/core.toml -D gds=build/layout2/gds -D lvs=build/layout2 -j 2
       --out build/layout2/full2`). The schematic reads 0.968 to 1.038 on the same netlists
       (`signoff sim signoff/core.toml core --schematic -j 2 --out build/layout2/core_sch`).
     - Kept. Putting the output straps (IOP, ION) apart from the input straps with the supply
       straps between them raised Q at ff_cold code 31 from 1.137 to 1.144, because the A to B
       coupling of gm1 adds to Cff, so the ports keep their order. For margin, an empty track
       slot now separates inp_dn, inn_dn, col_p and col_n from their other neighbours, which
       took ff_cold code 31 from 1.137 to 1.129 for 4.8 um more cell height. Final figures, on
       ip/ as changed at 11:14 UTC: Q 1.038 to 1.129, DRC clean, LVS 255 devices and 25 ports,
       argo_gm 863 fF of wiring, 63 fF between its halves (`signoff run signoff/core.toml -D
       gds=build/layout2/gds -D lvs=build/layout2 -j 2 -v --out build/layout2/final2`, and
       `python3 layout/coupling.py build/layout2/final2/netlists/argo_gm.spice`).
   * - Core area 1.315e5 um2 (`argo_core.area_um2`, build/layout2/base) against the plan's
       180 x 140 um (2.52e4 um2).
     - The DAC, 216 x 197 um against 60 x 40 um, sets the width of the lower row and most of the
       height. Each row of the DAC and the Gm cell has its own channel of one track per net.
     - Gm cell 93.9 x 154.2 um (from 100.6 x 173.9), capacitor units 3 um apart instead of 6 um,
       DAC straps at 0.5 um pitch instead of 0.6 um (0.45 um gave M3.b at the bus vias), and the
       upper row slid over the lower straps instead of the DAC under the upper ones: 1.194e5 um2,
       319.1 x 374.2 um, with the Gm cell at 93.9 x 159.0 um (build/layout2/final2). Still missed
       by a factor of 4.7. The DAC's rows are long because its mirror devices have 1 um wide,
       4 um long fingers (XREF, XIBR and XIBB 20 fingers, XR3 26, about 100 um per device), so
       the DAC cannot come near 60 x 40 um unless ip/argo_dac.spice draws them with fewer, wider
       fingers.

Bias start-up (argo_gm, argo_dac)
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Start-up 1.60 us at ss_cold and 1.36 us at ff_cold, code 0 (``signoff sim
       signoff/argo.toml start --corner ss_cold --at code=0 -j 2 --out build/start/base_ss_cold``).
     - The bias lines slew from the rails one after the other on currents of 1 to 2.5 uA: the
       DAC's base gate, then IBT, bias_n, casc_p and casc_n of each Gm cell.
     - MOS capacitors on IBT, casc_p, bias_n and casc_n of argo_gm and on the DAC's base gate,
       switched by the wake edge, with the old release delay: ss_cold 1.28 us, the bias lines
       settled by 0.5 us and the release bump at 1.29 us set the figure. Release cap then cut to
       17 x 17 um: ss_cold 0.74, ff_cold 0.41, tt 0.50, ss_hot 0.60, ff_hot 0.33 us
       (build/start/a1_*, a3_start).
   * - With the capacitors, wake at ss_cold read 1.58 us (limit 2) and the DAC's stack nodes
       still sat at -0.28 V in power-down (wake bench, build/start/a3_wake). The Gm cells' ties
       (XM55 to XM68) were in, and the whole filter's operating point converged at every corner
       and at codes 0 and 31 (build/start/a3_q) with rshunt=1e10.
     - The base gate's kick couples down again at entry, and the stack nodes under the base gate
       and the reference gate float once both gates fall.
     - XOFFBASE pulls the base gate to VDD in power-down instead of VSS, and the DAC's kick was
       removed. The base-gate legs now hold their stack nodes at VSS, and the release cap went
       to 13 x 13 um: start-up 0.25 to 0.51 us, wake 1.51 us.
   * - Wake at ss_cold 1.51 us, over the 1.5 us budget (limit 2 us).
     - VMID drifts 5.1 mV below its settled value during the 20 us power-down (1.6 mV 2 us after
       entry), against 1.6 mV at entry before, so BP takes 1.5 us to come within 5 mV.
     - Not in the Gm cells or the DAC. The same wake deck with the simulator's node shunts at 1e12
       ohm instead of the configuration's 1e10 ohm leaves VMID 1.47 mV low at the end of power-down and reads
       0.80 us with the cells before the DAC's sixteen ties (build/start/wprobe, schematic,
       ss_cold). The original
       gm and DAC netlists with the new release show the same 5.5 mV drift, so it is not caused by
       the new devices. A drift of that size over the divider's 1.7 Mohm means roughly 3 nA drawn from the tap, which
       fits the shunts (estimate, not measured). The configuration's shunts are now 1e11 ohm.

Verilog-A model
---------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - First model bench at tt: the model read f0 1.3 % high at code 0 (2.245 against
       2.217 MHz) and Q 1.003 against 0.987, model.f0_err_pct 1.29 (`signoff sim
       signoff/argo.toml model --corner tt`, extracted core). The row was met.
     - The drawn core couples A to C by about 26 fF, which the model left out. Solving the
       fixture with the measured admittance matrix and that element set to zero moved f0 by
       0.8 % and Q by 0.5 %.
     - A capacitor cac from A to C in the model, read from the reciprocal A-C elements.
       model.f0_err_pct fell to 0.48 % at tt and reads 0.34 to 1.13 % over the five corners.
   * - The first model bench took 4 minutes per corner, 106 s of it in the forced deck at
       code 31, where every AC and DC analysis fell back on gmin stepping.
     - The forced deck started from the core fixture's operating point through .nodeset, but
       the reference's output behind the series VCM source is a node that the fixture does
       not have, so it started at 0 V.
     - A nodeset on that node and on the forced side of every pin. The forced deck takes
       about 11 s per code and the bench about 2 minutes per corner.
   * - The model's Q reads 0.8 to 2.1 % above the transistors' at codes 0, 16 and 31 at every
       corner (model.q_err_pct 14.10 at ff_hot against 11.8 from the transistors' Q at code
       31, `signoff sim signoff/argo.toml model -j 2 --out build/model/five`). Not mended;
       model_q is met.
     - Above f0 the cells' transconductances fall faster in magnitude than one lag with
       their phase allows: the model's gm1 and gm2 terms read 1.2 to 1.5 % high at 2.7 f0 at
       code 16 while they match within 0.2 % at f0, and one lag per cell cannot follow. Tried
       offline on the tt admittances of that run: a narrower band (f0/1.3 to 1.3 f0) moved Q by
       -0.04 %; fitting cff, tau1 and tau2 to the fixture response solved from the measured
       matrix moved it by under 0.1 %; a least-squares fit of every parameter to the matrix
       raised it by 1.0 %; a response fit that also freed the Gm terms, ga and the node
       capacitances matched Q but drove ga to -40 to -80 times its value, so it was not used.
     - None. The difference is stated in doc/model.rst.
