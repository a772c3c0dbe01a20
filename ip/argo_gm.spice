* argo_gm class-AB floating-current-source transconductor

.subckt argo_gm VDD VSS INP INN IOP ION IBT IBF PDB

* bias diode, IBT and IBF summed
* 90/1 holds the overdrive near 0.1 V at 30.3 uA, and every copy below runs at 1.11
* times its nominal share of I+P to raise Gm for the tuning range
XM1 IBT IBT VDD VDD sg13_hv_pmos w=90u l=1u ng=9 as=19.8p ad=17.1p ps=112.0u pd=93.42u
* always-on pass device, since two pins cannot share one net directly
XM2 IBF VSS IBT VDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* up-shift followers
* 0.3 (I+P) each, raised from 0.2 to move the pole of the up-shifted node above 60 MHz at code 0
XM3 inp_up IBT VDD VDD sg13_hv_pmos w=30u l=1u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u
XM4 inn_up IBT VDD VDD sg13_hv_pmos w=30u l=1u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u
* 5/0.5 sets the up-shift that centres the ss_cold headroom window at the higher current
XM5 VSS INP inp_up inp_up sg13_hv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XM6 VSS INN inn_up inn_up sg13_hv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* nmos bias, 0.3 (I+P)
* Both column currents copy this branch, and the pair currents and Gm follow it one to one, so
* XM7 and XM8 are sized for matching rather than for area.
XM7 bias_n IBT VDD VDD sg13_hv_pmos w=30u l=1u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
* two thirds of each column sink, same length
XM8 bias_n bias_n VSS VSS sg13_hv_nmos w=32u l=1.5u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u

* down-shift columns, 0.45 (I+P) each
* Each column is a copy of a floating pair with its pmos diode-connected. The pair nmos has its
* source near mid-rail, and only a column nmos at the same level cancels that body effect in the loop.
* The column nmos is 4/0.5 rather than 8/1 because its gate loads the up-shifted node.
XM9 VDD inp_up col_p VSS sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM10 inp_dn inp_dn col_p col_p sg13_hv_pmos w=9u l=0.5u as=3.06p ad=3.06p ps=18.68u pd=18.68u
* 48/1.5 keeps the W/L of 32/1 for the ss_cold headroom, with 2.25 times the area for matching
XM11 inp_dn bias_n VSS VSS sg13_hv_nmos w=48u l=1.5u ng=5 as=10.56p ad=10.56p ps=59.8u pd=59.8u
XM12 VDD inn_up col_n VSS sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM13 inn_dn inn_dn col_n col_n sg13_hv_pmos w=9u l=0.5u as=3.06p ad=3.06p ps=18.68u pd=18.68u
XM14 inn_dn bias_n VSS VSS sg13_hv_nmos w=48u l=1.5u ng=5 as=10.56p ad=10.56p ps=59.8u pd=59.8u

* floating pairs, 0.55 (I+P) each at zero input
* W/L is 1.25 times the column devices, which sets the pair current through the loop
XM15 top_a inp_up src_a VSS sg13_hv_nmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XM16 bottom_a inn_dn src_a src_a sg13_hv_pmos w=11u l=0.5u ng=2 as=3.74p ad=2.09p ps=23.36u pd=11.76u
XM17 top_b inn_up src_b VSS sg13_hv_nmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XM18 bottom_b inp_dn src_b src_b sg13_hv_pmos w=11u l=0.5u ng=2 as=3.74p ad=2.09p ps=23.36u pd=11.76u

* top mirrors, low-voltage cascode
* The mirror devices run at a fixed small vds set by casc_p, the same on the input and output
* sides, so the pmos and nmos copies of a pair current match and IOP and ION carry no
* systematic offset.
XM19 top_a_c top_a VDD VDD sg13_hv_pmos w=10.5u l=0.5u ng=3 as=2.52p ad=2.52p ps=15.44u pd=15.44u
XM20 top_a casc_p top_a_c top_a_c sg13_hv_pmos w=15.75u l=0.5u ng=3 as=3.78p ad=3.78p ps=22.44u pd=22.44u
XM21 top_b_c top_b VDD VDD sg13_hv_pmos w=10.5u l=0.5u ng=3 as=2.52p ad=2.52p ps=15.44u pd=15.44u
XM22 top_b casc_p top_b_c top_b_c sg13_hv_pmos w=15.75u l=0.5u ng=3 as=3.78p ad=3.78p ps=22.44u pd=22.44u

* bottom mirrors, low-voltage cascode
* The NMOS mirror devices are 0.625 um long, which cuts their share of the Gm spread by a third.
* Longer devices put more gate capacitance on bottom_a and bottom_b and cost excess phase.
XM23 bottom_a_c bottom_a VSS VSS sg13_hv_nmos w=10.5u l=0.625u ng=3 as=2.52p ad=2.52p ps=15.44u pd=15.44u
XM24 bottom_a casc_n bottom_a_c VSS sg13_hv_nmos w=12.6u l=0.5u ng=3 as=3.024p ad=3.024p ps=18.24u pd=18.24u
XM25 bottom_b_c bottom_b VSS VSS sg13_hv_nmos w=10.5u l=0.625u ng=3 as=2.52p ad=2.52p ps=15.44u pd=15.44u
XM26 bottom_b casc_n bottom_b_c VSS sg13_hv_nmos w=12.6u l=0.5u ng=3 as=3.024p ad=3.024p ps=18.24u pd=18.24u

* outputs, ratio 4/3 from four fingers against three of the same width
* The cascodes are 1.5 times wider than the mirror devices for a lower vdsat at code 31.
XM27 iop_p top_a VDD VDD sg13_hv_pmos w=14u l=0.5u ng=4 as=3.71p ad=2.66p ps=23.12u pd=15.52u
XM28 IOP casc_p iop_p iop_p sg13_hv_pmos w=21u l=0.5u ng=4 as=5.565p ad=3.99p ps=33.62u pd=22.52u
XM29 iop_n bottom_b VSS VSS sg13_hv_nmos w=14u l=0.625u ng=4 as=3.71p ad=2.66p ps=23.12u pd=15.52u
XM30 IOP casc_n iop_n VSS sg13_hv_nmos w=16.8u l=0.5u ng=4 as=4.452p ad=3.192p ps=27.32u pd=18.32u
XM31 ion_p top_b VDD VDD sg13_hv_pmos w=14u l=0.5u ng=4 as=3.71p ad=2.66p ps=23.12u pd=15.52u
XM32 ION casc_p ion_p ion_p sg13_hv_pmos w=21u l=0.5u ng=4 as=5.565p ad=3.99p ps=33.62u pd=22.52u
XM33 ion_n bottom_a VSS VSS sg13_hv_nmos w=14u l=0.625u ng=4 as=3.71p ad=2.66p ps=23.12u pd=15.52u
XM34 ION casc_n ion_n VSS sg13_hv_nmos w=16.8u l=0.5u ng=4 as=4.452p ad=3.192p ps=27.32u pd=18.32u

* nmos cascode bias, 0.13 (I+P)
* Three times the current the bias needs, so the cascode gates recharge within about 0.5 us
* after power-down. 1.5/6 sets the split of vds between the bottom mirrors and their cascodes.
XM35 casc_n IBT VDD VDD sg13_hv_pmos w=12u l=1u as=4.08p ad=4.08p ps=24.68u pd=24.68u
XM36 casc_n casc_n VSS VSS sg13_hv_nmos w=1.5u l=6u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* pmos cascode bias, 0.19 (I+P)
* Three times the current for the same wake reason. 3/2.5 is a compromise between the mirror
* devices at ss_cold and the input cascodes at tt.
XM37 casc_p bias_n VSS VSS sg13_hv_nmos w=18u l=1.5u as=6.12p ad=6.12p ps=36.68u pd=36.68u
XM38 casc_p casc_p VDD VDD sg13_hv_pmos w=3u l=2.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* local power-down inverter, minimum size
XM39 power_down PDB VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM40 power_down PDB VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* power-down switches, minimum size
XM41 IBT PDB VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM42 top_a PDB VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM43 top_b PDB VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM44 casc_p PDB VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* pulling the up-shifted nodes low turns off both pairs and both columns
XM45 inp_up power_down VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM46 inn_up power_down VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM47 bias_n power_down VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM48 bottom_a power_down VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM49 bottom_b power_down VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM50 casc_n power_down VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends argo_gm
