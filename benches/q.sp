Argo-bandpass Q at one code
.include ip/argo_core.spice
.include ip/argo_bandpass.spice
.include benches/supply.inc
.include benches/fixture.inc
.include benches/code.inc
Vpd pds 0 0
Vsig vs 0 dc {vdd/2} ac 1

.control
op
let lp_offset = 1000*(v(lp)-v(xdut.vcm))
echo "lp_dc_mv = $&lp_offset"
ac dec 200 0.3e6 60e6
wrdata q.dat v(bp)
.endc
.end
