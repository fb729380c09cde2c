v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {select inverter} -100 -340 0 0 0.3 0.3 {}
T {AOI22 mux} 320 -340 0 0 0.3 0.3 {}
T {output inverter} 1420 -340 0 0 0.3 0.3 {}
T {The AOI22 passes A1 while S is high and A0 while S is low, inverted, and the output inverter restores the sense.} -160 360 0 0 0.4 0.4 {}
N 20 -280 20 -240 {}
N 20 -180 20 0 {}
N 20 0 20 180 {}
N 20 240 20 280 {}
N -40 -210 -20 -210 {}
N -40 -210 -40 0 {}
N -40 0 -40 210 {}
N -40 210 -20 210 {}
N -100 0 -40 0 {}
N 20 0 140 0 {}
N 20 -210 110 -210 {}
N 110 -280 110 -210 {}
N 20 210 110 210 {}
N 110 210 110 280 {}
N 1540 -280 1540 -240 {}
N 1540 -180 1540 0 {}
N 1540 0 1540 180 {}
N 1540 240 1540 280 {}
N 1480 -210 1500 -210 {}
N 1480 -210 1480 0 {}
N 1480 0 1480 210 {}
N 1480 210 1500 210 {}
N 1420 0 1480 0 {}
N 1540 0 1660 0 {}
N 1540 -210 1630 -210 {}
N 1630 -280 1630 -210 {}
N 1540 210 1630 210 {}
N 1630 210 1630 280 {}
N 400 -280 400 -240 {}
N 400 -180 400 -150 {}
N 400 -150 400 -120 {}
N 400 -60 400 0 {}
N 400 0 400 60 {}
N 400 120 400 150 {}
N 400 150 400 180 {}
N 400 240 400 280 {}
N 320 -210 360 -210 {}
N 320 -90 360 -90 {}
N 320 90 360 90 {}
N 320 210 360 210 {}
N 400 -210 480 -210 {}
N 400 -90 480 -90 {}
N 400 90 480 90 {}
N 400 210 480 210 {}
N 700 -280 700 -240 {}
N 700 -180 700 -150 {}
N 700 -150 700 -120 {}
N 700 -60 700 0 {}
N 700 0 700 60 {}
N 700 120 700 150 {}
N 700 150 700 180 {}
N 700 240 700 280 {}
N 620 -210 660 -210 {}
N 620 -90 660 -90 {}
N 620 90 660 90 {}
N 620 210 660 210 {}
N 700 -210 780 -210 {}
N 700 -90 780 -90 {}
N 700 90 780 90 {}
N 700 210 780 210 {}
N 400 -150 700 -150 {}
N 400 0 700 0 {}
N 700 0 820 0 {}
N 400 150 440 150 {}
N 700 150 740 150 {}
N -160 -280 20 -280 {}
N -160 280 20 280 {}
N 20 -280 110 -280 {}
N 20 280 110 280 {}
N 110 -280 400 -280 {}
N 110 280 400 280 {}
N 400 -280 700 -280 {}
N 400 280 700 280 {}
N 700 -280 1540 -280 {}
N 700 280 1540 280 {}
N 1540 -280 1630 -280 {}
N 1540 280 1630 280 {}
C {devices/ipin.sym} 320 -210 0 0 {name=p_A1 lab=A1}
C {devices/ipin.sym} -100 0 0 0 {name=p_S lab=S}
C {devices/opin.sym} 1660 0 0 0 {name=p_X lab=X}
C {devices/iopin.sym} -160 -280 2 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -160 280 2 0 {name=p_VSS lab=VSS}
C {devices/lab_pin.sym} 140 0 2 0 {name=l1 sig_type=std_logic lab=Sn}
C {devices/lab_pin.sym} 320 -90 0 0 {name=l2 sig_type=std_logic lab=Sn}
C {devices/lab_pin.sym} 320 90 0 0 {name=l3 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 320 210 0 0 {name=l4 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 620 -210 0 0 {name=l5 sig_type=std_logic lab=S}
C {devices/ipin.sym} 620 -90 0 0 {name=p_A0 lab=A0}
C {devices/lab_pin.sym} 620 90 0 0 {name=l7 sig_type=std_logic lab=Sn}
C {devices/lab_pin.sym} 620 210 0 0 {name=l8 sig_type=std_logic lab=A0}
C {devices/lab_pin.sym} 480 -210 2 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 -90 2 0 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 90 2 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 210 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 -210 2 0 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 -90 2 0 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 90 2 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 210 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 150 2 0 {name=l17 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 740 150 2 0 {name=l18 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 820 0 2 0 {name=l19 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l22 sig_type=std_logic lab=xn}
C {devices/lab_wire.sym} 550 -150 0 0 {name=l23 sig_type=std_logic lab=m}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 210 0 0 {name=MN0
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -210 0 0 {name=MP0
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 210 0 0 {name=MN1
l=0.13u
w=0.55u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 90 0 0 {name=MN2
l=0.13u
w=0.55u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 90 0 0 {name=MN3
l=0.13u
w=0.55u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 210 0 0 {name=MN4
l=0.13u
w=0.55u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -210 0 0 {name=MP1
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -210 0 0 {name=MP2
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -90 0 0 {name=MP3
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -90 0 0 {name=MP4
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 210 0 0 {name=MN5
l=0.13u
w=0.70u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -210 0 0 {name=MP5
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
