v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock inverter} -100 -340 0 0 0.3 0.3 {}
T {AOI22 latch} 320 -340 0 0 0.3 0.3 {}
T {storage inverter} 940 -340 0 0 0.3 0.3 {}
T {NAND2} 1240 -340 0 0 0.3 0.3 {}
T {output inverter} 1740 -340 0 0 0.3 0.3 {}
T {y follows GATE through the AOI22 and the storage inverter while CLK is low, and holds while CLK is high; GCLK = CLK & y.} -160 360 0 0 0.4 0.4 {}
C {devices/ipin.sym} -200 400 0 0 {name=p_CLK lab=CLK}
C {devices/ipin.sym} -200 440 0 0 {name=p_GATE lab=GATE}
C {devices/opin.sym} 2000 400 0 0 {name=p_GCLK lab=GCLK}
C {devices/iopin.sym} -200 480 2 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -200 520 2 0 {name=p_VSS lab=VSS}
C {devices/lab_pin.sym} -20 210 0 0 {name=l1 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 20 180 2 0 {name=l2 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} 20 240 2 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 210 2 0 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 -210 0 0 {name=l5 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 20 -240 2 0 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -180 2 0 {name=l7 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} 20 -210 2 0 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 360 210 0 0 {name=l9 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 400 180 2 0 {name=l10 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 400 240 2 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 210 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 360 90 0 0 {name=l13 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} 400 60 2 0 {name=l14 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 400 120 2 0 {name=l15 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 400 90 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 660 90 0 0 {name=l17 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 700 60 2 0 {name=l18 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 700 120 2 0 {name=l19 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 700 90 2 0 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 660 210 0 0 {name=l21 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 700 180 2 0 {name=l22 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 700 240 2 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 210 2 0 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 360 -210 0 0 {name=l25 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 400 -240 2 0 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 -180 2 0 {name=l27 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 400 -210 2 0 {name=l28 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 660 -210 0 0 {name=l29 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} 700 -240 2 0 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 -180 2 0 {name=l31 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 700 -210 2 0 {name=l32 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 360 -90 0 0 {name=l33 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 400 -120 2 0 {name=l34 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 400 -60 2 0 {name=l35 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 400 -90 2 0 {name=l36 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 660 -90 0 0 {name=l37 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 700 -120 2 0 {name=l38 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 700 -60 2 0 {name=l39 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 700 -90 2 0 {name=l40 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 210 0 0 {name=l41 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1020 180 2 0 {name=l42 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 1020 240 2 0 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 210 2 0 {name=l44 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 -210 0 0 {name=l45 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1020 -240 2 0 {name=l46 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 -180 2 0 {name=l47 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 1020 -210 2 0 {name=l48 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 210 0 0 {name=l49 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 1320 180 2 0 {name=l50 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1320 240 2 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 210 2 0 {name=l52 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 90 0 0 {name=l53 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1320 60 2 0 {name=l54 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 1320 120 2 0 {name=l55 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1320 90 2 0 {name=l56 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 -210 0 0 {name=l57 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 1320 -240 2 0 {name=l58 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 -180 2 0 {name=l59 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 1320 -210 2 0 {name=l60 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1480 -210 0 0 {name=l61 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1520 -240 2 0 {name=l62 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 -180 2 0 {name=l63 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 1520 -210 2 0 {name=l64 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 210 0 0 {name=l65 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 1820 180 2 0 {name=l66 sig_type=std_logic lab=GCLK}
C {devices/lab_pin.sym} 1820 240 2 0 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 210 2 0 {name=l68 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 -210 0 0 {name=l69 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 1820 -240 2 0 {name=l70 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 -180 2 0 {name=l71 sig_type=std_logic lab=GCLK}
C {devices/lab_pin.sym} 1820 -210 2 0 {name=l72 sig_type=std_logic lab=VDD}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 210 0 0 {name=MN5
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -210 0 0 {name=MP5
l=0.13u
w=0.55u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 210 0 0 {name=MN6
l=0.13u
w=0.55u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 90 0 0 {name=MN7
l=0.13u
w=0.55u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -210 0 0 {name=MP6
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -210 0 0 {name=MP7
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 210 0 0 {name=MN8
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -210 0 0 {name=MP8
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
