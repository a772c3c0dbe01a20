Argo-bandpass supply-on with PD high, then wake
.include ip/argo_core.spice
.include ip/argo_bandpass.spice
.include benches/fixture.inc
.include benches/code.inc

* supply and generator ramp in 10 us, PD follows VDD and falls tpd after VDD is valid
* 500 us leaves VMID within 1 mV of its settled value at release on wcs at -40 C.
* Mode 1 holds the supplies steady and PD low, for the settled reference from the operating point.
.param tramp=10u tpd=500u tsu={tramp+tpd} iref_ptat=1
Vmode mode 0 0
Vramp ramp 0 pwl(0 0 {tramp} {vdd})
Vpdramp pdramp 0 pwl(0 0 {tramp} {vdd} {tsu} {vdd} {tsu+5n} 0)
Bsup vdd 0 v = v(mode) > 0.5 ? {vdd} : v(ramp)
Bbg vbg 0 v = v(mode) > 0.5 ? {vdd} : v(ramp)
Biref viref 0 v = v(mode) > 0.5 ? {vdd} : v(ramp)
Bpd pds 0 v = v(mode) > 0.5 ? 0 : v(pdramp)
Vsig vs 0 {vdd/2}
* Tighter truncation-error control: with the default the step control stalled (timestep too small)
* where the delayed bias removal of power-down entry starts, at ss_cold and ff_hot.
.options trtol=1
* Weaker node shunts than the configuration's, because 1e10 ohm on every node drags VMID by
* about 5 mV in power-down and BP then misses its settled DC within the run.
.options rshunt=1e11
.tran 5n {tsu+8u} 0 100n uic

.control
shell rm -f ramp.dat ramp_ref.dat
run
wrdata ramp.dat v(bp) v(xdut.vmid) v(pd)

* settled reference at the same code
alter vmode dc=1
tran 5n 6u
wrdata ramp_ref.dat v(bp) v(xdut.vmid)
.endc
.end
