Argo-bandpass supply-on with PD high, then wake
.include ip/argo_core.spice
.include ip/argo_bandpass.spice
.include benches/fixture.inc
.include benches/code.inc

* supply and generator ramp in 10 us, PD follows VDD and falls 400 us after VDD is valid
.param tramp=10u tsu={tramp+400u} iref_ptat=1
Vsup vdd 0 pwl(0 0 {tramp} {vdd})
Vbg vbg 0 pwl(0 0 {tramp} {vdd})
Viref viref 0 pwl(0 0 {tramp} {vdd})
Vpd pds 0 pwl(0 0 {tramp} {vdd} {tsu} {vdd} {tsu+5n} 0)
Vsig vs 0 {vdd/2}
.tran 5n {tsu+8u} 0 100n uic

.control
run
wrdata ramp.dat v(bp) v(xdut.vmid) v(pd)
.endc
.end
