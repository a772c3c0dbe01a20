Crossings
=========

The five sign-off corners pair slow transistors with slow passives, low supply and the
temperature ends, and fast with fast. The crossings below take the other combinations that the
specification's ranges allow: each process at the other supply, tt transistors with either set
of passives, fast transistors with slow passives and the reverse, and the constant-IREF case at
the two ends of the f0 spread. They are kept in ``benches/crossings.toml`` beside the locked
corners, so that the same benches and cells run there, and are not part of CI.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD (V)
     - Temperature (C)
     - Passives
     - IREF
   * - ss_3v3_cold
     - ss
     - 3.3
     - -40
     - wcs
     - PTAT
   * - ss_3v3_hot
     - ss
     - 3.3
     - 85
     - wcs
     - PTAT
   * - ff_2v7_cold
     - ff
     - 2.7
     - -40
     - bcs
     - PTAT
   * - ff_2v7_hot
     - ff
     - 2.7
     - 85
     - bcs
     - PTAT
   * - tt_wcs
     - tt
     - 3.0
     - 27
     - wcs
     - PTAT
   * - tt_bcs
     - tt
     - 3.0
     - 27
     - bcs
     - PTAT
   * - ff_cold_wcs
     - ff
     - 3.3
     - -40
     - wcs
     - PTAT
   * - ss_hot_bcs
     - ss
     - 2.7
     - 85
     - bcs
     - PTAT
   * - ss_hot_const_iref
     - ss
     - 2.7
     - 85
     - wcs
     - 10 uA constant
   * - ff_cold_const_iref
     - ff
     - 3.3
     - -40
     - bcs
     - 10 uA constant

Results
-------

``make crossings`` runs the tune, func, start, wake (code 0) and q (codes 0 and 31, nominal,
no mismatch samples) benches at every crossing with ``signoff sim`` and writes the table below.
The whole filter is simulated with the extracted core (``make layout`` first), as in the sign-off
run.
The rows that ``signoff sim`` reported as missed are named in the last column against the
specification's limits.

Every crossing has been run on the design as it stands. The tune and q columns come from
``make crossings`` before XCPV was added to argo_hold, and the func, start and wake columns from
``python -m meas.crossings --benches func start wake`` after it. XCPV is 36 fF from the static PD
line to VCM, so it leaves the AC benches unchanged. Before XCPV the wake row missed at every
3.3 V crossing with wcs passives: 3.11 us at ss_3v3_cold, 2.22 us at ss_3v3_hot and 5.70 us at
ff_cold_wcs, because the bias removal at power-down entry dumped charge onto VCM that pulled
VMID 5.3 to 5.8 mV low (doc/failures.rst). With XCPV VMID moves 1.2 to 1.7 mV at entry at
every crossing, and wake reads 0.54 to 0.94 us.

The largest tuning step stays within its limit at every crossing, but reads 9.996 % at
ff_2v7_cold, next to the 10 % limit. Both constant-IREF crossings still have a code within
4.5 % of 3 MHz and one within 4.5 % of 10 MHz, although f0 at code 31 falls to 9.80 MHz at
ss_hot_const_iref, 2.0 % below 10 MHz.

.. include:: crossings_table.rst
