* argo_dac tune current DAC

.subckt argo_dac VDD VSS IREF R0 R1 R2 R3 R0B R1B R2B R3B L0 L1 L2 L0B L1B L2B PDB
+ IBT1 IBT2 IBF1 IBF2 IBR IBB IBL

* Open the reference in power-down
* series gate, 4u wide for under 10 mV of drop
XSWN IREF PDB cascode VSS sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSWP IREF PDI cascode VDD sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* clamp, only has to hold the outside mirror at VDD
XCLAMP IREF PDB VDD VDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* local PDI, minimum inverter
XPDIN PDI PDB VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPDIP PDI PDB VDD VDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Reference diode
* IREF across 30 kohm holds every bottom drain about 0.35 V above ground
XRCAS cascode ref_gate VSS rhigh w=1u l=21.2u b=0
* cascode, 20 units of 1u/1u
XREFC ref_gate cascode ref_mid VSS sg13_hv_nmos w=20u l=1u ng=20 as=4.1p ad=3.8p ps=30.2u pd=27.6u
* diode, 20 units of 1u/4u at 0.5 uA each
XREF ref_mid ref_gate VSS VSS sg13_hv_nmos w=20u l=4u ng=20 as=4.1p ad=3.8p ps=30.2u pd=27.6u

* Pull the bias lines off
* minimum devices, the lines carry no current once the reference is open
XOFFREF ref_gate PDI VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XOFFCAS cascode PDI VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XOFFPG pgate PDB VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* The base gate goes to VDD, not VSS. Every leg on it then ties its stack nodes to VSS while its
* cascode is off, and at wake the base diode pulls the gate down from above within 0.2 us.
XOFFBASE base_gate PDB VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Fixed outputs
* IBR, 20 units for 10 uA
XIBRC ibr_shield cascode ibr_mid VSS sg13_hv_nmos w=20u l=1u ng=20 as=4.1p ad=3.8p ps=30.2u pd=27.6u
XIBR ibr_mid ref_gate VSS VSS sg13_hv_nmos w=20u l=4u ng=20 as=4.1p ad=3.8p ps=30.2u pd=27.6u
* IBB, 10 units for 5 uA
XIBBC ibb_shield cascode ibb_mid VSS sg13_hv_nmos w=10u l=1u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u
XIBB ibb_mid ref_gate VSS VSS sg13_hv_nmos w=10u l=4u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u
* IBF1 and IBF2, equal units of 1u/16u, four for gm1's 0.5 uA and three for gm2's
* The units run at a quarter of the reference density, so one unit is a quarter of IBF1 and
* the pedestal ratio of 0.75 stays set by the count, not by a finger width.
XIBF1C ibf1_shield cascode ibf1_mid VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIBF1_0 ibf1_mid ref_gate VSS VSS sg13_hv_nmos w=1u l=16u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIBF1_1 ibf1_mid ref_gate VSS VSS sg13_hv_nmos w=1u l=16u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIBF1_2 ibf1_mid ref_gate VSS VSS sg13_hv_nmos w=1u l=16u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIBF1_3 ibf1_mid ref_gate VSS VSS sg13_hv_nmos w=1u l=16u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIBF2C ibf2_shield cascode ibf2_mid VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIBF2_0 ibf2_mid ref_gate VSS VSS sg13_hv_nmos w=1u l=16u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIBF2_1 ibf2_mid ref_gate VSS VSS sg13_hv_nmos w=1u l=16u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIBF2_2 ibf2_mid ref_gate VSS VSS sg13_hv_nmos w=1u l=16u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* IBL pedestal share, 0.44 unit as a stack of four 1.76u/4u devices, in step with gm2's share
XIBLPC ibl_shield cascode iblp_mid VSS sg13_hv_nmos w=0.44u l=1u as=0.1496p ad=0.1496p ps=1.56u pd=1.56u
XIBLP iblp_mid ref_gate iblp_low1 VSS sg13_hv_nmos w=1.76u l=4u as=0.5984p ad=0.5984p ps=4.2u pd=4.2u
XIBLP1 iblp_low1 ref_gate iblp_low2 VSS sg13_hv_nmos w=1.76u l=4u as=0.5984p ad=0.5984p ps=4.2u pd=4.2u
XIBLP2 iblp_low2 ref_gate iblp_low3 VSS sg13_hv_nmos w=1.76u l=4u as=0.5984p ad=0.5984p ps=4.2u pd=4.2u
XIBLP3 iblp_low3 ref_gate VSS VSS sg13_hv_nmos w=1.76u l=4u as=0.5984p ad=0.5984p ps=4.2u pd=4.2u

* PMOS cascode bias
* two units, 1 uA, so the line settles fast after power-down
XPBIASC pcascode cascode pbias_mid VSS sg13_hv_nmos w=2u l=1u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XPBIAS pbias_mid ref_gate VSS VSS sg13_hv_nmos w=2u l=4u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
* Long diode, sets the vds of the fold devices on range 3. 1u/8u keeps them out
* of the edge of saturation at ss_cold, where 1u/4u left them 19 mV.
XPDIODE pcascode pcascode VDD VDD sg13_hv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Range legs
* range 0, 2 units for 1.0 uA
XR0C pgate range0 r0_mid VSS sg13_hv_nmos w=2u l=1u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XR0 r0_mid ref_gate VSS VSS sg13_hv_nmos w=2u l=4u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
* range 1, 5 fingers of 0.945u for 2.36 uA
XR1C pgate range1 r1_mid VSS sg13_hv_nmos w=4.725u l=1u ng=5 as=1.0395p ad=1.0395p ps=7.87u pd=7.87u
XR1 r1_mid ref_gate VSS VSS sg13_hv_nmos w=4.725u l=4u ng=5 as=1.0395p ad=1.0395p ps=7.87u pd=7.87u
* range 2, 10 fingers of 1.11u for 5.57 uA
XR2C pgate range2 r2_mid VSS sg13_hv_nmos w=11.1u l=1u ng=10 as=2.442p ad=2.109p ps=17.72u pd=14.9u
XR2 r2_mid ref_gate VSS VSS sg13_hv_nmos w=11.1u l=4u ng=10 as=2.442p ad=2.109p ps=17.72u pd=14.9u
* range 3, 26 fingers of 1.01u for 13.14 uA
XR3C pgate range3 r3_mid VSS sg13_hv_nmos w=26.26u l=1u ng=26 as=5.2924p ad=4.9894p ps=38.76u pd=36.14u
XR3 r3_mid ref_gate VSS VSS sg13_hv_nmos w=26.26u l=4u ng=26 as=5.2924p ad=4.9894p ps=38.76u pd=36.14u

* Select one range
* gate switches carry no current, minimum size
XS0N cascode R0 range0 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS0P cascode R0B range0 VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS0D range0 R0B VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1N cascode R1 range1 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1P cascode R1B range1 VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1D range1 R1B VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2N cascode R2 range2 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2P cascode R2B range2 VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2D range2 R2B VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS3N cascode R3 range3 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS3P cascode R3B range3 VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS3D range3 R3B VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Fold the range current
* 8 fingers of 2u/1u, small enough to slew in 0.1 us on range 0
XFOLDIN fold_in pgate VDD VDD sg13_hv_pmos w=16u l=1u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
XFOLDINC pgate pcascode fold_in VDD sg13_hv_pmos w=16u l=1u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
XFOLDOUT fold_out pgate VDD VDD sg13_hv_pmos w=16u l=1u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
XFOLDOUTC base_gate pcascode fold_out VDD sg13_hv_pmos w=16u l=1u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u

* Base diode
* 18 units of 2.2u/2u. The IBT legs have 6 units for the base, so they carry a third of the
* range current, which is what the Gm cells' bias diodes take. The units run at a third of
* the reference's density on range 3, so the cascode line leaves them more vds.
XBASEC base_gate cascode base_mid VSS sg13_hv_nmos w=39.6u l=1u ng=18 as=8.184p ad=7.524p ps=51.44u pd=46.44u
XBASE base_mid base_gate VSS VSS sg13_hv_nmos w=39.6u l=2u ng=18 as=8.184p ad=7.524p ps=51.44u pd=46.44u

* Select the steps
XL0N cascode L0 lsb0 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL0P cascode L0B lsb0 VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL0D lsb0 L0B VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL1N cascode L1 lsb1 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL1P cascode L1B lsb1 VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL1D lsb1 L1B VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL2N cascode L2 lsb2 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL2P cascode L2B lsb2 VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL2D lsb2 L2B VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* IBT1
* base, 6 units
XT1BC ibt1_shield cascode t1b_mid VSS sg13_hv_nmos w=13.2u l=1u ng=6 as=3.168p ad=2.508p ps=20.48u pd=15.48u
XT1B t1b_mid base_gate VSS VSS sg13_hv_nmos w=13.2u l=2u ng=6 as=3.168p ad=2.508p ps=20.48u pd=15.48u
* steps of 1, 2 and 4 units of 2.245u, one unit being 0.17 of the base
XT1S0C ibt1_shield lsb0 t1s0_mid VSS sg13_hv_nmos w=2.245u l=1u as=0.7633p ad=0.7633p ps=5.17u pd=5.17u
XT1S0 t1s0_mid base_gate VSS VSS sg13_hv_nmos w=2.245u l=2u as=0.7633p ad=0.7633p ps=5.17u pd=5.17u
XT1S1C ibt1_shield lsb1 t1s1_mid VSS sg13_hv_nmos w=4.49u l=1u ng=2 as=1.5266p ad=0.8531p ps=10.34u pd=5.25u
XT1S1 t1s1_mid base_gate VSS VSS sg13_hv_nmos w=4.49u l=2u ng=2 as=1.5266p ad=0.8531p ps=10.34u pd=5.25u
XT1S2C ibt1_shield lsb2 t1s2_mid VSS sg13_hv_nmos w=8.98u l=1u ng=4 as=2.3797p ad=1.7062p ps=15.59u pd=10.5u
XT1S2 t1s2_mid base_gate VSS VSS sg13_hv_nmos w=8.98u l=2u ng=4 as=2.3797p ad=1.7062p ps=15.59u pd=10.5u

* IBT2
* Legs trimmed to 0.78 of IBT1 in simulation. Narrow fingers carry more current per micron,
* so the ratio is read from the DAC law bench rather than from the widths.
* base, 5 fingers of 2.05u
XT2BC ibt2_shield cascode t2b_mid VSS sg13_hv_nmos w=10.25u l=1u ng=5 as=1.476p ad=1.476p ps=13.74u pd=13.74u
XT2B t2b_mid base_gate VSS VSS sg13_hv_nmos w=10.25u l=2u ng=5 as=1.476p ad=1.476p ps=13.74u pd=13.74u
* steps 0 and 1, 1 and 2 fingers of 1.73u
XT2S0C ibt2_shield lsb0 t2s0_mid VSS sg13_hv_nmos w=1.73u l=1u as=0.5882p ad=0.5882p ps=4.14u pd=4.14u
XT2S0 t2s0_mid base_gate VSS VSS sg13_hv_nmos w=1.73u l=2u as=0.5882p ad=0.5882p ps=4.14u pd=4.14u
XT2S1C ibt2_shield lsb1 t2s1_mid VSS sg13_hv_nmos w=3.46u l=1u ng=2 as=1.176p ad=0.3287p ps=8.28u pd=3.84u
XT2S1 t2s1_mid base_gate VSS VSS sg13_hv_nmos w=3.46u l=2u ng=2 as=1.176p ad=0.3287p ps=8.28u pd=3.84u
* step 2, 3 fingers of 2.33u
XT2S2C ibt2_shield lsb2 t2s2_mid VSS sg13_hv_nmos w=6.96u l=1u ng=3 as=1.23p ad=1.23p ps=10.34u pd=10.34u
XT2S2 t2s2_mid base_gate VSS VSS sg13_hv_nmos w=6.96u l=2u ng=3 as=1.23p ad=1.23p ps=10.34u pd=10.34u

* IBL tuned share
* 0.147 of I as stacks of four 2u devices, since the IBT legs carry a third of I. The leak
* follows gm2's Gm, so its legs are 1.47 times those first trimmed for 0.1 of I, in step with
* gm2's move from 0.53 to 0.78 of gm1.
XLBC ibl_shield cascode lb_mid VSS sg13_hv_nmos w=11.64u l=1u as=3.958p ad=3.958p ps=23.96u pd=23.96u
XLB lb_mid base_gate lb_low1 VSS sg13_hv_nmos w=22.71u l=2u ng=3 as=4.012p ad=4.012p ps=31.34u pd=31.34u
XLB1 lb_low1 base_gate lb_low2 VSS sg13_hv_nmos w=22.71u l=2u ng=3 as=4.012p ad=4.012p ps=31.34u pd=31.34u
XLB2 lb_low2 base_gate lb_low3 VSS sg13_hv_nmos w=22.71u l=2u ng=3 as=4.012p ad=4.012p ps=31.34u pd=31.34u
XLB3 lb_low3 base_gate VSS VSS sg13_hv_nmos w=22.71u l=2u ng=3 as=4.012p ad=4.012p ps=31.34u pd=31.34u
XLS0C ibl_shield lsb0 ls0_mid VSS sg13_hv_nmos w=1.98u l=1u as=0.6732p ad=0.6732p ps=4.64u pd=4.64u
XLS0 ls0_mid base_gate ls0_low1 VSS sg13_hv_nmos w=3.57u l=2u as=1.214p ad=1.214p ps=7.82u pd=7.82u
XLS01 ls0_low1 base_gate ls0_low2 VSS sg13_hv_nmos w=3.57u l=2u as=1.214p ad=1.214p ps=7.82u pd=7.82u
XLS02 ls0_low2 base_gate ls0_low3 VSS sg13_hv_nmos w=3.57u l=2u as=1.214p ad=1.214p ps=7.82u pd=7.82u
XLS03 ls0_low3 base_gate VSS VSS sg13_hv_nmos w=3.57u l=2u as=1.214p ad=1.214p ps=7.82u pd=7.82u
XLS1C ibl_shield lsb1 ls1_mid VSS sg13_hv_nmos w=3.97u l=1u as=1.35p ad=1.35p ps=8.62u pd=8.62u
XLS1 ls1_mid base_gate ls1_low1 VSS sg13_hv_nmos w=7.76u l=2u as=2.638p ad=2.638p ps=16.2u pd=16.2u
XLS11 ls1_low1 base_gate ls1_low2 VSS sg13_hv_nmos w=7.76u l=2u as=2.638p ad=2.638p ps=16.2u pd=16.2u
XLS12 ls1_low2 base_gate ls1_low3 VSS sg13_hv_nmos w=7.76u l=2u as=2.638p ad=2.638p ps=16.2u pd=16.2u
XLS13 ls1_low3 base_gate VSS VSS sg13_hv_nmos w=7.76u l=2u as=2.638p ad=2.638p ps=16.2u pd=16.2u
XLS2C ibl_shield lsb2 ls2_mid VSS sg13_hv_nmos w=7.92u l=1u as=2.693p ad=2.693p ps=16.52u pd=16.52u
XLS2 ls2_mid base_gate ls2_low1 VSS sg13_hv_nmos w=15.68u l=2u ng=2 as=5.331p ad=1.49p ps=32.72u pd=16.06u
XLS21 ls2_low1 base_gate ls2_low2 VSS sg13_hv_nmos w=15.68u l=2u ng=2 as=5.331p ad=1.49p ps=32.72u pd=16.06u
XLS22 ls2_low2 base_gate ls2_low3 VSS sg13_hv_nmos w=15.68u l=2u ng=2 as=5.331p ad=1.49p ps=32.72u pd=16.06u
XLS23 ls2_low3 base_gate VSS VSS sg13_hv_nmos w=15.68u l=2u ng=2 as=5.331p ad=1.49p ps=32.72u pd=16.06u

* Output shields
* The gate sits on PDB so each cascode sees at most about 2 V. Without the shields,
* impact ionization in the cascodes raised every output by 1 % at 3.3 V and -40 C.
XSHT1 IBT1 PDB ibt1_shield VSS sg13_hv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
* IBT2 shield, 3 of the 4 IBT1 fingers so its source node settles as fast as IBT1's
XSHT2 IBT2 PDB ibt2_shield VSS sg13_hv_nmos w=12u l=1u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XSHR IBR PDB ibr_shield VSS sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XSHB IBB PDB ibb_shield VSS sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XSHF1 IBF1 PDB ibf1_shield VSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSHF2 IBF2 PDB ibf2_shield VSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSHL IBL PDB ibl_shield VSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Tie the reference legs
* Minimum devices. Without them the stack nodes under the reference and cascode lines fell to
* -0.26 V at entry, when both gates fell. The base gate legs are tied by their own channels.
XTREF ref_mid PDI VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTIBR ibr_mid PDI VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTIBB ibb_mid PDI VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTIBF1 ibf1_mid PDI VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTIBF2 ibf2_mid PDI VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTIBLP iblp_mid PDI VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTIBLP1 iblp_low1 PDI VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTIBLP2 iblp_low2 PDI VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTIBLP3 iblp_low3 PDI VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTPBIAS pbias_mid PDI VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTR0 r0_mid PDI VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTR1 r1_mid PDI VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTR2 r2_mid PDI VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTR3 r3_mid PDI VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTSHR ibr_shield PDI VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTSHB ibb_shield PDI VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends argo_dac
