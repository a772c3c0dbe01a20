* argo_vref follower loop gain

* supply, enable and bias sink
Vstab_ref_sup stab_ref_vdd 0 {vdd}
Vstab_ref_pdb stab_ref_pdb 0 {vdd}
Bstab_ref_ibr stab_ref_ibr 0 i=10u*(temper+273.15)/300.15

* reference with its VCM load
* The 0.3 pF stands for the INN gates of both gm cells and the leak, the hold switch and the wire.
Xstab_ref stab_ref_vdd 0 stab_ref_ibr stab_ref_pdb stab_ref_vmid stab_ref_vcm argo_vref
Cstab_ref_load stab_ref_vcm 0 0.3p

* drive the tap for AC only
* The 1 F coupling leaves the divider's DC untouched and forces the AC on VMID.
Cstab_ref_couple stab_ref_vmid stab_ref_drive 1
Vstab_ref_ac stab_ref_drive 0 dc 0 ac 1

.control
echo "stab_ref: follower loop gain"
op
ac dec 50 1 1g

* unity feedback, so the loop gain is H/(1-H) with H = VCM/VMID
let stab_ref_h = v(stab_ref_vcm)/v(stab_ref_vmid)
let stab_ref_t = stab_ref_h/(1-stab_ref_h)

* write the loop gain for the margin
wrdata stab_ref.dat stab_ref_t
.endc
