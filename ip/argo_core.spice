* argo_core biquad core
.subckt argo_core VDD VSS VIN A B C VCM IREF R0 R1 R2 R3 R0B R1B R2B R3B L0 L1 L2 L0B L1B L2B
+ PDB IBR IBB

* transconductors
Xgm1 VDD VSS A VCM B A IBT1 IBF1 PDB argo_gm
Xgm2 VDD VSS B VCM C A IBT2 IBF2 PDB argo_gm
Xleak VDD VSS VCM C C IBL PDB argo_leak

* capacitors
* C1 floats from VIN to A with its bottom plate on the driven VIN side, so the plate's
* substrate capacitance stays off node A. 38.10 um square is 2.18 pF, which with the
* Gm cells' bias puts f0 at about 2.3 and 12.5 MHz at the end codes at tt.
XC1 A VIN cap_cmim w=38.10u l=38.10u
* C2 (2.28 pF) is set with Cff and gm2's 0.78 bias for Q within 3 % of 1.0 at both
* end codes at tt, with the BP peak gain within 0.9 dB of 0 dB.
XC2 B VSS cap_cmim w=38.89u l=38.89u
* Cff from A to B adds a phase lead to gm1's IOP that cancels the excess phase of
* both cells in the two-integrator loop. The lag scales with 1/Gm at a fixed ratio,
* so one fixed capacitor serves every code. 16.68 um square is 0.42 pF.
XCff A B cap_cmim w=16.68u l=16.68u
* C3 equal to C1
XC3 C VSS cap_cmim w=38.10u l=38.10u

* tune current DAC
Xdac VDD VSS IREF R0 R1 R2 R3 R0B R1B R2B R3B L0 L1 L2 L0B L1B L2B PDB
+ IBT1 IBT2 IBF1 IBF2 IBR IBB IBL argo_dac

* estimated wire loads, 2 fF plus 0.1 fF per um until drawn
XwA A VSS cparasitic c=8f
XwB B VSS cparasitic c=8f
XwC C VSS cparasitic c=6f
XwVCM VCM VSS cparasitic c=17f
XwIBT1 IBT1 VSS cparasitic c=10f
XwIBT2 IBT2 VSS cparasitic c=10f
XwIBF1 IBF1 VSS cparasitic c=10f
XwIBF2 IBF2 VSS cparasitic c=10f
XwIBL IBL VSS cparasitic c=8f
.ends argo_core
