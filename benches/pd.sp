Argo-bandpass power-down current
.include ip/argo_core.spice
.include ip/argo_bandpass.spice
.include benches/supply.inc
.include benches/fixture.inc
.param code=31
.include benches/code.inc
Vpd pds 0 {vdd}
Vsig vs 0 {vdd/2}

* second reference alone, for an upper bound on the divider current
Vdiv vdiv 0 {vdd}
Xdiv vdiv 0 ibr_div 0 vmid_div vcm_div argo_vref

.control
tran 50n 20u
wrdata pd.dat i(vsup) i(viref) i(vdiv) v(iref)
.endc
.end
