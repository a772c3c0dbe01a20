Argo-bandpass power-down current, entered from operation
.include ip/argo_core.spice
.include ip/argo_bandpass.spice
.include benches/supply.inc
.include benches/fixture.inc
.param code=31
.include benches/code.inc
Vsig vs 0 {vdd/2}
* Tighter truncation-error control: with the default the step control stalled (timestep too small)
* where the delayed bias removal of power-down entry starts, at ss_cold and ff_hot.
.options trtol=1

* operation for 3 us, then power-down for about 200 us
Vpd pds 0 pwl(0 0 3u 0 3.005u {vdd})

* second reference alone, for an upper bound on the divider current
Vdiv vdiv 0 {vdd}
Xdiv vdiv 0 ibr_div 0 vmid_div vcm_div argo_vref

.control
shell rm -f pd.dat pd_nodes.raw

* keep the last 20 us, every node included
tran 200n 203u 183u
wrdata pd.dat i(vsup) i(viref) i(vdiv) v(iref)
write pd_nodes.raw
.endc
.end
