* argo_bandpass top level
.subckt argo_bandpass VDD VSS VIN BP HP LP IREF T4 T3 T2 T1 T0 PD

* control decoder
Xctrl VDD VSS PD T0 T1 T2 T3 T4 PDI PDB R0 R1 R2 R3 R0B R1B R2B R3B L0 L1 L2 L0B L1B L2B
+ PDH PDHB PDBF argo_ctrl

* biquad core, HP and LP are the A and C taps
Xcore VDD VSS VIN HP BPI LP VCM IREF R0 R1 R2 R3 R0B R1B R2B R3B L0 L1 L2 L0B L1B L2B
+ PDB IBR IBB argo_core

* mid-rail reference and hold switches
Xvref VDD VSS IBR PDB VMID VCM argo_vref
Xhold VDD VSS VMID HP BPI LP VCM PDI PDB PDH PDHB argo_hold

* BP output buffer
Xbuf VDD VSS BPI BP IBB PDBF PDH argo_buf

* estimated wire loads, 2 fF plus 0.1 fF per um until drawn
XwBPI BPI VSS cparasitic c=6f
XwVCM VCM VSS cparasitic c=12f
XwVMID VMID VSS cparasitic c=14f
XwHP HP VSS cparasitic c=6f
XwLP LP VSS cparasitic c=6f
XwPDB PDB VSS cparasitic c=32f
XwPDI PDI VSS cparasitic c=22f
XwPDH PDH VSS cparasitic c=12f
XwPDHB PDHB VSS cparasitic c=12f
XwPDBF PDBF VSS cparasitic c=8f
XwIBR IBR VSS cparasitic c=12f
XwIBB IBB VSS cparasitic c=12f
XwR0 R0 VSS cparasitic c=8f
XwR1 R1 VSS cparasitic c=8f
XwR2 R2 VSS cparasitic c=8f
XwR3 R3 VSS cparasitic c=8f
XwR0B R0B VSS cparasitic c=8f
XwR1B R1B VSS cparasitic c=8f
XwR2B R2B VSS cparasitic c=8f
XwR3B R3B VSS cparasitic c=8f
XwL0 L0 VSS cparasitic c=8f
XwL1 L1 VSS cparasitic c=8f
XwL2 L2 VSS cparasitic c=8f
XwL0B L0B VSS cparasitic c=8f
XwL1B L1B VSS cparasitic c=8f
XwL2B L2B VSS cparasitic c=8f
.ends argo_bandpass
