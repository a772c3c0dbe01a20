* argo_hold power-down clamps

.subckt argo_hold VDD VSS VMID A B C VCM PD PDB PDH PDHB

* filter nodes to VCM, released late by PDH
* The buffer and the gm cells kick A, B and C while they wake. Holding the nodes to VCM lets the
* follower absorb that charge instead of the divider tap.
XNA A PDH VCM VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; short and narrow for small charge
XPA A PDHB VCM VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; same area as XNA to cancel its charge
XNB B PDH VCM VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as XNA
XPB B PDHB VCM VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as XPA
XNC C PDH VCM VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as XNA
XPC C PDHB VCM VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as XPA

* VCM to VMID, released with PD
XNV VCM PD VMID VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as XNA
XPV VCM PDB VMID VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as XPA

* entry charge compensation on VCM
* When the bias is removed, the Gm cells, the leak and the OTA pair release about 80 fC at 2.7 V
* and 110 fC at 3.3 V onto VCM, which the switch above shares with VMID. PD rises by VDD at that
* moment, so a capacitor from PD returns a charge that grows with VDD as well. At wake PD takes it
* back after the switch has opened, while the OTA drives VCM.
XCPV VCM PD cap_cmim w=4.6u l=4.6u  ; 36 fF on cap_wcs, 44 fF overshot VMID by 2.1 mV at ff_hot

.ends argo_hold
