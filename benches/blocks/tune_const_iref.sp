Argo-bandpass tuning curve with a constant reference current
.include corner.spice
.include ip/argo_gm.spice
.include ip/argo_leak.spice
.include ip/argo_dac.spice
.include ip/argo_ctrl.spice
.include ip/argo_vref.spice
.include ip/argo_hold.spice
.include ip/argo_buf.spice
.include ip/argo_core.spice
.include ip/argo_bandpass.spice

* channel fixture with IREF held at 10 uA over temperature
.param iref_ptat=0
Vsup vdd 0 {vdd}
Vbg vbg 0 {vdd}
Viref viref 0 {vdd}
.include benches/fixture.inc
.param code=0
.include benches/code.inc
Vpd pds 0 0
Vsig vs 0 dc {vdd/2} ac 1
.options method=gear reltol=1e-4 rshunt=1e12

.control
let step = 0
while step < 32
  alterparam code = $&step
  reset
  ac dec 100 0.3e6 60e6
  wrdata tune_{$&step}.dat v(bp)
  let step = step + 1
end
.endc
.end
