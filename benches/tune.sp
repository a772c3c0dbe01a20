Argo-bandpass tuning curve, AC at every code
.include ip/argo_core.spice
.include ip/argo_bandpass.spice
.include benches/supply.inc
.include benches/fixture.inc
.param code=0
.include benches/code.inc
Vpd pds 0 0
Vsig vs 0 dc {vdd/2} ac 1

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
