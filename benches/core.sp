Argo-bandpass drawn core alone, Q at node B at one code
.include ip/argo_vref.spice
.include ip/argo_buf.spice

* supply and PTAT reference current into IREF
.param iref_ptat=1
Vsup vdd 0 {vdd}
Bptat nref 0 i = 10u*pow((temper+273.15)/300.15, {iref_ptat})
XMref nref nref vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMiref iref nref vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* preamplifier through 200 ohm, probe loads on the A and C taps as in the channel fixture
Vsig vs 0 dc {vdd/2} ac 1
Rs vs vin 200
Chp a 0 50f
Clp c 0 50f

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

* the core, VCM from the reference, B into the output buffer and its 1 pF ADC load
Xdut vdd 0 vin a b c vcm iref r0 r1 r2 r3 r0b r1b r2b r3b l0 l1 l2 l0b l1b l2b pdb ibr ibb argo_core
Xvref vdd 0 ibr pdb vmid vcm argo_vref
Xbuf vdd 0 b bp ibb pdb pdh argo_buf
Cbp bp 0 1p

.control
ac dec 200 0.3e6 60e6
wrdata q.dat v(b)
.endc
.end
