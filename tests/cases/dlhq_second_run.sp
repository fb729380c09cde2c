* chl_dlhq_x1 at tt, a second simulation for the characteriser's tests
* @models@ and @netlist@ are filled in by tests/char_sim.test
.lib @models@ mos_tt
.temp 25
.include "@netlist@"

* GATE rises from every stored state; each input runs through a 0 V ammeter
vvdd vdd 0 1.2
vvss vss 0 0
vlow low 0 0
vhigh high 0 1.2
vrise rise 0 pwl(0 0 0.1n 0 0.131n 1.2)
vfall fall 0 pwl(0 1.2 0.1n 1.2 0.131n 0)
vm00 rise g00 0
xr00 low g00 q00 vdd vss chl_dlhq_x1
vm11 rise g11 0
xr11 high g11 q11 vdd vss chl_dlhq_x1
vm10 rise g10 0
xr10 high g10 q10 vdd vss chl_dlhq_x1
vm01 rise g01 0
xr01 low g01 q01 vdd vss chl_dlhq_x1
.ic v(xr00.x)=1.2 v(xr00.y)=0 v(xr11.x)=0 v(xr11.y)=1.2
.ic v(xr10.x)=1.2 v(xr10.y)=0 v(xr01.x)=0 v(xr01.y)=1.2

* GATE falls with D low and with D high; the second has a supply of its own
vmf0 fall gf0 0
xf0 low gf0 qf0 vdd vss chl_dlhq_x1
vmf1 fall gf1 0
vddf1 vddf1 0 1.2
xf1 high gf1 qf1 vddf1 vss chl_dlhq_x1

* D moves Q through the open latch into 23.4 fF
vdder vdder 0 1.2
xer rise high qer vdder vss chl_dlhq_x1
cer qer 0 23.4f
vddef vddef 0 1.2
xef fall high qef vddef vss chl_dlhq_x1
cef qef 0 23.4f

* D moves while the latch holds a 1
vddpr vddpr 0 1.2
xpr rise low qpr vddpr vss chl_dlhq_x1
vddpf vddpf 0 1.2
xpf fall low qpf vddpf vss chl_dlhq_x1
.ic v(xpr.x)=0 v(xpr.y)=1.2 v(xpf.x)=0 v(xpf.y)=1.2

.option klu method=gear reltol=1e-4 chgtol=1e-17 trtol=1 abstol=1e-12
.control
tran 0.1p 3n 0 2p
meas tran c00 integ i(vm00) from=0 to=3n
meas tran c11 integ i(vm11) from=0 to=3n
meas tran c10 integ i(vm10) from=0 to=3n
meas tran c01 integ i(vm01) from=0 to=3n
meas tran cf0 integ i(vmf0) from=0 to=3n
meas tran cf1 integ i(vmf1) from=0 to=3n
meas tran sf1 integ i(vddf1) from=0 to=3n
meas tran ser integ i(vdder) from=0 to=3n
meas tran sef integ i(vddef) from=0 to=3n
meas tran spr integ i(vddpr) from=0 to=3n
meas tran spf integ i(vddpf) from=0 to=3n
meas tran qer find v(qer) at=3n
meas tran qpr find v(qpr) at=3n
quit
.endc
.end
