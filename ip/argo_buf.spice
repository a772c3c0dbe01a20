* argo_buf BP output buffer

.subckt argo_buf VDD VSS IN OUT IBB PDB PDH

* bias diode and power-down pull-up
XMPB IBB IBB VDD VDD sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 5 uA with IBB near VDD - 1.1 V, inside the DAC compliance
XMPU IBB PDB VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; leakage only, needs no drive

* NMOS bias branch, 4.9 uA
* Two sink units as the diode, so the sink copies it 8 times. XBYP lets the branch charge the sink gate
* directly at wake.
XMPM NBIAS IBB VDD VDD sg13_hv_pmos w=3.9u l=2u as=1.326p ad=1.326p ps=8.48u pd=8.48u  ; 2.5 % below the IBB diode, which keeps the buffer within 50 uA at tt
XMND1 NBIAS NBIAS VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; high overdrive keeps its gm and noise low
XMND2 NBIAS NBIAS VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as XMND1

* bias noise filter
* 42 kohm and 1 pF remove the diode and DAC noise above about 3.8 MHz before the sink copies it.
* XBYP shorts the resistor while the filter nodes are held, so the sink gate settles at the diode's speed
* at wake. It opens when PDH falls, before the filter nodes are released to the signal.
XRF NBIAS NGATE VSS rhigh w=0.5u l=15.4u b=0
XCF NGATE VSS cap_cmim w=25.5u l=25.5u
XBYP NBIAS PDH NGATE VSS sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 10 kohm or less, small against the filter

* follower sink, 39.5 uA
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
XMS14 X NGATE VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as XMS1
XMS15 X NGATE VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as XMS1
XMS16 X NGATE VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; takes the level-shift current

* input device in its own n-well on OUT
XMI X IN OUT OUT sg13_hv_pmos w=320u l=1u ng=40 as=30.76p ad=30.4p ps=405.5u pd=383.2u  ; 34.5 uA, wide for a high gm/ID, which keeps the output pole above the loop's crossover

* gate level shift, 5 uA through 190 kohm
* The shift lifts the shunt gate about 0.95 V above X, which keeps XMI saturated at 3.3 V. The PTAT bias and
* the rhigh temperature drift partly cancel. The capacitor bypasses the resistor for the loop.
XMLS XG IBB VDD VDD sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; equal to the diode
XRLS XG X VSS rhigh w=0.5u l=58.5u b=0
XCLS XG X cap_cmim w=26u l=26u

* shunt device
XMSH OUT XG VDD VDD sg13_hv_pmos w=36u l=0.5u ng=6 as=7.02p ad=5.34p ps=47.6u pd=36.4u  ; small overdrive leaves room above OUT at 2.7 V

* loop compensation on the shunt gate
* A Miller capacitor across XMI would pass the output swing through XMI and raise HD2, so the dominant pole
* is set by a capacitor to VDD. Its value trades HD2 (rises with it) against peaking near 30 MHz (falls with it).
* At 1.2 pF the loop keeps more than 50 degrees at every corner.
XCC XG VDD cap_cmim w=28u l=28u

* power-down: sink gate low, shunt gate high
* The filtered sink gate only leaks down slowly once its bias stops, and the 14 sink units would still draw
* about 0.1 uA through the level shift, so it is pulled to VSS by a local inverter of PDB.
XMNP PDL PDB VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum inverter
XMNN PDL PDB VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum inverter
XMPG NGATE PDL VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; discharges the 1 pF filter in tens of ns
XMPX XG PDB VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; turns the shunt off
* OUT is pulled to VDD at once, because through XMI and 190 kohm it rose for several us and kept
* kicking node B through XMI's gate after VCM had been handed to VMID
XMPO OUT PDB VDD VDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; about 10 kohm, settles OUT within 0.1 us

.ends argo_buf
