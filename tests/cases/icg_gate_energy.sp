* chl_icg_x1 at tt, GATE edges while CLK is high, a second simulation for the characteriser's tests
* @models@ and @netlist@ are filled in by tests/char_sim.test
.lib @models@ mos_tt
.temp 25
.include "@netlist@"

* CLK high throughout; each instance has a supply of its own and the .ic
* lines store int_GATE (x low and y high for a 1)
vclk clk 0 1.2
vss vss 0 0
vrise rise 0 pwl(0 0 0.1n 0 0.131n 1.2)
vfall fall 0 pwl(0 1.2 0.1n 1.2 0.131n 0)

* GATE rises with 0 and with 1 stored
vdd0r vdd0r 0 1.2
x0r clk rise g0r vdd0r vss chl_icg_x1
c0r g0r 0 1f
vdd1r vdd1r 0 1.2
x1r clk rise g1r vdd1r vss chl_icg_x1
c1r g1r 0 1f

* GATE falls with 0 and with 1 stored
vdd0f vdd0f 0 1.2
x0f clk fall g0f vdd0f vss chl_icg_x1
c0f g0f 0 1f
vdd1f vdd1f 0 1.2
x1f clk fall g1f vdd1f vss chl_icg_x1
c1f g1f 0 1f

.ic v(x0r.x)=1.2 v(x0r.y)=0 v(x1r.x)=0 v(x1r.y)=1.2
.ic v(x0f.x)=1.2 v(x0f.y)=0 v(x1f.x)=0 v(x1f.y)=1.2

.option klu method=gear reltol=1e-4 chgtol=1e-17 trtol=1 abstol=1e-12
.control
tran 0.1p 2n 0 2p
meas tran s0r integ i(vdd0r) from=0 to=2n
meas tran s1r integ i(vdd1r) from=0 to=2n
meas tran s0f integ i(vdd0f) from=0 to=2n
meas tran s1f integ i(vdd1f) from=0 to=2n
meas tran top0r max v(g0r) from=0 to=2n
meas tran top1r min v(g1r) from=0 to=2n
meas tran top0f max v(g0f) from=0 to=2n
meas tran top1f min v(g1f) from=0 to=2n
quit
.endc
.end
