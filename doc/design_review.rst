Design review
=============

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 14 30 8 28 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1, block cannot read the chlkgen Liberty
     - The ihp-sg13g2 platform ignores ADDITIONAL_LIBS when it builds
       LIB_FILES. A Liberty passed that way never reaches Yosys, which stops at
       the first ``chl_`` instance, and OpenSTA has no arcs through the clock
       multiplexer or the clock gate.
     - serious
     - The Liberty files are passed in ADDITIONAL_TYP_LIBS,
       ADDITIONAL_SLOW_LIBS and ADDITIONAL_FAST_LIBS. The block flow stops
       when a ``chl_`` master has no Liberty cell.
     - The block build in CI and its stop on a missing Liberty cell. Built
       with the block.
   * - R2, ordinary registers mapped onto the dual-edge flip-flop
     - dfflibmap ignores clocked_on_also and picks chl_detff_x1 for a plain
       rising-edge register, because the kit has no flip-flop without reset.
       The register then clocks on both edges and no other planned check
       would notice.
     - serious
     - Every chlkgen cell is in DONT_USE_CELLS. Blocks instantiate chlkgen
       cells and never infer them, and the datasheet says so.
     - A synthesis test of a one-register module that must map to a kit
       flip-flop, a count of the block's chlkgen instances against the RTL,
       and the fault detff_inferred. The synthesis test and the count are
       built with the block. Held by ``plan:fault:detff_inferred`` and
       ``plan:datasheet``.
   * - R3, dual-edge recovery, removal and pulse width unchecked
     - signoff does not simulate constraints of a cell with clocked_on_also,
       and the first bench only covered setup and hold. A rising-edge recovery
       of chl_detffr_x1 written into the falling-edge table would pass.
     - serious
     - The detff_constraints bench covers setup, hold, recovery, removal and
       minimum pulse width on both edges.
     - Spec detff_constraints and the fault recovery_edges_swapped. Held by
       ``chlkgen:spec:detff_constraints``,
       ``plan:fault:recovery_edges_swapped`` and ``plan:cell:chl_detffr_x1``.
   * - R4, power split checked against itself
     - With local clock power taken as the wrong difference, the cross-check
       integrated the device's supply a second time and agreed with itself.
       The load inverters had no supply of their own, so their switching
       energy landed in internal power.
     - serious
     - The load inverters get their own source. A second run with both
       drivers and the device on one supply, less the same run without the
       device, must match the sum of the split within 1%. The internal and
       local figures have their own checks, given under D1 and D2 in the
       section Review of the dual-edge part.
     - Spec power_split and the power-split unit test with a case just past
       1%. Held by ``chlkgen:spec:power_split`` and ``plan:study``.
   * - R5, moved pin invisible to the access-point count
     - A shift of one track or one site only reorders the per-phase counts,
       because seven Metal2 phase steps make exactly one 0.42 um track, and a
       shift in y does not change which tracks cross the pin. The least count
       stays at 2.
     - serious
     - The grader also counts pins that are off their pin track of the row
       template (spec pin_tracks, at most 0), and the moved-pin fault targets
       that count. The grader sweeps the eight vertical Metal1 phases as well.
     - Spec pin_tracks, the fault pin_moved and the pin-access test. Built
       with the grader in ``pinaccess/``.
   * - R6, characterisation budget about ten times short
     - Full bisection at every table point of release 1 at three corners
       needs about two hours on two cores with signoff's tolerances, against
       the 60-minute CI. Looser tolerances move too many delays by more than
       5%.
     - serious
     - Constraint runs start from the operating point and simulate one capture
       edge. Each search starts from a value predicted from the table points
       already found and spends at most a fixed count of runs. Constraint
       tables are 3 by 3, a subset of the kit's 4 by 4 index.
     - The CI time table of chlkgen (section CI time), and signoff's arcs
       check at every corner for accuracy. The projection to release 1 is
       over budget and held by ``plan:char_time_release1``.
   * - R7, release 2 does not fit the CI budget
     - Seventeen cells at three corners need about 45 minutes of
       characterisation even with the fixes of R6, which leaves too little
       time for the rest of CI.
     - serious
     - None yet, because the method for release 2 must be chosen from the
       measured release-1 figures. That plan is made before the first
       release-2 cell is drawn, and CI never grows past 60 minutes.
     - The CI time breakdown recorded at every landing. Held by
       ``plan:ci_time_release2``.

Minor findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 14 30 8 28 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Reset-release limit one-sided
     - A correct Q settling a few microvolts below 0 fails a limit that is
       only a maximum.
     - minor
     - The row has a minimum of -0.1 as well, and the bench reports the
       highest Q after release.
     - Held by ``chlkgen:spec:reset_release_clk_high`` and
       ``chlkgen:spec:reset_release_clk_low``.
   * - Contacted poly pitch
     - Contacted gates need 0.51 um, so they cannot sit one per 0.48 um site.
     - minor
     - The template makes no such claim, and cell widths are planned with the
       0.51 um pitch.
     - The generator draws chl_dlhq_x1 with this pitch, judged by signoff's
       drc and abutment checks. Later cells are held by their
       ``plan:cell:<cellname>`` rows.
   * - Least contacted width
     - The 0.15 um Activ minimum cannot take a contact, which needs 0.30 um.
     - minor
     - The generator refuses any width below 0.30 um.
     - The generator's input tests (tests/gen.test), with a case at 0.29 um
       that must be refused and one at 0.30 um that must be accepted.
   * - Access points on one track
     - Two access points can share a Metal2 track, so the count alone does
       not give the router two ways in.
     - minor
     - The grader also reports the least count of distinct Metal2 tracks of
       any pin.
     - Built. The grader prints least_tracks beside least_points.
   * - Corner-free benches run per corner
     - pin_access and block_route would be run once for every corner with the
       same result.
     - minor
     - Both benches are no_corners.
     - Built. Both are no_corners. signoff still runs a command bench once for
       each corner, and pin_access only reads the grader's table, which make
       builds once.
   * - Shortening a tiny or negative hold
     - 30% of a hold of a few ps, or of a negative one, is not a meaningful
       shortening.
     - minor
     - The value is shortened by 30% or by 5 ps, whichever is larger.
     - Held by ``chlkgen:spec:detff_constraints``.
   * - Latch push-out
     - Q of a latch does not switch at the closing edge, so clock-to-Q
       push-out is undefined there.
     - minor
     - Latch setup uses D-to-Q push-out, and latch hold uses retention of the
       stored value within 10% of VDD.
     - The characteriser in ``char/`` and signoff's arcs check, which passes
       the setup, hold and pulse width of chl_dlhq_x1 at tt, ss and ff.
   * - Internal energy formula
     - Internal energy was written as a charge less an energy.
     - minor
     - VDD times the supply charge, less leakage and the energy that charges
       the load.
     - The characteriser in ``char/``, signoff's arcs check on the sum of rise
       and fall energy, and tests/char_sim.test, which compares rise and fall
       energy apart with a second simulation.
   * - Bisection resolution
     - Twelve bisection steps over 3 ns resolve 0.73 ps, coarser than the
       0.5 ps that the rebuilt check allows between runs.
     - minor
     - Every search starts from the table points before it and ends by a
       fixed rule, so a rerun repeats every simulation. The search brackets
       the limit and then halves the bracket, because the latch's push-out is
       a cliff (the latch resolves or not).
     - signoff's rebuilt check on every run. A rebuild of the tt library from
       fresh measurements was identical to the committed one.
   * - Constraints outside 5% or 2 ps
     - Five-run searches wrote -314.7 ps for a latch hold re-simulated at
       -391 ps.
     - minor
     - Searches end once their bracket is narrow.
     - tests/char_bound.test, every point and corner.
   * - Documents past what is judged
     - The README asked the clock gate's high pulse for 90% while CLK is
       high, and a pending row omitted failing guarded values.
     - minor
     - Both state what is built.
     - None, documents only.
   * - Long pins crowd narrow cells
     - A Metal1 bar of about 1.0 to 1.13 um per pin is hard to fit in a narrow
       cell such as the 10-site multiplexer.
     - minor
     - Cell widths are planned with the pin shapes. The area goals stay, and
       an unmet goal is listed plainly.
     - chl_dlhq_x1, chl_ckmux2_x1 and chl_icg_x1 are drawn with their pins
       planned. The
       generator refuses a pin bar that reaches fewer than two Metal2 tracks
       at any of the seven placements (tests/stages.test), and the
       multiplexer fits its 10 sites. Area goals are judged by signoff's goals
       check. Other cells are held by their ``plan:cell:<cellname>`` rows.
       Pin access is graded by spec pin_access at every phase.
   * - Dual-edge area
     - The classic dual-edge flip-flop needs 30 to 35 sites against the 29 of
       sg13g2_dfrbp_1, and the reset version 37 to 42.
     - minor
     - The area goals stay as goals, and the datasheet states the area cost.
     - Held by ``plan:cell:chl_detff_x1``, ``plan:cell:chl_detffr_x1`` and
       ``plan:datasheet``.
   * - Line optimisation time
     - The line optimisation of the reference thesis (The Usage of Dual Edge
       Triggered Flip-flops in Low Power, Low Voltage Applications, section
       3.3.3) takes about an hour per topology.
     - minor
     - It is a design-time run outside CI, and its committed report names the
       run that made it.
     - Held by ``plan:study``.
   * - Release-2 dual-edge constraints
     - The other dual-edge topologies also have clocked_on_also, so signoff
       does not simulate their constraints either.
     - minor
     - Each joins the detff_constraints bench when it is drawn.
     - Held by ``plan:cell:chl_detgago_x1``, ``plan:cell:chl_detllopis_x1``,
       ``plan:cell:chl_detpedram_x1``, ``plan:cell:chl_detstrollo_x1``,
       ``plan:cell:chl_detchung_x1`` and ``chlkgen:spec:detff_constraints``.

Second review
-------------

The clock-gate rule is built and simulated with chl_icg_x1, and the adder's
first-slot carry with the block. The parts that the other two cases concern
are not built yet, and each of their rules is built into the characteriser
together with its part.

.. list-table::
   :header-rows: 1
   :widths: 12 28 8 26 12 14

   * - Case
     - Failing case
     - Severity
     - Fix
     - Judgement
     - Status
   * - Clock-gate constraint rule
     - With constraint rules for flip-flops and latches only, chl_icg_x1
       would get the latch rule. When GATE falls 30 ps before CLK
       rises, the latch stores 0 with little push-out and 30 ps passes as
       setup. The latched enable still reads 1 for about 50 ps after the edge,
       so GCLK gives a runt pulse.
     - serious
     - A clock-gate rule for setup and hold of GATE against rising CLK,
       judged at GCLK. Disabled, GCLK must stay below 10% of VDD. Enabled, it
       must give a full pulse within 10% push-out. The rule is benched at
       every corner.
     - Holds for the design, by reading.
     - Built. The characteriser searches GATE setup and hold with this rule,
       and spec icg_gate judges the written values at every corner on the
       extracted netlist. The fault icg_setup_halved fails that row.
   * - Carry lost at word start
     - The adder takes one bit per clock edge. A registered word-start signal
       holds RESET_B low for a whole slot past the edge that captures the first
       carry, so 01 + 01 gives 00 instead of 10. Resetting one slot earlier
       clears the carry that the last bit of the previous word still needs.
       Nothing simulates the block's sums.
     - serious
     - RESET_B is used for initialisation only. In the first bit slot a kit
       gate forces the adder's carry input to 0. A gate-level simulation of
       the block compares its sums with integer addition.
     - Holds for the design, by reading. With the reset held through the first
       slot, as the fault carry_reset_each_word plants it, the gate-level
       simulation of the synthesised block gave 8 wrong words of 14.
     - Built. Spec block_function simulates the routed block's sums, and
       the fault carry_reset_each_word fails it.
   * - Dual-edge second edge
     - With a pulse that is too short, Q switches at the first edge and falls
       back at the second, because the other latch never took D. A search
       that watches one edge sees a normal delay and accepts the pulse.
       Push-out at one edge cannot find the removal limit either.
     - serious
     - Pulse width is simulated over both edges, and Q must still be correct
       after the second. Removal requires Q to stay below 10% of VDD. The
       characteriser and the detff_constraints bench use the same criteria.
     - Holds for the design, by reading. Not simulated.
     - Not built yet. Held by ``plan:review:detff_second_edge``.
   * - Reset latch recovery and reset pulse
     - Recovery and removal are characterised for flip-flops only, and pulse
       width for the clock only. A RESET_B release close to the closing GATE
       edge of chl_dlhrq_x1, or a RESET_B pulse too short to clear either
       reset cell, is then checked by nothing.
     - serious
     - Recovery and removal of chl_dlhrq_x1 against the closing GATE edge,
       and the least RESET_B low pulse of chl_dlhrq_x1 and chl_detffr_x1, are
       characterised and benched. The stored value must stay 0 after release.
     - Holds for the design, by reading. Not simulated.
     - Not built yet. Held by ``plan:review:reset_recovery_pulse``.

Review of the dual-edge part
----------------------------

These cases concern the power split of the thesis study and the cost of the
fault builds.

.. list-table::
   :header-rows: 1
   :widths: 14 30 26 16 14

   * - Case
     - Failing case
     - Fix
     - Covered by
     - Status
   * - D1, power split cannot fail on internal power
     - The five load inverters left on the device's supply add about 180 fJ
       to each rise of Q (90 fJ per bit at activity 1, which moves the ratio
       to sg13g2_dfrbp_1 from 0.84 to 0.93). A count of 16 bits for 32
       half-rate bits doubles every figure. The shared-supply run sums the
       same branch currents, so its 1% check passes both.
     - At tt and data activity 1 the internal figure is compared with a sum
       of the cell's Liberty energies (the internal energy of the CLK and Q
       arcs for each edge) and the five loads' input charge for each rising
       Q edge, within 30%.
     - Spec power_split and the power-split unit test.
     - Not built yet. Held by ``plan:study`` and
       ``plan:review:power_split_internal``.
   * - D2, the C x VDD^2 check fails correct figures
     - The local clock energy of sg13g2_dfrbp_1 is 5.6 fJ for each rising
       edge, where its Liberty pin capacitance gives 4.0 fJ (39% off). A
       local data figure at activity 0 is 0, where a relative bound is
       undefined.
     - Each local figure is compared with VDD times the charge through a 0 V
       source in series with that input of the device, in the same run,
       within 10% or 0.1 fJ per bit, whichever is larger. The Liberty pin
       capacitance is not used.
     - Spec power_split and the power-split unit test.
     - Not built yet. Held by ``plan:study`` and
       ``plan:review:power_split_local``.
   * - D3, fault builds break the budget
     - recovery_edges_swapped recharacterises chl_detffr_x1 (about 8 minutes
       at three corners) and carry_reset_each_word reruns the block flow (6
       minutes), which takes 9 to 14 of the 15 minutes of signoff with its
       faults.
     - Measurement and Liberty writing are separate make steps, and the raw
       measurements are kept in build/char. A characteriser fault reruns
       only the writer (``make liberty-only``), and a block function fault
       synthesises only (``make block-synth``). Fault builds have their own
       line in the budget.
     - The builds of the ``[[fault]]`` entries in ``signoff/chlkgen.toml``
       (``make liberty-only`` for icg_setup_halved, ``make block-synth`` for
       carry_reset_each_word), and the fault-builds line of the CI time table
       of chlkgen (section CI time).
     - Built.

Review of the dual-edge block step
----------------------------------

These cases concern the block clocked on both edges by chl_detff_x1, its
simulation, and the hold of the dual-edge flip-flops.

.. list-table::
   :header-rows: 1
   :widths: 14 30 26 16 14

   * - Case
     - Failing case
     - Fix
     - Covered by
     - Status
   * - E1, word alignment set by the reset phase
     - reset_n is released in a low phase with the clock running, so slot 0
       runs to the next rising edge and bit 15 is captured on a falling edge.
       The hold latches' clock gate can pulse only in a high phase, reads its
       enable low at every rising edge, and the latches never open, so
       ``word`` stays unknown.
     - Initialisation, and later RESET_B, is released on a known edge through
       a kit flip-flop on reset_n. The alignment is to be stated in chlkgen,
       section Block.
     - Spec block_function, whose testbench releases reset in a high and in
       a low phase.
     - Not built yet. Held by ``plan:review:word_alignment``.
   * - E2, dual-edge hold judged by push-out
     - At a D slew of 2.5074 ns and a fast CLK, the figures of chl_dlhq_x1
       give a latch retention limit of -0.345 ns while push-out still passes
       at -0.39 ns, because at the edge Q switches to the latch that already
       shows the old D. A push-out search would write -0.39 ns, the bench,
       which judges retention, would misjudge it, and STA would get a hold
       45 ps too optimistic.
     - Hold and removal of a flip-flop are judged by retention, as the
       latch's hold and the bench already are.
     - tests/char.test, flop-1.1 and flop-1.3, and tests/char_sim.test,
       sim-7.2, a plain transient of each hold at the Liberty value and 30%
       shorter. Spec detff_constraints when that bench is built.
     - Built in the characteriser. The bench is held by
       ``chlkgen:spec:detff_constraints``.
   * - E3, the hold latches' race settled by fixed numbers
     - The kit's Verilog models have zero delays, so Icarus sees none of the
       routed clock tree. The hold latches close on the edge that shifts the
       register, and the result depends only on the specify delay of
       chl_icg_x1 (148.6 ps) against the flip-flop's specify clock-to-Q. If
       that is shorter, every word reads shifted by one bit while the routed
       block is right, and if it is longer, any real skew passes.
     - block_function simulates the routed netlist with an SDF that OpenSTA
       writes from the routed database and its SPEF. OpenSTA's hold slack at
       the hold latches is to be given in chlkgen, section Block.
     - Spec block_function.
     - Not built yet. Held by ``plan:review:block_sdf``.

Review of the thesis testbench
------------------------------

One reviewer read the plan of the study testbench and the two study
schematics, with the architecture, and ran six small ngspice probes of its
own at tt. Its activity 0.5 figures agreed with the study's within 1% of each
total (28.37 and 18.70 fJ a bit for the AOI22 and transmission-gate styles,
against the study's 28.16 and 18.56).

.. list-table::
   :header-rows: 1
   :widths: 14 30 26 16 14

   * - Case
     - Failing case
     - Fix
     - Covered by
     - Status
   * - T1, internal figure and bit count unchecked
     - The five loads put on vdevice add 49.5 fJ a bit to every device and
       move the transmission-gate style's share from 0.40 to 0.71. A window
       of 16 clock cycles for sg13g2_dfrbp_1, still divided by 32, halves
       its figures. No local figure moves, so no planned test failed.
     - The energies are divided by the capture edges counted in the window,
       and the run stops when that count is not 32. A device whose Q is CLK
       150 ps later switches the loads and draws nothing itself, so its
       internal figure must be 0. The comparison of the internal figure with
       the Liberty energies (D1) stays for the power-split checks.
     - tests/study.test, clocking-1.1 and delay-1.2, and the hand
       calculation energy-1.1 (1 Mohm across the device's supply).
     - Built, except D1, held by ``plan:review:power_split_internal``.
   * - T2, data and clock pairing swapped
     - Local data taken as the data driver less the clock driver's twin
       moves the AOI22 style's figure at activity 0.5 from 1.35 to 0.64 fJ a
       bit, still above the -0.1 fJ floor, and the total does not change.
     - A hand calculation at activity 0 with 25 fF on D and 10 fF on CLK.
       There a swap gives local data of -1.38 fJ a bit, which is refused,
       and local clock of 8.84 fJ a bit, 23% over the hand figure of 7.2.
       The check through 0 V sources at the device's inputs (D2) stays for
       the power-split checks.
     - tests/study.test, energy-1.1 and energy-1.2.
     - Built, except D2, held by ``plan:review:power_split_local``.
   * - T3, width calibration without a split column
     - The contacted-pitch estimate calibrated on chl_dlhq_x1 alone, which
       has no split column, gives the kit's sg13g2_dlhq_1 (two split columns
       of nine) about 30% less than its 17 drawn sites.
     - The report gives the estimates of chl_dlhq_x1 and sg13g2_dlhq_1 beside
       their drawn widths, and the comparison scales each style by the
       nearest drawn latch. sg13g2_dfrbp_1 is not given islands, so it is no
       calibration point.
     - tests/study.test, width-1.1 (the islands of sg13g2_dlhq_1, 9 columns,
       2 split) and width-1.3, and the Widths section of the latch-style
       comparison.
     - Built.
   * - T4, a style that fails vanishes, and a held Q is not looked at
     - A wrong bit stopped the run, so a style that failed at minimum sizes
       would leave no row. Where the bit does not change, nothing read Q.
     - A device that misses a bit keeps its energies, and the report names
       the bit in place of its delays. Where the bit does not change, Q must
       stay within 10% of VDD of it over the bit.
     - tests/study.test, delay-1.3 (the delayed-CLK device at activity 0.5,
       which misses bit 2) and timing-1.1, each just past the limit.
     - Built. The reviewer's case of a netlist with the multiplexer inputs
       swapped was not written.

What held in the reviewer's probes:

* the polarity of both styles' latches and multiplexer, worked out from the
  circuit and seen in Q at 0.8 of a bit after each edge,
* the periodic steady state, since two windows of one run differed by
  0.003 fJ a bit,
* both edges and both senses, whose worst delays come only from the run at
  activity 0.5,
* every Q crossing, 143 to 249 ps after its CLK crossing,
* both styles taking every bit at minimum sizes at tt,
* the sign of the energies,
* the hand calculation with 25 fF on D, within 2.5%.

Review of the chl_detff_x1 plan
-------------------------------

One reviewer read the plan of chl_detff_x1 (its transmission-gate style, its
stages, the laned band, the Metal2 jumpers, its width and its pin places)
with the architecture, before the cell was drawn. It computed the plan's
coordinates against the kit's KLayout deck, drew small probe layouts and ran
them through that deck, and simulated the circuit, a setup search and a
pulse-width case in ngspice at tt. Its probes assumed the least pitch of two
gates over uncontacted diffusion (0.31 um) and centred pads, which the plan
did not state.

.. list-table::
   :header-rows: 1
   :widths: 14 30 26 16 14

   * - Case
     - Failing case
     - Fix
     - Covered by
     - Status
   * - C1, clkn pads between the two data gates
     - With the two gates of each clocked inverter 0.31 um apart, the four
       clkn pads on 1.68 um between the bl and bh gates need 1.74 um where
       1.66 um is free, and a probe layout gave Gat.b at 0.10 um.
     - The two gates of a clocked inverter are 0.435 um apart, the least at
       which a pad keeps the poly spacing from a pad on the next track and
       from the other gate. The four pads then pass separately.
     - signoff drc of chl_detff_x1, and tests/stages.test, clocked-left and
       clocked-pitch-past.
     - Built.
   * - C2, data gate pads beside the clock column
     - A centred pad on a gate 0.31 um from the next leaves 0.095 um to that
       gate's poly (Gat.b 0.18).
     - The same 0.435 um pitch leaves 0.22 um, and 0.18 um between the
       corners of the bh pad on 2.10 um and the clkn pad on 1.68 um.
     - signoff drc of chl_detff_x1.
     - Built.
   * - C3, Q bar against the output inverter's VDD column
     - A contact column over the whole 1.12 um PMOS ends 0.02 um from a bar
       on 2.10 um, and a minimal gap leaves a bar of 0.59 um.
     - The output inverter's rail column has one contact at the rail end,
       and the cell is widened until the Q bar reaches two tracks.
     - signoff drc, and pin_access (least 3 on-track points for Q).
     - Built.
   * - C4, gate pad beside a full output column
     - A pad centred on the clock inverter's gate, or on the output
       inverter's, sits 0.095 um from the clkn or the Q column.
     - Both pads are moved away from the column, the CLK pad by 0.135 um and
       the m pad by 0.135 um, on a poly branch.
     - signoff drc of chl_detff_x1.
     - Built.
   * - C5, Metal1 margins in the laned band
     - A contact capped above and below reaches 0.99 um, 0.165 um from the
       Metal1 of a Via1 on 1.26 um.
     - A lone contact in the laned band is capped to the sides. Tracks on
       1.26 and 2.52 um reach a node in Metal1 from its nearer contact, not
       through a Via1.
     - signoff drc, and tests/stages.test, jumper-close.
     - Built.
   * - C6, the sizing method against the band's limit
     - The thesis's line optimisation could choose a latch device wider
       than the 0.33 um that the laned band holds, which the generator
       refuses.
     - The line optimisation is to search 0.30 to 0.33 um for the devices of
       the band.
     - The line optimisation's own tests, when it is built.
     - Not built yet. Held by ``plan:study``.
   * - C7, a pulse that passes because the opening latch already holds D
     - With the latch that opens during the pulse already at D, a 1 ps
       high pulse of CLK passes, while with it at the other level every
       pulse of 20 ps or less fails.
     - The pulse-width runs start with the latch that opens during the
       pulse at the other level from D.
     - tests/char.test, flop-1.4, and tests/char_sim.test, sim-7.3, a
       plain transient of each pulse at the Liberty value and 30% shorter.
     - Built in the characteriser.
   * - C8, D on diffusion
     - D drives transmission-gate diffusion, not a gate, so its capacitance
       depends on the level of CLK.
     - D's capacitance is measured with CLK high and with CLK low, and the
       greater is written.
     - tests/char.test, detff-1.4, which runs D's edges from starts at
       both levels of CLK. The capacitance is the greatest charge of those
       runs.
     - Built in the characteriser.
   * - C9, Metal2 held by the jumpers
     - Seven jumpers leave one or two of about twelve Metal2 tracks free
       over the main diffusion.
     - The jumpers stay, because every node column is crossed by a route.
       The routed block with chl_detff_x1 shows what they cost.
     - Spec block_route with chl_detff_x1 in the block.
     - Not built yet. Held by ``chlkgen:routed``.

What held in the reviewer's probes and reading: the circuit's logic (eight
alternating edges captured at tt), the 10% push-out setup criterion at a
2.5 ns CLK slew, hold by retention, the edges and senses of the arcs and the
Verilog specify block, the vertical plan of the laned band against Gat.c,
Gat.d, Cnt.f, pSD.i, pSD.j and NW.d, the Metal2 and Via1 spacing of adjacent
jumpers, OpenSTA's half-cycle paths through setup_falling and setup_rising,
and Yosys mapping a rising-edge register onto chl_detff_x1 without the
dont_use list.

Pending rows
------------

A finding whose part is built is covered by the test or signoff check named
in its row. A finding whose part does not exist yet is held by its row in
``signoff/pending``, which stays open until the part is built with that
cover.
