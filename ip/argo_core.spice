* argo_core biquad core
.subckt argo_core VDD VSS VIN A B C VCM IREF R0 R1 R2 R3 R0B R1B R2B R3B L0 L1 L2 L0B L1B L2B
+ PDB IBR IBB

* transconductors
Xgm1 VDD VSS A VCM B A IBT1 IBF1 PDB argo_gm1
Xgm2 VDD VSS B VCM C A IBT2 IBF2 PDB argo_gm
Xleak VDD VSS VCM C C IBL PDB argo_leak

* capacitors, as the unit cells of the drawn array
* Every capacitor is built from one unit of 12.5 um square (0.236 pF), so the ratios are set by
* counts and the array interleaves them. The first node is the top plate.
* C1 floats from VIN to A with its bottom plate on the driven VIN side, so the plate's
* substrate capacitance stays off node A. Ten units make 2.36 pF.
XC1_0 A VIN cap_cmim w=12.5u l=12.5u
XC1_1 A VIN cap_cmim w=12.5u l=12.5u
XC1_2 A VIN cap_cmim w=12.5u l=12.5u
XC1_3 A VIN cap_cmim w=12.5u l=12.5u
XC1_4 A VIN cap_cmim w=12.5u l=12.5u
XC1_5 A VIN cap_cmim w=12.5u l=12.5u
XC1_6 A VIN cap_cmim w=12.5u l=12.5u
XC1_7 A VIN cap_cmim w=12.5u l=12.5u
XC1_8 A VIN cap_cmim w=12.5u l=12.5u
XC1_9 A VIN cap_cmim w=12.5u l=12.5u
* C2 two units above C1, for the wiring, the buffer input on B and the noise, which falls as
* 1/C2 at a fixed Q
XC2_0 B VSS cap_cmim w=12.5u l=12.5u
XC2_1 B VSS cap_cmim w=12.5u l=12.5u
XC2_2 B VSS cap_cmim w=12.5u l=12.5u
XC2_3 B VSS cap_cmim w=12.5u l=12.5u
XC2_4 B VSS cap_cmim w=12.5u l=12.5u
XC2_5 B VSS cap_cmim w=12.5u l=12.5u
XC2_6 B VSS cap_cmim w=12.5u l=12.5u
XC2_7 B VSS cap_cmim w=12.5u l=12.5u
XC2_8 B VSS cap_cmim w=12.5u l=12.5u
XC2_9 B VSS cap_cmim w=12.5u l=12.5u
XC2_10 B VSS cap_cmim w=12.5u l=12.5u
XC2_11 B VSS cap_cmim w=12.5u l=12.5u
* Cff from A to B adds a phase lead to gm1's IOP that cancels part of the excess phase of
* both cells in the two-integrator loop. The lag scales with 1/Gm at a fixed ratio, so one
* fixed capacitor serves every code. Its bottom plate sits on A, which C1 drives from VIN.
XCff_0 B A cap_cmim w=12.5u l=12.5u
XCff_1 B A cap_cmim w=12.5u l=12.5u
* C3 equal to C1
XC3_0 C VSS cap_cmim w=12.5u l=12.5u
XC3_1 C VSS cap_cmim w=12.5u l=12.5u
XC3_2 C VSS cap_cmim w=12.5u l=12.5u
XC3_3 C VSS cap_cmim w=12.5u l=12.5u
XC3_4 C VSS cap_cmim w=12.5u l=12.5u
XC3_5 C VSS cap_cmim w=12.5u l=12.5u
XC3_6 C VSS cap_cmim w=12.5u l=12.5u
XC3_7 C VSS cap_cmim w=12.5u l=12.5u
XC3_8 C VSS cap_cmim w=12.5u l=12.5u
XC3_9 C VSS cap_cmim w=12.5u l=12.5u

* tune current DAC
Xdac VDD VSS IREF R0 R1 R2 R3 R0B R1B R2B R3B L0 L1 L2 L0B L1B L2B PDB
+ IBT1 IBT2 IBF1 IBF2 IBR IBB IBL argo_dac

.ends argo_core
