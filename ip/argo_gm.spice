* argo_gm class-AB floating-current-source transconductor

.subckt argo_gm VDD VSS INP INN IOP ION IBT IBF PDB

* bias diode, IBT and IBF summed
* The DAC delivers (I+P)/3, so the diode takes only a third of the bias. 30/1 keeps the
* density of the copies, and every copy below is sized as a share of I+P.
XM1 IBT IBT VDD VDD sg13_hv_pmos w=30u l=1u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
* always-on pass device, since two pins cannot share one net directly
XM2 IBF VSS IBT VDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* up-shift followers, 0.6 (I+P) each
* The followers and their sources make the largest share of the cell's noise for the least
* current, so they run at 1.5 times the scale of the rest of the cell. The sources are 0.5 um
* long to keep the gate load on IBT small, which the diode charges from (I+P)/3 at wake.
* 18.8/0.5 was set in simulation for 0.6 (I+P), since the short devices do not follow the
* W/L of the 1 um diode.
XM3 inp_up IBT VDD VDD sg13_hv_pmos w=18.8u l=0.5u ng=2 as=6.392p ad=3.572p ps=38.96u pd=19.56u
XM4 inn_up IBT VDD VDD sg13_hv_pmos w=18.8u l=0.5u ng=2 as=6.392p ad=3.572p ps=38.96u pd=19.56u
* 9/0.5 keeps the density, and with it the up-shift that centres the ss_cold headroom window
XM5 VSS INP inp_up inp_up sg13_hv_pmos w=9u l=0.5u as=3.06p ad=3.06p ps=18.68u pd=18.68u
XM6 VSS INN inn_up inn_up sg13_hv_pmos w=9u l=0.5u as=3.06p ad=3.06p ps=18.68u pd=18.68u

* nmos bias, 0.4 (I+P)
* Both column currents copy this branch, and the pair currents and Gm follow it one to one, so
* XM7 and XM8 are sized for matching rather than for area.
XM7 bias_n IBT VDD VDD sg13_hv_pmos w=36u l=1u ng=4 as=9.54p ad=6.84p ps=56.12u pd=37.52u
* two thirds of each column sink, same length
XM8 bias_n bias_n VSS VSS sg13_hv_nmos w=38.4u l=1.5u ng=4 as=10.176p ad=7.296p ps=59.72u pd=39.92u

* down-shift columns, 0.6 (I+P) each
* Each column is a copy of a floating pair with its pmos diode-connected. The pair nmos has its
* source near mid-rail, and only a column nmos at the same level cancels that body effect in the loop.
* The column nmos is short because its gate loads the up-shifted node. The column and pair nmos
* are wide for their current: their thresholds set most of the spread of the pair current at
* code 0, and the wider pair gives more Gm for the same current.
XM9 VDD inp_up col_p VSS sg13_hv_nmos w=9.6u l=0.5u as=3.264p ad=3.264p ps=19.88u pd=19.88u
XM10 inp_dn inp_dn col_p col_p sg13_hv_pmos w=10.8u l=0.5u ng=2 as=3.672p ad=2.052p ps=22.96u pd=11.56u
* W/L of 38.4/1 for the ss_cold headroom, 1.5 um long for matching
XM11 inp_dn bias_n VSS VSS sg13_hv_nmos w=57.6u l=1.5u ng=6 as=13.824p ad=10.944p ps=79.68u pd=59.88u
XM12 VDD inn_up col_n VSS sg13_hv_nmos w=9.6u l=0.5u as=3.264p ad=3.264p ps=19.88u pd=19.88u
XM13 inn_dn inn_dn col_n col_n sg13_hv_pmos w=10.8u l=0.5u ng=2 as=3.672p ad=2.052p ps=22.96u pd=11.56u
XM14 inn_dn bias_n VSS VSS sg13_hv_nmos w=57.6u l=1.5u ng=6 as=13.824p ad=10.944p ps=79.68u pd=59.88u

* floating pairs, 0.75 (I+P) each at zero input
* The NMOS are 1.25 and the PMOS 1.222 times as wide as the column devices, which sets the
* pair current through the loop. The NMOS are two fingers, as drawn for their common centroid.
* The kit's two-finger device of the same width carries more current in this loop than one
* finger, so the pair current and Gm are about 15 % above the one-finger cell's.
XM15 top_a inp_up src_a VSS sg13_hv_nmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XM16 bottom_a inn_dn src_a src_a sg13_hv_pmos w=13.2u l=0.5u ng=2 as=4.488p ad=2.508p ps=27.76u pd=13.96u
XM17 top_b inn_up src_b VSS sg13_hv_nmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XM18 bottom_b inp_dn src_b src_b sg13_hv_pmos w=13.2u l=0.5u ng=2 as=4.488p ad=2.508p ps=27.76u pd=13.96u

* top mirrors, low-voltage cascode
* The mirror devices run at a fixed small vds set by casc_p, the same on the input and output
* sides, so the pmos and nmos copies of a pair current match and IOP and ION carry no
* systematic offset.
XM19 top_a_c top_a VDD VDD sg13_hv_pmos w=12.6u l=0.5u ng=3 as=3.024p ad=3.024p ps=18.24u pd=18.24u
XM20 top_a casc_p top_a_c top_a_c sg13_hv_pmos w=18.9u l=0.5u ng=3 as=4.536p ad=4.536p ps=26.64u pd=26.64u
XM21 top_b_c top_b VDD VDD sg13_hv_pmos w=18u l=0.7u ng=3 as=4.32p ad=4.32p ps=25.44u pd=25.44u
XM22 top_b casc_p top_b_c top_b_c sg13_hv_pmos w=18.9u l=0.5u ng=3 as=4.536p ad=4.536p ps=26.64u pd=26.64u

* bottom mirrors, low-voltage cascode
* The NMOS mirror devices are 0.625 um long (0.875 um on ION's bottom_a), which cuts their
* share of the Gm spread. Longer devices put more gate capacitance on bottom_a and bottom_b and
* cost excess phase.
XM23 bottom_a_c bottom_a VSS VSS sg13_hv_nmos w=18u l=0.875u ng=3 as=4.32p ad=4.32p ps=25.44u pd=25.44u
XM24 bottom_a casc_n bottom_a_c VSS sg13_hv_nmos w=15.12u l=0.5u ng=3 as=3.6288p ad=3.6288p ps=21.6u pd=21.6u
XM25 bottom_b_c bottom_b VSS VSS sg13_hv_nmos w=12.6u l=0.625u ng=3 as=3.024p ad=3.024p ps=18.24u pd=18.24u
XM26 bottom_b casc_n bottom_b_c VSS sg13_hv_nmos w=15.12u l=0.5u ng=3 as=3.6288p ad=3.6288p ps=21.6u pd=21.6u

* outputs, IOP at 4/3 from four fingers against three of the same width
* ION is gm2's feedback into A and sets Q with IOP of argo_gm1, so its mirrors (top_b, bottom_a)
* have twice the area of IOP's at the same W/L. Its copy ratio is 1.28 rather than 4/3, which
* takes the Q that argo_gm1's larger mirrors add in the loop back out without moving the BP gain.
* The pmos cascodes are 1.5 times and the nmos cascodes 1.2 times wider than the IOP mirror
* devices, for a lower vdsat at code 31.
XM27 iop_p top_a VDD VDD sg13_hv_pmos w=16.8u l=0.5u ng=4 as=4.452p ad=3.192p ps=27.32u pd=18.32u
XM28 IOP casc_p iop_p iop_p sg13_hv_pmos w=25.2u l=0.5u ng=4 as=6.678p ad=4.788p ps=39.92u pd=26.72u
XM29 iop_n bottom_b VSS VSS sg13_hv_nmos w=16.8u l=0.625u ng=4 as=4.452p ad=3.192p ps=27.32u pd=18.32u
XM30 IOP casc_n iop_n VSS sg13_hv_nmos w=20.16u l=0.5u ng=4 as=5.3424p ad=3.8304p ps=32.36u pd=21.68u
XM31 ion_p top_b VDD VDD sg13_hv_pmos w=23u l=0.7u ng=4 as=6.095p ad=4.37p ps=36.62u pd=24.52u
XM32 ION casc_p ion_p ion_p sg13_hv_pmos w=25.2u l=0.5u ng=4 as=6.678p ad=4.788p ps=39.92u pd=26.72u
XM33 ion_n bottom_a VSS VSS sg13_hv_nmos w=23u l=0.875u ng=4 as=6.095p ad=4.37p ps=36.62u pd=24.52u
XM34 ION casc_n ion_n VSS sg13_hv_nmos w=20.16u l=0.5u ng=4 as=5.3424p ad=3.8304p ps=32.36u pd=21.68u

* nmos cascode bias, 0.16 (I+P)
* Three times the current the bias needs, so the cascode gates recharge soon after power-down.
* 1.8/6 sets the split of vds between the bottom mirrors and their cascodes.
XM35 casc_n IBT VDD VDD sg13_hv_pmos w=14.4u l=1u ng=2 as=4.896p ad=2.736p ps=30.16u pd=15.16u
XM36 casc_n casc_n VSS VSS sg13_hv_nmos w=1.8u l=6u as=0.612p ad=0.612p ps=4.28u pd=4.28u

* pmos cascode bias, 0.23 (I+P)
* Three times the current for the same wake reason. 3.6/2.5 is a compromise between the mirror
* devices at ss_cold and the input cascodes at tt.
XM37 casc_p bias_n VSS VSS sg13_hv_nmos w=21.6u l=1.5u ng=3 as=5.184p ad=5.184p ps=30.24u pd=30.24u
XM38 casc_p casc_p VDD VDD sg13_hv_pmos w=3.6u l=2.5u as=1.224p ad=1.224p ps=7.88u pd=7.88u

* local power-down inverter
XM39 power_down PDB VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 4u pull-down for a fast wake edge into the start-up kicks
XM40 power_down PDB VSS VSS sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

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

* start-up kicks
* MOS capacitors switched by the power-down edges step each bias line to near its working level at
* wake. At code 0 the bias currents alone took about 1 us to slew these gates off the rails. The
* lines then settle on their own diodes, which take back an overshoot fast. Sizes were set in
* simulation at ss_cold and ff_cold, roughly in proportion to the gate area on each line.
XM51 power_down IBT power_down VSS sg13_hv_nmos w=10u l=5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM52 power_down casc_p power_down VSS sg13_hv_nmos w=6.5u l=4.5u as=2.21p ad=2.21p ps=13.68u pd=13.68u
XM53 bias_n PDB bias_n VSS sg13_hv_nmos w=10u l=8u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM54 casc_n PDB casc_n VSS sg13_hv_nmos w=6.4u l=4u as=2.176p ad=2.176p ps=13.48u pd=13.48u

* power-down ties, minimum size
* Left floating, these nodes were kicked up to 0.3 V past the rails at entry.
XM55 bottom_a_c power_down VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM56 bottom_b_c power_down VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM57 ion_n power_down VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM58 iop_n power_down VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM59 inp_dn power_down VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM60 inn_dn power_down VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM61 col_p power_down VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM62 col_n power_down VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM63 src_a power_down VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM64 src_b power_down VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM65 top_a_c PDB VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM66 top_b_c PDB VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM67 iop_p PDB VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM68 ion_p PDB VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends argo_gm
