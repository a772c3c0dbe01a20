Argo-bandpass output noise by device at one code
.include ip/argo_gm1.spice
.include ip/argo_gm.spice
.include ip/argo_leak.spice
.include ip/argo_dac.spice
.include ip/argo_ctrl.spice
.include ip/argo_vref.spice
.include ip/argo_hold.spice
.include ip/argo_buf.spice
.include ip/argo_core.spice
.include ip/argo_bandpass.spice
.include benches/supply.inc
.include benches/fixture.inc
.include benches/code.inc
Vpd pds 0 0
Vsig vs 0 dc {vdd/2} ac 1

.control
* keep every device's own spectrum in the noise1 plot
noise v(bp) vsig dec 100 0.9e6 21e6 1
setplot noise1
write noise.raw
.endc
.end
