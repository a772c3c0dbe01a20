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
     - tune bench at all five corners in the sign-off run: S at code 0 is 2.51/1.99 MHz = 1.26 (ff_cold over ss_hot), and every tune row is met. The crossing with a constant IREF (make crossing-iref, schematic) gives S = 3.06/1.74 MHz = 1.76, and its rows are still met, but f0 at code 0 at ff_cold (3.06 MHz) lies only 2 % below the 3.135 MHz edge of the 3 MHz window.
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
     - q bench prints LP DC in every mismatch sample (within -85 to +91 mV of VCM at tt, above the +-60 mV budget in some samples), wake bench runs a tone, 20 us of power-down and the wake at ss_cold (1.07 us, met), both in the sign-off run.
   * - DR-5
     - serious
     - With IREF opened in power-down, an ideal bench source has no DC path and drives the pin past a rail.
     - argo_dac opens IREF and clamps it to VDD in power-down. The bench mirror has real compliance and the IREF branch is counted in the power and power-down figures.
     - pd bench at ff_hot prints V(IREF) in the sign-off run.
   * - DR-6
     - serious
     - The OTA's release charge on a 1.7 to 2 Mohm tap is still mostly there after 2 us.
     - Tap capacitor of 10 pF, OTA power-down state chosen for a small release charge and a compensating PMOS on VMID.
     - wake bench prints vmid_entry_mv and vmid_wake_mv in the sign-off run. The entry excursion is about 8 mV, above the 2 mV budget, and the wake row is still met.
   * - DR-7
     - serious
     - In moderate inversion at code 0 the Gm mismatch makes 3 sigma of Q about 9 %.
     - Device areas chosen against the excess phase, pedestal bias at code 0.
     - 10-sample Gm spread at code 0 (make gm-sweep, 6.6 %) and the q bench with 10 samples at every corner in the sign-off run. q_ends is missed in 4 of 100 samples and is listed in signoff/pending.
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
     - noise bench in the sign-off run (missed, 237 to 370 uV, listed in signoff/pending). Contributions were read once from .noise runs at tt outside CI: the Gm cells dominate, the VCM line adds about 35 uV and the buffer about 75 uV.
   * - DR-12
     - minor
     - f0 at code 0 at ss_cold is 1.5 to 1.7 MHz, so filter settling takes about 0.8 us.
     - Wake budget of 1.0 us bias and 0.5 us settling from held nodes.
     - wake and start benches at ss_cold in the sign-off run. Wake is met (1.07 us), start-up is missed (1.37 us) and listed in signoff/pending.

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
     - Not built. The core is not drawn yet, and the case stands in signoff/pending.
   * - R2-2
     - serious
     - After supply-on with PD high, the divider (1.7 Mohm) charges about 21 pF with a 36 us time constant, so a PD released after 20 us wakes into a wrong mid-rail.
     - The datasheet sets a least PD-high time after VDD is valid, from the slowest VMID settling, and the supply-on bench wakes after that time.
     - ramp bench (row wake_supply_on of the project's configuration) at ss_cold in the sign-off run, met at 1.42 us with VMID 1.4 mV off at release. vref_ramp (make vref-ramp) gave 354 us from VDD valid to VMID within 5 mV at ss_cold.
