* chl_icg_x1 at tt, GATE setup rise at 30% less than its Liberty value
* @models@ and @netlist@ are filled in by tests/icg_gate.test
.lib @models@ mos_tt
.temp 25
.include "@netlist@"

* the point of 2.5074 ns GATE slew and 18.6 ps CLK slew, where tests/cases/icg_tt.lib
* gives 0.5603 ns. GATE rises on a straight 4.179 ns ramp (20% to 80% in
* 2.5074 ns), 50% at 2.2 ns; CLK rises 0.39221 ns later on a 31 ps ramp and
* falls at 5 ns.
vvdd vdd 0 1.2
vvss vss 0 0
vgate gate 0 pwl(0 0 0.1105n 0 4.2895n 1.2)
vclk clk 0 pwl(0 0 2.57671n 0 2.60771n 1.2 4.9845n 1.2 5.0155n 0)
xdut clk gate gclk vdd vss chl_icg_x1
cdut gclk 0 1f

* the same CLK with GATE high all along
xref clk vdd gref vdd vss chl_icg_x1
cref gref 0 1f

.option klu method=gear reltol=1e-4 chgtol=1e-17 abstol=1e-12
.control
tran 1p 6n 0 5p
meas tran top max v(gclk) from=2.59221n to=5n
meas tran peak max v(gclk) from=0 to=6n
meas tran gate_at_clk find v(gate) at=2.59221n
meas tran x_at_clk find v(xdut.x) at=2.59221n
meas tran y_top max v(xdut.y) from=2.59221n to=5n
meas tran reference_top max v(gref) from=2.59221n to=5n
meas tran reference50 when v(gref)=0.6 rise=1
quit
.endc
.end
