.subckt chl_dlhq_x1 D GATE Q VDD VSS
*.PININFO D:I GATE:I Q:O VDD:B VSS:B
XMN0 gn GATE VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMP0 gn GATE VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XMN1 n1 D VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XMN2 x GATE n1 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XMN3 x gn n2 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XMN4 n2 y VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XMP1 m D VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XMP2 m GATE VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XMP3 x gn m VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XMP4 x y m VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XMN5 y x VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMP5 y x VDD VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
XMN6 Q x VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP6 Q x VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
