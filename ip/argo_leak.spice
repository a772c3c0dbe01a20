* argo_leak node C leak transconductor

.subckt argo_leak VDD VSS INP INN OUT IB PDB

* bias diode and tail, tail equal to IB
* 10/1 keeps the tail saturated with INN 190 mV high at ss_cold
XM1 IB IB VDD VDD sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2 tail IB VDD VDD sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* input pair, wells tied to the tail
* 2/2 sets Gm near a twentieth of argo_gm at both end codes
XM3 mirror INP tail tail sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4 OUT INN tail tail sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* mirror load
* 4/2 for a low output conductance
XM5 mirror mirror VSS VSS sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM6 OUT mirror VSS VSS sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* power-down pull-up, minimum size
XM7 IB PDB VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends argo_leak
