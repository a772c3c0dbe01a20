Argo-bandpass supply power at one code
.include ip/argo_core.spice
.include ip/argo_bandpass.spice
.include benches/supply.inc
.include benches/fixture.inc
.include benches/code.inc
Vpd pds 0 0
Vsig vs 0 {vdd/2}

.control
tran 5n 3u
wrdata power.dat i(vsup) i(viref)
.endc
.end
