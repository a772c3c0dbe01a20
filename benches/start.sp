Argo-bandpass bias start-up out of power-down
.include ip/argo_core.spice
.include ip/argo_bandpass.spice
.include benches/supply.inc
.include benches/fixture.inc
.include benches/code.inc
Vpd pds 0 pulse({vdd} 0 1u 5n 5n 1 2)
Vsig vs 0 {vdd/2}

.control
shell rm -f start.dat
tran 2n 6u
wrdata start.dat i(vsup) i(viref)
.endc
.end
