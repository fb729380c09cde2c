v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock inverter} -60 -320 0 0 0.3 0.3 {}
T {latch open while CLK is high: input gate, inverter, clocked feedback inverter} 300 -320 0 0 0.3 0.3 {}
T {latch open while CLK is low} 300 380 0 0 0.3 0.3 {}
T {multiplexer, passes the latch that holds} 300 1080 0 0 0.3 0.3 {}
T {output inverter} 900 1080 0 0 0.3 0.3 {}
T {ah follows D while CLK is high and al while CLK is low. m is bl while CLK is high and bh while CLK is low, and Q = !m.} -60 1800 0 0 0.4 0.4 {}
C {devices/ipin.sym} -300 -100 0 0 {name=p_D lab=D}
C {devices/ipin.sym} -300 -50 0 0 {name=p_CLK lab=CLK}
C {devices/opin.sym} -200 0 0 0 {name=p_Q lab=Q}
C {devices/iopin.sym} -300 50 2 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -300 100 2 0 {name=p_VSS lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP0 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -200 0 0 {name=MP0g lab=CLK}
C {devices/lab_pin.sym} 20 -230 2 0 {name=MP0s lab=VDD}
C {devices/lab_pin.sym} 20 -170 2 0 {name=MP0d lab=clkn}
C {devices/lab_pin.sym} 20 -200 2 0 {name=MP0b lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN0 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 200 0 0 {name=MN0g lab=CLK}
C {devices/lab_pin.sym} 20 170 2 0 {name=MN0d lab=clkn}
C {devices/lab_pin.sym} 20 230 2 0 {name=MN0s lab=VSS}
C {devices/lab_pin.sym} 20 200 2 0 {name=MN0b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=MP1 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 -200 0 0 {name=MP1g lab=clkn}
C {devices/lab_pin.sym} 320 -230 2 0 {name=MP1s lab=D}
C {devices/lab_pin.sym} 320 -170 2 0 {name=MP1d lab=ah}
C {devices/lab_pin.sym} 320 -200 2 0 {name=MP1b lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MN1 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 200 0 0 {name=MN1g lab=CLK}
C {devices/lab_pin.sym} 320 170 2 0 {name=MN1d lab=ah}
C {devices/lab_pin.sym} 320 230 2 0 {name=MN1s lab=D}
C {devices/lab_pin.sym} 320 200 2 0 {name=MN1b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=MP2 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 -200 0 0 {name=MP2g lab=ah}
C {devices/lab_pin.sym} 520 -230 2 0 {name=MP2s lab=VDD}
C {devices/lab_pin.sym} 520 -170 2 0 {name=MP2d lab=bh}
C {devices/lab_pin.sym} 520 -200 2 0 {name=MP2b lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=MN2 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 200 0 0 {name=MN2g lab=ah}
C {devices/lab_pin.sym} 520 170 2 0 {name=MN2d lab=bh}
C {devices/lab_pin.sym} 520 230 2 0 {name=MN2s lab=VSS}
C {devices/lab_pin.sym} 520 200 2 0 {name=MN2b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -200 0 0 {name=MP3 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 680 -200 0 0 {name=MP3g lab=CLK}
C {devices/lab_pin.sym} 720 -230 2 0 {name=MP3s lab=fph}
C {devices/lab_pin.sym} 720 -170 2 0 {name=MP3d lab=ah}
C {devices/lab_pin.sym} 720 -200 2 0 {name=MP3b lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -80 0 0 {name=MP4 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 680 -80 0 0 {name=MP4g lab=bh}
C {devices/lab_pin.sym} 720 -110 2 0 {name=MP4s lab=VDD}
C {devices/lab_pin.sym} 720 -50 2 0 {name=MP4d lab=fph}
C {devices/lab_pin.sym} 720 -80 2 0 {name=MP4b lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 80 0 0 {name=MN3 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 680 80 0 0 {name=MN3g lab=clkn}
C {devices/lab_pin.sym} 720 50 2 0 {name=MN3d lab=ah}
C {devices/lab_pin.sym} 720 110 2 0 {name=MN3s lab=fnh}
C {devices/lab_pin.sym} 720 80 2 0 {name=MN3b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=MN4 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 680 200 0 0 {name=MN4g lab=bh}
C {devices/lab_pin.sym} 720 170 2 0 {name=MN4d lab=fnh}
C {devices/lab_pin.sym} 720 230 2 0 {name=MN4s lab=VSS}
C {devices/lab_pin.sym} 720 200 2 0 {name=MN4b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 500 0 0 {name=MP5 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 500 0 0 {name=MP5g lab=CLK}
C {devices/lab_pin.sym} 320 470 2 0 {name=MP5s lab=D}
C {devices/lab_pin.sym} 320 530 2 0 {name=MP5d lab=al}
C {devices/lab_pin.sym} 320 500 2 0 {name=MP5b lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=MN5 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 900 0 0 {name=MN5g lab=clkn}
C {devices/lab_pin.sym} 320 870 2 0 {name=MN5d lab=al}
C {devices/lab_pin.sym} 320 930 2 0 {name=MN5s lab=D}
C {devices/lab_pin.sym} 320 900 2 0 {name=MN5b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 500 0 0 {name=MP6 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 500 0 0 {name=MP6g lab=al}
C {devices/lab_pin.sym} 520 470 2 0 {name=MP6s lab=VDD}
C {devices/lab_pin.sym} 520 530 2 0 {name=MP6d lab=bl}
C {devices/lab_pin.sym} 520 500 2 0 {name=MP6b lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 900 0 0 {name=MN6 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 900 0 0 {name=MN6g lab=al}
C {devices/lab_pin.sym} 520 870 2 0 {name=MN6d lab=bl}
C {devices/lab_pin.sym} 520 930 2 0 {name=MN6s lab=VSS}
C {devices/lab_pin.sym} 520 900 2 0 {name=MN6b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 500 0 0 {name=MP7 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 680 500 0 0 {name=MP7g lab=clkn}
C {devices/lab_pin.sym} 720 470 2 0 {name=MP7s lab=fpl}
C {devices/lab_pin.sym} 720 530 2 0 {name=MP7d lab=al}
C {devices/lab_pin.sym} 720 500 2 0 {name=MP7b lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 620 0 0 {name=MP8 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 680 620 0 0 {name=MP8g lab=bl}
C {devices/lab_pin.sym} 720 590 2 0 {name=MP8s lab=VDD}
C {devices/lab_pin.sym} 720 650 2 0 {name=MP8d lab=fpl}
C {devices/lab_pin.sym} 720 620 2 0 {name=MP8b lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 780 0 0 {name=MN7 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 680 780 0 0 {name=MN7g lab=CLK}
C {devices/lab_pin.sym} 720 750 2 0 {name=MN7d lab=al}
C {devices/lab_pin.sym} 720 810 2 0 {name=MN7s lab=fnl}
C {devices/lab_pin.sym} 720 780 2 0 {name=MN7b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 900 0 0 {name=MN8 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 680 900 0 0 {name=MN8g lab=bl}
C {devices/lab_pin.sym} 720 870 2 0 {name=MN8d lab=fnl}
C {devices/lab_pin.sym} 720 930 2 0 {name=MN8s lab=VSS}
C {devices/lab_pin.sym} 720 900 2 0 {name=MN8b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1200 0 0 {name=MP9 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 1200 0 0 {name=MP9g lab=clkn}
C {devices/lab_pin.sym} 320 1170 2 0 {name=MP9s lab=bl}
C {devices/lab_pin.sym} 320 1230 2 0 {name=MP9d lab=m}
C {devices/lab_pin.sym} 320 1200 2 0 {name=MP9b lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1600 0 0 {name=MN9 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 1600 0 0 {name=MN9g lab=CLK}
C {devices/lab_pin.sym} 320 1570 2 0 {name=MN9d lab=m}
C {devices/lab_pin.sym} 320 1630 2 0 {name=MN9s lab=bl}
C {devices/lab_pin.sym} 320 1600 2 0 {name=MN9b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1200 0 0 {name=MP10 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 1200 0 0 {name=MP10g lab=CLK}
C {devices/lab_pin.sym} 520 1170 2 0 {name=MP10s lab=bh}
C {devices/lab_pin.sym} 520 1230 2 0 {name=MP10d lab=m}
C {devices/lab_pin.sym} 520 1200 2 0 {name=MP10b lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1600 0 0 {name=MN10 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 1600 0 0 {name=MN10g lab=clkn}
C {devices/lab_pin.sym} 520 1570 2 0 {name=MN10d lab=m}
C {devices/lab_pin.sym} 520 1630 2 0 {name=MN10s lab=bh}
C {devices/lab_pin.sym} 520 1600 2 0 {name=MN10b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1200 0 0 {name=MP11 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 880 1200 0 0 {name=MP11g lab=m}
C {devices/lab_pin.sym} 920 1170 2 0 {name=MP11s lab=VDD}
C {devices/lab_pin.sym} 920 1230 2 0 {name=MP11d lab=Q}
C {devices/lab_pin.sym} 920 1200 2 0 {name=MP11b lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1600 0 0 {name=MN11 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 880 1600 0 0 {name=MN11g lab=m}
C {devices/lab_pin.sym} 920 1570 2 0 {name=MN11d lab=Q}
C {devices/lab_pin.sym} 920 1630 2 0 {name=MN11s lab=VSS}
C {devices/lab_pin.sym} 920 1600 2 0 {name=MN11b lab=VSS}
