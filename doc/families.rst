Cell families
=============

A family is one topology that the generator draws at one or more drives. It
is built from stages, which draw their own devices and internal nets, and the
family routes the nets between them on the pin tracks. The latch, the clock
multiplexer and the clock gate share an inverter of their select or clock
input feeding an AOI22, and differ in what follows it. In the clock gate the
AOI22 is a latch that is open while CLK is low, and a NAND2 of its stored
value and CLK drives the output inverter.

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
       ``full`` (a contact column). ``-open 1`` leaves the right rail column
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
