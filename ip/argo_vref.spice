* argo_vref mid-rail reference

.subckt argo_vref VDD VSS IBR PDB VMID VCM

* divider, 20 x 340 kohm rhigh
* Segments of 105 um give 6.8 Mohm in all, so the divider stays below 1 uA at 3.3 V on bcs and 85 C.
XR1 VDD top1 VSS rhigh w=0.5u l=105u b=0
XR2 top1 top2 VSS rhigh w=0.5u l=105u b=0
XR3 top2 top3 VSS rhigh w=0.5u l=105u b=0
XR4 top3 top4 VSS rhigh w=0.5u l=105u b=0
XR5 top4 top5 VSS rhigh w=0.5u l=105u b=0
XR6 top5 top6 VSS rhigh w=0.5u l=105u b=0
XR7 top6 top7 VSS rhigh w=0.5u l=105u b=0
XR8 top7 top8 VSS rhigh w=0.5u l=105u b=0
XR9 top8 top9 VSS rhigh w=0.5u l=105u b=0
XR10 top9 VMID VSS rhigh w=0.5u l=105u b=0
XR11 VMID bot1 VSS rhigh w=0.5u l=105u b=0
XR12 bot1 bot2 VSS rhigh w=0.5u l=105u b=0
XR13 bot2 bot3 VSS rhigh w=0.5u l=105u b=0
XR14 bot3 bot4 VSS rhigh w=0.5u l=105u b=0
XR15 bot4 bot5 VSS rhigh w=0.5u l=105u b=0
XR16 bot5 bot6 VSS rhigh w=0.5u l=105u b=0
XR17 bot6 bot7 VSS rhigh w=0.5u l=105u b=0
XR18 bot7 bot8 VSS rhigh w=0.5u l=105u b=0
XR19 bot8 bot9 VSS rhigh w=0.5u l=105u b=0
XR20 bot9 VSS VSS rhigh w=0.5u l=105u b=0

* tap capacitor, 4 x 3.05 pF to VSS
* The tap holds at least 10 pF on cap_bcs, so a PD-entry or wake charge of 20 fC moves VMID by 2 mV at most.
XCT1 VMID VSS cap_cmim w=45u l=45u
XCT2 VMID VSS cap_cmim w=45u l=45u
XCT3 VMID VSS cap_cmim w=45u l=45u
XCT4 VMID VSS cap_cmim w=45u l=45u

* bias diode and power-down pull-up
XMPB IBR IBR VDD VDD sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; long L matches the tail at 10 uA
XMPU IBR PDB VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; leakage only, needs no drive

* tail source
XMPT TAIL IBR VDD VDD sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 1:1 with the diode, 0.2 V saturation at ss_cold

* wake charge compensation on VMID
* The gate sits on VMID and the channel on IBR, which moves to VDD in power-down. Its channel forms when the
* pair's collapses and vanishes when the pair's forms, so the two gate charges on VMID largely cancel.
XMD IBR VMID IBR IBR sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; sized for a zero net wake step at tt

* input pair in its own n-well on TAIL
* With the tail off in power-down, TAIL floats down until the pair carries only leakage. The pair then wakes from weak
* inversion, which draws the least gate charge from VMID.
XM1 DIODE VMID TAIL TAIL sg13_hv_pmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u  ; 16 um2 for offset, small enough for the wake charge
XM2 VCM VCM TAIL TAIL sg13_hv_pmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u  ; matches XM1

* mirror load
XM3 DIODE DIODE VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; long L for matching, mirror pole above 100 MHz
XM4 VCM DIODE VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; matches XM3

* output capacitor, 2 x 2.91 pF to VSS
* It sets the dominant pole and keeps at least 5 pF on cap_bcs.
XCO1 VCM VSS cap_cmim w=44u l=44u
XCO2 VCM VSS cap_cmim w=44u l=44u

.ends argo_vref
