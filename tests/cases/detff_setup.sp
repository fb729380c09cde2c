chl_detff_x1 at tt, D its Liberty setup and 30% less before each clock edge, rising and falling D
.lib @models@ mos_tt
.include @netlist@
.temp 25
.param ramp=31p
.param s_rr=@rr@ t_rr=@rr_short@ s_rf=@rf@ t_rf=@rf_short@
.param s_fr=@fr@ t_fr=@fr_short@ s_ff=@ff@ t_ff=@ff_short@

* Slews of 18.6 ps from 20% to 80% are straight ramps of 31 ps. The clock
* edge under test is at 1.5 ns in every instance. clkr rises there after
* a pulse that leaves Q at the old D, clkf falls there after a rise at
* 0.7 ns.
* Case rf is a rising clock and a falling D, and so on. Each D starts at
* the old level and changes at 1.5 ns less its offset; the reference changes
* at 0.9 ns.
vvdd vdd 0 1.2
vvss vss 0 0
vclkr clkr 0 pwl(0 0 '0.3n-ramp/2' 0 '0.3n+ramp/2' 1.2 '0.7n-ramp/2' 1.2 '0.7n+ramp/2' 0 '1.5n-ramp/2' 0 '1.5n+ramp/2' 1.2)
vclkf clkf 0 pwl(0 0 '0.7n-ramp/2' 0 '0.7n+ramp/2' 1.2 '1.5n-ramp/2' 1.2 '1.5n+ramp/2' 0)

vrr_ref drr_ref 0 pwl(0 0 '0.9n-ramp/2' 0 '0.9n+ramp/2' 1.2)
vrr_at drr_at 0 pwl(0 0 '1.5n-s_rr-ramp/2' 0 '1.5n-s_rr+ramp/2' 1.2)
vrr_short drr_short 0 pwl(0 0 '1.5n-t_rr-ramp/2' 0 '1.5n-t_rr+ramp/2' 1.2)
vrf_ref drf_ref 0 pwl(0 1.2 '0.9n-ramp/2' 1.2 '0.9n+ramp/2' 0)
vrf_at drf_at 0 pwl(0 1.2 '1.5n-s_rf-ramp/2' 1.2 '1.5n-s_rf+ramp/2' 0)
vrf_short drf_short 0 pwl(0 1.2 '1.5n-t_rf-ramp/2' 1.2 '1.5n-t_rf+ramp/2' 0)
vfr_ref dfr_ref 0 pwl(0 0 '0.9n-ramp/2' 0 '0.9n+ramp/2' 1.2)
vfr_at dfr_at 0 pwl(0 0 '1.5n-s_fr-ramp/2' 0 '1.5n-s_fr+ramp/2' 1.2)
vfr_short dfr_short 0 pwl(0 0 '1.5n-t_fr-ramp/2' 0 '1.5n-t_fr+ramp/2' 1.2)
vff_ref dff_ref 0 pwl(0 1.2 '0.9n-ramp/2' 1.2 '0.9n+ramp/2' 0)
vff_at dff_at 0 pwl(0 1.2 '1.5n-s_ff-ramp/2' 1.2 '1.5n-s_ff+ramp/2' 0)
vff_short dff_short 0 pwl(0 1.2 '1.5n-t_ff-ramp/2' 1.2 '1.5n-t_ff+ramp/2' 0)

xrr_ref drr_ref clkr qrr_ref vdd vss chl_detff_x1
xrr_at drr_at clkr qrr_at vdd vss chl_detff_x1
xrr_short drr_short clkr qrr_short vdd vss chl_detff_x1
xrf_ref drf_ref clkr qrf_ref vdd vss chl_detff_x1
xrf_at drf_at clkr qrf_at vdd vss chl_detff_x1
xrf_short drf_short clkr qrf_short vdd vss chl_detff_x1
xfr_ref dfr_ref clkf qfr_ref vdd vss chl_detff_x1
xfr_at dfr_at clkf qfr_at vdd vss chl_detff_x1
xfr_short dfr_short clkf qfr_short vdd vss chl_detff_x1
xff_ref dff_ref clkf qff_ref vdd vss chl_detff_x1
xff_at dff_at clkf qff_at vdd vss chl_detff_x1
xff_short dff_short clkf qff_short vdd vss chl_detff_x1
crr_ref qrr_ref 0 1f
crr_at qrr_at 0 1f
crr_short qrr_short 0 1f
crf_ref qrf_ref 0 1f
crf_at qrf_at 0 1f
crf_short qrf_short 0 1f
cfr_ref qfr_ref 0 1f
cfr_at qfr_at 0 1f
cfr_short qfr_short 0 1f
cff_ref qff_ref 0 1f
cff_at qff_at 0 1f
cff_short qff_short 0 1f

.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1e-9
.control
tran 10p 2.4n
meas tran rr_ref when v(qrr_ref)=0.6 rise=1 td=1.4n
meas tran rr_at when v(qrr_at)=0.6 rise=1 td=1.4n
meas tran rr_short when v(qrr_short)=0.6 rise=1 td=1.4n
meas tran rr_at_end find v(qrr_at) at=2.3n
meas tran rr_short_end find v(qrr_short) at=2.3n
meas tran rf_ref when v(qrf_ref)=0.6 fall=1 td=1.4n
meas tran rf_at when v(qrf_at)=0.6 fall=1 td=1.4n
meas tran rf_short when v(qrf_short)=0.6 fall=1 td=1.4n
meas tran rf_at_end find v(qrf_at) at=2.3n
meas tran rf_short_end find v(qrf_short) at=2.3n
meas tran fr_ref when v(qfr_ref)=0.6 rise=1 td=1.4n
meas tran fr_at when v(qfr_at)=0.6 rise=1 td=1.4n
meas tran fr_short when v(qfr_short)=0.6 rise=1 td=1.4n
meas tran fr_at_end find v(qfr_at) at=2.3n
meas tran fr_short_end find v(qfr_short) at=2.3n
meas tran ff_ref when v(qff_ref)=0.6 fall=1 td=1.4n
meas tran ff_at when v(qff_at)=0.6 fall=1 td=1.4n
meas tran ff_short when v(qff_short)=0.6 fall=1 td=1.4n
meas tran ff_at_end find v(qff_at) at=2.3n
meas tran ff_short_end find v(qff_short) at=2.3n
.endc
.end
