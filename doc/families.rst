Cell families
=============

A family is one topology that the generator draws at one or more drives. It
is built from stages, which draw their own devices and internal nets, and the
family routes the nets between them on the pin tracks. The latch, the clock
multiplexer and the clock gate share an inverter of their select or clock
input feeding an AOI22, and differ in what follows it. In the clock gate the
AOI22 is a latch that is open while CLK is low, and a NAND2 of its stored
value and CLK drives the output inverter. The dual-edge flip-flop is built
from transmission gates and clocked inverters in a band of its own (see The
laned band).

.. list-table::
   :header-rows: 1
   :widths: 14 40 46

   * - Family
     - Stages
     - Cells
   * - latch
     - inverter(GATE), aoi22(D, GATE, gn, y), inverter(x) to y,
       inverter(x) to Q
     - chl_dlhq_x1
   * - ckmux
     - inverter(S), aoi22(A1, S, Sn, A0), inverter(xn) to X
     - chl_ckmux2_x1
   * - icg
     - inverter(CLK), aoi22(GATE, clkn, CLK, y), inverter(x) to y,
       nand2(y, CLK) to g, inverter(g) to GCLK
     - chl_icg_x1
   * - detff
     - inverter(CLK) to clkn; inverter(al) to bl, clocked_inverter(bl) to
       al, transmission_gate(al, D); transmission_gate(D, ah),
       clocked_inverter(bh) to ah, inverter(ah) to bh;
       transmission_gate(bh, m), transmission_gate(m, bl); inverter(m) to Q
     - chl_detff_x1

Layout rules and the row
------------------------

``tech/row_template.tcl`` holds the row of the kit's sg13g2_stdcell cells, as
measured from their GDS. ``tech/rules.tcl`` holds the design rules that the
generator draws to, named as in the ruleset of the kit's Magic Tcl where it
has one, with the rule of the kit's DRC deck beside each value. Every
distance in ``gen/`` is derived from these two files.

Gate pads, pin bars and routes run on three tracks between the NMOS and the
PMOS: low (1.26 um), middle (1.68 um) and high (2.10 um). Diffusion keeps
half the diffusion spacing (0.105 um) from the cell's edges and signal
Metal1 half the Metal1 spacing (0.09 um), so chlkgen cells abut each other
and the kit's cells.

Stages
------

A stage takes an x origin, its gate nets, its output net and the netlist. It
finds its devices by their connections, not by their names, checks their
widths, and returns a dict with the ends of its diffusion (``left``,
``right``), its ``width``, the x of each gate's centre (``gates``) and the x
of the NMOS and PMOS contacts of its output (``outputs``). A stage drawn
with ``-open 1`` also returns its open column (``open``), which the next
stage's ``-after`` shares. A netlist whose devices do not form the stage is
refused with the stage and the missing connection named.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Stage
     - What it draws
   * - ``inverter origin input output netlist``
     - one gate between a rail column and an output column. ``-output left``
       or ``right`` places the output, ``-rail`` and ``-drain`` take
       ``single`` (one contact at the rail end or the channel end) or
       ``full`` (a contact column), and ``-drain none`` leaves the output
       column to the family. ``-open 1`` leaves the right rail column
       to the next stage, and ``-after STAGE`` shares it. A shared column
       takes the wider of the two diffusions and holds contacts over the
       narrower. ``-rail_at X`` moves the right rail column to X or further
       right, to make room over the diffusion for a route.
   * - ``aoi22 origin {a b c d} output netlist -join Y``
     - output = !(a & b | c & d), with equal NMOS widths and equal PMOS
       widths. Its NMOS stay under a pad on the low track and its PMOS over
       a pad on the high track. The output's NMOS and PMOS contacts are
       joined through track Y.
   * - ``nand2 origin {a b} output netlist -join Y``
     - output = !(a & b), with a at the ground end of the NMOS stack. The
       left column is the rail, the output's PMOS contact is the middle
       column and its NMOS contact the right one, joined through track Y
       over gate b. ``-after STAGE`` shares the left column as the inverter
       does. The width limits are those of the AOI22.
   * - ``select_front select inverted inputs output netlist``
     - an inverter of select at the cell's left edge and an AOI22 beside it,
       with the routes and pins of select and of the AOI22's first input.
   * - ``cell_width right left``
     - the cell's width in sites for stages that end at right, widened
       until an output bar from left to the edge reaches two tracks.
   * - ``transmission_gate column {a b} {nclock pclock} netlist``
     - an NMOS gated by nclock and a PMOS gated by pclock between the
       contact column at ``column`` (net a) and the next one (net b), on one
       split gate column. ``-nmos`` and ``-pmos`` take ``lane`` (the half
       runs into its poly lane) or a track's height (the half ends on a pad
       there). It draws no contacts. The laned band only.
   * - ``clocked_inverter column input output {nclock pclock} netlist``
     - the stack output, clock gate, uncontacted diffusion, data gate and
       rail, or its mirror with ``-output right``. The clock gate is split as
       in the transmission gate, the data gate is whole, and the four devices
       share one NMOS and one PMOS width. ``-pitch`` sets the distance of the
       two gates, at least 0.31 um. The rail column gets its contacts unless
       ``-open 1`` leaves it to the next stage. The laned band only.

Crossing a stage
----------------

A column that joins an output's NMOS and PMOS blocks every track, so only a
net on one of the stage's own gates can pass it, on its poly. The
multiplexer and the latch order their stages so that no other net has to
pass. The clock gate cannot: CLK is needed at the AOI22 and again at the
NAND2, and the storage inverter stands between them. CLK therefore leaves
the AOI22's CLK gate on the low track and dips under the y column, between
the ground rail and that column's NMOS contact, which sits at the top of
its diffusion. The storage inverter keeps its drain column and its rail
column one Metal1 pitch from each riser of the dip (``-rail_at``). Its NMOS
must be at least 0.54 um wide for the contact's Metal1 to clear the dip, and
the family refuses a narrower one. At 0.60 um the clearance is 0.24 um.

The laned band
--------------

The dual-edge flip-flop has six split gate columns, whose NMOS and PMOS
gates are on CLK and clkn in either order, and one diffusion that holds both
latches and the multiplexer. ``chl::use_band laned`` raises the NMOS to
0.71 um and lowers the PMOS top to 3.07 um, which leaves room for two poly
lanes that carry CLK: one from 0.22 to 0.35 um under the NMOS, 0.07 um from
the substrate tap, and one from 3.43 to 3.56 um over the PMOS. Every NMOS
gate on CLK runs down into the lower lane, every PMOS gate on CLK up into the
upper one, and the clock inverter's gate joins both. The other half of each
split column ends on a pad on the 1.68 um track, where Metal1 carries clkn.
A gate that is not on CLK ends 0.18 um past its diffusion, 0.18 um from the
lanes. The four tracks from 1.26 to 2.52 um carry the routes, and a device in
this band is 0.30 to 0.33 um wide, because a pad on the lowest and highest
track must keep 0.22 um from the diffusion. A lone diffusion contact in the
band has its Metal1 capped to the sides, which keeps it 0.05 um further from
those tracks.

Every internal node of the flip-flop has its NMOS and PMOS contacts in one
column, and each such column is crossed by the routes of other nets, so the
node joins its two contacts through a Metal2 jumper (``chl::jumper``) with a
Via1 on each contact. A node reaches its track through a third Via1 on the
jumper, or in Metal1 from the nearer contact where a Via1 would come closer
than 0.41 um to that contact's. Metal1 that no track reaches grows over its
diffusion to the least Metal1 area of 0.09 um2. Magic writes the jumpers
into the LEF as OBS on Metal2, so the router keeps clear of them, and the
pins of the cell end where an access Via1 keeps the Metal2 spacing from the
nearest jumper.

The two gates of a clocked inverter are 0.435 um apart, the least at which a
pad on one track keeps the poly spacing from a pad on the next track, whose
corners are 0.12 um apart in y, and from the other gate's poly.

Every signal pin is a Metal1 bar on a pin track, drawn with ``chl::pin``,
which refuses a bar that reaches fewer than two Metal2 tracks at any of the
seven placements of the cell against the 0.42 um tracks.

Adding a family
---------------

A family is added in the following steps. ``FAMILY`` is the family's name and
``CELL`` the name of each of its cells.

1. Draw the schematic ``xschem/CELL.sch`` and its symbol ``xschem/CELL.sym``
   with sg13_lv_nmos and sg13_lv_pmos. The symbol fixes the port order. The
   schematic is the only place where widths are written. Net names must
   differ in more than case, because SPICE reads ``X`` and ``x`` as one
   node.
2. Write the generator family ``gen/families/FAMILY.tcl``. It registers
   itself with ``chl::family FAMILY DRIVES PROCEDURE``. The procedure lists
   its stages from left to right, sets the width with ``cell_width``, calls
   ``frame``, routes the nets between stages and draws every signal pin with
   ``pin``. It returns the width. The width, shapes and pins make the cell's
   layout, which ``gen/build.tcl`` writes to ``layout.tcl`` for Magic.
3. Write the characteriser family ``char/FAMILY.tcl`` in the namespace
   ``chl::char::FAMILY``, with two procedures:

   - ``plan DRIVE`` returns the family's plan: the inputs, outputs, stored
     nodes, the function, the arcs with their start states and ``when``
     conditions, the quiet input edges and the leakage states.
   - ``constraints JOBVAR`` returns the family's constraint entries, or an
     empty list for a family that stores nothing (as ``char/ckmux.tcl``
     does). Its own searches and judgements stand beside the plan in the
     same file, and they use the searches and runs of
     ``char/measure.tcl``. A search count or guard that differs from the
     others carries its reason as a comment where it is set.

4. Write the functional Verilog model ``verilog/src/CELL.v``.
   ``char/specify.tcl`` adds the specify block from the typical Liberty.
5. Add a row for each cell to ``gen/cells.tcl`` with its family and drive.
   The Makefile, the generator and the characteriser find the cells and
   families there, so the new files are picked up with no other change.
6. Add the cell to ``signoff/chlkgen.toml``: to ``[library] cells``, to the
   cell lists of the benches that take every cell (block_route,
   block_function and pin_access), and to any ``[[bench]]`` of its own. Add
   a ``[[fault]]`` entry for the family with its patch in ``tests/faults/``,
   built by the smallest make target that its patch needs, such as
   ``make views``, ``make liberty-only`` or ``make block-synth``.
7. Add tcltest cases for any new stage to ``tests/stages.test``, at and just
   past each width limit, and for the family's searches and judgements to
   ``tests/char.test``, at and just past each limit that they judge.
8. Run ``make`` and ``signoff run signoff/chlkgen.toml``, copy the LEF,
   Liberty and Verilog views of ``build/`` into ``lef/``, ``lib/`` and
   ``verilog/``, and remove the cell's ``plan:cell`` row from
   ``signoff/pending``.
