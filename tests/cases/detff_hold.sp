chl_detff_x1 at tt, D changing its Liberty hold and 30% less after each clock edge, rising and falling D
.lib @models@ mos_tt
.include @netlist@
.temp 25
.param ramp=31p
.param h_rr=@rr@ k_rr=@rr_short@ h_rf=@rf@ k_rf=@rf_short@
.param h_fr=@fr@ k_fr=@fr_short@ h_ff=@ff@ k_ff=@ff_short@

* Slews of 18.6 ps from 20% to 80% are straight ramps of 31 ps. The clock
* edge under test is at 1.5 ns, as in detff_setup.sp. Each D leaves Q at the
* new level through the earlier edges, takes the old level at 0.9 ns, so
* that Q switches to it at 1.5 ns, and the new level at 1.5 ns plus its
* offset. Case rf is a rising clock and a falling D, and so on.
vvdd vdd 0 1.2
vvss vss 0 0
vclkr clkr 0 pwl(0 0 '0.3n-ramp/2' 0 '0.3n+ramp/2' 1.2 '0.7n-ramp/2' 1.2 '0.7n+ramp/2' 0 '1.5n-ramp/2' 0 '1.5n+ramp/2' 1.2)
vclkf clkf 0 pwl(0 0 '0.7n-ramp/2' 0 '0.7n+ramp/2' 1.2 '1.5n-ramp/2' 1.2 '1.5n+ramp/2' 0)

vrr_at drr_at 0 pwl(0 1.2 '0.9n-ramp/2' 1.2 '0.9n+ramp/2' 0 '1.5n+h_rr-ramp/2' 0 '1.5n+h_rr+ramp/2' 1.2)
vrr_short drr_short 0 pwl(0 1.2 '0.9n-ramp/2' 1.2 '0.9n+ramp/2' 0 '1.5n+k_rr-ramp/2' 0 '1.5n+k_rr+ramp/2' 1.2)
vrf_at drf_at 0 pwl(0 0 '0.9n-ramp/2' 0 '0.9n+ramp/2' 1.2 '1.5n+h_rf-ramp/2' 1.2 '1.5n+h_rf+ramp/2' 0)
vrf_short drf_short 0 pwl(0 0 '0.9n-ramp/2' 0 '0.9n+ramp/2' 1.2 '1.5n+k_rf-ramp/2' 1.2 '1.5n+k_rf+ramp/2' 0)
vfr_at dfr_at 0 pwl(0 1.2 '0.9n-ramp/2' 1.2 '0.9n+ramp/2' 0 '1.5n+h_fr-ramp/2' 0 '1.5n+h_fr+ramp/2' 1.2)
vfr_short dfr_short 0 pwl(0 1.2 '0.9n-ramp/2' 1.2 '0.9n+ramp/2' 0 '1.5n+k_fr-ramp/2' 0 '1.5n+k_fr+ramp/2' 1.2)
vff_at dff_at 0 pwl(0 0 '0.9n-ramp/2' 0 '0.9n+ramp/2' 1.2 '1.5n+h_ff-ramp/2' 1.2 '1.5n+h_ff+ramp/2' 0)
vff_short dff_short 0 pwl(0 0 '0.9n-ramp/2' 0 '0.9n+ramp/2' 1.2 '1.5n+k_ff-ramp/2' 1.2 '1.5n+k_ff+ramp/2' 0)

xrr_at drr_at clkr qrr_at vdd vss chl_detff_x1
xrr_short drr_short clkr qrr_short vdd vss chl_detff_x1
xrf_at drf_at clkr qrf_at vdd vss chl_detff_x1
xrf_short drf_short clkr qrf_short vdd vss chl_detff_x1
xfr_at dfr_at clkf qfr_at vdd vss chl_detff_x1
xfr_short dfr_short clkf qfr_short vdd vss chl_detff_x1
xff_at dff_at clkf qff_at vdd vss chl_detff_x1
xff_short dff_short clkf qff_short vdd vss chl_detff_x1
crr_at qrr_at 0 1f
crr_short qrr_short 0 1f
crf_at qrf_at 0 1f
crf_short qrf_short 0 1f
cfr_at qfr_at 0 1f
cfr_short qfr_short 0 1f
cff_at qff_at 0 1f
cff_short qff_short 0 1f

* Q keeps the old level when it comes within 10% of VDD of it after the
* edge and never leaves again
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1e-9
.control
tran 10p 2.4n
meas tran rr_at_in when v(qrr_at)=0.12 fall=1 td=1.4n
meas tran rr_at_out when v(qrr_at)=0.12 rise=1 td=1.4n
meas tran rr_at_end find v(qrr_at) at=2.3n
meas tran rr_short_in when v(qrr_short)=0.12 fall=1 td=1.4n
meas tran rr_short_out when v(qrr_short)=0.12 rise=1 td=1.4n
meas tran rr_short_end find v(qrr_short) at=2.3n
meas tran rf_at_in when v(qrf_at)=1.08 rise=1 td=1.4n
meas tran rf_at_out when v(qrf_at)=1.08 fall=1 td=1.4n
meas tran rf_at_end find v(qrf_at) at=2.3n
meas tran rf_short_in when v(qrf_short)=1.08 rise=1 td=1.4n
meas tran rf_short_out when v(qrf_short)=1.08 fall=1 td=1.4n
meas tran rf_short_end find v(qrf_short) at=2.3n
meas tran fr_at_in when v(qfr_at)=0.12 fall=1 td=1.4n
meas tran fr_at_out when v(qfr_at)=0.12 rise=1 td=1.4n
meas tran fr_at_end find v(qfr_at) at=2.3n
meas tran fr_short_in when v(qfr_short)=0.12 fall=1 td=1.4n
meas tran fr_short_out when v(qfr_short)=0.12 rise=1 td=1.4n
meas tran fr_short_end find v(qfr_short) at=2.3n
meas tran ff_at_in when v(qff_at)=1.08 rise=1 td=1.4n
meas tran ff_at_out when v(qff_at)=1.08 fall=1 td=1.4n
meas tran ff_at_end find v(qff_at) at=2.3n
meas tran ff_short_in when v(qff_short)=1.08 rise=1 td=1.4n
meas tran ff_short_out when v(qff_short)=1.08 fall=1 td=1.4n
meas tran ff_short_end find v(qff_short) at=2.3n
.endc
.end
