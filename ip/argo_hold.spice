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

.ends argo_hold
