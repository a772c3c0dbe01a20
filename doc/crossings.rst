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

Only ss_3v3_cold and ss_3v3_hot have been run on the design as it stands. The tune run at
ss_3v3_hot was stopped before it ended, so its three tune columns read "failed", and the other
eight crossings have not been run. Both 3.3 V slow crossings miss the wake limit (3.12 and
2.23 us against 2 us), because VMID moves 5.5 mV at the power-down entry at 3.3 V against
1.6 mV at 2.7 V. That case is not mended and stands in signoff/pending.

.. include:: crossings_table.rst
