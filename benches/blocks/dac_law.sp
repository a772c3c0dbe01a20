argo_dac law, compliance and power-down bench
.include corner.spice
.include ip/argo_ctrl.spice
.include ip/argo_dac.spice

.options method=gear reltol=1e-4

* Supplies
VDAC vdd_dac 0 {vdd}
VCTL vdd_ctl 0 {vdd}
VGEN vdd_gen 0 {vdd}

* Bias generator
* An ideal PTAT current into a PMOS mirror, so IREF has a real compliance and stops when clamped.
BPTAT gen_gate 0 I = 10u*(temper+273.15)/300.15
XGEND gen_gate gen_gate vdd_gen vdd_gen sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XGENO gen_out gen_gate vdd_gen vdd_gen sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
VMREF gen_out IREF 0

* Control pins
VPD pd_src 0 dc 0 pwl(0 0 0.5u 0 0.505u 3.3 3.5u 3.3 3.505u 0)
VT0 t0_src 0 0
VT1 t1_src 0 0
VT2 t2_src 0 0
VT3 t3_src 0 0
VT4 t4_src 0 0
RPD pd_src PD 1k
RT0 t0_src T0 1k
RT1 t1_src T1 1k
RT2 t2_src T2 1k
RT3 t3_src T3 1k
RT4 t4_src T4 1k

XCTRL vdd_ctl 0 PD T0 T1 T2 T3 T4 PDI PDB R0 R1 R2 R3 R0B R1B R2B R3B L0 L1 L2 L0B L1B L2B PDH PDHB PDBF argo_ctrl
XDAC vdd_dac 0 IREF R0 R1 R2 R3 R0B R1B R2B R3B L0 L1 L2 L0B L1B L2B PDB
+ IBT1 IBT2 IBF1 IBF2 IBR IBB IBL argo_dac

* Gate load of the macro on the power-down lines
CPDB PDB 0 3p
CPDI PDI 0 3p

* Outputs at the compliance voltage
VCOMP comp 0 1.5
VMT1 comp IBT1 0
VMT2 comp IBT2 0
VMF1 comp IBF1 0
VMF2 comp IBF2 0
VMR comp IBR 0
VMB comp IBB 0
VML comp IBL 0

.control
set noaskquit

* Declare every result before the first analysis, so it lives in the constants plot
let supply = 0
let high = 3.3
* IBT1, IBT2, IBF1 and IBF2 carry a third of the Gm cells' I+P
let share = 1/3
let levels = vector(3)
let weight = vector(4)
let weight[0] = 1
let weight[1] = 2.36
let weight[2] = 2.36*2.36
let weight[3] = 2.36*2.36*2.36
let a_ibt1 = vector(96)*0
let a_ibt2 = vector(96)*0
let a_ibf1 = vector(96)*0
let a_ibf2 = vector(96)*0
let a_ibr = vector(96)*0
let a_ibb = vector(96)*0
let a_ibl = vector(96)*0
let a_iref = vector(96)*0
let a_viref = vector(96)*0
let a_idd = vector(96)*0
let s_level = 0
let s_code = 0
let s_n = 0
let s_vc = 0
let s_bit = vector(5)
let s_range = 0
let s_step = 0
let s_law = 0
let s_err = 0
let s_ratio = 0
let s_fratio = 0
let s_rerr = 0
let s_low = 0
let s_high = 0
let s_v0 = 0
let s_v1 = 0
let s_v2 = 0
let s_v3 = 0
let s_v4 = 0
let s_v5 = 0
let s_v6 = 0
let s_v7 = 0
let s_v8 = 0
* IBT2 and IBF2 against IBT1 and IBF1, the shares that set gm2's bias
let ratio2 = 0.78
let fratio2 = 0.75
let worst_law = 0
let worst_ratio = 0
let worst_fratio = 0
let worst_ratio_all = 0
let worst_low = 0
let worst_high = 0

* Read the supply
echo "dac_law: operating point at code 0"
op
let supply = v(vdd_dac)
let levels[0] = 1.5
let levels[1] = 0.8
let levels[2] = supply

* Sweep the codes at each compliance level
let s_level = 0
while s_level < 3
  let s_vc = levels[s_level]
  alter vcomp dc = s_vc
  echo "dac_law: outputs at $&s_vc V"
  let s_code = 0
  while s_code < 32
    let s_bit[0] = s_code - 2*floor(s_code/2)
    let s_bit[1] = floor(s_code/2) - 2*floor(s_code/4)
    let s_bit[2] = floor(s_code/4) - 2*floor(s_code/8)
    let s_bit[3] = floor(s_code/8) - 2*floor(s_code/16)
    let s_bit[4] = floor(s_code/16)
    alter vt0 dc = high*s_bit[0]
    alter vt1 dc = high*s_bit[1]
    alter vt2 dc = high*s_bit[2]
    alter vt3 dc = high*s_bit[3]
    alter vt4 dc = high*s_bit[4]
    op
    let s_n = s_level*32 + s_code
    let a_ibt1[s_n] = i(vmt1)
    let a_ibt2[s_n] = i(vmt2)
    let a_ibf1[s_n] = i(vmf1)
    let a_ibf2[s_n] = i(vmf2)
    let a_ibr[s_n] = i(vmr)
    let a_ibb[s_n] = i(vmb)
    let a_ibl[s_n] = i(vml)
    let a_iref[s_n] = i(vmref)
    let a_viref[s_n] = v(iref)
    let a_idd[s_n] = -i(vdac)
    let s_code = s_code + 1
  end
  let s_level = s_level + 1
end

* Print the law table at 1.5 V
echo "code IBT1/uA IBT2/uA law/uA err/% IBT2/IBT1 IBF1/uA IBF2/uA IBF2/IBF1 IBL/uA IBR/uA IBB/uA"
let s_code = 0
while s_code < 32
  let s_range = floor(s_code/8)
  let s_step = s_code - 8*s_range
  let s_law = share*a_iref[s_code]/10*weight[s_range]*(1 + 0.17*s_step)
  let s_err = (a_ibt1[s_code]/s_law - 1)*100
  let s_ratio = a_ibt2[s_code]/a_ibt1[s_code]
  let s_fratio = a_ibf2[s_code]/a_ibf1[s_code]
  if abs(s_err) > abs(worst_law)
    let worst_law = s_err
  end
  let s_rerr = (s_ratio/ratio2 - 1)*100
  if abs(s_rerr) > abs(worst_ratio)
    let worst_ratio = s_rerr
  end
  let s_rerr = (s_fratio/fratio2 - 1)*100
  if abs(s_rerr) > abs(worst_fratio)
    let worst_fratio = s_rerr
  end
  let s_v0 = a_ibt1[s_code]*1e6
  let s_v1 = a_ibt2[s_code]*1e6
  let s_v2 = s_law*1e6
  let s_v3 = a_ibf1[s_code]*1e6
  let s_v4 = a_ibl[s_code]*1e6
  let s_v5 = a_ibr[s_code]*1e6
  let s_v6 = a_ibb[s_code]*1e6
  let s_v7 = a_ibf2[s_code]*1e6
  echo "$&s_code $&s_v0 $&s_v1 $&s_v2 $&s_err $&s_ratio $&s_v3 $&s_v7 $&s_fratio $&s_v4 $&s_v5 $&s_v6"
  let s_code = s_code + 1
end

* Print the range-start steps
let s_code = 0
while s_code < 32
  let s_step = (a_ibt1[s_code + 1]/a_ibt1[s_code] - 1)*100
  echo "dac.step_$&s_code = $&s_step"
  let s_code = s_code + 8
end

* Compare 0.8 V and VDD with 1.5 V on every output
let s_n = 0
while s_n < 32
  let s_low = max(abs(a_ibt1[32 + s_n]/a_ibt1[s_n] - 1), abs(a_ibt2[32 + s_n]/a_ibt2[s_n] - 1))
  let s_low = max(s_low, abs(a_ibf1[32 + s_n]/a_ibf1[s_n] - 1))
  let s_low = max(s_low, abs(a_ibf2[32 + s_n]/a_ibf2[s_n] - 1))
  let s_low = max(s_low, abs(a_ibr[32 + s_n]/a_ibr[s_n] - 1))
  let s_low = max(s_low, abs(a_ibb[32 + s_n]/a_ibb[s_n] - 1))
  let s_low = max(s_low, abs(a_ibl[32 + s_n]/a_ibl[s_n] - 1))
  let worst_low = max(worst_low, s_low)
  let s_high = max(abs(a_ibt1[64 + s_n]/a_ibt1[s_n] - 1), abs(a_ibt2[64 + s_n]/a_ibt2[s_n] - 1))
  let s_high = max(s_high, abs(a_ibf1[64 + s_n]/a_ibf1[s_n] - 1))
  let s_high = max(s_high, abs(a_ibf2[64 + s_n]/a_ibf2[s_n] - 1))
  let s_high = max(s_high, abs(a_ibr[64 + s_n]/a_ibr[s_n] - 1))
  let s_high = max(s_high, abs(a_ibb[64 + s_n]/a_ibb[s_n] - 1))
  let s_high = max(s_high, abs(a_ibl[64 + s_n]/a_ibl[s_n] - 1))
  let worst_high = max(worst_high, s_high)
  let s_n = s_n + 1
end

* Check both ratios at every compliance level
let s_n = 0
while s_n < 96
  let s_rerr = max(abs(a_ibt2[s_n]/a_ibt1[s_n]/ratio2 - 1), abs(a_ibf2[s_n]/a_ibf1[s_n]/fratio2 - 1))
  let worst_ratio_all = max(worst_ratio_all, s_rerr*100)
  let s_n = s_n + 1
end

* Summary
let s_v0 = a_iref[0]*1e6
let s_v1 = worst_low*100
let s_v2 = worst_high*100
let s_v3 = (a_ibf1[0]/(share*0.15*a_iref[0]) - 1)*100
let s_v4 = (a_ibr[0]/a_iref[0] - 1)*100
let s_v5 = (a_ibl[0]/((a_ibt1[0] + a_ibf1[0])*0.147/share) - 1)*100
let s_v6 = (a_ibl[31]/((a_ibt1[31] + a_ibf1[31])*0.147/share) - 1)*100
let s_v7 = a_idd[0]*1e6
let s_v8 = a_idd[31]*1e6
echo "dac.iref_ua = $&s_v0"
echo "dac.law_err_max_pct = $&worst_law"
echo "dac.ibt_ratio_err_max_pct = $&worst_ratio"
echo "dac.ibf_ratio_err_max_pct = $&worst_fratio"
echo "dac.ratio_err_all_levels_pct = $&worst_ratio_all"
echo "dac.ibf_err_pct = $&s_v3"
echo "dac.ibr_err_pct = $&s_v4"
echo "dac.ibl_err_code0_pct = $&s_v5"
echo "dac.ibl_err_code31_pct = $&s_v6"
echo "dac.compliance_0v8_pct = $&s_v1"
echo "dac.compliance_vdd_pct = $&s_v2"
let s_v0 = a_viref[0]
let s_v1 = a_viref[31]
echo "dac.viref_code0_v = $&s_v0"
echo "dac.viref_code31_v = $&s_v1"
echo "dac.idd_code0_ua = $&s_v7"
echo "dac.idd_code31_ua = $&s_v8"

* Output resistance of IBT1 and IBT2 at code 31
let s_v0 = (levels[2] - 1.5)/(a_ibt1[95] - a_ibt1[31])/1e6
let s_v1 = (levels[2] - 1.5)/(a_ibt2[95] - a_ibt2[31])/1e6
echo "dac.rout_ibt1_code31_mohm = $&s_v0"
echo "dac.rout_ibt2_code31_mohm = $&s_v1"

* Find the least saturation margin of the fold and base devices at code 31
alter vcomp dc = 1.5
alter vt0 dc = high
alter vt1 dc = high
alter vt2 dc = high
alter vt3 dc = high
alter vt4 dc = high
op
foreach d xfoldin xfoldinc xfoldout xfoldoutc xpdiode
  let s_v0 = (@n.xdac.{$d}.nsg13_hv_pmos[vds] - @n.xdac.{$d}.nsg13_hv_pmos[vdss])*1e3
  echo "dac.margin_code31_mv.$d = $&s_v0"
end
foreach d xbase xbasec xr3 xr3c xt1b xt1bc
  let s_v0 = (@n.xdac.{$d}.nsg13_hv_nmos[vds] - @n.xdac.{$d}.nsg13_hv_nmos[vdss])*1e3
  echo "dac.margin_code31_mv.$d = $&s_v0"
end

* Enter and leave power-down at code 0, pins parked at VDD as the consumers do
echo "dac_law: power-down transient at code 0"
alter vcomp dc = supply
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
tran 5n 7u
meas tran pd_dac avg i(vdac) from=2.5u to=3.5u
meas tran pd_ctl avg i(vctl) from=2.5u to=3.5u
meas tran pd_iref avg i(vmref) from=2.5u to=3.5u
meas tran pd_viref avg v(iref) from=2.5u to=3.5u
meas tran pd_ibt1 avg i(vmt1) from=2.5u to=3.5u
meas tran pd_ibr avg i(vmr) from=2.5u to=3.5u
meas tran pdb_fall trig v(pdb) val=0.9*supply fall=1 targ v(pdb) val=0.1*supply fall=1
meas tran pdi_rise trig v(pdi) val=0.1*supply rise=1 targ v(pdi) val=0.9*supply rise=1
meas tran ibt1_final find i(vmt1) at=7u
meas tran ibt2_final find i(vmt2) at=7u
let settle = abs(i(vmt1)/ibt1_final - 1)
let settle2 = abs(i(vmt2)/ibt2_final - 1)
meas tran wake_end when settle=0.01 cross=last
meas tran wake2_end when settle2=0.01 cross=last
let pd_dac_na = -pd_dac*1e9
let pd_ctl_na = -pd_ctl*1e9
let pd_iref_na = pd_iref*1e9
let pd_ibt1_na = pd_ibt1*1e9
let pd_ibr_na = pd_ibr*1e9
let pdb_fall_ns = pdb_fall*1e9
let pdi_rise_ns = pdi_rise*1e9
let wake_us = (wake_end - 3.5u)*1e6
let wake2_us = (wake2_end - 3.5u)*1e6
echo "dac.pd_idd_dac_na = $&pd_dac_na"
echo "dac.pd_idd_ctrl_na = $&pd_ctl_na"
echo "dac.pd_iref_na = $&pd_iref_na"
echo "dac.pd_viref_v = $&pd_viref"
echo "dac.pd_ibt1_na = $&pd_ibt1_na"
echo "dac.pd_ibr_na = $&pd_ibr_na"
echo "dac.pdb_fall_ns = $&pdb_fall_ns"
echo "dac.pdi_rise_ns = $&pdi_rise_ns"
echo "dac.wake_ibt1_code0_us = $&wake_us"
echo "dac.wake_ibt2_code0_us = $&wake2_us"
.endc

.end
