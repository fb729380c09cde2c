v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock inverter} -60 -320 0 0 0.3 0.3 {}
T {latch open while CLK is high} 300 -320 0 0 0.3 0.3 {}
T {storage} 1080 -320 0 0 0.3 0.3 {}
T {latch open while CLK is low} 300 380 0 0 0.3 0.3 {}
T {storage} 1080 380 0 0 0.3 0.3 {}
T {multiplexer, passes the latch that holds} 300 1080 0 0 0.3 0.3 {}
T {output inverter} 1080 1080 0 0 0.3 0.3 {}
T {xh = !(D & CLK | clkn & yh) and xl = !(D & clkn | CLK & yl). Q is yl while CLK is high and yh while CLK is low.} -60 1800 0 0 0.4 0.4 {}
C {devices/ipin.sym} -300 -100 0 0 {name=p_D lab=D}
C {devices/ipin.sym} -300 -50 0 0 {name=p_CLK lab=CLK}
C {devices/opin.sym} -200 0 0 0 {name=p_Q lab=Q}
C {devices/iopin.sym} -300 50 2 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -300 100 2 0 {name=p_VSS lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP0 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -200 0 0 {name=MP0g lab=CLK}
C {devices/lab_pin.sym} 20 -170 2 0 {name=MP0d lab=clkn}
C {devices/lab_pin.sym} 20 -230 2 0 {name=MP0s lab=VDD}
C {devices/lab_pin.sym} 20 -200 2 0 {name=MP0b lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN0 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 200 0 0 {name=MN0g lab=CLK}
C {devices/lab_pin.sym} 20 170 2 0 {name=MN0d lab=clkn}
C {devices/lab_pin.sym} 20 230 2 0 {name=MN0s lab=VSS}
C {devices/lab_pin.sym} 20 200 2 0 {name=MN0b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=MP1 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 -200 0 0 {name=MP1g lab=D}
C {devices/lab_pin.sym} 320 -170 2 0 {name=MP1d lab=mh}
C {devices/lab_pin.sym} 320 -230 2 0 {name=MP1s lab=VDD}
C {devices/lab_pin.sym} 320 -200 2 0 {name=MP1b lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=MP2 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 -200 0 0 {name=MP2g lab=CLK}
C {devices/lab_pin.sym} 520 -170 2 0 {name=MP2d lab=mh}
C {devices/lab_pin.sym} 520 -230 2 0 {name=MP2s lab=VDD}
C {devices/lab_pin.sym} 520 -200 2 0 {name=MP2b lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -200 0 0 {name=MP3 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 680 -200 0 0 {name=MP3g lab=clkn}
C {devices/lab_pin.sym} 720 -170 2 0 {name=MP3d lab=xh}
C {devices/lab_pin.sym} 720 -230 2 0 {name=MP3s lab=mh}
C {devices/lab_pin.sym} 720 -200 2 0 {name=MP3b lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=MP4 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 880 -200 0 0 {name=MP4g lab=yh}
C {devices/lab_pin.sym} 920 -170 2 0 {name=MP4d lab=xh}
C {devices/lab_pin.sym} 920 -230 2 0 {name=MP4s lab=mh}
C {devices/lab_pin.sym} 920 -200 2 0 {name=MP4b lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MN1 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 200 0 0 {name=MN1g lab=D}
C {devices/lab_pin.sym} 320 170 2 0 {name=MN1d lab=n1h}
C {devices/lab_pin.sym} 320 230 2 0 {name=MN1s lab=VSS}
C {devices/lab_pin.sym} 320 200 2 0 {name=MN1b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=MN2 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 200 0 0 {name=MN2g lab=CLK}
C {devices/lab_pin.sym} 520 170 2 0 {name=MN2d lab=xh}
C {devices/lab_pin.sym} 520 230 2 0 {name=MN2s lab=n1h}
C {devices/lab_pin.sym} 520 200 2 0 {name=MN2b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=MN3 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 680 200 0 0 {name=MN3g lab=clkn}
C {devices/lab_pin.sym} 720 170 2 0 {name=MN3d lab=xh}
C {devices/lab_pin.sym} 720 230 2 0 {name=MN3s lab=n2h}
C {devices/lab_pin.sym} 720 200 2 0 {name=MN3b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MN4 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 880 200 0 0 {name=MN4g lab=yh}
C {devices/lab_pin.sym} 920 170 2 0 {name=MN4d lab=n2h}
C {devices/lab_pin.sym} 920 230 2 0 {name=MN4s lab=VSS}
C {devices/lab_pin.sym} 920 200 2 0 {name=MN4b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -200 0 0 {name=MP5 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=MP5g lab=xh}
C {devices/lab_pin.sym} 1120 -170 2 0 {name=MP5d lab=yh}
C {devices/lab_pin.sym} 1120 -230 2 0 {name=MP5s lab=VDD}
C {devices/lab_pin.sym} 1120 -200 2 0 {name=MP5b lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 200 0 0 {name=MN5 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 200 0 0 {name=MN5g lab=xh}
C {devices/lab_pin.sym} 1120 170 2 0 {name=MN5d lab=yh}
C {devices/lab_pin.sym} 1120 230 2 0 {name=MN5s lab=VSS}
C {devices/lab_pin.sym} 1120 200 2 0 {name=MN5b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 500 0 0 {name=MP6 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 500 0 0 {name=MP6g lab=D}
C {devices/lab_pin.sym} 320 530 2 0 {name=MP6d lab=ml}
C {devices/lab_pin.sym} 320 470 2 0 {name=MP6s lab=VDD}
C {devices/lab_pin.sym} 320 500 2 0 {name=MP6b lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 500 0 0 {name=MP7 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 500 0 0 {name=MP7g lab=clkn}
C {devices/lab_pin.sym} 520 530 2 0 {name=MP7d lab=ml}
C {devices/lab_pin.sym} 520 470 2 0 {name=MP7s lab=VDD}
C {devices/lab_pin.sym} 520 500 2 0 {name=MP7b lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 500 0 0 {name=MP8 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 680 500 0 0 {name=MP8g lab=CLK}
C {devices/lab_pin.sym} 720 530 2 0 {name=MP8d lab=xl}
C {devices/lab_pin.sym} 720 470 2 0 {name=MP8s lab=ml}
C {devices/lab_pin.sym} 720 500 2 0 {name=MP8b lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 500 0 0 {name=MP9 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 880 500 0 0 {name=MP9g lab=yl}
C {devices/lab_pin.sym} 920 530 2 0 {name=MP9d lab=xl}
C {devices/lab_pin.sym} 920 470 2 0 {name=MP9s lab=ml}
C {devices/lab_pin.sym} 920 500 2 0 {name=MP9b lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=MN6 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 900 0 0 {name=MN6g lab=D}
C {devices/lab_pin.sym} 320 870 2 0 {name=MN6d lab=n1l}
C {devices/lab_pin.sym} 320 930 2 0 {name=MN6s lab=VSS}
C {devices/lab_pin.sym} 320 900 2 0 {name=MN6b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 900 0 0 {name=MN7 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 900 0 0 {name=MN7g lab=clkn}
C {devices/lab_pin.sym} 520 870 2 0 {name=MN7d lab=xl}
C {devices/lab_pin.sym} 520 930 2 0 {name=MN7s lab=n1l}
C {devices/lab_pin.sym} 520 900 2 0 {name=MN7b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 900 0 0 {name=MN8 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 680 900 0 0 {name=MN8g lab=CLK}
C {devices/lab_pin.sym} 720 870 2 0 {name=MN8d lab=xl}
C {devices/lab_pin.sym} 720 930 2 0 {name=MN8s lab=n2l}
C {devices/lab_pin.sym} 720 900 2 0 {name=MN8b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 900 0 0 {name=MN9 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 880 900 0 0 {name=MN9g lab=yl}
C {devices/lab_pin.sym} 920 870 2 0 {name=MN9d lab=n2l}
C {devices/lab_pin.sym} 920 930 2 0 {name=MN9s lab=VSS}
C {devices/lab_pin.sym} 920 900 2 0 {name=MN9b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 500 0 0 {name=MP10 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 500 0 0 {name=MP10g lab=xl}
C {devices/lab_pin.sym} 1120 530 2 0 {name=MP10d lab=yl}
C {devices/lab_pin.sym} 1120 470 2 0 {name=MP10s lab=VDD}
C {devices/lab_pin.sym} 1120 500 2 0 {name=MP10b lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 900 0 0 {name=MN10 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 900 0 0 {name=MN10g lab=xl}
C {devices/lab_pin.sym} 1120 870 2 0 {name=MN10d lab=yl}
C {devices/lab_pin.sym} 1120 930 2 0 {name=MN10s lab=VSS}
C {devices/lab_pin.sym} 1120 900 2 0 {name=MN10b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1200 0 0 {name=MP11 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 1200 0 0 {name=MP11g lab=yl}
C {devices/lab_pin.sym} 320 1230 2 0 {name=MP11d lab=mq}
C {devices/lab_pin.sym} 320 1170 2 0 {name=MP11s lab=VDD}
C {devices/lab_pin.sym} 320 1200 2 0 {name=MP11b lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1200 0 0 {name=MP12 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 1200 0 0 {name=MP12g lab=CLK}
C {devices/lab_pin.sym} 520 1230 2 0 {name=MP12d lab=mq}
C {devices/lab_pin.sym} 520 1170 2 0 {name=MP12s lab=VDD}
C {devices/lab_pin.sym} 520 1200 2 0 {name=MP12b lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1200 0 0 {name=MP13 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 680 1200 0 0 {name=MP13g lab=clkn}
C {devices/lab_pin.sym} 720 1230 2 0 {name=MP13d lab=qn}
C {devices/lab_pin.sym} 720 1170 2 0 {name=MP13s lab=mq}
C {devices/lab_pin.sym} 720 1200 2 0 {name=MP13b lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1200 0 0 {name=MP14 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 880 1200 0 0 {name=MP14g lab=yh}
C {devices/lab_pin.sym} 920 1230 2 0 {name=MP14d lab=qn}
C {devices/lab_pin.sym} 920 1170 2 0 {name=MP14s lab=mq}
C {devices/lab_pin.sym} 920 1200 2 0 {name=MP14b lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1600 0 0 {name=MN11 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 1600 0 0 {name=MN11g lab=yl}
C {devices/lab_pin.sym} 320 1570 2 0 {name=MN11d lab=n1q}
C {devices/lab_pin.sym} 320 1630 2 0 {name=MN11s lab=VSS}
C {devices/lab_pin.sym} 320 1600 2 0 {name=MN11b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1600 0 0 {name=MN12 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 1600 0 0 {name=MN12g lab=CLK}
C {devices/lab_pin.sym} 520 1570 2 0 {name=MN12d lab=qn}
C {devices/lab_pin.sym} 520 1630 2 0 {name=MN12s lab=n1q}
C {devices/lab_pin.sym} 520 1600 2 0 {name=MN12b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1600 0 0 {name=MN13 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 680 1600 0 0 {name=MN13g lab=clkn}
C {devices/lab_pin.sym} 720 1570 2 0 {name=MN13d lab=qn}
C {devices/lab_pin.sym} 720 1630 2 0 {name=MN13s lab=n2q}
C {devices/lab_pin.sym} 720 1600 2 0 {name=MN13b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1600 0 0 {name=MN14 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 880 1600 0 0 {name=MN14g lab=yh}
C {devices/lab_pin.sym} 920 1570 2 0 {name=MN14d lab=n2q}
C {devices/lab_pin.sym} 920 1630 2 0 {name=MN14s lab=VSS}
C {devices/lab_pin.sym} 920 1600 2 0 {name=MN14b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1200 0 0 {name=MP15 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 1200 0 0 {name=MP15g lab=qn}
C {devices/lab_pin.sym} 1120 1230 2 0 {name=MP15d lab=Q}
C {devices/lab_pin.sym} 1120 1170 2 0 {name=MP15s lab=VDD}
C {devices/lab_pin.sym} 1120 1200 2 0 {name=MP15b lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1600 0 0 {name=MN15 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 1600 0 0 {name=MN15g lab=qn}
C {devices/lab_pin.sym} 1120 1570 2 0 {name=MN15d lab=Q}
C {devices/lab_pin.sym} 1120 1630 2 0 {name=MN15s lab=VSS}
C {devices/lab_pin.sym} 1120 1600 2 0 {name=MN15b lab=VSS}
