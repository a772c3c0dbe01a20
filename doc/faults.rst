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
     - Seen caught in
   * - tests/faults/gm_ion_fingers.patch
     - The ION output mirror devices of argo_gm (XM31, XM33) are drawn with three fingers, as in
       the mirror rows, instead of four. The ION copy then runs at 1:1 while IOP stays at 4/3.
     - spec:core_q in signoff/core.toml (Q at node B of the extracted core, 0.85 to 1.15)
     - `signoff run signoff/core.toml -j 2` on a copy of the project with the entries
   * - tests/faults/cff_via_open.patch
     - The Via4 from Cff's bottom plate to its Metal4 riser is left out of the capacitor array
       in layout/argo_core.py, so that plate floats instead of joining node B.
     - lvs:argo_core in signoff/core.toml
     - `signoff run signoff/core.toml -j 2` on a copy of the project with the entries
   * - tests/faults/c2_unit_size.patch
     - The unit capacitor of C2 is typed as 15.25 um square instead of 17.25 um on all four
       units, so C2 holds about 1.4 pF instead of 1.79 pF.
     - spec:core_q in signoff/core.toml
     - the sign-off run of signoff/core.toml (faults check)

In the run of `.ci/run` on a clean clone of commit fc86d85 the faults check of
signoff/core.toml reported all three faults caught (3 of 3, 155 s).

The two core_q entries in signoff/core.toml use ``build = "make wells"``, which redraws the
layout and rebuilds its netlist with the n-well junctions. The layout script reads every device
size from ip/\*.spice, so the Gm-cell fault is drawn into the layout too, and core_q judges the
extracted core with the slip in it. cff_via_open uses ``build = "make layout"``, because Magic's
extraction stops at the open net that LVS then reports, so no netlist can be made of that layout.

Figures
-------

The gm_ion_fingers and cff_via_open figures below come from `signoff run signoff/core.toml -j 2`
on a copy of the project (rsync of the checkout without build and .venv, then `make layout`),
with the patch applied for the right-hand column, and the c2_unit_size figures from the
commands named in their rows, on such a copy. core_q is read on the extracted core, with argo_vref and argo_buf as
schematics in the core bench. Mismatch was not simulated.

.. list-table::
   :header-rows: 1

   * - Fault
     - Check
     - Without the patch
     - With the patch
   * - gm_ion_fingers
     - core_q, codes 0 and 31 at tt, ss_cold and ff_cold
     - 0.955 to 1.099, met
     - 1.203 to 1.387, missed at all six points (worst 1.387 at ff_cold, code 31)
   * - cff_via_open
     - lvs, argo_core
     - 279 devices and 25 ports match
     - 142 nets in the layout against 141 in the schematic, port B lacks one cap_cmim bottom plate
   * - c2_unit_size
     - core_q, code 31 at ff_cold
     - 1.099, met
     - 1.312, missed (`signoff sim signoff/core.toml core --corner ff_cold --at code=31` in
       the patched copy after `make layout`)
   * - c2_unit_size
     - the model bench at tt, signoff/argo.toml (model figures)
     - C at B 1.919 pF, model.q_err_pct 8.57 %, model.f0_err_pct 0.48 %
     - C at B 1.528 pF, model.q_err_pct 28.86 % (row model_q missed), model.f0_err_pct 0.49 %

The model is characterised on the same extracted core, so c2_unit_size moves the model's fitted
capacitance at B, its Q and its f0 together with the transistors', and model_f0, which compares
the two, stays met. The model row model_q catches it too, but the fault is judged by core_q
because a fault reruns its row at every corner on one core: about a minute for core_q against
about ten for the model bench.

With gm_ion_fingers, Q rises by about 26 % and f0 falls by about 14 % at both end codes and
all three corners (f0 at code 0 goes from 2.21 to 1.90 MHz at tt). The faulted copy still
passes DRC and LVS, because the layout script draws the three-finger devices. With
cff_via_open the layout stays DRC clean, and only LVS of argo_core fails.

In that run, with the first two entries, the faults check reported both faults caught (2 of 2)
and the configuration ended in SIGNOFF PASS. The lock check had nothing to compare in the copy, which
lies outside the checkout's parent folder. The faults check alone took about three minutes,
most of it for the six core_q simulations on one core, before the core deck dropped its
separate operating point.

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
