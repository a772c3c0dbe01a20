Argo-bandpass frame cycle, tone, power-down and wake
.include ip/argo_core.spice
.include ip/argo_bandpass.spice
.include benches/supply.inc
.include benches/fixture.inc
.include benches/code.inc

* tone for 5 us, power-down from 5 us to 25 us, wake at 25 us
* Mode 1 holds PD low with no tone, for the settled reference from the operating point.
Vmode mode 0 0
Vframe frame 0 pwl(0 0 5u 0 5.005u {vdd} 25u {vdd} 25.005u 0)
Bpd pds 0 v = v(mode) > 0.5 ? 0 : v(frame)
Bsig vs 0 v = {vdd/2} + (v(mode) < 0.5 && time < 5u ? 0.1*sin(2*pi*{ftone}*time) : 0)
* Tighter truncation-error control: with the default the step control stalled (timestep too small)
* where the delayed bias removal of power-down entry starts, at ss_cold and ff_hot.
.options trtol=1
* Weaker node shunts than the configuration's, because 1e10 ohm on every node drags VMID by
* about 5 mV in power-down and BP then misses its settled DC within the run.
.options rshunt=1e11

.control
* every node at the end of the power-down
tran 5n 25u 24u 100n
write wake_pd.raw

* tone, power-down and wake
save v(bp) v(xdut.vmid)
tran 5n 33u
wrdata wake.dat v(bp) v(xdut.vmid)

* settled reference at the same code
alter vmode dc=1
tran 5n 6u
wrdata wake_ref.dat v(bp) v(xdut.vmid)
.endc
.end
