Design review
=============

The plan was reviewed before any design work by reading and hand calculation, and again later
on the plan and the limits alone. Every finding below is kept with the fix that the design
carries and the test or run that covers it. A finding counts as covered only where its run has
been made, and the last column says which run that was.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 30 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run, and its state
   * - DR-1
     - blocker
     - The corner spread of f0 at one code (S = 1.80 to 1.85 with a constant reference) exceeds what the 5.37 span covers.
     - IREF is PTAT (10 uA at 27 C). The benches feed it as an ideal PTAT current into a PMOS mirror with real compliance.
     - tune bench at all five corners in the sign-off run, and the constant-IREF crossings ss_hot_const_iref and ff_cold_const_iref of ``make crossings`` (doc/crossings.rst, extracted core), where ss_hot_const_iref misses tune_10mhz (9.40 MHz at code 31, crossing_const_iref in signoff/pending).
   * - DR-2
     - blocker
     - A 17 % current step at a range start stays within 10 % in f0 only above an inversion coefficient of about 6, which the 2.7 V stack cannot hold at code 31.
     - Fixed pedestal P = 1.5 uA beside the tuned current, DAC law unchanged. Level-shifting followers and columns, PMOS in source-tied wells, low-voltage cascode mirrors.
     - gm sweep at five corners (make gm-sweep, doc/blocks/argo_gm.rst) and the tune bench at five corners in the sign-off run.
   * - DR-3
     - blocker
     - An NMOS-input flipped voltage follower in the substrate has a gain near 0.8, so func.gain_db misses -1 dB.
     - PMOS-input follower in its own n-well tied to its source, and C2 = C1 less the parasitic of node B.
     - AC of argo_buf alone with 1 pF at every corner (make buf-ac, doc/blocks/argo_buf.rst), func bench at every corner in the sign-off run.
   * - DR-4
     - serious
     - Node C is an open integrator, so the summed output offsets drive LP to a rail, and the hold dumps C3's charge onto the divider tap at PD entry.
     - argo_leak from C to VCM, biased from a tenth of the tuned bias with a tail of four times that, cascoded Gm cell outputs with equal mirror vds, a 12 pF tap capacitor, a 20 us least power-down, and A, B and C held to VCM until a delayed release after PD falls.
     - q bench prints LP DC in every mismatch sample, and the wake bench runs a tone, 20 us of power-down and the wake at ss_cold, both in the sign-off run: LP within -74 to +50 mV of VCM over the 100 samples (extracted), inside the plan's +-60 mV only on the upper side; wake 0.96 us at ss_cold.
   * - DR-5
     - serious
     - With IREF opened in power-down, an ideal bench source has no DC path and drives the pin past a rail.
     - argo_dac opens IREF and clamps it to VDD in power-down. The bench mirror has real compliance and the IREF branch is counted in the power and power-down figures.
     - pd bench at ff_hot prints V(IREF) in the sign-off run.
   * - DR-6
     - serious
     - The OTA's release charge on a 1.7 to 2 Mohm tap is still mostly there after 2 us.
     - Tap capacitor of 10 pF, OTA power-down state chosen for a small release charge and a compensating PMOS on VMID.
     - wake bench prints vmid_entry_mv and vmid_wake_mv in the sign-off run: 3.9 mV at entry and 2.2 mV at wake at ss_cold on the extracted core, and 5.5 mV at entry at the 3.3 V slow crossings (doc/crossings.rst), both listed in signoff/pending.
   * - DR-7
     - serious
     - In moderate inversion at code 0 the Gm mismatch makes 3 sigma of Q about 9 %.
     - Device areas chosen against the excess phase, pedestal bias at code 0.
     - 10-sample Gm spread at code 0 (make gm-sweep, schematic, 6.0 %) and the q bench with 10 samples at every corner in the sign-off run: 1 of 100 values outside, 0.846 at ss_cold code 0, listed in signoff/pending.
   * - DR-8
     - minor
     - The typical curve is not centred between the corner extremes.
     - Centre from the five-corner tune run so that ff_cold at code 0 and ss_hot at code 31 keep equal margins.
     - tune bench at ss_hot and ff_cold in the sign-off run.
   * - DR-9
     - minor
     - A 5.6 Mohm divider draws 0.9 uA at ff_hot.
     - 6.8 Mohm divider of rhigh.
     - pd bench at ff_hot in the sign-off run.
   * - DR-10
     - minor
     - Node swings of 164 mV at Q = 1.09 leave a 150 mV compliance window.
     - Compliance budget of VCM +-190 mV.
     - gm sweep prints the least saturation margin over +-190 mV. The thd bench does not print margins.
   * - DR-11
     - minor
     - The OTA follower's noise and separately mirrored outputs raise the noise total to about 195 uV.
     - Budget corrected.
     - noise bench in the sign-off run (see R3-1). make noise-breakdown (schematic) gives each device group's share, recorded in doc/blocks/argo_gm.rst.
   * - DR-12
     - minor
     - f0 at code 0 at ss_cold is 1.5 to 1.7 MHz, so filter settling takes about 0.8 us.
     - Wake budget of 1.0 us bias and 0.5 us settling from held nodes.
     - wake and start benches at ss_cold in the sign-off run, with the final DC taken after VMID has settled: start-up 0.34 to 0.70 us at the five corners and wake 0.96 us at ss_cold, extracted core (tt start-up 0.52 us from signoff sim with the 1e10 ohm shunts, the rest with 1e11 ohm).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 30 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run, and its state
   * - R2-1
     - serious
     - THD, noise and wake-up are judged on schematics only, so wiring capacitance inside the drawn core could raise THD past 1 % unseen.
     - A configuration of kind analog for argo_core that reruns thd, noise and wake with the extracted core inside the whole circuit.
     - signoff/argo.toml lists argo_core with its drawn layout, so thd, noise, wake and every other row run with the extracted core (C only); signoff/core.toml runs DRC, LVS and core_q on it: signoff/core.toml gives SIGNOFF PASS.
   * - R2-2
     - serious
     - After supply-on with PD high, the divider (1.7 Mohm) charges about 21 pF with a 36 us time constant, so a PD released after 20 us wakes into a wrong mid-rail.
     - The datasheet sets a least PD-high time after VDD is valid, from the slowest VMID settling, and the supply-on bench wakes after that time.
     - ramp bench (row wake_supply_on of the project's configuration) at ss_cold in the sign-off run, met at 1.42 us with VMID 1.4 mV off at release. vref_ramp (make vref-ramp) gave 354 us from VDD valid to VMID within 5 mV at ss_cold.

Review of the filter as first built
-----------------------------------

The filter as first built was reviewed on its netlists, benches and sign-off run, with the
noise, power, wake, start, q (30 samples) and tune benches rerun at corners and six crossings.
The plan was then reviewed once more on the specification and the limits alone. Figures in the
last column are from the sign-off run named there, judged with the extracted core unless it
says schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 30 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run, and its state
   * - R3-1
     - blocker
     - BP noise 286 / 320 uV at tt and 334 / 369 uV at ff_hot (3 / 10 MHz codes) against 300 uV. Each cell's output noise is 18 to 23 times 4kT Gm, mostly from the level-shift followers, columns and mirrors.
     - The DAC feeds a third of I+P into each cell's bias diode, whose copies run at three times its density; every copy is scaled by 1.2 and the followers by 1.8; C1 to C3 scaled with the cells. Lower gm/ID in the column sinks and top cascodes does not fit the ss_hot headroom.
     - noise bench at every corner in the sign-off run: 286 / 321 uV at tt, 311 / 345 uV at ss_hot and 333 / 372 uV at ff_hot on the extracted core, missed and listed in signoff/pending. The reworked cell gave 239 / 271 uV at tt and 279 / 312 uV at ff_hot on the schematic before C1 to C3 were cut by 21 % and gm2's bias lowered for the extracted core, and 278 / 314 uV at tt on the schematic after. The noise breakdown bench (make noise-breakdown, schematic) gives each device group's share before and after in doc/blocks/argo_gm.rst.
   * - R3-2
     - blocker
     - Q at code 0 with mismatch: 4 of 100 samples outside 0.85 to 1.15; Gm sigma at code 0 is 6.6 %.
     - Not reached. Larger mirrors (2.56 times the area) brought the copy-ratio sigma to 3.2 % and the Gm sigma to 5.0 % but added 1.7 degrees of lag that Cff could not take back; a larger bias chain gave 5.7 %; mirrors at twice the length on the drawn core cut the Q sigma at code 0 by about 28 % but raised the nominal Q by 7 to 14 % and were not refitted. None was kept. The Gm sigma at code 0 is 6.0 %.
     - q_ends in the sign-off run: met, 0.872 to 1.101; the spread over 30 samples is R7-1. make gm-sweep (schematic, 10 samples at tt) prints the Gm sigma and sigma(Gm+/Gm-).
   * - R3-3
     - serious
     - Start-up 1.22 us at ss_cold and 1.19 us at ff_cold: the bias lines slew from the rails one after another, the hold releases late and its delay capacitor draws a supply bump.
     - MOS capacitors step IBT, bias_n, casc_p and casc_n of each Gm cell to their working level on the wake edge; the DAC's base gate is held at VDD in power-down; the release delay draws nothing from VDD and releases A, B and C 0.25 to 0.52 us after PD falls.
     - start bench at every corner in the sign-off run: 0.28 to 0.70 us at the five corners on the extracted core, against 1.22 and 1.19 us before, and 0.39 to 0.70 us at the ten crossings (make crossings).
   * - R3-4
     - serious
     - The wake and ramp benches judged against a final value that had not settled (1.07 us read, 1.39 us against the settled DC).
     - Both benches take the final DC from a settled operating run at the same code, which must move less than 0.5 mV per us.
     - wake (row wake) and ramp (row wake_supply_on) in the sign-off run: wake 0.96 us at ss_cold on the extracted core; wake_supply_on not read for this table.
   * - R3-5
     - serious
     - BP is driven to VDD in power-down and moves VMID by 5.8 mV at ss_cold through the buffer input and the hold.
     - The buffer is turned off at the start of the sequenced entry while A, B and C are tied to VCM and the OTA still drives it, so the OTA takes the kick. BP itself still goes to VDD in power-down: a level near its working point needs a divider tap that dumps about 5 mV on VMID, or more current than the power-down limit leaves. It is listed in signoff/pending.
     - wake bench prints vmid_entry_mv and vmid_wake_mv. On the extracted core the bias removal dumped charge on VCM (3.9 mV at entry at ss_cold, 5.5 to 5.8 mV at the 3.3 V crossings, where wake then missed). XCPV in argo_hold returns that charge: 1.09 mV at entry and 2.15 mV at wake at ss_cold (signoff sim signoff/argo.toml wake), 1.15 to 1.68 mV at entry and 1.85 to 2.61 mV at wake at the crossings (make crossings). The wake step stays above the 2 mV budget and is listed in signoff/pending.
   * - R3-6
     - minor
     - Nodes float in power-down, one 146 mV below VSS at ss_cold.
     - Minimum ties on every such node of the Gm cells, the DAC, the reference and the decoder.
     - pd and wake benches print the lowest node voltage in power-down: the wake run at ss_cold gives the lowest node in power-down at -50 mV on the extracted core, against -281 mV before the ties.
   * - R3-7
     - minor
     - The noise bench read one data file for both codes, and the pd bench started in power-down.
     - Every data file is removed before the run that writes it and a run that writes none fails; the pd bench enters power-down from operation.
     - tests/test_spicerun.py and the pd bench in the sign-off run.
   * - R3-8
     - minor
     - Records: a pending reason, DR-12's state and comments in argo_buf, argo_gm and argo_vref disagreed with the devices or the run; block benches named the kit's path.
     - Corrected. Block benches read $PDK_ROOT.
     - reading of the files named.
   * - R3-9
     - minor
     - The DAC fold devices kept 19 mV above saturation at code 31 at ss_cold.
     - The PMOS cascode diode is 1u/8u; the fold devices keep 145 mV at ss_cold and 190 mV at tt.
     - make dac-law at five corners (schematic), doc/blocks/argo_dac.rst.
   * - R3-10
     - note
     - The BP gain spreads from -2.3 to +0.7 dB across samples at code 0, and the BP response levels off near -18 dB far above f0 (Cff).
     - Stated in doc/datasheet.rst, whose tables give the gain spread per corner at both end codes and the stopband floor at code 0, generated by `make datasheet` from the sign-off run.
     - q bench prints gain_db per sample; the tune bench's sweep gives the floor (extracted core).
   * - R4-1
     - serious
     - The Q budget (+-7 % nominal, +-12 % at 3 sigma) exceeds +-15 %, and gm1's two output copies spread 1.4 : 1.
     - Nominal Q 0.956 to 1.055 on the extracted core at both end codes and five corners (signoff sim signoff/argo.toml q --samples 0 --at code=0,31), 0.005 outside +-5 % at ff_hot code 31; sigma(Gm+/Gm-) of argo_gm1 is 2.79 % against 2 %, see R7-1 and q_budget in signoff/pending.
     - q_ends with its samples; make gm-sweep.
   * - R4-2
     - serious
     - Headroom at ss_hot: a current source sized to the cold corner runs out of room hot.
     - Checked at ss_hot in the gm sweep; the column sinks and top input cascodes set the limit, so their gm/ID was not lowered. At code 31 XM20 keeps -43 mV, XM11 -24 mV and XM18 -13 mV at ss_hot with +-190 mV on the input, listed in signoff/pending.
     - make gm-sweep at five corners (schematic); thd at every corner in the sign-off run: 0.86 to 1.30 %, missed at ff_cold and ss_cold (signoff/pending).
   * - R4-3
     - serious
     - Power-down entry with a tone running moves VMID by 11 mV when A, B, C and VCM are tied to VMID at once.
     - Sequenced entry: A, B and C tied to VCM while the OTA drives it, bias removed and VCM tied to VMID 0.65 to 1.7 us later.
     - wake bench (tone running into power-down), vmid_entry_mv: see R3-5.
   * - R4-4
     - serious
     - The drawn core needs a locked configuration.
     - signoff/core.toml includes the locked signoff/core.limits.toml.
     - signoff run signoff/core.toml: SIGNOFF PASS.
   * - R4-5
     - minor
     - Cff was left out of the capacitor scaling.
     - Cff is scaled with C1 and C2 and refitted on the extracted core (0.35 pF), with gm2's bias lowered to 0.53 of gm1's.
     - q bench at every corner: nominal Q 0.953 to 1.059 on the extracted core, 0.874 to 0.921 on the schematic.
   * - R4-6
     - minor
     - 400 us of PD after supply-on leaves VMID 1.8 mV off.
     - The least PD-high time after supply-on is 500 us; make vref-ramp puts VMID within 1 mV at 458 us at ss_cold (schematic).
     - ramp bench (row wake_supply_on): least PD-high time after supply-on set to 500 us; 0.94 us at ss_cold in the sign-off run on the extracted core.
   * - R4-7
     - minor
     - A 9.7 % step can leave the nearest code 4.7 % from 10 MHz.
     - Not reached: the largest step is 9.94 % (ff_cold) in the sign-off run and 9.996 % at the ff_2v7_cold crossing, above the 9.2 % budget, while the codes nearest 3 and 10 MHz lie within 3.36 % (tune_10mhz at ff_cold), inside 4.5 %; listed in signoff/pending as a budget.
     - tune at every corner in the sign-off run.

Review of the drawn core and of plan version 4
----------------------------------------------

The filter with its first drawn core was reviewed on its extracted netlists and sign-off run
(R5), and plan version 4 once more on the specification and the limits alone (R6). The last
column names the run that covers each finding, on the hand-drawn core with its n-well junctions
unless it says schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 30 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run, and its state
   * - R5-1
     - blocker
     - Noise 333 / 372 uV at ff_hot (3 / 10 MHz codes) on the first drawn core, whose wiring forced C1 to C3 down 21 % and gm2 to 0.53 of gm1.
     - Compact hand-drawn core; C back and scaled by 1.12 (12.5 um unit), gm2 at 0.78, the buffer at 49 uA and the current given to the cells.
     - noise in `signoff run signoff/argo.toml`: met, at most 260.3 / 293.0 uV (ff_hot). The plan's 275 uV budget stays open (noise_budget in signoff/pending).
   * - R5-2
     - blocker
     - Q mismatch at code 0 about three times its budget.
     - Not addressed here beyond the compact, matched drawing.
     - q_ends in `signoff run signoff/argo.toml`: met, 0.872 to 1.101 over the 100 fixed samples; the 30-sample spread is R7-1.
   * - R5-3
     - serious
     - Source-tied wells simulated nowhere.
     - layout/wells.py adds each well's junction to Magic's netlist (make wells), signed off through the extracted key; pending row well_junctions starts with 'tool:'.
     - core_q and every row of both configurations run on that netlist (27 wells, 1,508 fF); tests/test_wells.py.
   * - R5-4
     - serious
     - Layout not matched and not compact (Gm cell 94 x 178 um, 959 fF; core 1.27e5 um2).
     - Hand placement from tables (layout/gm.py, dac.py, caps.py, argo_core.py), common-centroid pairs, interleaved mirrors and DAC legs, one capacitor unit with a dummy ring, guard rings.
     - `signoff run signoff/core.toml`: SIGNOFF PASS; argo_gm1 6,206 um2 and 480 fF, argo_gm 5,965 um2 and 454 fF, argo_dac 14,793 um2, argo_core 50,154 um2. Missed: 6,000 um2 in argo_gm1, 50,000 um2 in the core, 300 fF in the Gm cells, 100 fF on A and B (140 / 115 fF), PMOS cascodes not interleaved (signoff/pending).
   * - R5-5
     - serious
     - 8 to 10 mV of rail drop on 0.2 um straps.
     - 4 um Metal4 rails with pins at their middle, Metal5 straps, via arrays at every joint.
     - Drop worked per rail in doc/layout.rst from the kit's sheet resistance: at most 1.78 mV (VSS to the DAC) at code 31 at ff_hot.
   * - R5-6
     - serious
     - BP goes to VDD in power-down.
     - Not addressed. The buffer's output is now pulled to VDD at once at entry, so it no longer disturbs VMID after the handoff.
     - wake in `signoff run signoff/argo.toml`: 1.07 us at ss_cold, VMID 1.21 mV at entry and 1.60 mV at wake. bp_pd_level stays in signoff/pending.
   * - R5-7
     - minor
     - layout/rules.py copied checks that the sign-off makes.
     - Removed with its tests and `make rules`; doc/layout.rst names the kit deck the sign-off runs.
     - reading of doc/layout.rst and of drc/front.log and drc/back.log of the core run.
   * - R5-8
     - minor
     - gmin stepping at every code; `make main` 10 minutes.
     - Not reached. Node sets, source stepping and an optran start did not converge directly, and stepping the code without a reparse gave no clear gain (doc/failures.rst).
     - open (operating_point_speed in signoff/pending); run times in README.
   * - R5-9
     - minor
     - Records: layout figures, the rhigh body's floating net, single wide buffer fingers, XM16 and C2 comments.
     - doc/layout.rst quotes the core run; XMI is 40 fingers of 8 um and XMSH 6 of 6 um; comments corrected. The rhigh body node is Magic's and stays as a 'tool:' row.
     - reading; dac_rhigh_body in signoff/pending.
   * - R5-10
     - note
     - Held-out figures met; supply rejection weak.
     - No change.
     - none in this round.
   * - R6-1
     - serious
     - C values predate the cells' 1.2 scaling.
     - C1 = C3 = 2.36, C2 = 2.83, Cff = 0.47 pF (12.5 um unit), above the plan's 2.18 / 2.28 / 0.42; C2 took a twelfth unit with argo_gm1.
     - tune at ss_cold: f0 at code 31 9.83 MHz (`signoff run signoff/argo.toml`).
   * - R6-2
     - serious
     - Power against noise.
     - Buffer 49.4 uA at tt; the Gm cells carry the rest.
     - power 1.484 mW at code 31 at tt, within the plan's 1.55 mW; noise as R5-1.
   * - R6-3
     - blocker
     - f0 at code 31 at ss_cold falls below the 10 MHz window with wiring, wells and Cff.
     - Budget of 9.8 MHz after every refit; the capacitors grew only as far as that allows.
     - 9.83 MHz at ss_cold (whole filter) and 9.75 MHz in the core bench.
   * - R6-4
     - serious
     - Q budget and mirror areas.
     - gm1's damping cell argo_gm1 with four and two times the mirror area (R7-1).
     - q_ends met (R5-2); q_ends_3sigma and the budgets in signoff/pending.
   * - R6-5
     - serious
     - BP trickle in power-down.
     - Not addressed in this round.
     - bp_pd_level in signoff/pending.
   * - R6-6
     - minor
     - Headroom budget at ff_hot.
     - Stated in the budget row.
     - headroom_budget in signoff/pending, from the gm sweep before the pair NMOS took two fingers.
   * - R6-7
     - minor
     - gm2 at 0.78 scales its offset.
     - The leak scaled by 1.47 with gm2.
     - LP DC -131 to +127 mV over the q samples, against +-60 mV (lp_dc_budget in signoff/pending).
   * - R6-8
     - minor
     - Power-down sum near the limit.
     - Stated; the shunts' share is given in README.
     - pd_total 1.19 uA at ff_hot in `signoff run signoff/argo.toml`.
   * - R6-9
     - minor
     - Drawing before resizing draws twice.
     - Kept. The placement reads device sizes, so the capacitor unit and the pair's fingers changed without a new table.
     - none
   * - R6-10
     - minor
     - An extraction that names the extracted key returns the named file; wells counted with the wiring.
     - Magic's netlist from layout/magic.toml, which does not name the key; the Gm cell's wiring figure excludes the wells.
     - core configuration (argo_gm.wiring_fF from Magic's netlist).

Review of the hand-drawn core
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 30 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run, and its state
   * - R7-1
     - blocker
     - Q at code 0 leaves 0.85 to 1.15 over 30 samples; the ten fixed samples hide it.
     - Row q_ends_3sigma; damping cell argo_gm1 with larger mirrors.
     - q_ends_3sigma in the sign-off run: missed at tt, ss_cold, ff_cold (signoff/pending).
