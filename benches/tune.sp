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
* step the code through its sources, which saves parsing the circuit again for each code
let supply = @vsup[dc]
let step = 0
while step < 32
  alter vt0 dc = supply * (step - 2 * floor(step / 2))
  alter vt1 dc = supply * (floor(step / 2) - 2 * floor(step / 4))
  alter vt2 dc = supply * (floor(step / 4) - 2 * floor(step / 8))
  alter vt3 dc = supply * (floor(step / 8) - 2 * floor(step / 16))
  alter vt4 dc = supply * floor(step / 16)
  ac dec 100 0.3e6 60e6
  wrdata tune_{$&step}.dat v(bp)
  let step = step + 1
end
.endc
.end
