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

The table below comes from one ``make crossings`` run on the design as it stands, with
argo_gm1 in the extracted core. The wake bench reads 0.71 to 1.27 us. VMID moves 0.97 to 4.10
mV at power-down entry (most at ff_2v7_hot and ss_hot_bcs, with bcs passives and hot) and 1.27
to 2.38 mV at wake, against the plan's 2 mV (vmid_entry_budget in signoff/pending); wake still
settles within 5 mV in time at every crossing.

The largest tuning step stays within its limit at every crossing, but reads 9.996 % at
ff_2v7_cold, next to the 10 % limit. With a constant 10 uA IREF, which the pin table does not
allow, ss_hot_const_iref misses the 10 MHz window: f0 at code 31 falls to 9.40 MHz, 6.0 % below
10 MHz, because at 85 C the constant reference is 16 % below the PTAT one. It is listed in
signoff/pending. ff_cold_const_iref keeps a code within 4.5 % of both 3 and 10 MHz.

.. include:: crossings_table.rst
