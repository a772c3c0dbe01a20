Planted faults
==============

A planted fault is a slip that a designer could make in a circuit or in the layout script,
kept as a patch under tests/faults. The sign-off run applies each patch to a copy of the
project, runs the patch's build, reruns the one check that must catch it and passes the
faults check only if that check fails in the copy. The design itself never contains a fault,
and no fault is a switch in the product. Each patch begins with a few lines that say it is a
deliberate test bug and which slip it plants, and `patch` skips them.

The faults are listed as ``[[fault]]`` entries in the configuration whose check catches them.
A fault reruns its row at every corner of that configuration, so every fault is aimed at a
short bench or at a layout check.

.. list-table::
   :header-rows: 1

   * - Patch
     - Slip
     - Caught by
   * - tests/faults/gm_ion_fingers.patch
     - The ION output copies of argo_gm1 (XM31, XM33), gm1's damping output, are entered with
       three fingers instead of four, in the netlist and in that cell's mirror rows of
       layout/gm.py, where the fourth finger becomes a dummy. The ION copy then runs at 1:1 while
       IOP stays at 1.39.
     - spec:core_q in signoff/core.toml (Q at node B of the extracted core, 0.85 to 1.15)
   * - tests/faults/cff_via_open.patch
     - The line of layout/caps.py that drops Cff's bottom plates onto their Metal4 tracks on A is
       left out, so those plates float.
     - lvs:argo_core in signoff/core.toml
   * - tests/faults/c2_unit_count.patch
     - C2 is entered with ten units instead of twelve: two unit lines are missing from the
       netlist and their places in the array's pattern hold dummies. The layout follows the
       netlist, so DRC and LVS stay clean.
     - spec:core_q in signoff/core.toml

The core_q entries use ``build = "make wells"``, which redraws the layout and rebuilds its
netlist with the n-well junctions, so core_q judges the extracted core with the slip drawn into
it. cff_via_open uses ``build = "make layout"``, because Magic's extraction stops at the open net
that LVS then reports. The fault builds run at the same time, each layout in a temporary folder
of its own (the Makefile's layout target), because the kit's PCell library writes its
preprocessed modules under a fixed name there.

Figures
-------

The figures come from the faults check of `signoff run signoff/core.toml -j 2` (in `.ci/run`) on the extracted
core with its wells (build/signoff/core/faults), with argo_vref and argo_buf as schematics in the
core bench. Mismatch was not simulated. The check reported all three faults caught (3 of 3, 121 s)
and the configuration ended in SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Fault
     - Check
     - Without the patch
     - With the patch
   * - gm_ion_fingers
     - core_q, codes 0 and 31 at tt, ss_cold and ff_cold
     - 0.957 to 1.092, met
     - 1.393 to 1.668, missed at all six points
   * - cff_via_open
     - lvs, argo_core
     - 305 devices and 25 ports match
     - port A lacks one cap_cmim bottom plate, two unmatched nets of the layout
   * - c2_unit_count
     - core_q, codes 0 and 31 at tt, ss_cold and ff_cold
     - 0.957 to 1.092, met
     - 1.070 to 1.258, missed at three of six points (worst 1.258 at ff_cold, code 31)

To repeat a fault by hand, copy the project, apply the patch and rebuild the layout::

    rsync -a --exclude build --exclude .venv ./ /tmp/faults/copy
    cd /tmp/faults/copy
    patch -p1 < tests/faults/gm_ion_fingers.patch
    make wells
    signoff run signoff/core.toml -j 2 --out build/faults/run

`make wells` sets up the copy's own venv first. For cff_via_open run `make layout` instead
and restrict the run with ``--only drc,lvs``. Never apply a fault in the checkout itself.

The macro contains no logic: the decoder is static HV CMOS drawn at transistor level, and the
kit's standard cells are LV devices. A logic fault, an Icarus testbench and the OpenROAD flow
therefore do not apply.
