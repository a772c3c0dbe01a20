* argo_vref mid-rail reference

.subckt argo_vref VDD VSS IBR PDB VMID VCM

* divider, 20 x 340 kohm rhigh
* Segments of 105 um give 6.8 Mohm at typical, 4.5 Mohm on bcs at 85 C (0.74 uA at 3.3 V) and 9.9 Mohm on
* wcs at -40 C.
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

* charge compensation on VMID and VCM
* The gates sit on VMID and VCM and the channels on IBR, which moves to VDD in power-down. Their channels form
* when the pair's collapse and vanish when the pair's form. At wake only XM1 draws on VMID, because VCM is
* released and driven at once, so XMD matches XM1 alone and XMDC adds the rest of the entry charge. IBR falls
* some 30 ns before the tail rises, so XMD's gate is fed through 0.8 Mohm, which smooths the wake glitch.
XRMD1 VMID md_a VSS rhigh w=0.5u l=150u b=0
XRMD2 md_a md_gate VSS rhigh w=0.5u l=150u b=0
XMD IBR md_gate IBR IBR sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; VMID step near zero at wake on ss_cold
XMDC IBR VCM IBR IBR sg13_hv_pmos w=3u l=2u as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; with XMD, VMID step near 1 mV at entry on ss_cold

* input pair in its own n-well on TAIL
* In power-down XTT ties TAIL to VCM, so the pair sits at zero vgs and wakes from weak inversion, which draws
* the least gate charge from VMID.
XM1 DIODE VMID TAIL TAIL sg13_hv_pmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u  ; 16 um2 for offset, small enough for the wake charge
XM2 VCM VCM TAIL TAIL sg13_hv_pmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u  ; matches XM1
XTT TAIL PDB VCM VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; leakage only, needs no drive

* mirror load
XM3 DIODE DIODE VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; long L for matching, mirror pole above 100 MHz
XM4 VCM DIODE VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; matches XM3

* mirror off in power-down
* Left alone, the mirror gate decays through its own diode for tens of microseconds, and XM4 keeps draining
* VCM, which the hold has tied to VMID.
XMDN DIODE pdb_n VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; empties the mirror gate in tens of ns
XMIP pdb_n PDB VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum inverter
XMIN pdb_n PDB VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum inverter

* output capacitor, 2 x 2.91 pF to VSS
* It sets the dominant pole and keeps at least 5 pF on cap_bcs.
XCO1 VCM VSS cap_cmim w=44u l=44u
XCO2 VCM VSS cap_cmim w=44u l=44u

.ends argo_vref
