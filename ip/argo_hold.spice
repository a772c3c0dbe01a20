* argo_hold power-down clamps

.subckt argo_hold VDD VSS VMID A B C VCM PD PDB

* transmission gates to VMID
* Each gate pairs equal NMOS and PMOS widths, so the opposite channel charges and overlap kicks cancel on VMID when
* PD falls. Near mid-rail both devices conduct with about 0.4 V of overdrive at 2.7 V.
XNA A PD VMID VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; short and narrow for small charge
XPA A PDB VMID VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; same area as XNA to cancel its charge
XNB B PD VMID VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as XNA
XPB B PDB VMID VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as XPA
XNC C PD VMID VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as XNA
XPC C PDB VMID VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as XPA
XNV VCM PD VMID VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as XNA
XPV VCM PDB VMID VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as XPA

.ends argo_hold
