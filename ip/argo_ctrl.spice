* argo_ctrl control decoder

.subckt argo_ctrl VDD VSS PD T0 T1 T2 T3 T4 PDI PDB R0 R1 R2 R3 R0B R1B R2B R3B
+ L0 L1 L2 L0B L1B L2B PDH PDHB PDBF

* Input inverters
* minimum-size gates, the pins see only a gate through their source resistance
XIPDN pd_n PD VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIPDP pd_n PD VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XIT0N t0_n T0 VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIT0P t0_n T0 VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XIT1N t1_n T1 VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIT1P t1_n T1 VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XIT2N t2_n T2 VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIT2P t2_n T2 VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XIT3N t3_n T3 VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIT3P t3_n T3 VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XIT4N t4_n T4 VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIT4P t4_n T4 VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* True range bits
* minimum inverters, each drives two NAND inputs
XBT3N t3_p t3_n VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBT3P t3_p t3_n VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBT4N t4_p t4_n VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBT4P t4_p t4_n VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Range decoder
* NAND2, 2u series NMOS to match the single 2u PMOS
XD0NA R0B t4_n d0_x VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD0NB d0_x t3_n VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD0PA R0B t4_n VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD0PB R0B t3_n VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD1NA R1B t4_n d1_x VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD1NB d1_x t3_p VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD1PA R1B t4_n VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD1PB R1B t3_p VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD2NA R2B t4_p d2_x VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD2NB d2_x t3_n VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD2PA R2B t4_p VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD2PB R2B t3_n VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD3NA R3B t4_p d3_x VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD3NB d3_x t3_p VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD3PA R3B t4_p VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD3PB R3B t3_p VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Range outputs
* minimum inverters, the load is three switch gates in argo_dac
XR0N R0 R0B VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XR0P R0 R0B VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XR1N R1 R1B VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XR1P R1 R1B VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XR2N R2 R2B VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XR2P R2 R2B VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XR3N R3 R3B VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XR3P R3 R3B VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Step bits and complements
* minimum inverters, the load is a few switch gates
XL0N L0 t0_n VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL0P L0 t0_n VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL0BN L0B L0 VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL0BP L0B L0 VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL1N L1 t1_n VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL1P L1 t1_n VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL1BN L1B L1 VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL1BP L1B L1 VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL2N L2 t2_n VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL2P L2 t2_n VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL2BN L2B L2 VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL2BP L2B L2 VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Power-down input
XPD1N pd_p pd_n VSS VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XPD1P pd_p pd_n VDD VDD sg13_hv_pmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* Buffer enable, PDBF = not PD without delay
* minimum inverter, the load is four small gates in argo_buf
XBFN PDBF pd_p VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBFP PDBF pd_p VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Entry delay
* pd_p charges 3 x 150 um of rhigh (1.2 Mohm) into 1 pF, so the bias is removed 1.1 us after PD rises
* at tt (0.65 us at ff_hot, 1.7 us at ss_cold), once the OTA follower has taken the charge of A, B and
* C. XERS empties the capacitor to VSS when PD falls, so the wake draws nothing from VDD here.
XRE1 pd_p ent_a VSS rhigh w=0.5u l=150u b=0
XRE2 ent_a ent_b VSS rhigh w=0.5u l=150u b=0
XRE3 ent_b ent VSS rhigh w=0.5u l=150u b=0
XCE ent VSS cap_cmim w=26u l=26u
XERS ent pd_n VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Entry detector
* 10 um long devices limit the crossing current on the slow ramp. The ramp settles at VDD within a
* few microseconds, so no gate is left near its threshold in power-down.
XEN1 ent_n ent VSS VSS sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XEP1 ent_n ent VDD VDD sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XEIN ent_p ent_n VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XEIP ent_p ent_n VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Bias drivers, PDB = not (pd_p and ent_p)
* NAND2 with 2u devices, so PDB rises two gates after PD falls. Then a taper of about 3.5 per stage
* for edges near 2 ns into 3 pF on PDB and PDI.
XBNA pdb_x pd_p pdb_s VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBNB pdb_s ent_p VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBPA pdb_x pd_p VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBPB pdb_x ent_p VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBTI pdb_s pd_n VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; ties the stack node while both inputs are low
XPD2N pdb_y pdb_x VSS VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XPD2P pdb_y pdb_x VDD VDD sg13_hv_pmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XPD3N PDB pdb_y VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XPD3P PDB pdb_y VDD VDD sg13_hv_pmos w=20u l=0.45u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XPD4N PDI PDB VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XPD4P PDI PDB VDD VDD sg13_hv_pmos w=20u l=0.45u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* Release delay
* XWST holds the ramp at VDD in power-down. When PD falls the ramp discharges through 2 x 150 um of
* rhigh (0.8 Mohm) into pd_p, which is then at VSS, so the release draws no charge from VDD. The
* 13 um cap releases A, B and C about 0.5 us after PD falls at ss_cold, after the gm cells' bias
* lines have settled (0.36 us).
XWST rel_ramp pd_n VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRW1 rel_ramp rel_a VSS rhigh w=0.5u l=150u b=0
XRW2 rel_a pd_p VSS rhigh w=0.5u l=150u b=0
XCW rel_ramp VSS cap_cmim w=13u l=13u

* Release detector
* 10 um long devices again. XWFB then pulls the ramp to VSS, which ends the crossing current within
* tens of ns and draws nothing from VDD.
XWN1 rel rel_ramp VSS VSS sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XWP1 rel rel_ramp VDD VDD sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XWFB rel_ramp rel VSS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Hold drivers, PDH = not (pd_n and rel)
* Long devices keep the crossing current of the release under a few uA, because the release falls
* inside the start-up window. With 2u/0.45u gates it drew a 60 uA spike at tt. PDH and PDHB switch in
* about 20 ns into the hold gates and the filter bypass.
XHNA PDH pd_n hld_x VSS sg13_hv_nmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XHNB hld_x rel VSS VSS sg13_hv_nmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XHPA PDH pd_n VDD VDD sg13_hv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XHPB PDH rel VDD VDD sg13_hv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XHTI hld_x pd_p VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; ties the stack node while both inputs are low
XHBN PDHB PDH VSS VSS sg13_hv_nmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XHBP PDHB PDH VDD VDD sg13_hv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends argo_ctrl
