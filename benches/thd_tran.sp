Argo-bandpass THD transient at one code
.include ip/argo_core.spice
.include ip/argo_bandpass.spice
.include benches/supply.inc
.include benches/fixture.inc
.include benches/code.inc
Vpd pds 0 0
Vsig vs 0 sin({vdd/2} {vpk} {ftone})
.tran 0.5n {2u + 24/ftone}

.control
run
wrdata thd.dat v(bp)
.endc
.end
