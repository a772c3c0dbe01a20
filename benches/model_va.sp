Argo-bandpass Verilog-A core in the core fixture
* The control section and the model card argo_fit come from benches/model.py.
* The DAC schematic biases the reference and the buffer, and its tuned outputs go to fixed loads
* at the voltages of the drawn core at code 16.
.param v_ibt1=2.34 v_ibt2=2.37 v_ibf1=2.34 v_ibf2=2.37 v_ibl=2.35

* supply and PTAT reference current into IREF
.param iref_ptat=1
Vsup vdd 0 {vdd}
Bptat nref 0 i = 10u*pow((temper+273.15)/300.15, {iref_ptat})
XMref nref nref vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMiref iref nref vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* preamplifier through 200 ohm, probe loads on the A and C taps as in the channel fixture
.param vpk=0 ftone=1e6
Vsig vs 0 dc {vdd/2} ac 1 sin({vdd/2} {vpk} {ftone})
Rs vs vin 200
Chp a 0 50f
Clp c 0 50f

* tuned DAC outputs into fixed loads
Vt1 ibt1 0 {v_ibt1}
Vt2 ibt2 0 {v_ibt2}
Vf1 ibf1 0 {v_ibf1}
Vf2 ibf2 0 {v_ibf2}
Vl ibl 0 {v_ibl}

* decoded code as static levels: range one-hot from T4 T3, steps from T2..T0
.param range={floor(code/8)}
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
Vr0 r0 0 {range == 0 ? vdd : 0}
Vr1 r1 0 {range == 1 ? vdd : 0}
Vr2 r2 0 {range == 2 ? vdd : 0}
Vr3 r3 0 {range == 3 ? vdd : 0}
Vr0b r0b 0 {range == 0 ? 0 : vdd}
Vr1b r1b 0 {range == 1 ? 0 : vdd}
Vr2b r2b 0 {range == 2 ? 0 : vdd}
Vr3b r3b 0 {range == 3 ? 0 : vdd}
Vl0 l0 0 {vdd*bit0}
Vl1 l1 0 {vdd*bit1}
Vl2 l2 0 {vdd*bit2}
Vl0b l0b 0 {vdd*(1-bit0)}
Vl1b l1b 0 {vdd*(1-bit1)}
Vl2b l2b 0 {vdd*(1-bit2)}
Vpdb pdb 0 {vdd}
Vpdh pdh 0 0

* the model, the reference, and the buffer with its 1 pF ADC load
Ncore vin a b c vcm argo_fit
Xdac vdd 0 iref r0 r1 r2 r3 r0b r1b r2b r3b l0 l1 l2 l0b l1b l2b pdb
+ ibt1 ibt2 ibf1 ibf2 ibr ibb ibl argo_dac
Xvref vdd 0 ibr pdb vmid vcm argo_vref
Xbuf vdd 0 b bp ibb pdb pdh argo_buf
Cbp bp 0 1p
.end
