Design review
=============

The architecture went through one review before any design work, for ordinary operation, for limits and
mode changes, and for budgets. A second review of the plan and the specification added four
cases, which we simulated at schematic level before entering them here. Each row names the
failing case, how severe it is, what we did about it, and the test or run that covers it. A row
whose part is not built yet says "planned" and has a row in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - CI overruns 60 minutes on a 2-core machine once the library, its characterisation and the
       demonstrator are all in it.
     - high
     - Budget set per stage for 2 cores in the CI budget document; gdsfactory is imported only by
       the draw stage and all cells are built in one process; the demonstrator and the shuttle
       run are make targets of their own.
     - ``.ci/run`` prints each stage's minutes; timed under ``taskset -c 0,1`` with an empty
       HOME (CI budget).
   * - 2
     - Characterising every side state gives ifx_gdimux4_1 64 decks a corner, about twice the
       characterisation budget.
     - high
     - Decks are split by slew. Every side state in which an arc moves the output gets the full
       table (C10), which keeps the five cells within 150 decks a corner. For ifx_gdimux4_1 this
       is still open, because its 64 side states would need about 1,470.
     - ``tests/test_characterise.py`` bounds the deck count of every catalogue cell; the lib
       stage of the CI budget.
   * - 3
     - The SR fault redraws the layout, and a bench may then probe only labelled nets, so a probe
       of the inner node voids the run instead of failing the swing row.
     - high
     - Every inner node that the catalogue names gets a Metal1 text label with no pin shape.
     - ``tests/test_pins.py`` checks the label of ``x`` in ifx_fsf1_1; planned: the SR fault
       caught by its swing row.
   * - 4
     - A swing bench stepping A, B as 00, 01, 10, 11 leaves the inner node of an SR-less fsf1
       floating high, and the row passes.
     - high
     - Every vector is entered from a vector that holds each inner node at the opposite level.
     - Planned: a unit test on the step list; the SR-less cell failing with both pin orders.
   * - 5
     - A floating Z sits near 68 % of VDD, so an enable edge toward VDD never crosses 50 % and a
       disable arc never settles.
     - high
     - Enable arcs start from Z driven to the opposite rail; the disable method is stated in the
       specification and one value is checked by hand.
     - Planned: arcs of TE_B to Z of ifx_einvn_1; a unit test that refuses a floating start.
   * - 6
     - The rebuilt check could not fail, because builds overwrote the committed views before
       the comparison.
     - high
     - Builds write under ``build/`` only; ``make update`` alone copies into ``lef/``.
     - The ``rebuilt`` item of every ``signoff run``; a committed LEF edited by one coordinate in
       a scratch clone made it fail.
   * - 7
     - ``rules --from-kit`` stopped on the installed kit, because unused JSON keys (AFil.b,
       GFil.j) differ from the maximal deck.
     - medium
     - Main-deck rules are read only through keys that a rule script reads; a rule checked by
       both decks must agree or the command stops.
     - ``tests/test_rules.py``: the command on the installed kit, and a Gat.b conflict case that
       stops.
   * - 8
     - ``views NAME`` would write specify delays from a Liberty that lacks the cell or is older.
     - medium
     - ``views`` characterises a cell whose Liberty is missing or older; ``make lib`` rewrites
       the Verilog and datasheets.
     - Planned: the README's commands on a new cell, with every specify value equal to its
       Liberty entry.
   * - 9
     - A real side driver slows gate-input arcs, which Liberty and sign-off time with ideal side
       inputs.
     - medium
     - Side-driver benches measure the penalty and the net excursion; the specification bounds
       them.
     - Planned: the side bench at the slow corner. The review simulation below reproduces the
       case.
   * - 10
     - A fixed load axis to 0.3 pF does not fit every drive.
     - medium
     - Load axis scaled to the drive, with ``max_capacitance`` at the last index.
     - Planned: every output transition at the last load and slowest input within the last
       input index.
   * - 11
     - The largest diffusion-input capacitance would inflate STA power of the ifx mapping.
     - medium
     - Demonstrator energy from ngspice on the extracted logic; STA power as a bracket.
     - Planned: inv_1 driving A of fsf1_1 with B low and high, ngspice against
       ``report_power``.
   * - 12
     - Registers dominate the demonstrator, so the gain of the logic under test drowns in the
       flow's noise.
     - medium
     - The report gives the logic under test on its own, with a check that parts add up to the
       totals.
     - Planned: the report test, parts within 1 % of the totals.
   * - 13
     - The demonstrator's sign-off times a fast corner that has no Liberty yet.
     - medium
     - The fast corner comes first in the demonstrator's step.
     - Planned: ``signoff run signoff/demo.toml`` finds a fast Liberty for every ifx cell.

Second review
-------------

These cases held when simulated at schematic level at the slow corner (ss, 1.08 V, 125 C), and
case 3 also at the fast corner (ff, 1.32 V, -40 C), with ``make -C benches/review``. The figures
come from that run. The characterisation answers R3 and R4; R1 and R2 are planned and have an
``ifmux:review`` row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 38 7 28 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Eight ifx_gdimux2_1 share one sign net held low by an sg13g2_inv_1. When S rises all eight
       inner nodes discharge into it: the net rises 0.456 V and S to X slows by 183 %, where one
       cell alone gives 0.141 V and 22 %.
     - high
     - A limit on the diffusion pins of one net, enforced on mapped netlists, and a side bench
       with that many cells switching together from the weakest allowed driver.
     - Planned with the side benches; ``benches/review/side_gdimux2.cir`` shows the case.
   * - R2
     - B to Y of ifx_fsf1_1 with A held by an inv_1 takes 88.9 ps against 65.4 ps with an ideal A
       (+36 %), so timing with an ideal-side Liberty is optimistic.
     - high
     - The bench ``side_NAME`` measures every gate-input arc with each diffusion input on an
       inv_1, and the specification bounds the worst penalty of each cell (30 % for ifx_fsf1_1).
       On the extracted netlists the arc of this case is 68.0 ps against 87.6 ps (+28.8 %) at a
       20 ps slew. A generated derate file for each corner, loaded by cellmix, is still planned.
     - ``signoff run``: spec rows ``NAME_side_penalty`` and ``NAME_side_excursion``;
       ``tests/test_side.py``
   * - R3
     - Pin A of ifx_fsf1_1 loads 8.03 fF with B high and 1.26 fF with B low at the fast corner.
       A largest-value library makes an inv_1 driving ten of them 4.4 times slower than it is with
       B low, so hold checks pass falsely.
     - medium
     - The Liberty gives each input's rise and fall capacitance range over the side states, and
       the record of each cell and corner keeps every state (A of ifx_fsf1_1 spans 2.04 to
       7.44 fF at the typical corner). The largest values stay in the tables for setup. A hold
       library at the fast corner, once a block needs one, takes the least values from the same
       records.
     - ``signoff run``: liberty and arcs (capacitance items); the datasheets list each state.
   * - R4
     - Held diffusion inputs deliver charge that a VDD-only bench never sees: 43 % of the
       switching energy of ifx_fsf2_1 with A high, 35 % of ifx_gdimux2_1 with A1 high and A0 low,
       and 20 % to 37 % of their leakage.
     - medium
     - Energy and leakage count the charge of every source of the cell, held inputs included.
       signoff's energy item counts the supplies only, so the one item where that differs past its
       factor of 1.35 is a ``tool:`` row of ``signoff/pending``.
     - ``tests/test_characterise.py``: energy of each source worked by hand;
       ``tests/test_characterise_sim.py``: energy against a second simulation; ``signoff run``:
       leakage items, which count every source.

The review decks also showed that SPICE reads an inner node ``x`` and the output ``X`` as one net,
so the multiplexer and XOR cells must name their inner nodes otherwise.

Review of the first landing
---------------------------

The command line and the Python API were tried as a new user would on commit 77648c6, and six
rules were lowered by one grid step in copies of the table. Each case below is kept in
``tests/cases/`` and now ends in a refusal naming the file, or in a clean layout.

.. list-table::
   :header-rows: 1
   :widths: 4 38 7 28 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - A rule table with Gat.b at 0, -0.18, nan or the string "0.18" built a cell or ended in a
       traceback.
     - high
     - ``Rules.load`` refuses a value that is not a finite number, a negative value, and a rule
       the layout reads that is missing, zero or off the grid. The kit's own zero and off-grid
       values sit in rules the layout never reads, so they still load.
     - ``tests/test_rules.py``, cases ``table_*.toml``
   * - L2
     - A template with ``height = 0.0`` loaded, and the synthesiser blamed the netlist.
     - medium
     - ``template.load`` refuses non-positive sizes, negative overhangs and lengths off the grid.
     - ``tests/test_template.py``, cases ``template_*.toml``
   * - L3
     - Lengths under Gat.a and widths under Act.a built; ``w=0.0076`` (metres) recursed for 11 s
       and 680 MB; ``w=1e400`` overflowed.
     - high
     - The reader checks sizes against the rules and against stated maxima for a row cell (20 um,
       16 fingers, 1 um), before any arithmetic that could overflow. The fold stage counts its
       fingers directly.
     - ``tests/test_netlist.py``, cases ``netlist_*.cir``
   * - L4
     - A gate net that nothing drives routed for 376 s; a net on one drain never finished.
     - high
     - The reader refuses an inner net that reaches only gates or only one terminal.
     - ``tests/test_netlist.py``, cases ``netlist_floating_gate_net.cir`` and
       ``netlist_one_terminal_net.cir``
   * - L5
     - A stacked node named as an inner node, and a catalogue of binary bytes, ended in tracebacks.
     - medium
     - The catalogue is read as UTF-8 with typed fields and checked against the netlist; after
       placement, an inner node must reach a contact.
     - ``tests/test_catalogue.py``, cases ``catalogue_*.toml``
   * - L6
     - An output folder below a file was found only after routing, and a failed or interrupted
       build left a GDS without its LEF and CDL.
     - high
     - Inputs and output folders are checked before routing. A cell's three files are written
       under temporary names and renamed together with SIGINT and SIGTERM held, and a failure
       removes all three. Every failed cell is reported and the run exits 1.
     - ``tests/test_output.py`` and ``tests/test_cli.py``
   * - L7
     - ``synth(path, "rules/sg13g2.toml")`` raised AttributeError, and ``synth`` from another
       folder could not find its template.
     - medium
     - ``synth`` takes a Rules object or a path, and its defaults come from the project folder.
     - ``tests/test_cli.py``
   * - L8
     - A pass-gate netlist that needed Metal2 failed M1.d with contact and Via1 stacks of 0.085 to
       0.087 um2, because the area rules were read and never used.
     - high
     - After routing, every GatPoly, Metal1, Metal2 and Activ island under its area rule is
       stretched along one of its shapes, and the spacing test runs again.
     - ``tests/test_route.py``: a contact and Via1 stack alone, and each area rule one grid step
       either side
   * - L9
     - A GatPoly neck of about 127 nm where two rectangles of one net met at their corners, and
       two Metal1 pieces of one net 135 nm apart in x and 20 nm in y.
     - high
     - Each net's shapes are merged as drawn and checked for necks and corner gaps after every
       routing pass. A patch covers each one where it keeps every space, and what is left counts
       as a conflict. The space to another net is M1.e where either shape is wide.
     - ``tests/test_route.py``: corners one grid step either side of the space, a 90 by 90 nm
       corner overlap, a gap no patch can fill
   * - L10
     - With M1.a lowered to 0.155 or Act.b to 0.205, shapes were drawn off the 5 nm grid.
     - medium
     - Every derived value is snapped (see row 17 below).
     - ``tests/test_grid.py``
   * - L11
     - Lowering Cnt.e left the layout clean.
     - none
     - Correct: Gat.d plus Cnt.d already keeps gate contacts 140 nm from Activ, which is Cnt.e. A
       comment says so where the rule is used.
     - none needed

Review of the synthesiser change
--------------------------------

The plan's second review of the synthesiser gave four findings (14 to 17). Where a figure is still
missed, the row says so and ``signoff/pending`` holds it.

.. list-table::
   :header-rows: 1
   :widths: 4 38 7 28 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 14
     - Two gate contacts of a split column do not fit one above the other in a 0.73 um channel,
       so a split column placed at the plain stack spacing leaves no legal contact and the least
       width is too small.
     - high
     - Place draws both contacts with the column. Where the channel holds both pads they sit one
       above the other; otherwise each pad moves sideways just far enough for its corner to clear
       the other half's strap, which puts the next gate 0.695 um away with the kit's values.
       Layouts that push one side only, and a half joined beyond the band to a neighbour of the
       same net, are offered too, and the narrowest combination is placed first.
     - ``tests/test_split.py``: halves Gat.b apart and each contacted, the 0.695 um clearance
       worked from the rule values, uneven sides in both orders, the channel one grid step
       either side of stacking, a channel with no room refused, the einvn_1 join
   * - 15
     - Full contact columns wall off the crossings that pass pairs need, and the nets of a
       transmission-gate pair must cross.
     - high
     - Junctions get every contact their band holds, drawn with the placement, except on the
       nets of pass devices (a diffusion input and what each device on it reaches), which keep
       one contact and take the rest only where they fit after routing. The order stage does not
       count diffusion crossings, and Place reserves no jumper gap yet, so the pass-gate cases
       fall back to Metal2.
     - ``tests/test_contacts.py`` on both drawn cells; the generator cases in ``tests/cases``
       through ``make cases``. The jumper gap is a listed miss.
   * - 16
     - The search had no bound that fits the stage budget.
     - high
     - Counts only: 24 arrangements placed with three split-column layouts each, 16 routed at
       the least width, the 2 with the fewest conflicting nets carried on (spare room moved, one
       and two sites wider, beside the candidates placed that wide), eight negotiation passes,
       then the same with Metal2. The budget of 40 core-seconds a cell is not met by ifx_fsf1_1
       and the pass-gate cases.
     - ``tests/test_search.py``: the bound on placements routed, Metal2 only after two
       sites, the choice by width, Metal2 segments and Metal1 length in both orders, the
       candidates carried on, one or four workers giving the same cell. Synthesis seconds per
       cell are in the synthesis figures document.
   * - 17
     - Snapping alone breaks DRC for an odd width: M1.a = 0.165 gives a 0.160 wire, or a 0.175
       space with the mesh unchanged.
     - low
     - Half widths and margins round outward, and the wire pitch is the snapped width plus the
       space rounded up to the grid (0.350 um for M1.a = 0.165). The routing mesh is a quarter
       of that pitch, rounded up to the grid.
     - ``tests/test_grid.py``: einvn_1 drawn with M1.a = 0.165 has every shape on the grid, every
       Metal1 wire at least 0.165 um and every Metal1 gap at least M1.b

Review of the search as built
-----------------------------

One reviewer who had no part in the change read the issue, the plan and this repository's
description of the search, and checked its points in the source by reading. Nothing was run for
the review. Its findings, and what we did:

.. list-table::
   :header-rows: 1
   :widths: 4 38 7 28 23

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - S1
     - Two split columns side by side on TE_B over TE could each join their TE_B half to the
       other, which leaves TE_B with no contact. All four join choices tie on width, so the
       double join could be the one placed.
     - high
     - A half joins only a neighbour half that has its own contact or is a plain stripe, and
       layouts are ranked by their whole extent, pads included, instead of the gate span.
     - ``tests/test_split.py``: every layout of ``split_side_by_side.cir`` contacts both nets
   * - S2
     - Only candidates at exactly the least width were routed as placed. The widened steps
       carried two candidates and never tried an arrangement whose own least width was one or
       two sites more.
     - high
     - Each widened step also routes the first two candidates placed that wide.
     - ``tests/test_search.py``: the bound on placements routed
   * - S3
     - The counts are not derived from the stage budget. The transmission-gate case routes 32
       placements, most of them Metal1 attempts that can't remove a crossing.
     - high
     - None yet. The budget of 40 core-seconds a cell is a listed miss.
     - Synthesis figures; row ``ifmux:figure:synthesis_seconds``
   * - S4
     - The search gave up supply and output contacts (VDD and Z of ifx_einvn_1) to reach the
       least width, which the plan allows only on pass nets.
     - medium
     - Contacts are filled after routing on pass nets alone. ifx_einvn_1 is now 6 sites with
       every contact, where it was 5 sites with three contacts given up.
     - ``tests/test_contacts.py`` on both drawn cells
   * - S5
     - Metal2 is tried only after Metal1 fails within two sites, for pass-gate cells too, and
       the cell reports a count of Metal2 segments, not each segment.
     - medium
     - ``make cells`` and ``make cases`` now print each Metal2 segment with its net. A pass-gate
       cell now tries Metal2 at each width before the next width, so Metal2 is taken where it
       saves area; other cells keep Metal2 for the end.
     - ``tests/test_output.py``: every segment printed; ``tests/test_search.py``: Metal2 at the
       least width before Metal1 one site wider in ifx_fsf1_1, and Metal2 only after two sites
       in ifx_einvn_1
   * - S6
     - A placement that routes every net and then fails the last spacing test had no conflict
       count, so it ranked last and was never carried on.
     - medium
     - That failure now counts the nets it names.
     - by reading; no unit test
   * - S7
     - Above 64 combinations of split-column layouts only the first layout of each column is
       placed, so joins are never tried in cells with many split columns.
     - low
     - None yet; no drawn cell comes near 64.
     - none
   * - S8
     - The order stage keeps up to 4000 covers per row and aligns every pair, which may be slow
       and arbitrary for ifx_gdimux4_1.
     - medium
     - None yet; it matters when that cell is drawn.
     - none

The rest of the first five
--------------------------

Drawing ifx_fsf2_1, ifx_gdimux2_1 and ifx_ebufn_2 found these cases. Figures are from ``make cells``
on commit 5899dc6 (Synthesis figures), and for the builds that came before a fix, from one
``ifmux-forge synth`` run of that build.

.. list-table::
   :header-rows: 1
   :widths: 4 38 7 28 23

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - D1
     - ifx_ebufn_2 written as one stack of w = 2.24u over 1.48u folds each device into two
       fingers, so each inner stack node has four terminals and two junctions that a wire must
       join. That build needed 21 Metal2 segments at 9 sites.
     - high
     - The doubled stack is written as two stacks of the ifx_einvn_1 sizes, each inner node
       shared by two gates with no contact. LVS merges the parallel devices.
     - ``tests/test_cells.py``: two stacks of the einvn_1 stack; ``make cells``
   * - D2
     - A width that the least finger count does not split on the grid was refused, 2.5 um in a
       1.135 um band among them.
     - medium
     - The fold stage takes the next count that splits the width into equal fingers on the grid
       (four of 625 nm), and refuses a width that no count up to 16 splits.
     - ``tests/test_fold.py``: both cases, the band edge and one grid step past it, the
       finger maximum and one past it
   * - D3
     - Metal2 ran along the cell's lower edge (net xg of ifx_gdimux2_1, y from -0.1 to 0.1 um),
       into the next row: signoff's lef item found a wire outside the cell and abutment found
       M2.b between neighbours.
     - high
     - GatPoly and Metal2 keep their edge margin on all four sides of the cell; Metal1 alone
       reaches the rails on the edges.
     - ``tests/test_search.py``: the routing bounds of each layer; signoff lef and abutment
   * - D4
     - A stack beside a split column does not sit at Gat.b between its gate stripes: the split
       column's gate contact pad stands 85 nm past its gate toward the stack, so the stripes are
       265 nm apart. The GatPoly space across the stack, pad to gate, is Gat.b.
     - medium
     - None. A 0.73 um channel holds no pad that stays off both the stack and the contact
       strap on the other side, and stripes at Gat.b would need PMOS and NMOS gates out of one
       column. ``make cells`` reports both spaces.
     - ``tests/test_stack.py``: the GatPoly space equals Gat.b at 0.175, 0.18 and 0.185 um
       and the stripes move by exactly the step; the poly space fault is caught on Gat.b
   * - D5
     - ifx_ebufn_2 routes only with Metal2 (18 segments). In every arrangement of least cost the Z junction
       lies between the two A_n gates and the two TE gates lie on either side of it. Z's straps
       and its wire through the channel cut the cell in two for Metal1, and the A_n gates cross
       the channel, so no GatPoly wire passes under Z.
     - high
     - None yet; the kit's ebufn_2 uses PMOS and NMOS gates out of one column to manage with
       Metal1. Listed as a miss of finding 14.
     - ``make cells``; row ``ifmux:figure:ebufn_2_metal1``
   * - D6
     - The least-cost arrangements of ifx_gdimux2_1 pair its pass devices by gate net, so A0
       and A1 cross and no placement routes on GatPoly and Metal1 (finding 15).
     - medium
     - Metal2 is accepted in pass-gate cells where it saves area (S5), so the cell routes at its
       least width with Metal2 and never tries Metal1 one or two sites wider. It took 42
       placements on 5899dc6; one build with the earlier order took 50.
     - ``make cells``; row ``ifmux:review:pass_pair_contacts``
   * - D7
     - Metal2 wires climbed in steps of the routing mesh: 37 segments in ifx_ebufn_2 and 22 in
       ifx_gdimux2_1, many of them one mesh step long, which leaves a staircase of Metal2 that a
       block's router must pass around.
     - medium
     - A turn on Metal2 costs as much as a Metal2 wire one wire width long. The same cells now
       have 18 and 6 segments, and the transmission-gate case 4 where it had 10.
     - ``tests/test_route.py``: Metal2 between pads a row apart turns once, and more than once
       without the cost of a turn

Bad-input probes of c5f9e57
---------------------------

A round of 77 bad-input probes on commit c5f9e57 found 70 refused cleanly and the seven cases B1
to B7 still wrong, and two smaller points (B8, B9). A few probes of the change that answered them
found B10 to B12, building it found B13 and B14, and a second round of 53 probes found the cases
grouped in B15 to B21. Each bad input that a file can hold is kept in ``tests/cases/``; the others
(a FIFO, a device, a file name with a newline) are made by their tests. Each ends in a refusal that
names the file and line, or the argument.

.. list-table::
   :header-rows: 1
   :widths: 4 38 7 28 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - B1
     - An inverter whose output net joins two drains and nothing else was accepted and routed.
     - medium
     - The reader walks from every inner net across channels, stopping at VDD and VSS, and refuses
       a group of nets that reaches no gate and no port. With the catalogue, which names the
       output, the walk also stops at inputs and only the output counts as a port.
     - ``tests/test_netlist.py``, cases ``netlist_unread_net.cir`` and
       ``netlist_unread_through_input.cir``
   * - B2
     - An output port that reaches one gate and no source or drain was accepted and routed.
     - medium
     - The catalogue check refuses an output that reaches no source or drain, at the
       ``.subckt`` line.
     - ``tests/test_netlist.py``, case ``netlist_output_undriven.cir``
   * - B3
     - A chain of 100 inverters gave no message after 120 s, aligning every PMOS chain option with
       every NMOS one.
     - high
     - The reader refuses a 25th device at its line. The order stage aligns at most 20,000 pairs
       of chain options, says where it stopped, and works out each option's rows and gates once,
       so a 6-inverter chain takes 1.7 s where 230,400 alignments of a 5-inverter chain took 45 s
       (the order stage alone on one core, timed before and after the change).
     - ``tests/test_netlist.py``, cases ``netlist_devices_23.cir`` to ``_25.cir`` and
       ``netlist_inverter_chain_100.cir``; ``tests/test_order.py``, case
       ``order_inverter_chain_6.cir``
   * - B4
     - A NUL byte in a net name was written into the CDL.
     - high
     - Subcircuit, port, device and node names are ASCII letters, digits and ``_ . [ ] < >``.
     - ``tests/test_netlist.py``, case ``netlist_name_nul.cir``
   * - B5
     - A non-ASCII net name was written into the CDL.
     - medium
     - As B4.
     - ``tests/test_netlist.py``, case ``netlist_name_non_ascii.cir``
   * - B6
     - ``synth`` with a ``Rules`` object whose M1.b is nan ended in a ValueError traceback.
     - medium
     - ``Rules.check`` holds an object to what ``Rules.load`` holds a file to, with the same
       message, and ``synth`` runs it on a ``Rules`` object it is given.
     - ``tests/test_cli.py``, case ``table_m1_b_nan.toml``
   * - B7
     - ``synth`` with a ``Rules`` object whose M1.b is 0.182, off the grid, returned a cell.
     - high
     - As B6.
     - ``tests/test_cli.py``, case ``table_m1_b_off_grid.toml``
   * - B8
     - A refused netlist left empty ``gds``, ``lef`` and ``cdl`` folders under ``--out``.
     - low
     - The output folder is checked without making anything, and the folders are made when the
       first cell is written.
     - ``tests/test_output.py``
   * - B9
     - A multi-cell run routed every cell before writing any, so an interrupt kept nothing.
     - medium
     - Every netlist is read and checked first, then each cell is written as soon as it routes.
     - ``tests/test_output.py``: an interrupt while the second of two cells routes keeps the
       first cell's three files and none of the second's
   * - B10
     - A device whose drain and source are one net was accepted and drawn.
     - medium
     - The reader refuses it.
     - ``tests/test_netlist.py``, case ``netlist_channel_to_itself.cir``
   * - B11
     - A PMOS from VDD straight to VSS was accepted and drawn.
     - medium
     - The reader refuses a channel between the two supplies.
     - ``tests/test_netlist.py``, case ``netlist_channel_across_supplies.cir``
   * - B12
     - A gate on a supply was refused only by the route stage, with no line.
     - low
     - The reader refuses it at the gate's line, and the route stage's check is gone.
     - ``tests/test_netlist.py``, case ``netlist_gate_on_supply.cir``
   * - B13
     - Writing each cell as soon as it routes drew the first cell, and so imported gdsfactory and
       its JAX threads, before the next cell forked its route workers. Python warned that the
       fork could deadlock.
     - high
     - A build forks one set of route workers before it draws its first cell and keeps them
       for every cell.
     - ``tests/test_output.py``: the workers start before the first draw; the cells stage of the
       CI run on bff98d5 printed no fork warning and its LEF matched the committed views
   * - B14
     - At the device limit, a 12-inverter chain routes, but only after 415 s on two cores, at 23
       sites with 14 Metal2 segments.
     - medium
     - None in this change: the order stage is bounded, and the time is the maze router's,
       which the constraint model of the plan replaces. Listed in ``signoff/pending``.
     - one ``ifmux-forge synth`` run of ``netlist_devices_24.cir`` pinned to two cores, on the
       working tree that became bb6e15b; row ``ifmux:review:device_limit_route``
   * - B15
     - A form feed or U+2028 in a comment ended the line there, so comment text was parsed and
       later lines were misnumbered. A no-break space split two nodes, fullwidth digits and the
       Kelvin sign read as numbers, a leading byte-order mark was refused as an unknown element,
       and an escape sequence in a model name or a newline in a file name went raw into the
       message.
     - medium
     - Lines end at a newline alone and tokens at spaces and tabs. Any other character outside
       printable ASCII is refused at its token, a leading byte-order mark is dropped, and control
       characters in a message are written as escapes.
     - ``tests/test_netlist.py``, cases ``netlist_breaks_in_comments.cir``,
       ``netlist_no_break_space.cir``, ``netlist_fullwidth_digits.cir``,
       ``netlist_kelvin_sign.cir``, ``netlist_escape_in_model.cir``,
       ``netlist_byte_order_mark.cir`` and ``netlist_crlf.cir``
   * - B16
     - A netlist or catalogue that is a FIFO hung the run, and ``/dev/zero`` as a netlist ended in
       a MemoryError.
     - high
     - Every input file must be a plain file before it is read.
     - ``tests/test_netlist.py`` and ``tests/test_catalogue.py``, with a FIFO, a folder and
       ``/dev/zero``
   * - B17
     - M1.b = 1e30 in a rule table or a ``Rules`` object, a template height of 1e30 and a grid of
       1e-30 ended in ``decimal.InvalidOperation``.
     - medium
     - The grid test works in exact fractions. A rule the layout reads is refused above 10 um (or
       um2), a template length above 100 um, and a grid that is not a whole number of nanometres.
     - ``tests/test_rules.py``, ``tests/test_template.py``; ``tests/test_cli.py``, case
       ``table_m1_b_huge.toml``
   * - B18
     - A catalogue whose output was VDD or the diffusion input A built a cell with the output
       pin marked as an input. An unknown kit neighbour was found after the first cell was
       written, in a line that named no netlist, and of two entries whose sources share a file
       name the first was always taken.
     - high
     - The output must not be a supply or a diffusion input, the neighbour is looked up in the
       kit's LEF before routing, and two entries of one file name are told apart by the path.
     - ``tests/test_catalogue.py``, cases ``catalogue_output_supply.toml``,
       ``catalogue_output_diffusion.toml``, ``catalogue_unknown_neighbour.toml`` and
       ``catalogue_shared_file_name.toml``
   * - B19
     - A device named XP0.1 beside XP0 with ng=2 took one of its finger names, so the layout
       drew two PMOS fingers where the CDL has three. A cell named ``.x.partial`` was deleted as
       a partial file by the next write, a 70,000-character name failed in KLayout after
       routing, and a device named X and a node named 0 were accepted.
     - high
     - Names follow the patterns in the README's table of refusals, at most 64 characters, and
       a node is never 0.
     - ``tests/test_netlist.py``, cases ``netlist_finger_name_clash.cir``,
       ``netlist_cell_name_dot.cir``, ``netlist_name_64.cir``, ``netlist_name_65.cir``,
       ``netlist_device_x.cir`` and ``netlist_node_zero.cir``
   * - B20
     - The same netlist given twice routed twice, then failed in kfactory and removed the first
       copy's files. Two gate lengths and a device too wide to fold were found only after the
       cells before them had routed.
     - high
     - A cell given twice is refused before routing, and the gate length and folding are checked
       with the other inputs.
     - ``tests/test_output.py``, case ``netlist_two_lengths.cir``
   * - B21
     - 24 devices of 16 fingers each were still in the order stage after 300 s.
     - medium
     - A cell folds into at most 64 fingers; the kit's largest cell has 50. Chains of inverters
       folded to 48, 60 and 64 fingers finish the order stage in 1 to 2.3 s (the order stage alone
       on one core, timed on the working tree that became bff98d5).
     - ``tests/test_netlist.py``, cases ``netlist_cell_fingers_64.cir`` and
       ``netlist_cell_fingers_65.cir``

Bad-input probes of d60d806
---------------------------

A round of 92 bad-input probes on commit d60d806 found every limit of the README's refusal table
refused one step past it and accepted at it, and concurrent writes to one ``--out`` whole. The rows
below are what it found wrong, with two points of the environment and the pending list, and the
pin access of ifx_ebufn_2 (P8), which the routing repair asks for.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - A SIGINT after ``OUT/gds`` appeared left empty ``gds``, ``lef`` and ``cdl`` folders. A
       SIGTERM in the same window, as from an expiring ``timeout``, left the same and printed
       nothing, because the output folders are made before the GDS writer spends seconds
       importing gdsfactory.
     - medium
     - SIGTERM is raised as an interrupt and ends with ``ifmux-forge: terminated`` and exit 143.
       The folders are made with both signals held and recorded, and every folder the run made
       that is still empty is removed when it ends. Python drops an exception raised in a weakref
       callback, and a SIGINT once landed in one of importlib's during a CI run, so the build
       raises each noted signal again before it renames a cell's files and before each cell.
       Route workers take SIGTERM at its default, so closing the pool stays quiet. Two runs on one ``--out`` can now race in one narrow
       case: a run that fails or is stopped may remove a folder that another run has just
       found and not yet written in, and that run then reports its cell not written.
     - ``tests/test_cli.py``: a real SIGINT and a real SIGTERM to a child process in its write
       stage leave no folder and print one line; an interrupt keeps a folder that was there
       before; a SIGINT raised in a weakref callback still stops the build
   * - P2
     - ``function = "A &&& )( ~~"`` was accepted, and so were a function of pins that the
       netlist lacks and ``three_state = "EN"`` with no port EN.
     - high
     - The catalogue reads ``function`` and ``three_state`` as Liberty functions when it loads,
       and refuses a pin that is not an input port at the entry's line.
     - ``tests/test_function.py``; ``tests/test_catalogue.py``, the ``catalogue_function_*`` and
       ``catalogue_three_state_*`` cases
   * - P3
     - Refusal lines with two places (a catalogue fault prefixed by the netlist, the kit's
       refusals inside a catalogue message, the kit's LEF path twice), kit refusals with no
       place, and garbled TOML with its line inside the message.
     - low
     - A refusal about a file carries its place, and a run of several netlists adds the
       netlist's path only to a message that has none. The kit's refusals name PDK_ROOT, the
       kit's folder or the file they read. The README lists the three forms.
     - ``tests/test_cli.py``: one case of each kind through the command line, checked against
       the form
   * - P4
     - The README refused w times m above 20 um, but the committed template's PMOS band holds
       16 fingers of 1.135 um, so a PMOS from 18.165 to 20 um was refused with another message.
     - low
     - The fold refusal states the widest device of the band, and the README gives both limits
       of the committed template (18.16 um PMOS, 12.16 um NMOS).
     - ``tests/test_fold.py``, cases ``fold_widest.cir``, ``fold_pmos_past_widest.cir`` and
       ``fold_nmos_past_widest.cir``
   * - P5
     - ``make env`` installed without bytecode, and this machine sets
       ``PYTHONDONTWRITEBYTECODE``, so every process compiled gdsfactory again.
     - medium
     - uv compiles the environment's bytecode as it installs.
     - CI budget, the runs before and after
   * - P6
     - The tests stage grew from 1.2 to 5.0 minutes between c5f9e57 and d60d806.
     - low
     - The tests stage prints pytest's ten slowest tests, and the CI budget says where the time
       goes.
     - CI budget
   * - P7
     - ``ifmux-forge views``, ``make lib``, ``make block`` and the datasheet view had no row in
       the pending list.
     - low
     - A row each in ``signoff/pending`` until the issue that builds it lands.
     - ``signoff/pending``
   * - P8
     - OpenROAD found no access point on pin A of ifx_ebufn_2 at any placement, because the cell's
       own TE_B Metal2 ran over and beside A's bar, and the pin check counted Metal1 landings alone.
       Drawing the fix also put a Via1 off the 5 nm grid, at the middle of a stack whose gates are
       395 nm apart, which the routing grid took as a column.
     - high
     - Each chosen pin bar holds a square Metal2 landing on each of its access points, and other
       nets' Metal2 that comes within Mn.b of one counts as a conflict of both nets. The pin check
       counts only the points where a Via1 keeps V1.b to other nets' Via1 and its Metal2 landing
       keeps Mn.b to their Metal2. Every column and row of the routing grid is snapped to the grid.
       On the platform's tracks four of 112 placements of ifx_ebufn_2 still find no combination of
       access points for its three pins (``DRT-0085``); on the kit's pitches every pin passes.
     - ``tests/test_pins.py``: other nets' Metal2 and Via1 one grid step either side of the space;
       ``tests/test_route.py``: a Metal2 wire one step either side of a landing's space;
       ``tests/test_grid.py``: the grid beside an einvn stack; ``scripts/pin_access.sh`` on the
       views of d7b8e06, row ``ifmux:figure:ebufn_2_pin_access``
   * - P9
     - A routed placement whose pins failed their check ended the whole cell with an error instead
       of giving way to the next placement. With the pin landings of P8 switched off as a trial,
       both pass-gate cases failed so.
     - medium
     - The search finishes each routed outcome of a batch in its order of preference and takes the
       first whose pins pass; the others count as not routed, with the check's message.
     - ``tests/test_search.py``: a failing first outcome gives way to the second, and a cell whose
       every outcome fails reports the pin check's message

Characterisation
----------------

Building ``make lib`` and running ``signoff run --only liberty,arcs,logic`` on its Liberty found
these cases. Three of the package's own tests failed when they were first run (C6).

.. list-table::
   :header-rows: 1
   :widths: 4 38 7 28 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - With ngspice's default tolerances and a 50 ps step limit, a 40 ps output transition came out
       44.45 ps where signoff's own run gave 41.76 ps (B to Y of ifx_fsf1_1, slow corner).
     - high
     - ``reltol=1e-5`` and ``trtol=1``. Against a run with a 1 ps step limit, the delays and
       transitions of that deck then agree within 0.7 ps.
     - ``tests/test_characterise_sim.py``: a delay of each edge against a second simulation;
       ``signoff run``: arcs
   * - C2
     - The deck loop kept the one-load axis of a disable deck for the enable deck after it, so the
       enable rise of ifx_ebufn_2 read -1.6 ps where signoff found 568 ps.
     - high
     - Each deck group takes its own load axis.
     - ``signoff run``: arcs, every enable item
   * - C3
     - signoff reads a three-state group's sense by the edge that enables or disables the driver.
       Senses taken from the output edge made it report the enable arc to a low output missing.
     - medium
     - Enable and disable are written as ``three_state_enable_rise`` and ``_fall`` and
       ``three_state_disable_rise`` and ``_fall``, each with the sense of its enabling edge.
     - ``signoff run``: liberty (senses, complete)
   * - C4
     - signoff doesn't simulate disable arcs, so nothing but our own bench checks them.
     - medium
     - The disable method of the specification document, with one value read by hand from the
       probe current (0.1005 ns against 0.1004 ns in the table).
     - The specification document, Three-state arcs
   * - C5
     - The select swap fault, as first written, changed only the netlist. The synthesiser then
       refused it, because the catalogue still listed A0, which no longer reaches a source or
       drain, as a diffusion input, and a refused build catches nothing.
     - medium
     - The patch also lists S in place of A0 as a diffusion input. The function is unchanged, so
       the logic check judges the exchanged cell.
     - ``signoff run``: faults
   * - C6
     - A corner without ``vdd`` ended in ``KeyError``; a transition already past 2.5074 ns at the
       first load gave a negative top load; a run that printed no measures ended in ``KeyError``.
     - medium
     - Each is a ForgeError that names the corner, the transition or the deck and its measures.
     - ``tests/test_characterise.py``
   * - C7
     - The SR fault, written as the removal of the restoring transistor alone, leaves the input
       inverter's output B_n unread, and the netlist reader refuses a net that nothing reads.
     - medium
     - The patch also removes the input inverter, which only fed the restoring device, and says so
       in its first lines.
     - ``signoff run``: faults (fsf1_no_restore caught by spec:fsf1_1_inner_swing)
   * - C8
     - An unrestored inner node keeps climbing after the 5 ns step (67 % of VDD after 5 ns and 92 %
       after 200 ns at schematic level and the typical corner), so a longer step would report a
       better swing than the cell has at speed.
     - low
     - The specification document fixes the step at 5 ns as part of the figure.
     - ``tests/test_swing_sim.py``: the bench's swing against a second deck at the same step
   * - C9
     - The side-driver issue quoted a review run of 54.8 ps against 73.8 ps for B to Y of
       ifx_fsf1_1 at the slow corner. The review deck, run again unchanged, gives 65.4 ps against
       88.9 ps with Y loaded by an inv_1 and a 20 ps ramp in full (row R2), and 52.2 ps against
       71.8 ps with Y open; at a 20 ps slew (33.3 ps in full) the open output gives 55.6 ps against
       74.5 ps, the nearest to the quoted pair, which is therefore an open-output figure.
     - low
     - The bench loads the output with an inv_1 and defines the input by its 20 % to 80 % slew.
       Of the 4 ps between the loaded schematic and extracted runs at that slew, the ramp accounts
       for none and the extracted cell and inverter for all.
     - ``make side``; the specification document, Side drivers
   * - C10
     - S to X tables of ifx_gdimux2_1 held only A0=0 A1=1, the state of longer delay. A0=1 A1=0
       has transitions up to 13 ps longer.
     - high
     - Every side state that moves the output gets the full table.
     - ``tests/test_side_states_sim.py``

Block, views and commands
-------------------------

Routing cellmix, running the README's commands on a copy of the project, and timing the long runs
found these cases.

.. list-table::
   :header-rows: 1
   :widths: 4 38 7 28 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - K1
     - A cell's ``write_gds`` called a second time, or after a write that failed, raised
       gdsfactory's "Cellname already exists"; a path below a plain file came out as a bare
       ``OSError`` or KLayout's ``RuntimeError``.
     - medium
     - The earlier drawing is dropped before a cell is drawn again, and a failed write of a GDS,
       LEF or CDL is a ForgeError naming the path.
     - ``tests/test_api.py``
   * - K2
     - Marked dont_touch so that the flow can't resize or swap them, our cells lost their rails,
       because the flow's global connection skips dont_touch instances, and the flow put no buffer
       at any port, because every port meets one of our cells.
     - high
     - The rails are connected before the cells are marked, and port buffering is off, so every
       input of an ifx cell, diffusion inputs included, comes straight from a block pin.
     - ``signoff run``: routed (LVS, 88 devices)
   * - K3
     - The plan expected the flow to write pins on datatype 16 only. This platform already writes
       them on the kit's pin datatype, so the copy finds nothing to copy.
     - low
     - The copy stays, because another platform version may write datatype 16, and it reports the
       count it copied.
     - ``make cellmix`` (0 shapes copied)
   * - K4
     - ``synth`` of ifx_gdimux2_1 was silent for up to 149 s and ``make lib`` for up to 160 s on
       2 cores, because each printed only when a batch had ended.
     - low
     - Each batch of placements and each batch of decks is announced when it starts.
     - ``make check`` log
   * - K5
     - The README's commands name ifx_gdimux2_1, which takes about five minutes to route on 2 cores.
     - low
     - The README test runs the same commands on ifx_einvn_1 in a copy of the project cut down to
       that cell. ``make lib`` and ``make block`` are left out of it, because in a copy their
       ``env`` target would build a second environment, and CI runs both in ``make check``.
     - ``tests/test_readme.py``
