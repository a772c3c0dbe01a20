* argo_core biquad core
.subckt argo_core VDD VSS VIN A B C VCM IREF R0 R1 R2 R3 R0B R1B R2B R3B L0 L1 L2 L0B L1B L2B
+ PDB IBR IBB

* transconductors
Xgm1 VDD VSS A VCM B A IBT1 IBF1 PDB argo_gm
Xgm2 VDD VSS B VCM C A IBT2 IBF2 PDB argo_gm
Xleak VDD VSS VCM C C IBL PDB argo_leak

* capacitors, as the unit cells of the drawn array
* The values are set on the extracted core, whose wiring adds about 0.23 pF to A and to B and
* raises the cells' excess phase, so the schematic alone reads f0 about 8 % high and Q low.
* C1 floats from VIN to A with its bottom plate on the driven VIN side, so the plate's
* substrate capacitance stays off node A. Four 16.9 um units make 1.72 pF, which puts f0 at
* about 2.2 and 12.7 MHz at the end codes at tt on the extracted core.
XC1_0 A VIN cap_cmim w=16.9u l=16.9u
XC1_1 A VIN cap_cmim w=16.9u l=16.9u
XC1_2 A VIN cap_cmim w=16.9u l=16.9u
XC1_3 A VIN cap_cmim w=16.9u l=16.9u
* C2 (four 17.25 um units, 1.79 pF) keeps the BP peak gain within 0.7 dB of 0 dB at both end
* codes with the wiring of B.
XC2_0 B VSS cap_cmim w=17.25u l=17.25u
XC2_1 B VSS cap_cmim w=17.25u l=17.25u
XC2_2 B VSS cap_cmim w=17.25u l=17.25u
XC2_3 B VSS cap_cmim w=17.25u l=17.25u
* Cff from A to B adds a phase lead to gm1's IOP that cancels part of the excess phase of
* both cells in the two-integrator loop. The lag scales with 1/Gm at a fixed ratio, so one
* fixed capacitor serves every code. 15.35 um square is 0.35 pF, scaled with C1 and C2.
XCff A B cap_cmim w=15.35u l=15.35u
* C3 equal to C1
XC3_0 C VSS cap_cmim w=16.9u l=16.9u
XC3_1 C VSS cap_cmim w=16.9u l=16.9u
XC3_2 C VSS cap_cmim w=16.9u l=16.9u
XC3_3 C VSS cap_cmim w=16.9u l=16.9u

* tune current DAC
Xdac VDD VSS IREF R0 R1 R2 R3 R0B R1B R2B R3B L0 L1 L2 L0B L1B L2B PDB
+ IBT1 IBT2 IBF1 IBF2 IBR IBB IBL argo_dac

.ends argo_core
