chl_icg_x1 enabled, with CLK high pulses of the Liberty's least width and shorter, GCLK loaded with 64.8 fF
.lib @models@ mos_tt
.include @netlist@
.temp 25
.param ramp=31p

* CLK rises through 50% at 1 ns in each instance; slews of 18.6 ps from 20%
* to 80% are straight ramps of 31 ps
vvdd vdd 0 1.2
vvss vss 0 0
vgate gate 0 1.2
vref cref 0 pwl(0 0 '1n-ramp/2' 0 '1n+ramp/2' 1.2 '3n-ramp/2' 1.2 '3n+ramp/2' 0)
vat cat 0 pwl(0 0 '1n-ramp/2' 0 '1n+ramp/2' 1.2 '1n+@width@-ramp/2' 1.2 '1n+@width@+ramp/2' 0)
vshort cshort 0 pwl(0 0 '1n-ramp/2' 0 '1n+ramp/2' 1.2 '1n+@short@-ramp/2' 1.2 '1n+@short@+ramp/2' 0)
xref cref gate gref vdd vss chl_icg_x1
xat cat gate gat vdd vss chl_icg_x1
xshort cshort gate gshort vdd vss chl_icg_x1
cgref gref 0 64.8f
cgat gat 0 64.8f
cgshort gshort 0 64.8f

.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1e-9
.control
tran 0.5p 4n
meas tran reference when v(gref)=0.6 rise=1
meas tran at when v(gat)=0.6 rise=1
meas tran at_top max v(gat) from=1n to=4n
meas tran short_top max v(gshort) from=1n to=4n
.endc
.end
