* Steady supplies of the channel fixture, PTAT reference
.param iref_ptat=1
Vsup vdd 0 {vdd}
Vbg vbg 0 {vdd}
Viref viref 0 {vdd}
