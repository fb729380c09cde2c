.subckt chl_ckmux2_x1 A0 A1 S X VDD VSS
*.PININFO A1:I S:I X:O VDD:B VSS:B A0:I
XMN0 Sn S VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMP0 Sn S VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XMN1 n1 A1 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XMN2 xn S n1 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XMN3 xn Sn n2 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XMN4 n2 A0 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XMP1 m A1 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XMP2 m S VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XMP3 xn Sn m VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XMP4 xn A0 m VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XMN5 X xn VSS VSS sg13_lv_nmos w=0.70u l=0.13u ng=1 m=1
XMP5 X xn VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
