.subckt chl_dlhq_x1 D GATE Q VDD VSS
*.PININFO D:I GATE:I Q:O VDD:B VSS:B
XMN0 gn GATE VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMP0 gn GATE VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XMN1 n1 D VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XMN2 x GATE n1
