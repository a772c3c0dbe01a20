Argo-bandpass output noise at one code
.include ip/argo_core.spice
.include ip/argo_bandpass.spice
.include benches/supply.inc
.include benches/fixture.inc
.include benches/code.inc
Vpd pds 0 0
Vsig vs 0 dc {vdd/2} ac 1

.control
noise v(bp) vsig dec 100 0.9e6 21e6
setplot noise1
wrdata noise.dat onoise_spectrum
.endc
.end
