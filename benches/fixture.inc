* Channel fixture around argo_bandpass

* bias generator model: ideal PTAT current into a PMOS mirror
* The diode branch runs from its own source (Vbg) because it belongs to the channel's
* generator. The output device runs from Viref, which the power figures count with Vsup.
Bptat nref 0 i = 10u*pow((temper+273.15)/300.15, {iref_ptat})
XMref nref nref vbg vbg sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMiref iref nref viref viref sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* preamplifier source impedance
Rs vs vin 200

* ADC load on BP, probe loads on the taps
Cbp bp 0 1p
Chp hp 0 50f
Clp lp 0 50f

* control pins through the driver's source resistance
Rt0 t0s t0 1k
Rt1 t1s t1 1k
Rt2 t2s t2 1k
Rt3 t3s t3 1k
Rt4 t4s t4 1k
Rpd pds pd 1k

Xdut vdd 0 vin bp hp lp iref t4 t3 t2 t1 t0 pd argo_bandpass
