# chlkgen

chlkgen generates latch, clock-gate, clock-mux and dual-edge flip-flop cells for the IHP SG13G2 process (the ihp-sg13g2 kit under `$PDK_ROOT`). Each cell starts as an xschem schematic built from sg13_lv_nmos and sg13_lv_pmos. A Tcl procedure for the cell's family reads the transistor widths from the exported netlist and draws the layout with Magic and the kit's technology file. The cells sit in the row of the kit's sg13g2_stdcell library, so they abut with kit cells and are placed and routed next to them.

## Getting started

On a fresh machine that has the EDA tools and the kit (see Packages), two commands build and check the library.

| command | what it does |
|---|---|
| `make setup` | installs the Debian packages (tcl, make, patch and coreutils, with apt-get) and then builds every view |
| `make test` | builds every view, the pin-access table and the block, runs the tcltest suites, the benches and `signoff run signoff/chlkgen.toml`, and prints signoff/pending. `.ci/run` calls it. |

The results land in build/.

| folder | contents |
|---|---|
| build/spice | the netlists of the schematics |
| build/mag, build/gds, build/lef | the Magic layouts, the GDS with the pSD bands, the LEF views |
| build/extracted | the netlists that `signoff extract` writes |
| build/char | the raw measurements of the characteriser |
| build/lib | the Liberty files, chlkgen_CORNER.lib |
| build/verilog | the Verilog models with their specify blocks |
| build/pinaccess | the pin-access table |
| build/study | the runs and report of the thesis testbench |
| build/block | the run of OpenROAD-flow-scripts for the routed block |
| build/signoff/chlkgen/report.json | the report of `signoff run` |

## Cells

| cell | function | pins | size | area | nearest kit cell |
|---|---|---|---|---|---|
| chl_dlhq_x1 | D latch, transparent while GATE is high | D GATE Q | 12 sites, 5.76 x 3.78 um | 21.77 um2 | sg13g2_dlhq_1, 17 sites, 30.84 um2 |
| chl_ckmux2_x1 | clock multiplexer, X = S ? A1 : A0 | A0 A1 S X | 10 sites, 4.80 x 3.78 um | 18.14 um2 | sg13g2_mux2_1, 10 sites, 18.14 um2 |
| chl_icg_x1 | clock gate, GCLK = CLK & GATE latched while CLK is low | CLK GATE GCLK | 15 sites, 7.20 x 3.78 um | 27.22 um2 | sg13g2_lgcp_1, 15 sites, 27.22 um2 |
| chl_detff_x1 | dual-edge D flip-flop, Q takes D at both edges of CLK | D CLK Q | 18 sites, 8.64 x 3.78 um | 32.66 um2 | sg13g2_dfrbp_1, 29 sites, 52.62 um2 |

The areas are those of the layouts made by `make`, as `signoff run signoff/chlkgen.toml` reports them (figures CELL.area_um2), on 2026-12-20 for the first three cells and on 2026-12-21 for chl_detff_x1. The area goals are the areas of the nearest kit cells, and all four are met. sg13g2_dfrbp_1 also has a reset and a Q_N output, which chl_detff_x1 has not.

chl_dlhq_x1 has 14 transistors. Its core is an AOI22 that computes x = !(GATE & D | gn & y), where gn is GATE inverted by a local inverter. A storage inverter drives y from x, and an output inverter drives Q from x. Every gate column of the core carries the same net on its NMOS and PMOS, so the cell needs no split gates and no crossing of the two clock phases. The output stage is 1.12 um PMOS and 0.74 um NMOS, as in sg13g2_dlhq_1.

chl_ckmux2_x1 has 12 transistors. The same front as the latch, an inverter of S feeding an AOI22, computes xn = !(S & A1 | Sn & A0), and an output inverter drives X. A0 and A1 each reach X through the AOI22 and the output inverter, so both clocks pass the same two stages. The output stage is 1.12 um PMOS and 0.70 um NMOS, chosen so that the rise and fall delays from A0 and A1 lie within 9 ps of each other at the middle of the index (see Characterisation).

chl_icg_x1 has 18 transistors. An inverter of CLK feeds an AOI22 that computes x = !(GATE & clkn | CLK & y), a latch that is open while CLK is low. A storage inverter drives the stored enable y from x, a NAND2 of y and CLK drives g, and an output inverter of 1.12 um PMOS and 0.74 um NMOS drives GCLK, as in sg13g2_lgcp_1. When CLK rises, CLK turns on the hold term of the AOI22 before clkn turns off its open term, so the latch closes with no gap. The NAND2 needs CLK on the far side of the storage inverter, so CLK dips under the storage inverter's drain column between the ground rail and that column's NMOS contact (see `doc/families.rst`).

chl_detff_x1 has 24 transistors, in the transmission-gate style that the thesis study chose (`doc/detff_style.rst`). A clock inverter makes clkn. Latch H is open while CLK is high: a transmission gate passes D to ah, an inverter drives bh = !ah, and a clocked inverter from bh holds ah while CLK is low. Latch L is its mirror, open while CLK is low, with nodes al and bl. A multiplexer of two transmission gates passes bl to m while CLK is high and bh while CLK is low, and an output inverter of 1.12 um PMOS and 0.74 um NMOS drives Q = !m. Q therefore shows the value taken at the last edge of either polarity. Every device but the output inverter is 0.30 um wide. Six gate columns carry CLK on one of their NMOS and PMOS gates and clkn on the other. CLK reaches them through poly lanes under the NMOS and over the PMOS, and each internal node joins its NMOS and PMOS contacts through a Metal2 jumper, which the LEF covers with OBS (see `doc/families.rst`, The laned band).

The schematics in `xschem/` are the only place where widths are written.

Pins are Metal1 bars centred on the 0.42 um pin grid, 0.21 um tall (the Metal1 of a Via1). The generator refuses a bar that reaches fewer than two Metal2 tracks at any of the seven placements of the cell against the 0.42 um tracks. That count is made by arithmetic: the tracks fall on every multiple of 0.06 um from the cell's origin over the seven placements, and a Via1 centre keeps 0.145 um from each end of a bar. Flipping a row mirrors the cell in y, so the count holds in both orientations. The last column of the table below is that count for the bars of the layouts made by `make` on 2026-12-20 (2026-12-21 for chl_detff_x1).

| cell | pin | track (y) | x | least tracks at one placement |
|---|---|---|---|---|
| chl_dlhq_x1 | D | 1.26 um | 0.515 to 2.035 um | 3 |
| chl_dlhq_x1 | GATE | 1.68 um | 0.515 to 2.120 um | 3 |
| chl_dlhq_x1 | Q | 1.26 um | 4.265 to 5.670 um | 2 |
| chl_ckmux2_x1 | A1 | 1.26 um | 0.515 to 2.035 um | 3 |
| chl_ckmux2_x1 | S | 1.68 um | 0.515 to 2.120 um | 3 |
| chl_ckmux2_x1 | A0 | 2.10 um | 3.150 to 4.245 um | 2 |
| chl_ckmux2_x1 | X | 1.26 um | 3.150 to 4.710 um | 3 |
| chl_icg_x1 | CLK | 2.10 um | 0.515 to 2.630 um | 4 |
| chl_icg_x1 | GATE | 1.26 um | 0.515 to 2.035 um | 3 |
| chl_icg_x1 | GCLK | 2.10 um | 5.615 to 7.110 um | 3 |
| chl_detff_x1 | CLK | 1.26 um | 0.515 to 1.585 um | 2 |
| chl_detff_x1 | D | 2.10 um | 0.515 to 1.585 um | 2 |
| chl_detff_x1 | Q | 2.10 um | 7.065 to 8.550 um | 2 |

## Row template

`tech/row_template.tcl` fixes the row once: the 0.48 um CoreSite, the 3.78 um height, the 0.44 um Metal1 rails, the substrate and well taps under the rails, the NWell and pSD edges, the rail contact pitch and the pin grid. The values were measured from sg13g2_stdcell.gds, and `tests/row_template.test` measures sg13g2_inv_1 and sg13g2_dlhq_1 again with KLayout on every run. Every cell contains its own taps.

Magic derives pSD from each PMOS island. The layout flow therefore adds the template's two pSD bands to the GDS with a KLayout step (`gen/psd_band.py`), which keeps pSD continuous between abutted cells.

## Generator

The generator draws each cell from stages (an inverter, an AOI22, a NAND2, a transmission gate and a clocked inverter), which find their devices in the netlist by connection and draw their own diffusion, gates, contacts and internal nets. A family lists its stages and routes the nets between them on three tracks between the NMOS and the PMOS. `doc/families.rst` describes the stages and how a family is added. `tech/rules.tcl` names the design rules that the generator draws to, after the ruleset of the kit's Magic Tcl, and every distance in `gen/` is derived from it and the row template. The cell list is `gen/cells.tcl`, a row for each cell with its family and drive. The Makefile, the generator and the characteriser find the cells and their families there. The layout of a family procedure (its width, shapes and pins) is written by `gen/build.tcl` to layout.tcl, which Magic reads.

## Characterisation

The Liberty views are characterised by ngspice on the netlist that `signoff extract` writes (build/extracted/CELL.spice), which is the netlist that signoff's own checks simulate. The characteriser is split as follows.

| file | contents |
|---|---|
| `char/spice.tcl` | the ngspice plumbing that the characteriser and the benches share: the kit's model lines for a corner, the .spiceinit with one thread, pipe-mode sessions, reading measures and errors, straight-ramp sources, placing edges after a lead, and the deck fixture (the cell as xdut, the supplies, a source on each input and a capacitor on each output) |
| `char/char.tcl` | the index, the limits of the judgements (10% push-out, 10% of VDD retention), the cell and family lookup from gen/cells.tcl, and the raw measurement files |
| `char/measure.tcl` | what every family shares: the job, the delay tables, energies, capacitance, leakage and the searches, and the call of the family's constraints procedure |
| `char/FAMILY.tcl` | one file for each family (latch, ckmux, icg, detff): the family's plan and its constraints procedure, with its own searches and judgements |
| `char/corners.tcl` | the corners, read from the locked limits |
| `char/liberty.tcl` | the Liberty writer |
| `char/libread.tcl` | the Liberty reader of the Verilog writer and the benches |

`char/char.tcl` finds the families from gen/cells.tcl and loads `char/FAMILY.tcl` for each. make runs `char/measure.tcl` once for each cell, corner and group of figures (delays, constraints, power). Each is a job for one cell at one corner, with its own run folder and one ngspice session in pipe mode for each stored state, so the points of a table share the model loading. The raw figures are kept in build/char/CELL/CORNER/GROUP.tcl, and `char/liberty.tcl` turns them into build/lib/chlkgen_CORNER.lib. A change to the writer therefore reruns only the writer.

A family's plan lists the cell's inputs, outputs, stored nodes, function, arcs with their start states and `when`, quiet input edges and leakage states. The clock mux chl_ckmux2_x1 stores nothing, so its runs hold no node at the operating point, its Liberty cell has no latch group and its constraints procedure returns no entries. Its S to X arc is split by the levels of A0 and A1 as in the kit's sg13g2_mux2_1 (positive unate while A0 is low and A1 high, negative unate in the opposite case), and each part carries its `when` in its timing and internal_power groups.

The clock gate chl_icg_x1 stores the enable on the core's node y, which its Liberty cell names int_GATE in a statetable and an internal pin, with GCLK given as the state function CLK * int_GATE, as in the kit's sg13g2_lgcp_1. A start with CLK low holds no node, because the open latch sets int_GATE from GATE. The leakage states name CLK, GATE and GCLK. The CLK to GCLK arc has no `when`, as in the kit, so its fall is timed at both levels of GATE and the slower is taken. Its energy is taken with GATE high, so that the rise and fall power of GCLK give the energy of an enabled cycle, and CLK's quiet energy (`when` !GATE) gives that of a gated cycle. GATE's quiet energy has three internal_power groups. The group with `when` !CLK covers the open latch. The group with `when` CLK is the greatest energy of a GATE edge while CLK is high, over both stored levels. The group with no `when` is the greatest over every state. The test sim-3.3 in `tests/char_sim.test` compares the `when` CLK energies at 18.6 ps with a second simulation of the extracted cell, one instance for each stored level and edge, within 5% or 0.05 fJ. In its run of 2026-12-21 the Liberty gave -1.232 fJ for a rise and 1.321 fJ for a fall, and the second simulation -1.231 fJ and 1.333 fJ.

Each run uses the kit's models of its process (cornerMOSlv.lib), one thread, and the tolerances of signoff's arcs check (gear, reltol 1e-3, chgtol 1e-16, trtol 0.15). The Liberty follows the kit's conventions: times in ns, capacitance in pF, energy in pJ, leakage in pW, 50% delay thresholds, 20% to 80% slews, straight input ramps and the kit's 7 by 7 index of input slew and load. A slew s is drawn as a straight ramp of s/0.6 from rail to rail, centred on its 50% time.

| figure | how it is measured |
|---|---|
| delay and slew | One transient for each index point, from the operating point of the start state. Where an arc allows several side states, the greatest value at each point is taken. |
| internal energy of an output | VDD times the supply charge of the same run, less the leakage current before the edge over the run, less C dV times VDD while the load rises. |
| setup | The least offset of the data edge before the closing edge of the enable at which Q takes the new value with a data-to-Q delay at most 10% over that of an open latch. |
| hold | The least offset of the data edge after the closing edge at which Q stays within 10% of VDD of the stored level. |
| minimum pulse width | The least open pulse of the enable, with the other level waiting at the data pin, after which Q holds the new level with an enable-to-Q push-out of at most 10%. The greater of the two levels is taken. |
| setup and hold of GATE (clock gate) | The least offset of GATE against the rise of CLK, judged at GCLK. Where GATE enables the gate (a rise before CLK, or a fall after it), GCLK must reach 90% of VDD while CLK is high, with a CLK-to-GCLK delay at most 10% over that with GATE long settled high. Where GATE disables it, GCLK must stay below 10% of VDD from the CLK rise on. CLK stays high for four reference delays and 0.2 ns. |
| minimum pulse width of CLK (clock gate) | High pulse: the shortest one after which GCLK still reaches 90% of VDD, with a CLK-to-GCLK delay at most 10% over that with GATE long settled high. Unlike the GATE rule, GCLK need not reach that level while CLK is high, so at the least width it may do so only after CLK has fallen. GCLK is loaded with 64.8 fF, the middle load of the delay index (0.0648 pF), because GCLK drives a clock net. Low pulse: the shortest one after which the next high phase is right, with either level waiting at GATE and the other one stored. The greater of the two levels is taken. |
| pin capacitance | Charge drawn through the input over the swing at 18.6 ps, the greatest over the states that the cell allows. `capacitance` is the mean of rise and fall. |
| energy of a quiet input edge | VDD times the supply charge, less leakage, for each `when` state in which the outputs stay still. |
| leakage | The power of VDD and of the inputs held high at the DC operating point of each held state. A driver supplies the gate leakage of an input that it holds high. |
| setup of D (dual-edge flip-flop) | For each CLK edge, the least offset of the D edge before it at which Q takes the new value with a clock-to-Q delay, plus 2 ps, at most 10% over that of D long settled. |
| hold of D (dual-edge flip-flop) | For each CLK edge, the least offset of the D edge after it at which Q enters the band within 10% of VDD of the value taken at the edge, stays there and ends there. At the edge Q switches to the latch that already shows the old D, so a late D shows as a reversal of Q after a normal clock-to-Q, and push-out is not used. |
| minimum pulse width of CLK (dual-edge flip-flop) | The least high and the least low pulse after which Q holds the value taken at the pulse's second edge. The latch that opens during the pulse starts at the other level from D, so a pulse passes only if that latch has taken D by the second edge. The greater of the two D levels is taken. |

Every constraint run but the clock gate's high pulse loads each output with 1 fF. Constraint tables use a 3 by 3 subset of the kit's constraint index (0.0186, 0.51636 and 2.5074 ns), to fit the time budget. Each search starts from a guess made of the table points already found (the sum of its two neighbours less their corner, or a straight line along its row or column), brackets the limit and then halves the bracket. Every value must re-simulate within 5% of itself or 2 ps, whichever is larger. A search of the latch or the clock gate therefore ends once its bracket is no wider than half of what the family's guard leaves of that bound, and the other half is left to runs of other lengths and time steps. Such a search may spend at most a fixed count of runs, and one that spends them all and still has a wider bracket stops the characterisation. The dual-edge flip-flop's searches spend exactly their count. A point whose start cannot be predicted from the points before it gets twice the count. Since every simulation is repeated exactly, a rebuild gives the same Liberty.

The latch's setup, hold and open pulse are searched with at most 16 runs and no guard. Where the closest failing run has no delay, the search gives the least offset that passed, and otherwise, as in a hold run, the limit is interpolated between the closest failing and passing offsets. The clock gate's GATE setup and hold and its CLK pulses are searched with at most 16 runs, and the closest offset that passed is written plus a guard of 1 ps. The dual-edge flip-flop's setup, hold and pulses are searched with exactly ten runs, and the closest offset that passed is written plus 2 ps. `char/icg.tcl` and `char/detff.tcl` give the reason for each guard, and `char/detff.tcl` for its count.

`tests/char_bound.test` simulates every setup, hold and pulse-width point of chl_dlhq_x1 and chl_icg_x1 at every corner again, by the definitions above, as plain transients of the extracted cell that reach their start through earlier edges and run on for 3 ns after the last edge, with time steps of at most 2 ps. At each point the cell must fail at the Liberty value less 5% or 2 ps and work at the value plus as much. Two points are also searched to under 1 ps. In its run of 2026-12-21 on the Liberty made by `make` that day, the hold of a rising D to falling GATE of chl_dlhq_x1 at ff, with 18.6 ps on D and 2.5074 ns on GATE, re-simulated at -391.2 ps against -390.8 ps in the Liberty, and the setup of a rising GATE to rising CLK of chl_icg_x1 at ss, with 18.6 ps on GATE and 2.5074 ns on CLK, at 182.5 ps against 187.5 ps.

A run of chl_detff_x1 starts from the operating point of a state named by D, CLK and Q. The latch that holds keeps Q and the open one shows D, and both are set by .ic, so no run opens with a glitch. The Liberty cell has an `ff` group with `clocked_on : "CLK"`, `clocked_on_also : "!CLK"` and `next_state : "D"`, CLK to Q arcs of timing_type rising_edge and falling_edge, and setup_rising, hold_rising, setup_falling and hold_falling of D. D drives transmission-gate diffusion, so its capacitance depends on the level of CLK, and the greater over both levels is written. The Verilog model is two latches and a multiplexer, with a specify path from each CLK edge and a $setuphold and a $width for each.

chl_dlhq_x1 at tt, beside sg13g2_dlhq_1 from the kit's sg13g2_stdcell_typ_1p20V_25C.lib, at an input slew of 18.6 ps and a load of 1 fF (setup and hold at 18.6 ps on both pins). The setup, hold and pulse were made by `make` on 2026-12-21 and the other figures by `make` on 2026-12-20, all written to lib/chlkgen_tt.lib.

| figure | chl_dlhq_x1 | sg13g2_dlhq_1 |
|---|---|---|
| D to Q, rise and fall | 98.5 ps, 118.2 ps | 176.5 ps, 156.2 ps |
| GATE to Q, rise and fall | 79.7 ps, 131.6 ps | 150.5 ps, 160.6 ps |
| setup of D to falling GATE, rise and fall | 98.5 ps, 90.2 ps | 102.7 ps, 46.5 ps |
| hold of D to falling GATE, rise and fall | -70.6 ps, -55.6 ps | -95.4 ps, -36.7 ps |
| minimum high pulse of GATE | 104.5 ps | 80 ps |
| internal energy of Q through D, rise and fall | 9.8 fJ, 14.0 fJ | 14.4 fJ, 15.2 fJ |
| internal energy of Q through GATE, rise and fall | 9.7 fJ, 11.0 fJ | 12.3 fJ, 13.5 fJ |
| capacitance of D, of GATE (rise) | 2.70 fF, 5.11 fF | 2.31 fF, 2.58 fF |
| mean leakage | 214 pW | 369 pW |

The GATE pin carries twice the kit's capacitance, because it drives the local GATE inverter as well as two gates of the AOI22. The setup of chl_dlhq_x1 grows steeply with the slew of GATE (1.87 ns for a rising D at a GATE slew of 2.5 ns, against 0.14 ns for the kit latch at that slew). The likely cause, read from the circuit and not simulated apart, is that a slowly falling GATE turns on its PMOS in the core, which pulls x up through the storage path while the weakening NMOS still tries to pass D. The core then stops following D well before GATE reaches 50%.

chl_ckmux2_x1 at tt, beside sg13g2_mux2_1, at the same point. The figures were made by the same run of `make` on 2026-12-20. Its S to X arcs are given for A0 low and A1 high, then for A0 high and A1 low.

| figure | chl_ckmux2_x1 | sg13g2_mux2_1 |
|---|---|---|
| A0 to X, rise and fall | 82.0 ps, 96.8 ps | 77.8 ps, 97.2 ps |
| A1 to X, rise and fall | 92.1 ps, 110.0 ps | 74.0 ps, 97.0 ps |
| S to X, rise and fall | 73.3 ps, 89.7 ps, and 108.8 ps, 123.7 ps | 80.9 ps, 108.2 ps, and 115.6 ps, 138.6 ps |
| internal energy of X through A0, rise and fall | 5.6 fJ, 8.5 fJ | 8.8 fJ, 8.7 fJ |
| internal energy of X through A1, rise and fall | 5.4 fJ, 11.5 fJ | 8.9 fJ, 8.6 fJ |
| capacitance of A0, A1, S | 2.79 fF, 2.70 fF, 5.14 fF | 2.78 fF, 2.88 fF, 5.05 fF |
| mean leakage | 184 pW | 246 pW |

For a clock multiplexer the difference of the rise and fall delays matters, because it distorts the duty cycle of the clock that passes. At the middle of the index (slew 0.3294 ns, load 0.0648 pF) the same run gave the following.

| path | chl_ckmux2_x1 rise, fall, difference | sg13g2_mux2_1 rise, fall, difference |
|---|---|---|
| A0 to X | 356.3 ps, 364.4 ps, -8.1 ps | 359.1 ps, 369.7 ps, -10.6 ps |
| A1 to X | 380.4 ps, 371.9 ps, +8.5 ps | 358.8 ps, 370.0 ps, -11.2 ps |

chl_icg_x1 at tt, beside sg13g2_lgcp_1 from the kit's typ Liberty. The setup, hold and least pulses and the energy of a GATE edge while CLK is high were made by `make` on 2026-12-21, and the other figures by `make` on 2026-12-20, both on the extracted netlist. Delays are given at the middle of the index (slew 0.3294 ns, load 0.0648 pF) and at 18.6 ps and 1 fF, setup and hold at the middle of the constraint index (0.51636 ns on both pins) and at 18.6 ps, pulse widths at a CLK slew of 18.6 ps. The energy of a cycle is taken at a slew of 0.3294 ns and, for GCLK, a load of 0.0648 pF, without the load's own energy. For a gated cycle it is the rise and fall power of CLK with `when` !GATE, and for an enabled one the rise and fall power of GCLK through CLK. The kit's CLK power has no `when` and counts in both cycles.

| figure | chl_icg_x1 | sg13g2_lgcp_1 |
|---|---|---|
| CLK to GCLK, rise and fall, middle of the index | 339.7 ps, 305.7 ps | 345.4 ps, 308.5 ps |
| CLK to GCLK, rise and fall, 18.6 ps and 1 fF | 64.3 ps, 58.9 ps | 75.1 ps, 61.0 ps |
| setup of GATE to rising CLK, rise and fall, 0.51636 ns | 248.3 ps, 330.9 ps | 150.6 ps, 53.5 ps |
| setup of GATE to rising CLK, rise and fall, 18.6 ps | 140.3 ps, 96.5 ps | 74.5 ps, 54.9 ps |
| hold of GATE to rising CLK, rise and fall, 0.51636 ns | -135.7 ps, -314.3 ps | -102.6 ps, -11.9 ps |
| hold of GATE to rising CLK, rise and fall, 18.6 ps | -62.8 ps, -79.0 ps | -36.8 ps, -19.7 ps |
| least high pulse (GCLK at 64.8 fF) and low pulse of CLK | 464.5 ps, 172.0 ps | 230.4 ps, 102.2 ps |
| energy of a gated cycle | 6.4 fJ | 16.1 fJ |
| energy of an enabled cycle | 23.7 fJ | 30.5 fJ (14.4 fJ of GCLK and 16.1 fJ of CLK) |
| energy of a GATE edge while CLK is high, rise and fall, GATE slew 18.6 ps | -1.23 fJ, 1.32 fJ | 19.2 fJ, 13.2 fJ |
| capacitance of CLK, GATE | 7.98 fF, 2.68 fF | 4.94 fF, 2.30 fF |
| mean leakage | 287 pW | 390 pW |

The setup and hold of GATE are judged at GCLK, which makes them longer than the kit's. The sum of setup and hold of one edge is the window in which GATE must not move. At 0.51636 ns it is 113 ps for a rising GATE and 17 ps for a falling one, against the kit's 48 ps and 42 ps. The CLK pin carries 62% more capacitance than the kit's, because CLK drives the clock inverter, a gate of the AOI22 and a gate of the NAND2 directly.

chl_detff_x1 at tt, beside sg13g2_dfrbp_1 from the kit's typ Liberty, at an input slew of 18.6 ps and a load of 1 fF (setup, hold and pulses at 18.6 ps on both pins), from `make` on 2026-12-21 on the extracted netlist. Setup and hold are given for a rising and a falling D. A CLK edge with D still is the internal energy of CLK's quiet edges (`when` !D&!Q), and a Q transition is the rise and fall power of Q through CLK. sg13g2_dfrbp_1 takes a bit at each rising edge only, so at one data rate it runs at twice the clock frequency of chl_detff_x1.

| figure | chl_detff_x1 | sg13g2_dfrbp_1 |
|---|---|---|
| area | 32.66 um2, 18 sites | 52.62 um2, 29 sites |
| CLK to Q on the rising edge, rise and fall | 79.3 ps, 139.1 ps | 189.9 ps, 172.3 ps |
| CLK to Q on the falling edge, rise and fall | 148.9 ps, 131.3 ps | none |
| setup of D to rising CLK, rise and fall | 88.2 ps, 84.6 ps | 112.5 ps, 114.9 ps |
| hold of D to rising CLK, rise and fall | -33.5 ps, -8.6 ps | -56.2 ps, -31.8 ps |
| setup of D to falling CLK, rise and fall | 26.0 ps, 75.0 ps | none |
| hold of D to falling CLK, rise and fall | -4.3 ps, -28.0 ps | none |
| least high and low pulse of CLK | 72.0 ps, 112.2 ps | 111.8 ps, 131.1 ps |
| capacitance of CLK, of D | 5.66 fF, 5.75 fF | 2.80 fF, 1.55 fF |
| energy of a CLK rise and fall with D still | 0.16 fJ, 8.29 fJ | 11.07 fJ, 20.72 fJ (D high, Q high) |
| internal energy of Q through CLK, rise and fall | 14.4 fJ, 19.6 fJ | 30.1 fJ, 30.8 fJ, and 30.8 fJ, 30.1 fJ of Q_N |
| mean leakage | 164 pW | 567 pW |

A transition of Q that needs the multiplexer's device gated by clkn comes about a clock-inverter delay later than one that its device gated by CLK makes: Q falls 139.1 ps after a rising edge, through the PMOS that clkn opens, and rises 148.9 ps after a falling edge, through the NMOS that clkn opens, against 79.3 ps and 131.3 ps the other way. In the same way latch H's input PMOS, which passes a rising D, closes on clkn after CLK falls, so the setup of a rising D to the falling edge is short. D drives four transmission-gate diffusions and CLK six gates and the clock inverter directly, which gives both pins about twice the kit's capacitance or more. Per CLK cycle with D still the cell draws 8.45 fJ for two bits, against 31.8 fJ for one bit of sg13g2_dfrbp_1.

The least high pulse of CLK is judged with 64.8 fF on GCLK, because GCLK drives a clock net and a full pulse there needs the output's own rise. With 1 fF on GCLK it was 62.8 ps (lib/chlkgen_tt.lib of `make` on 2026-12-20). The kit's Liberty does not state the load of its figure.

The GATE pin of sg13g2_lgcp_1 has two internal_power groups with equal tables, one with `when` !CLK and one with no `when`, and none with `when` CLK. Its figure for a GATE edge while CLK is high is therefore taken from the group with no `when`, at the first slew of its index (0.0186 ns).

## Thesis study

`study/` holds the testbench of the reference thesis (The Usage of Dual Edge Triggered Flip-flops in Low Power, Low Voltage Applications, section 3.3.3) as Tcl that writes ngspice decks. A flip-flop is driven by a kit inverter on D and one on CLK, each fed by straight 100 ps ramps, and Q drives five sg13g2_inv_1, each loaded with 25 fF. Every driver, the device and every load has its own supply, and a twin of each driver that drives nothing stands for the driver with the device disconnected. The split is local data and local clock energy (each driver less its twin) and internal energy (the device's supply), given in fJ a bit over a window of 32 bits at 1 Gb/s, with a dual-edge flip-flop at 500 MHz and sg13g2_dfrbp_1 at 1 GHz. Activity 1 alternates, activity 0.5 repeats 10011100, and activity 0 is run as all zeros and all ones. Clock-to-Q is taken from the CLK pin to Q at 50% of VDD for every bit that changes.

| file | contents |
|---|---|
| `study/testbench.tcl` | stimulus, deck, measures, the split and the reading of a run |
| `study/run.tcl` | one device at one stimulus, in its own run folder under build/study/run |
| `study/report.tcl` | the report: energies, worst clock-to-Q of each edge, transistors and widths |
| `study/width.tcl` | the width estimates, by the generator's stages and by the contacted poly pitch |
| `study/xschem/` | the two study schematics of the dual-edge flip-flop, outside the cell list |

The devices are taken from the exported netlists of their schematics (build/study/spice) or, for sg13g2_dfrbp_1, from the kit's netlist of sg13g2_stdcell. `doc/detff_style.rst` compares the AOI22 and transmission-gate styles with sg13g2_dfrbp_1 and chooses the transmission-gate style for chl_detff_x1. At activity 0.5 it gave 0.401 of sg13g2_dfrbp_1's energy a bit and a worst clock-to-Q of 199.4 ps in `make study` of 2026-12-21. `make test` runs the study, and `tests/study.test` checks it against hand calculations with capacitors and a delay line in place of the device.

## Pin access

`pinaccess/` grades the access points that OpenROAD's router finds on each signal pin. `pinaccess/place.tcl` runs in openroad for one placement: it reads the platform's technology LEF, the kit's cell LEF and the chlkgen LEF of this build, places every graded cell in one row at the same phase against the platform's tracks, connects each signal pin to a net of its own (pin_access finds access points for connected pins only), sources the platform's make_tracks.tcl, runs `pin_access` and writes every access point of the block (dbAccessPoint) with its pin. `pinaccess/grade.tcl` runs it for every placement, seven horizontal phases of the 0.42 um Metal2 tracks against the 0.48 um site, eight vertical phases of the 0.48 um Metal1 tracks against the 3.78 um row, in both row orientations (N and FS), 112 placements in all, one openroad run each and as many at a time as there are cores. It writes build/pinaccess/table.csv with a row for each cell, pin and placement: access points, access points whose x lies on a Metal2 track, and the distinct Metal2 tracks among those. One openroad run places one cell of each master, because pin_access of a second run in the same process fails, and because a cell's access points in the database cannot be told apart by placement.

The bench pin_access (`pinaccess/figures.tcl`) reads that table and the LEF views and prints three figures over the chlkgen signal pins: least_points, the least count of on-track access points of any pin in any placement (spec pin_access, at least 2), least_tracks, the least count of distinct tracks, and pins_off_track, the pins whose Metal1 shapes are not centred on a multiple of the row template's 0.42 um pin grid (spec pin_tracks, at most 0). It fails when the table is missing, cannot be read, lacks a placement of a pin, or is older than a LEF view.

`tests/pinaccess.test` applies each of the faults pin_moved and pin_single_access to a copy of the generator, builds the spoiled cell there and checks that exactly the pin that its patch spoils fails while every other pin passes. It also counts the on-track access points of D of chl_dlhq_x1 at the first placement against the count that follows from its LEF shape and the track offsets, which the test writes out.

| cell | pin | least access points | least on-track access points | least distinct tracks |
|---|---|---|---|---|
| chl_dlhq_x1 | D, GATE, Q | 3, 3, 3 | 3, 3, 3 | 3, 3, 3 |
| chl_ckmux2_x1 | A0, A1, S, X | 3, 3, 3, 3 | 2, 3, 3, 3 | 2, 3, 3, 3 |
| chl_icg_x1 | CLK, GATE, GCLK | 4, 3, 3 | 4, 3, 3 | 4, 3, 3 |
| chl_detff_x1 | CLK, D, Q | 3, 3, 3 | 2, 2, 3 | 2, 2, 3 |

These are the figures of `make pinaccess` on 2026-12-21. The Metal2 jumpers of chl_detff_x1 are obstructions to the router, so its CLK and D bars end 0.265 um short of the first jumper and reach exactly two tracks at some placement.

`make pinaccess-kit` grades the kit's cells nearest to chlkgen's and a few logic cells in the same way, for comparison and outside CI. Their pins are narrow Metal1 shapes, so at some phase most of them have no access point on a Metal2 track, and the router reaches them off the tracks.

| cell | pin | least access points | least on-track access points | least distinct tracks |
|---|---|---|---|---|
| sg13g2_dlhq_1 | D, GATE, Q | 3, 3, 3 | 0, 0, 0 | 0, 0, 0 |
| sg13g2_mux2_1 | A0, A1, S, X | 3, 3, 3, 3 | 0, 3, 0, 3 | 0, 1, 0, 1 |
| sg13g2_lgcp_1 | CLK, GATE, GCLK | 3, 3, 3 | 1, 0, 0 | 1, 0, 0 |
| sg13g2_dfrbp_1 | CLK, D, RESET_B, Q, Q_N | 3, 3, 3, 3, 3 | 1, 0, 3, 3, 2 | 1, 0, 1, 1, 1 |
| sg13g2_inv_1 | A, Y | 3, 3 | 0, 0 | 0, 0 |
| sg13g2_nand2_1 | A, B, Y | 3, 3, 3 | 0, 0, 0 | 0, 0, 0 |
| sg13g2_a21oi_1 | A1, A2, B1, Y | 3, 4, 3, 3 | 0, 0, 0, 1 | 0, 0, 0, 1 |
| sg13g2_xor2_1 | A, B, X | 3, 3, 3 | 3, 3, 3 | 1, 3, 1 |

The figures of the kit's cells are those of `make pinaccess-kit` on 2026-12-20, which graded the eight kit cells in 104 s with eight cores. `make pinaccess` graded the four chlkgen cells in 18.4 s with eight cores on 2026-12-21.

## Block

The routed block in `block/` is the acceptance test of the cells. serial_adder adds two 16-bit words that arrive bit-serially, least significant bit first, one bit a clock. A full adder, which Yosys maps to kit cells, takes a, b and the carry register. In the first bit slot of every word a kit gate forces the adder's carry input to 0, and reset_n only initialises the slot counter and the carry register. The sum bits shift into a 16-bit word register. A second chl_icg_x1 opens 16 chl_dlhq_x1 for the high phase of the slot after the last bit, so `word` holds the last finished sum for a slower reader while the next word is added. The clock comes from clk_func or clk_test through chl_ckmux2_x1 (test_mode selects) and then through chl_icg_x1 (enable). The registers are kit flip-flops in two small modules, slot_register and word_register, where the dual-edge cells will take their place.

| port | direction | use |
|---|---|---|
| clk_func, clk_test | in | functional and test clock |
| test_mode | in | selects clk_test; changes only while both clocks are stopped |
| enable | in | GATE of the block's clock gate |
| reset_n | in | initialises the slot counter and the carry register |
| a, b | in | operand bits, least significant first |
| word[15:0] | out | the last finished sum, modulo 2^16 |

`make block` runs OpenROAD-flow-scripts with the platform ihp-sg13g2 as installed and the views of this build: LEF and GDS through ADDITIONAL_LEFS and ADDITIONAL_GDS, and Liberty through ADDITIONAL_TYP_LIBS, ADDITIONAL_SLOW_LIBS and ADDITIONAL_FAST_LIBS, because the platform builds its Liberty lists from those and ignores ADDITIONAL_LIBS. Every chlkgen cell is in DONT_USE_CELLS, so the block instantiates them and Yosys never infers them. Before the flow starts, `block/masters.tcl` checks that every chlkgen cell that the RTL instantiates has a cell in each of the three Liberty files, and stops the build with the names of those that do not. The die is 150 um square with a 100 um core 25 um inside it, which gives the power ring room from the die's edge, and only fill cells fill the rows, because the kit's decap cells break rule M1.b in its DRC deck. The seed (OR_SEED) is 7.

The SDC gives clk_func a period of 10 ns and clk_test one of 20 ns, declares the two logically exclusive, since the multiplexer passes one of them, and lets OpenSTA propagate both through the multiplexer and both clock gates. The hold latches are clocked through the second clock gate, so no generated clock is needed. Inputs and outputs have 20% of each period as external delay, and test_mode is a false path.

`tests/block_synth.test` runs the flow's synthesis with the block's libraries and dont_use list on a module of one register, which must map to a kit flip-flop, and checks that the block's synthesised netlist holds exactly the chlkgen instances of the RTL, name by name, against Yosys's elaboration of the RTL.

The block as built by `make` on 2026-12-20, from the flow's reports and an OpenSTA run on the final database with its SPEF at tt:

| figure | value |
|---|---|
| cells | 116: 19 of chlkgen (16 chl_dlhq_x1, 2 chl_icg_x1, 1 chl_ckmux2_x1) and 97 of the kit, and 2,123 fill cells |
| core | 100 x 100 um, 2,154 um2 of cells, 22% utilisation |
| detailed routing | 25, 1 and 0 violations after its three iterations |
| worst setup slack | 0.00 ns at the hold latches' D, which the latches take while open (0.26 ns borrowed); 8.14 ns at the flip-flops; 6.86 ns at the outputs |
| worst hold slack | 0.11 ns |

`make block-picture` draws the routed block with KLayout into build/block.png.

## Verilog models

`verilog/src/CELL.v` holds the functional model of each cell. `char/specify.tcl` adds a specify block from the typical Liberty and writes build/verilog/CELL.v. Path delays are the tables' values at the second slew and the second load (0.0966 ns, 0.0234 pF), rise before fall. Where two arcs join the same pins under different `when` states (S to X of chl_ckmux2_x1), one path is written with the greater rise and the greater fall of the two. Setup, hold and pulse width are taken at the first point of their tables, the greater of the rise and fall limits for setup and hold. The dual-edge flip-flop gets a path, a $setuphold and a $width for each edge of CLK, and `tests/views.test` checks in Icarus that its model takes D at both edges after the delay of each.

## Building

Besides `make setup` and `make test` (see Getting started), the Makefile has the following targets.

| command | what it does |
|---|---|
| `make packages` | installs the Debian packages alone |
| `make` | netlists every schematic, draws the layouts and LEF views, extracts them with `signoff extract`, characterises every cell at every corner and writes the Liberty and Verilog views |
| `make views` | the layouts and LEF views alone |
| `make measured` | the raw measurements in build/char/ |
| `make liberty-only` | the Liberty files again from the measurements in build/char/, whatever their age |
| `make pinaccess` | the pin-access table of the chlkgen cells, build/pinaccess/table.csv |
| `make pinaccess-kit` | the same for the kit's cells nearest to chlkgen's, in build/pinaccess-kit/ |
| `make block` | the routed block, by OpenROAD-flow-scripts in build/block/ |
| `make block-synth` | the block's synthesis alone, whose netlist takes the routed one's place in build/block/netlist/ |
| `make block-picture` | build/block.png, a picture of the routed block |
| `make study` | the thesis testbench on every study device and stimulus, and build/study/report.txt |
| `make unit` | runs the tcltest suites alone (tests/char_sim.test and tests/char_bound.test read the built library and netlists, so they need `make` first) |

The Makefile runs as many jobs as `nproc` gives. It finds the cells and families from gen/cells.tcl.

Every script loads `common/util.tcl` first, the one home of the small helpers that they share: `chl::read_file`, `chl::write_file` (which writes to a temporary name and then moves the file into place), `chl::subckt` (the ports and card lines of one .subckt), `chl::subckt_names`, and `chl::main`, the command-line entry of every script. `chl::main` runs the script's command only when the script is the one that tclsh was given. With a wrong count of arguments it prints the usage and exits 2, and when the command fails it prints the error and exits 1.

`tests/run.tcl` runs each suite in its own tclsh. A suite passes when it exits 0 and its closing tcltest counts line adds up and names every failed case. A non-zero exit or a kill by a signal fails the suite, and the report gives the code. Helpers that several suites share, such as the scratch folder under TMPDIR and running a program for its exit status and output, are in `tests/helpers.tcl`.

The generator refuses bad input before it writes anything: a device or width missing from the netlist, devices that do not form a stage, a width below the least contacted width of 0.30 um or above what the row or the stage holds, an unknown cell, family or drive, an unknown kit, a netlist it cannot read, a shape whose coordinate is not a number (the message names the shape) and a pin bar that reaches fewer than two Metal2 tracks. Its work is done in a temporary folder, and the views are moved into place only when all three exist.

The committed views are generated and say so in their first line. `lef/` is written by `gen/build.tcl`, `lib/` by `char/liberty.tcl` and `verilog/*.v` by `char/specify.tcl`. signoff's rebuilt check compares each with the view of the run, Liberty figures within 1% or 0.5 ps.

## Sign-off

The project needs the `signoff` command, which is installed on the machine. `signoff run signoff/chlkgen.toml` judges the library against the locked specification `signoff/chlkgen.limits.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending` with its reason. That list also holds every cell, bench, fault and part of the plan that is not built yet, and the test cases that are known to fail (rows that start with `test:`).

The project's own faults are planted patches in `tests/faults/`:

| fault | what the patch does | caught by |
|---|---|---|
| latch_feedback_cut | leaves out the wire that takes y back to the core of chl_dlhq_x1 | lvs |
| latch_d_gate_swap | exchanges D and GATE of chl_dlhq_x1 in the schematic and the generator | logic |
| ckmux_select_swap | exchanges S and A0 of chl_ckmux2_x1 in the schematic and the generator | logic |
| icg_setup_halved | halves the GATE setup of chl_icg_x1 that the Liberty writer writes; its build reruns only the writer on the measurements in build/char (`make liberty-only`) | spec icg_gate |
| pin_moved | draws the A0 bar of chl_ckmux2_x1 0.06 um above its pin track | spec pin_tracks |
| pin_single_access | draws the Q bar of chl_dlhq_x1 with plain rect and label calls, 0.70 um long, past the generator's check of its reach | spec pin_access |
| carry_reset_each_word | holds the block's carry register in reset through the first slot of every word, in place of the gate that forces the first slot's carry input to 0; its build synthesises only (`make block-synth`), since the function does not change in placement and routing | spec block_function |

signoff's arcs check simulates every constraint of chl_icg_x1 but the least high pulse of CLK, for which it notes that no input sequence shows it: GCLK starts and ends low, so there is no race to judge. The test sim-6.1 in `tests/char_sim.test` stands in. It runs the extracted cell at tt with GCLK loaded with 64.8 fF and a CLK high pulse of the Liberty's width and of that width shortened by 30%, and requires a full GCLK pulse at the first and none at the second. The item stays in signoff/pending as a row whose reason starts with 'tool:'.

### Clock-gate bench

The bench icg_gate (`bench/icg_gate.tcl CELL...`) checks the GATE constraints of the clock gates at GCLK. signoff runs it once for each corner on the extracted netlists. It reads the setup_rising and hold_rising tables of GATE against CLK from build/lib/chlkgen_CORNER.lib, or from the file given with `-liberty PATH`. Each constraint is simulated at its Liberty value and again shortened by 30% of the value or by 5 ps, whichever is larger. It must pass at the value and fail when shortened, or it is counted as misjudged. The bench prints one line for each constraint and the figure `misjudged = N`, and it exits 1 when a file is missing or a simulation or measure fails.

| table | GATE | GCLK must |
|---|---|---|
| setup_rising, rise_constraint | rises the value before CLK rises | enable |
| setup_rising, fall_constraint | falls the value before CLK rises | stay disabled |
| hold_rising, rise_constraint | is low when CLK rises and rises the value after | stay disabled |
| hold_rising, fall_constraint | is high when CLK rises and falls the value after | enable |

An enabled GCLK reaches 90% of VDD while CLK is high, and its 50% crossing comes at most 10% later after CLK's than with GATE settled high. A disabled GCLK stays below 10% of VDD over the whole run. CLK stays high for four reference delays and 0.2 ns after the last GATE edge, and the run goes on as long after CLK falls. GCLK drives 1 fF, and each cell has one ngspice session with the characteriser's tolerances. The bench takes its ngspice plumbing from `char/spice.tcl` and reads the Liberty with `char/libread.tcl`, and it uses none of the characteriser's searches or judgements.

Three points of each table are judged: both slews at 18.6 ps, and each slew at 2.5074 ns with the other at 18.6 ps. The last two points differ most, so a table written with its axes swapped fails at one of them. That makes 26 transients for each cell and corner, two of them for the reference delays. The test sim-6.2 in `tests/char_sim.test` runs a plain transient of the extracted cell at tt, with GATE rising the built setup before CLK and 30% less, at GATE slew 2.5074 ns and CLK slew 18.6 ps, and requires the bench to judge that point as the transient shows. In the `signoff run` of 2026-12-20 on the extracted chl_icg_x1 the spec check took 8 to 10 s for the three corners, which run side by side.

### Block benches

Two benches judge the routed block serial_adder. signoff gives each of them the extracted netlists of the three cells in $SIGNOFF_NETLIST, and each bench fails when the block uses a chlkgen cell that this netlist does not define. signoff runs them at every corner, although no corner bears on their figures, so each prints the same figure three times. Both load `block/netlist.tcl`, which reads the netlist in $SIGNOFF_NETLIST and makes that check.

The bench block_route (`block/route.tcl`) reads the flow's detailed-routing log, build/block/logs/ihp-sg13g2/serial_adder/base/5_2_route.log. The router prints a violation count (DRT-0199) after each iteration and a completion line (DRT-0198) at the end. The figure `violations = N` is the last count before the last completion line. The bench exits 1 without a figure when the log is missing, when it has no completion line or no count before it, when a count follows the completion, and when a count or completion line cannot be read.

The bench block_function (`block/function.tcl`) compiles the testbench `block/tb/serial_adder_tb.v` with the netlist build/block/netlist/serial_adder.v, the models build/verilog/chl_*.v and the kit's sg13g2_stdcell.v and sg13g2_udp.v in Icarus (`iverilog -g2012 -gspecify`), and runs it in vvp. The specify delays of the models are simulated, but Icarus runs none of their timing checks. `make block` places the routed netlist at that path and `make block-synth` the synthesised one, and the bench reads nothing else of the flow. The testbench resets the block, then feeds each word LSB first, one bit a clock, and reads `word` 2 ns after the falling clock edge that ends the hold latches' open phase. Before word 9 the clock gate is shut for three pulses with a and b high. The last two words run on clk_test after test_mode is set while both clocks are low.

| word | clock | a | b | sum | exercises |
|---|---|---|---|---|---|
| 0 | clk_func | 0x0000 | 0x0000 | 0x0000 | the first word after reset |
| 1 | clk_func | 0x0001 | 0x0001 | 0x0002 | a carry out of the first slot |
| 2 | clk_func | 0x4000 | 0x4000 | 0x8000 | a carry into the last slot |
| 3 | clk_func | 0x7fff | 0x0001 | 0x8000 | a carry through every slot into the last |
| 4 | clk_func | 0xffff | 0x0001 | 0x0000 | a carry out of the last slot |
| 5 | clk_func | 0x0000 | 0x0000 | 0x0000 | no carry into the first slot after word 4 |
| 6 | clk_func | 0x8000 | 0x8000 | 0x0000 | a carry out of the last slot alone |
| 7 | clk_func | 0xa5a5 | 0x5a5a | 0xffff | no carry, after word 6 |
| 8 | clk_func | 0xffff | 0xffff | 0xfffe | a carry out of every slot |
| 9 | clk_func | 0x1234 | 0x4321 | 0x5555 | the shut clock gate |
| 10 | clk_func | 0xbeef | 0x1111 | 0xd000 | a long carry chain |
| 11 | clk_func | 0x0003 | 0x0005 | 0x0008 | a short carry chain |
| 12 | clk_test | 0x00ff | 0x0001 | 0x0100 | the test clock |
| 13 | clk_test | 0x4001 | 0x7fff | 0xc000 | the test clock, a carry into the last slot |

The bench compares each sum with integer addition modulo 2^16 and prints one line for each word and the figure `wrong_sums = N`. It exits 1 when a file or program is missing, when the compile fails, when the testbench reaches 100 us of simulated time or vvp runs longer than 300 s (a guard against a simulator that stops advancing time), when `word` holds an unknown bit, when a word's line is missing or cannot be read, and when the operands lack a carry out of the first slot, a carry into the last slot or a word on either clock. On the block routed by `make` on 2026-12-20, block_route took 0.01 s and block_function 0.1 s, compile and run together.

## Packages

| package | source | used for |
|---|---|---|
| tcl 8.6 (tclsh, tcltest) | Debian, installed by `make packages` | generator, characteriser, tests |
| make, patch | Debian, installed by `make packages` | build, planted faults |
| coreutils (stdbuf, timeout) | Debian, installed by `make packages` | line-buffered ngspice output in pipe mode, the time limit of the block's simulation |
| Magic 8.3, Netgen 1.5, KLayout 0.30, xschem 3.4 | on the machine | layout, LVS, GDS steps, schematics |
| ngspice 45 | on the machine | characterisation and the tests' second simulations |
| Icarus Verilog 13 | on the machine | signoff's reading of the Verilog models, the block_function bench |
| OpenROAD-flow-scripts, OpenROAD, Yosys | on the machine ($FLOW_HOME) | the routed block, the synthesis test |
| signoff | on the machine | sign-off |
| ihp-sg13g2 0.3.0 | on the machine under `$PDK_ROOT` | the process kit |

No package was substituted.

## CI time

`.ci/run` calls `make packages` and then `make test`, with an empty HOME. The times below are wall times of `.ci/run` on fresh clones of commit e5140d5 on this machine (8 cores), made on 2026-12-21, once with all cores and once under `taskset -c 0,1`. The library line is the whole run less the block, unit-test and signoff lines. The pin-access grader runs beside the characterisation, and its line gives its own time, which the library line includes. The block line runs from the last Liberty file to the block's netlist. The unit-test line is the sum of the suites' own times. The fault builds run within `signoff run`, and their line gives their own time, which the signoff line includes.

| item | all cores (8) | two cores | budget on two cores |
|---|---|---|---|
| install, schematics, layout, views, extraction, characterisation, pin access and the thesis study | 166 s | 403 s | 32 minutes |
| pin access (within the line above) | 13 s | 40 s | 3 minutes |
| thesis study, the sum of its twelve ngspice runs (within the line above) | 108 s | 86 s | 4 minutes |
| block from RTL to routed GDS | 43 s | 54 s | 6 minutes |
| unit tests | 170 s | 301 s | 6 minutes |
| signoff run with its faults and benches | 90 s | 178 s | 15 minutes |
| fault builds (within the line above) | 57 s | 87 s | 5 minutes |
| CI in all | 469 s | 936 s | 60 minutes |

`tests/char_bound.test` takes 98 s of the unit-test line with all cores and 229 s with two, since it simulates every constraint point of chl_dlhq_x1 and chl_icg_x1 at three corners.

Characterisation runs the following ngspice transients and operating points for each cell and corner, as counted in the runs of `.ci/run` above. The delay tables of chl_ckmux2_x1 run its A0 and A1 arcs at both levels of the other data input. The searches of chl_dlhq_x1 and chl_icg_x1 end by the width of their bracket, so their counts differ by corner.

| cell | delay tables | constraint searches at tt, ss and ff | capacitance, input energy and leakage |
|---|---|---|---|
| chl_dlhq_x1 | 196 | 349, 339, 351 | 61 |
| chl_ckmux2_x1 | 588 | none | 97 |
| chl_icg_x1 | 147 | 371, 373, 379 | 60 |
| chl_detff_x1 | 196 | 1172 at each | 89 |

The constraint searches of chl_detff_x1 are 12 reference runs and 432 setup, 432 hold and 296 pulse runs. The workers of chl_dlhq_x1, chl_ckmux2_x1, chl_icg_x1 and chl_detff_x1 took 100 s, 77 s, 124 s and 353 s in all at the three corners in the all-core run, and 83 s, 66 s, 106 s and 325 s in the two-core run. The constraint workers of chl_detff_x1, one for each corner and 86 to 92 s each on two cores, are the longest jobs of the library.

Characterisation of the ten cells of release 1 is projected from the job times of the four drawn cells in the two-core run and from the transistors of each planned cell against its nearest drawn one. The projection and its figures stand in the row plan:char_time_release1 of signoff/pending.
