chl_detff_x1 at tt, CLK high and low pulses of the Liberty's least widths and 30% less, D waiting at either level
.lib @models@ mos_tt
.include @netlist@
.temp 25
.param ramp=31p
.param w_h=@high@ u_h=@high_short@ w_l=@low@ u_l=@low_short@

* Slews of 18.6 ps from 20% to 80% are straight ramps of 31 ps. The pulse
* under test starts at 1.5 ns. A high pulse follows one at 0.3 ns that
* leaves Q at the old D, a low pulse follows a rise at 0.7 ns. D takes the
* new level at 0.9 ns, so the pulse's first edge gives it to Q from the
* latch that was open, and the second edge hands Q to the latch that was
* open during the pulse. Case h1 is a high pulse with D rising to 1, and so
* on.
vvdd vdd 0 1.2
vvss vss 0 0
vhat chat 0 pwl(0 0 '0.3n-ramp/2' 0 '0.3n+ramp/2' 1.2 '0.7n-ramp/2' 1.2 '0.7n+ramp/2' 0 '1.5n-ramp/2' 0 '1.5n+ramp/2' 1.2 '1.5n+w_h-ramp/2' 1.2 '1.5n+w_h+ramp/2' 0)
vhshort chshort 0 pwl(0 0 '0.3n-ramp/2' 0 '0.3n+ramp/2' 1.2 '0.7n-ramp/2' 1.2 '0.7n+ramp/2' 0 '1.5n-ramp/2' 0 '1.5n+ramp/2' 1.2 '1.5n+u_h-ramp/2' 1.2 '1.5n+u_h+ramp/2' 0)
vlat clat 0 pwl(0 0 '0.7n-ramp/2' 0 '0.7n+ramp/2' 1.2 '1.5n-ramp/2' 1.2 '1.5n+ramp/2' 0 '1.5n+w_l-ramp/2' 0 '1.5n+w_l+ramp/2' 1.2)
vlshort clshort 0 pwl(0 0 '0.7n-ramp/2' 0 '0.7n+ramp/2' 1.2 '1.5n-ramp/2' 1.2 '1.5n+ramp/2' 0 '1.5n+u_l-ramp/2' 0 '1.5n+u_l+ramp/2' 1.2)
vd1 d1 0 pwl(0 0 '0.9n-ramp/2' 0 '0.9n+ramp/2' 1.2)
vd0 d0 0 pwl(0 1.2 '0.9n-ramp/2' 1.2 '0.9n+ramp/2' 0)

xh1_at d1 chat qh1_at vdd vss chl_detff_x1
xh1_short d1 chshort qh1_short vdd vss chl_detff_x1
xh0_at d0 chat qh0_at vdd vss chl_detff_x1
xh0_short d0 chshort qh0_short vdd vss chl_detff_x1
xl1_at d1 clat ql1_at vdd vss chl_detff_x1
xl1_short d1 clshort ql1_short vdd vss chl_detff_x1
xl0_at d0 clat ql0_at vdd vss chl_detff_x1
xl0_short d0 clshort ql0_short vdd vss chl_detff_x1
ch1_at qh1_at 0 1f
ch1_short qh1_short 0 1f
ch0_at qh0_at 0 1f
ch0_short qh0_short 0 1f
cl1_at ql1_at 0 1f
cl1_short ql1_short 0 1f
cl0_at ql0_at 0 1f
cl0_short ql0_short 0 1f

* Q holds the new D when it comes within 10% of VDD of it after the pulse
* starts and never leaves again
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1e-9
.control
tran 10p 2.4n
meas tran h1_at_in when v(qh1_at)=1.08 rise=1 td=1.4n
meas tran h1_at_out when v(qh1_at)=1.08 fall=1 td=1.4n
meas tran h1_at_end find v(qh1_at) at=2.3n
meas tran h1_short_in when v(qh1_short)=1.08 rise=1 td=1.4n
meas tran h1_short_out when v(qh1_short)=1.08 fall=1 td=1.4n
meas tran h1_short_end find v(qh1_short) at=2.3n
meas tran h0_at_in when v(qh0_at)=0.12 fall=1 td=1.4n
meas tran h0_at_out when v(qh0_at)=0.12 rise=1 td=1.4n
meas tran h0_at_end find v(qh0_at) at=2.3n
meas tran h0_short_in when v(qh0_short)=0.12 fall=1 td=1.4n
meas tran h0_short_out when v(qh0_short)=0.12 rise=1 td=1.4n
meas tran h0_short_end find v(qh0_short) at=2.3n
meas tran l1_at_in when v(ql1_at)=1.08 rise=1 td=1.4n
meas tran l1_at_out when v(ql1_at)=1.08 fall=1 td=1.4n
meas tran l1_at_end find v(ql1_at) at=2.3n
meas tran l1_short_in when v(ql1_short)=1.08 rise=1 td=1.4n
meas tran l1_short_out when v(ql1_short)=1.08 fall=1 td=1.4n
meas tran l1_short_end find v(ql1_short) at=2.3n
meas tran l0_at_in when v(ql0_at)=0.12 fall=1 td=1.4n
meas tran l0_at_out when v(ql0_at)=0.12 rise=1 td=1.4n
meas tran l0_at_end find v(ql0_at) at=2.3n
meas tran l0_short_in when v(ql0_short)=0.12 fall=1 td=1.4n
meas tran l0_short_out when v(ql0_short)=0.12 rise=1 td=1.4n
meas tran l0_short_end find v(ql0_short) at=2.3n
.endc
.end
