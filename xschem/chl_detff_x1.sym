v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -40 70 -40 {}
L 4 -70 40 70 40 {}
L 4 -70 -40 -70 40 {}
L 4 70 -40 70 40 {}
L 4 -90 -20 -70 -20 {}
L 4 -90 20 -70 20 {}
L 4 70 -20 90 -20 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=D dir=in}
B 5 -92.5 17.5 -87.5 22.5 {name=CLK dir=in}
B 5 87.5 -22.5 92.5 -17.5 {name=Q dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {@symname} 0 -6 0 0 0.2 0.2 {hcenter=true}
T {@name} 75 -52 0 0 0.2 0.2 {}
T {D} -65 -24 0 0 0.2 0.2 {}
T {CLK} -65 16 0 0 0.2 0.2 {}
T {Q} 65 -24 0 1 0.2 0.2 {}
T {VDD} 4 -56 0 0 0.15 0.15 {}
T {VSS} 4 42 0 0 0.15 0.15 {}
