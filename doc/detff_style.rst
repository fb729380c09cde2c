Latch style of chl_detff_x1
===========================

chl_detff_x1 is the classic dual-edge flip-flop of the reference thesis (The
Usage of Dual Edge Triggered Flip-flops in Low Power, Low Voltage
Applications, section 3.2.1, figure 3.1). A latch that is open while CLK is
high and a latch that is open while CLK is low both take D, and a
multiplexer selected by CLK passes the latch that holds, so Q shows the value
taken at the last edge of either polarity. Two latch styles were simulated in
the thesis's testbench before the cell is drawn. The transmission-gate style
is chosen.

Styles
------

Both styles are study schematics in ``study/xschem/``, outside the cell list,
with pins D, CLK, Q, VDD and VSS. They are sized as the thesis's line
optimisation starts (section 3.3.3), with minimum devices except the output
inverter, which takes the 1.12 um PMOS and 0.74 um NMOS of chl_dlhq_x1.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Style
     - Circuit
     - Devices
   * - study_detff_aoi
     - A clock inverter (clkn), two AOI22 latches with their storage
       inverters, xh = !(D & CLK | clkn & yh) and xl = !(D & clkn | CLK & yl),
       an AOI22 multiplexer qn = !(CLK & yl | clkn & yh) and the output
       inverter. These are the stages that the generator draws as they are.
     - 32. Every NMOS and every inverter PMOS 0.30 um, the AOI22 PMOS
       0.74 um, the least that the AOI22 stage draws (two Metal1 lines over
       the PMOS).
   * - study_detff_tg
     - A clock inverter (clkn). Each latch is a transmission gate from D, an
       inverter and a clocked feedback inverter. The multiplexer is two
       transmission gates onto m, from the low-phase latch while CLK is high
       and from the high-phase latch while CLK is low, and Q = !m.
     - 24, all 0.30 um, the least contacted width.

Testbench
---------

The testbench of the thesis (section 3.3.3, figure 3.7) is written by
``study/testbench.tcl`` as an ngspice deck at tt (1.20 V, 25 C) with the
characteriser's simulator options and one thread. The kit cells come from the
kit's own netlist of sg13g2_stdcell.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Part
     - Circuit
   * - drivers
     - An sg13g2_inv_1 on D and one on CLK, each with its own supply and each
       fed by straight 100 ps ramps. A twin of each driver, fed by the same
       ramp and on its own supply, drives nothing. It stands for the driver
       with the device disconnected, in the same run.
   * - device
     - Its own supply (vdevice). RESET_B of sg13g2_dfrbp_1 is tied to that
       supply, and Q_N is left open.
   * - loads
     - Five sg13g2_inv_1 on Q, each with its own supply and its own 25 fF
       capacitor.
   * - clock
     - The data rate is 1 Gb/s for every device. A dual-edge flip-flop gets
       500 MHz and takes a bit at each edge, and sg13g2_dfrbp_1 gets 1 GHz.
       D changes half a bit before the edge that takes it.
   * - window
     - 32 bits (16 cycles of the dual-edge clock), after a lead of the last
       four bits of the sequence, so the window is one period of the
       stimulus. It starts a quarter bit before the first capture edge.

The stimulus at activity 1 alternates (1010...). At activity 0.5 it repeats
10011100, 16 transitions in 32 bits, where Q rises and falls at both clock
edges four times each. Activity 0 is run as all zeros and as all ones.

Energy is minus VDD times the integral of each supply's current over the
window, divided by the 32 capture edges in it.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Definition
   * - local data
     - the data driver less its twin
   * - local clock
     - the clock driver less its twin
   * - internal
     - the device's own supply
   * - total
     - the sum of the three

Clock-to-Q runs from the 50% crossing of the CLK pin (the clock driver's
output) to that of Q. Q is read 0.8 of a bit after each capture edge and must
be within 10% of VDD of the bit. Where the bit does not change, Q must stay
within 10% of VDD of it from 0.2 of a bit before the edge to 0.8 after. A device that misses a bit keeps
its energies in the report and names the bit in place of its delays.

``tests/study.test`` checks the testbench against hand calculations. With
25 fF on D, 10 fF on CLK and 1 Mohm across the device's supply in place of a
flip-flop, at activity 1, the test run of 2026-12-21 gave 17.34 fJ a bit of
local data against 18.0 fJ (16 rising D edges of C x VDD^2 in 32 bits),
7.46 fJ of local clock against 7.2 fJ, and 1.440 fJ internal against 1.440 fJ.
A device whose Q is CLK delayed by a 150 ps line gave every clock-to-Q at
150.0 ps at both edges, and an internal figure of 0, which it would not with
the loads on the device's supply.

Results
-------

The figures were made by ``make study`` on 2026-12-21 (build/study/report.txt).
Energies are in fJ a bit at 1 Gb/s and tt. The share is the total as a share
of sg13g2_dfrbp_1's at the same activity.

.. list-table::
   :header-rows: 1
   :widths: 18 14 12 12 12 12 10

   * - Device
     - Activity
     - Local data
     - Local clock
     - Internal
     - Total
     - Share
   * - study_detff_tg
     - 1
     - 4.67
     - 3.05
     - 24.42
     - 32.14
     - 0.474
   * - study_detff_tg
     - 0.5
     - 2.15
     - 2.60
     - 13.81
     - 18.56
     - 0.401
   * - study_detff_tg
     - 0, zeros
     - 0.00
     - 2.68
     - 2.22
     - 4.90
     - 0.195
   * - study_detff_tg
     - 0, ones
     - -0.02
     - 2.65
     - 2.22
     - 4.84
     - 0.192
   * - study_detff_aoi
     - 1
     - 2.45
     - 4.17
     - 38.48
     - 45.10
     - 0.666
   * - study_detff_aoi
     - 0.5
     - 1.15
     - 4.09
     - 22.93
     - 28.16
     - 0.608
   * - study_detff_aoi
     - 0, zeros
     - 0.00
     - 3.98
     - 3.53
     - 7.52
     - 0.299
   * - study_detff_aoi
     - 0, ones
     - 0.00
     - 4.34
     - 9.03
     - 13.37
     - 0.529
   * - sg13g2_dfrbp_1
     - 1
     - 1.20
     - 5.57
     - 60.98
     - 67.75
     - 1
   * - sg13g2_dfrbp_1
     - 0.5
     - 0.56
     - 5.57
     - 40.21
     - 46.34
     - 1
   * - sg13g2_dfrbp_1
     - 0, zeros
     - 0.00
     - 5.57
     - 19.55
     - 25.12
     - 1
   * - sg13g2_dfrbp_1
     - 0, ones
     - 0.00
     - 5.57
     - 19.71
     - 25.28
     - 1

Clock-to-Q is the worst over the runs at activity 1 and 0.5. Widths are in
sites of 0.48 um.

.. list-table::
   :header-rows: 1
   :widths: 18 14 14 12 42

   * - Device
     - Clock-to-Q, rising CLK
     - Clock-to-Q, falling CLK
     - Transistors
     - Width
   * - study_detff_tg
     - 199.4 ps
     - 189.8 ps
     - 24
     - 16 by the contacted poly pitch, 6 of its 12 gate columns split
   * - study_detff_aoi
     - 203.7 ps
     - 247.7 ps
     - 32
     - 25 by the generator's stages (23 by the contacted poly pitch)
   * - sg13g2_dfrbp_1
     - 227.3 ps
     - none
     - 34
     - 29, drawn

Every device took every bit at every activity. The run times with one
ngspice thread were 5.5 to 18.6 s for study_detff_tg, 8.7 to 22.0 s for
study_detff_aoi and 18.7 to 26.7 s for sg13g2_dfrbp_1, longest at activity 1.

Each figure comes from one command, which ``make study`` runs for every
device and stimulus.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Figures
     - Command
   * - energies and clock-to-Q of one device at one stimulus
     - ``tclsh study/run.tcl DEVICE STIMULUS build``, which writes
       build/study/DEVICE/STIMULUS.tcl (stimuli alternating, half, zeros,
       ones)
   * - the tables, transistor counts and widths
     - ``tclsh study/report.tcl build build/study/report.txt``

Widths
------

The widths are estimates, because neither style is drawn yet. The AOI22
style's comes from the generator's own stage procedures (``study/width.tcl``),
run without Magic on the study netlist and placed at the diffusion spacing,
with the two storage inverters sharing a rail column as the latch's storage
and output inverters do. The transmission-gate style's comes from the
contacted poly pitch. Each diffusion island is its two end contacts and
0.51 um for each gate column, islands are 0.21 um apart, and the cell keeps
half that spacing at each edge. The script checks that the devices of each
island share a diffusion net from one column to the next and that every
device sits in one column.

Neither estimate holds the routing room between stages. For a split column it
also leaves out the two poly contacts that its NMOS and PMOS halves need and
the crossing of CLK and clkn between neighbouring split columns. The same
estimates were made for two drawn latches.

.. list-table::
   :header-rows: 1
   :widths: 22 18 20 20 20

   * - Latch
     - Drawn
     - Stages
     - Pitch
     - Split columns
   * - chl_dlhq_x1
     - 12
     - 11
     - 11
     - none
   * - sg13g2_dlhq_1
     - 17
     - not a chlkgen topology
     - 13
     - 2 of 9

Scaled by the drawn width over the estimate of the nearest drawn latch, the
AOI22 style comes to about 27 sites (25 x 12/11) and the transmission-gate
style, whose split columns only the kit's latch has, to about 21 (16 x 17/13).
Both are within the 29 sites of sg13g2_dfrbp_1.

Choice
------

The transmission-gate style is chosen for chl_detff_x1.

* Energy a bit at activity 0.5 is 0.401 of sg13g2_dfrbp_1's against 0.608
  for the AOI22 style. The target is at most 0.6, which the AOI22 style
  misses by 1.3%. The transmission-gate style is a third under it, which
  leaves room for the wiring of the drawn cell.
* The worst clock-to-Q is 199.4 ps against 247.7 ps. The AOI22 style's
  worst is Q rising at a falling CLK edge, in the run at activity 0.5. There
  qn is pulled low through two 0.30 um NMOS in series, the upper one gated by
  clkn, which follows CLK through the clock inverter. That reading of the
  circuit was not simulated apart.
* It is narrower, about 16 to 21 sites against 25 to 27.
* Its clock pin is lighter. Local clock energy is 2.60 fJ a bit against
  4.09 fJ. CLK drives eight gates in both styles, 2.40 um of gate width in
  the transmission-gate style and 3.72 um in the AOI22 style, whose three
  AOI22s each give CLK a 0.74 um PMOS (counted from the netlists).

What it costs is a layout that the generator cannot draw yet. Six of its
twelve gate columns are split, with one clock phase on the NMOS and the other
on the PMOS, so the generator needs a transmission-gate stage and a clocked
inverter stage, with CLK and clkn crossing in the channel. D drives the
diffusion of the two input transmission gates and, through the open one, the
latch's internal node, and its local data energy is the highest of the three
(2.15 fJ a bit at activity 0.5). Only tt was run, and at the schematic level.
How the 0.30 um PMOS of every transmission gate and clocked inverter fares at
ss is not known yet. The drawn cell is characterised at every corner.
