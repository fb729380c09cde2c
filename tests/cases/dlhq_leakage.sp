* chl_dlhq_x1 at tt, leakage of two held states by a DC operating point
* @models@ and @netlist@ are filled in by tests/char_sim.test
.lib @models@ mos_tt
.temp 25
.include "@netlist@"

* holds a 1 with D and GATE low
vdda vdda 0 1.2
xa 0 0 qa vdda 0 chl_dlhq_x1
.nodeset v(xa.x)=0 v(xa.y)=1.2

* holds a 0 with D high and GATE low; D's source feeds gate leakage
vddb vddb 0 1.2
vdb db 0 1.2
xb db 0 qb vddb 0 chl_dlhq_x1
.nodeset v(xb.x)=1.2 v(xb.y)=0

.control
op
let held_a = v(qa)
let held_b = v(qb)
let leak_a = -1.2 * vdda#branch
let leak_b = -1.2 * (vddb#branch + vdb#branch)
print held_a held_b leak_a leak_b
quit
.endc
.end
