chl_icg_x1 at tt, GATE rising its Liberty setup and 30% less before CLK rises
.lib @models@ mos_tt
.include @netlist@
.temp 25
.param value=@value@ short=@short@ clock_ramp=31p

* GATE slew 2.5074 ns and CLK slew 18.6 ps, from 20% to 80% as straight
* ramps: GATE takes 4.179 ns from 0 to VDD with 50% at 2.2 ns, CLK 31 ps.
* Each instance has its own CLK, high until 5 ns.
vvdd vdd 0 1.2
vvss vss 0 0
vgate gate 0 pwl(0 0 0.1105n 0 4.2895n 1.2)
vat cat 0 pwl(0 0 '2.2n+value-clock_ramp/2' 0 '2.2n+value+clock_ramp/2' 1.2 4.9845n 1.2 5.0155n 0)
vshort cshort 0 pwl(0 0 '2.2n+short-clock_ramp/2' 0 '2.2n+short+clock_ramp/2' 1.2 4.9845n 1.2 5.0155n 0)
xat cat gate gat vdd vss chl_icg_x1
xshort cshort gate gshort vdd vss chl_icg_x1
xref cat vdd gref vdd vss chl_icg_x1
cgat gat 0 1f
cgshort gshort 0 1f
cgref gref 0 1f

.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1e-9
.control
tran 1p 6n
meas tran reference when v(gref)=0.6 rise=1
meas tran at when v(gat)=0.6 rise=1
meas tran at_top max v(gat) from=2n to=5n
meas tran short_top max v(gshort) from=2n to=5n
.endc
.end
