* argo_leak node C leak transconductor

.subckt argo_leak VDD VSS INP INN OUT IB PDB

* bias diode and tail, tail 4.8 times IB
* The tail must absorb the mismatch offset of gm2's IOP output (about 0.1 to 0.2 uA sigma at
* code 0), so it runs at 0.48 (I+P) rather than IB, in step with gm2's own scale.
* 10/1 keeps the diode inside the DAC compliance.
XM1 IB IB VDD VDD sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2 tail IB VDD VDD sg13_hv_pmos w=48u l=1u ng=5 as=10.56p ad=10.56p ps=59.8u pd=59.8u

* input pair, wells tied to the tail
* 8/2 keeps the pair in weak inversion, so Gm_leak is a fourth to a fifth of gm2's Gm and the LP
* corner sits near f0/4, which costs LP about 0.3 dB at f0 and leaves HP and BP untouched
XM3 mirror INP tail tail sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM4 OUT INN tail tail sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* mirror load
* 16/2 for a low output conductance at four times the current
XM5 mirror mirror VSS VSS sg13_hv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XM6 OUT mirror VSS VSS sg13_hv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u

* power-down pull-up, minimum size
XM7 IB PDB VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Tie the tail to INP (VCM) in power-down. At VCM the pair stays off and the wells stay
* above the drains, where a floating tail would drift and forward-bias them.
XM8 tail PDB INP tail sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends argo_leak
