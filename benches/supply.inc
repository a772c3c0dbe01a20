* Steady supplies of the channel fixture
Vsup vdd 0 {vdd}
Vbg vbg 0 {vdd}
Viref viref 0 {vdd}
