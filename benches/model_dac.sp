Argo-bandpass tune DAC alone, its bias currents per code

* The control section comes from benches/model.py, which steps the code lines with alter. Every
* output is held at the voltage of its load in the drawn core at code 16, from the operating
* point of the core fixture.
.param v_ibt1=2.34 v_ibt2=2.37 v_ibf1=2.34 v_ibf2=2.37 v_ibl=2.35 v_ibr=1.76 v_ibb=1.76

* supply and PTAT reference current into IREF
.param iref_ptat=1
Vsup vdd 0 {vdd}
Bptat nref 0 i = 10u*pow((temper+273.15)/300.15, {iref_ptat})
XMref nref nref vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMiref iref nref vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* output loads
Vt1 ibt1 0 {v_ibt1}
Vt2 ibt2 0 {v_ibt2}
Vf1 ibf1 0 {v_ibf1}
Vf2 ibf2 0 {v_ibf2}
Vl ibl 0 {v_ibl}
Vr ibr 0 {v_ibr}
Vb ibb 0 {v_ibb}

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

Xdac vdd 0 iref r0 r1 r2 r3 r0b r1b r2b r3b l0 l1 l2 l0b l1b l2b pdb
+ ibt1 ibt2 ibf1 ibf2 ibr ibb ibl argo_dac
.end
