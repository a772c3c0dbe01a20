* argo_buf BP output buffer

.subckt argo_buf VDD VSS IN OUT IBB PDB PDH

* bias diode and power-down pull-up
XMPB IBB IBB VDD VDD sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 10 uA with IBB near VDD - 1.2 V, inside the DAC compliance
XMPU IBB PDB VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; leakage only, needs no drive

* NMOS bias branch, 10 uA
* Two sink units as the diode. At 5 uA the buffer's supply took 0.99 us at ss_cold to settle after a wake,
* because the branch charges the filter from VSS.
XMPM NBIAS IBB VDD VDD sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; equal to the IBB diode
XMND1 NBIAS NBIAS VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; high overdrive keeps its gm and noise low
XMND2 NBIAS NBIAS VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as XMND1

* bias noise filter
* 42 kohm and 1 pF remove the diode and DAC noise above about 3.8 MHz before the sink copies it 7 times.
* XBYP shorts the resistor while the filter nodes are held, so the sink gate settles at the diode's speed
* at wake. It opens when PDH falls, before the filter nodes are released to the signal.
XRF NBIAS NGATE VSS rhigh w=0.5u l=15.4u b=0
XCF NGATE VSS cap_cmim w=25.5u l=25.5u
XBYP NBIAS PDH NGATE VSS sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 10 kohm or less, small against the filter

* follower sink, 70 uA
XMS1 X NGATE VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; unit equal to XMND1
XMS2 X NGATE VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as XMS1
XMS3 X NGATE VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as XMS1
XMS4 X NGATE VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as XMS1
XMS5 X NGATE VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as XMS1
XMS6 X NGATE VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as XMS1
XMS7 X NGATE VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as XMS1
XMS8 X NGATE VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as XMS1
XMS9 X NGATE VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as XMS1
XMS10 X NGATE VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as XMS1
XMS11 X NGATE VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as XMS1
XMS12 X NGATE VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as XMS1
XMS13 X NGATE VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as XMS1
XMS14 X NGATE VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; takes the level-shift current

* input device in its own n-well on OUT
XMI X IN OUT OUT sg13_hv_pmos w=160u l=1u as=54.4p ad=54.4p ps=320.68u pd=320.68u  ; 60 uA at gm/ID of 10, gm 0.65 mS for noise and HD2

* gate level shift, 10 uA through 95 kohm
* The shift lifts the shunt gate about 0.95 V above X, which keeps XMI saturated at 3.3 V. The PTAT bias and
* the rhigh temperature drift partly cancel. The capacitor bypasses the resistor for the loop.
XMLS XG IBB VDD VDD sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; equal to the diode, so XG falls from VDD within about 0.3 us at wake
XRLS XG X VSS rhigh w=0.5u l=29.25u b=0
XCLS XG X cap_cmim w=26u l=26u

* shunt device
XMSH OUT XG VDD VDD sg13_hv_pmos w=60u l=0.5u as=20.4p ad=20.4p ps=120.68u pd=120.68u  ; small overdrive leaves room above OUT at 2.7 V

* loop compensation on the shunt gate
* A Miller capacitor across XMI would pass the output swing through XMI and raise HD2, so the dominant pole
* is set by a capacitor to VDD. Its value trades HD2 (rises with it) against peaking near 50 MHz (falls with it).
XCC XG VDD cap_cmim w=36.5u l=36.5u

* power-down: sink gate low, shunt gate high
* The filtered sink gate only leaks down slowly once its bias stops, and the 14 sink units would still draw
* about 0.1 uA through the level shift, so it is pulled to VSS by a local inverter of PDB.
XMNP PDL PDB VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum inverter
XMNN PDL PDB VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum inverter
XMPG NGATE PDL VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; discharges the 1 pF filter in tens of ns
XMPX XG PDB VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; turns the shunt off, OUT then rises to VDD through XMI

.ends argo_buf
