Argo-bandpass drawn core with VIN, A, B and C forced, for its admittances and transfers

* The control section comes from benches/model.py, with the forcing levels as parameters.
.param vin_op={vdd/2} va_op={vdd/2} vb_op={vdd/2} vc_op={vdd/2}

* supply and PTAT reference current into IREF
.param iref_ptat=1
Vsup vdd 0 {vdd}
Bptat nref 0 i = 10u*pow((temper+273.15)/300.15, {iref_ptat})
XMref nref nref vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMiref iref nref vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* forcing sources, each through a zero-volt source that reads the current into the core pin
Vfin vinf 0 dc {vin_op} ac 0
Vfa af 0 dc {va_op} ac 0
Vfb bf 0 dc {vb_op} ac 0
Vfc cf 0 dc {vc_op} ac 0
Vmin vinf vin 0
Vma af a 0
Vmb bf b 0
Vmc cf c 0

* probe loads stay on the forced side, so the pin currents hold the core alone
Chp af 0 50f
Clp cf 0 50f

* VCM from the reference, through a source that also carries the VCM excitation
Vmcm vcmr vcm dc 0 ac 0

* decoded code as static levels: range one-hot from T4 T3, steps from T2..T0
.param range={floor(code/8)}
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
Vr0 r0s 0 {range == 0 ? vdd : 0}
Vr1 r1s 0 {range == 1 ? vdd : 0}
Vr2 r2s 0 {range == 2 ? vdd : 0}
Vr3 r3s 0 {range == 3 ? vdd : 0}
Vr0b r0bs 0 {range == 0 ? 0 : vdd}
Vr1b r1bs 0 {range == 1 ? 0 : vdd}
Vr2b r2bs 0 {range == 2 ? 0 : vdd}
Vr3b r3bs 0 {range == 3 ? 0 : vdd}
Vl0 l0s 0 {vdd*bit0}
Vl1 l1s 0 {vdd*bit1}
Vl2 l2s 0 {vdd*bit2}
Vl0b l0bs 0 {vdd*(1-bit0)}
Vl1b l1bs 0 {vdd*(1-bit1)}
Vl2b l2bs 0 {vdd*(1-bit2)}
Vpdb pdbs 0 {vdd}
Vpdh pdhs 0 0

* control drivers' source resistance
Rr0 r0s r0 1k
Rr1 r1s r1 1k
Rr2 r2s r2 1k
Rr3 r3s r3 1k
Rr0b r0bs r0b 1k
Rr1b r1bs r1b 1k
Rr2b r2bs r2b 1k
Rr3b r3bs r3b 1k
Rl0 l0s l0 1k
Rl1 l1s l1 1k
Rl2 l2s l2 1k
Rl0b l0bs l0b 1k
Rl1b l1bs l1b 1k
Rl2b l2bs l2b 1k
Rpdb pdbs pdb 1k
Rpdh pdhs pdh 1k

* the core, the reference, and the buffer with its 1 pF ADC load on the forced B
Xdut vdd 0 vin a b c vcm iref r0 r1 r2 r3 r0b r1b r2b r3b l0 l1 l2 l0b l1b l2b pdb ibr ibb argo_core
Xvref vdd 0 ibr pdb vmid vcmr argo_vref
Xbuf vdd 0 bf bp ibb pdb pdh argo_buf
Cbp bp 0 1p
.end
