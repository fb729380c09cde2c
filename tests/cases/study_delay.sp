* Q is CLK 150 ps later, through a matched lossless line
.subckt study_delay D CLK Q VDD VSS
e1 near VSS CLK VSS 1
t1 near VSS far VSS z0=50 td=150p
r1 far VSS 50
e2 Q VSS far VSS 1
.ends
