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
let stab_ref_db = vdb(stab_ref_t)
let stab_ref_ph = 180/pi*cph(stab_ref_t)

* find the first unity crossing
let stab_ref_n = length(stab_ref_db)
let stab_ref_k = 1
let stab_ref_found = 0
let stab_ref_pm = 0
if abs(stab_ref_ph[0]) < 45
  while stab_ref_k < stab_ref_n
    if stab_ref_found = 0
      if stab_ref_db[stab_ref_k-1] >= 0
        if stab_ref_db[stab_ref_k] < 0
          let stab_ref_x = stab_ref_db[stab_ref_k-1]/(stab_ref_db[stab_ref_k-1]-stab_ref_db[stab_ref_k])
          let stab_ref_p = stab_ref_ph[stab_ref_k-1]+stab_ref_x*(stab_ref_ph[stab_ref_k]-stab_ref_ph[stab_ref_k-1])
          let stab_ref_pm = 180+stab_ref_p
          let stab_ref_fc = frequency[stab_ref_k-1]*(frequency[stab_ref_k]/frequency[stab_ref_k-1])^stab_ref_x
          let stab_ref_found = 1
        end
      end
    end
    let stab_ref_k = stab_ref_k+1
  end
end

* report only a real crossing
if stab_ref_found = 1
  echo "stab_ref: crossing at $&stab_ref_fc Hz"
  echo "pm_ref_deg = $&stab_ref_pm"
else
  echo "stab_ref: no unity crossing found"
end
.endc
