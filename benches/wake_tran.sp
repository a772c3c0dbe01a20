Argo-bandpass frame cycle, tone, power-down and wake
.include ip/argo_core.spice
.include ip/argo_bandpass.spice
.include benches/supply.inc
.include benches/fixture.inc
.include benches/code.inc

* tone for 5 us, power-down from 5 us to 25 us, wake at 25 us
Vpd pds 0 pwl(0 0 5u 0 5.005u {vdd} 25u {vdd} 25.005u 0)
Bsig vs 0 v = {vdd/2} + (time < 5u ? 0.1*sin(2*pi*{ftone}*time) : 0)

.control
tran 5n 33u
wrdata wake.dat v(bp) v(xdut.vmid)
.endc
.end
