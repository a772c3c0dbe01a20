Argo-bandpass tone through the whole circuit, from power-down
.include ip/argo_core.spice
.include ip/argo_bandpass.spice
.include benches/supply.inc
.include benches/fixture.inc
.include benches/code.inc
Vpd pds 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)
Vsig vs 0 sin({vdd/2} 0.1 {ftone})
.tran 1n {4u + 20/ftone}

.control
run
wrdata func.dat v(bp) v(vin)
.endc
.end
