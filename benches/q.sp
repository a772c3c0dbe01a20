Argo-bandpass Q at one code
.include ip/argo_core.spice
.include ip/argo_bandpass.spice
.include benches/supply.inc
.include benches/fixture.inc
.include benches/code.inc
Vpd pds 0 0
Vsig vs 0 dc {vdd/2} ac 1

.control
* read LP's DC from the AC run's own operating point, which keepopinfo keeps as plot op1,
* because a separate op costs as much as the whole AC sweep
option keepopinfo
ac dec 200 0.3e6 60e6
wrdata q.dat v(bp)
setplot op1
let lp_offset = 1000*(v(lp)-v(xdut.vcm))
echo "lp_dc_mv = $&lp_offset"
.endc
.end
