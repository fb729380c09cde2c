* 25 fF on D, 10 fF on CLK and 1 Mohm across the supply, in place of a
* flip-flop, with Q held low
.subckt study_capacitor D CLK Q VDD VSS
c1 D VSS 25f
c2 CLK VSS 10f
r1 VDD VSS 1meg
r2 Q VSS 1k
.ends
