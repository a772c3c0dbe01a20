argo_vref tap settling after supply-on with the hold switches closed

.include corner.spice
.include ip/argo_vref.spice
.include ip/argo_hold.spice

* supply ramp, 0 to vdd in 10 us, with PD high
vsup vdd 0 pwl(0 0 10u {vdd})
bpd pd 0 v=v(vdd)
vpdb pdb 0 0

* reference, clamps and the held filter nodes, with the delayed hold lines tied to PD
* IBR is left open because the DAC sinks nothing while PD is high.
xref vdd 0 ibr pdb vmid vcm argo_vref
xhold vdd 0 vmid a b c vcm pd pdb pd pdb argo_hold
ca a 0 2p
cb b 0 2p
cc c 0 2p

.options method=gear reltol=1e-4
.control
echo "vref_ramp: transient"
tran 100n 1m 0 200n uic

* final value from the end of the run
meas tran vref_final find v(vmid) at=1m
let vref_error = abs(v(vmid)-vref_final)
meas tran vref_tsettle when vref_error=5m cross=last
meas tran vref_tsettle_1mv when vref_error=1m cross=last
let vref_settle_us = vref_tsettle*1e6
let vref_settle_after_vdd_us = (vref_tsettle-10u)*1e6
let vref_settle_1mv_after_vdd_us = (vref_tsettle_1mv-10u)*1e6
echo "vref_settle_us = $&vref_settle_us"
echo "vref_settle_after_vdd_us = $&vref_settle_after_vdd_us"
echo "vref_settle_1mv_after_vdd_us = $&vref_settle_1mv_after_vdd_us"
.endc

.end
