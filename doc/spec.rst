Specification of the ifx cells
==============================

The ifx cells are judged at two corners of the kit's low-voltage devices. Every figure in the
Liberty files comes from ngspice runs on the netlist that ``signoff extract`` writes from the
drawn layout, with the kit's models, never from the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Models
     - VDD (V)
     - Temperature (C)
     - Liberty
   * - typ_1p20V_25C
     - ``mos_tt``
     - 1.20
     - 25
     - ``lib/ifx_typ_1p20V_25C.lib``
   * - slow_1p08V_125C
     - ``mos_ss``
     - 1.08
     - 125
     - ``lib/ifx_slow_1p08V_125C.lib``

A fast corner (ff, 1.32 V, -40 C) will be added once a block needs hold checks.

Swing
-----

Every inner GDI node must swing at least 95 % of VDD and every output at least 98 %, at both
corners. A three-state output is judged only in the states in which its driver is on. The bench
``swing_NAME`` of each cell applies every input vector, counting in binary over the cell's input
pins, and enters each one from a vector that holds the output and every inner node at the other
level. Each vector is held for 5 ns, with 20 ps edges and the output loaded with 0.001 pF, and the
levels are read 10 ps before the next step. The swing of a group of nodes is the lowest level
read where a node should be high, less the highest level read where one should be low, in percent
of VDD. An inner node's level follows the output through the chain of inverters that drives it (in
ifx_fsf1_1, ``x`` is the complement of Y, and in ifx_gdimux2_1, ``xg`` equals X).

The step length is part of the figure. Without its restoring device, ``x`` of ifx_fsf1_1 keeps
climbing through the pass device's leakage after the step. In the swing simulation test's netlist
at schematic level and the typical corner, it reaches 67 % of VDD after 5 ns, and 92 % in a run of
the same deck held for 200 ns.

Delay and transition tables
---------------------------

The tables follow the kit's own Liberty. Delays are taken between the 50 % crossings of input and
output, and transitions between 20 % and 80 % of the swing, with ``slew_derate_from_library`` at 1.
The input is a straight ramp whose full length is the table's transition divided by 0.6, so the
ramp's own 20 % to 80 % time is the index value. The input transition axis is the kit's
(0.0186 to 2.5074 ns in seven steps).

The load axis follows the kit's pattern for the cell's drive: 0.001 pF, then 0.078, 0.13, 0.216,
0.36, 0.6 and 1.0 times a top load of 0.3 pF for each unit of drive (the ``_1`` or ``_2`` of the
name). Where the slowest output transition at that top load and the slowest input would pass
2.5074 ns, the top is lowered to the load at which it reaches 2.5074 ns, less 2 %, so the tables
never reach past their own last input index. ``max_capacitance`` is the top load. In the Liberty
that ``make lib`` wrote for commit 91a30d7, this lowered the top of ifx_einvn_1 to 0.186 pF and
that of ifx_ebufn_2 to 0.375 pF at the slow corner.

Every side state in which an arc moves the output gets the full table, and each delay, transition
and energy entry keeps the largest value over those states. The state with the longer delay need
not have the longer transition. In ifx_gdimux2_1, S to X is slower with A0=0 A1=1, while A0=1 A1=0
has the longer output transitions at slow inputs and the larger rise energy. Before the full
tables, each side state is run at the four corner points of its table (fastest and slowest input,
least and top load), one instance each, to set the top load, the settling time and the disable
probe's threshold.

Three-state arcs
----------------

An enable arc starts with the output held at the rail opposite to the level the driver will set,
through an initial condition on the output node, and with the driver off. The enable pin then
switches, and delay and transition are measured as for any other arc. A deck that would start an
enable arc from a floating output is refused.

A disable arc has no output edge, so its delay is measured on a probe instance whose output is held
at VDD/2 by an ideal source. The disable delay is the time from the enable pin's 50 % crossing to
the moment the probe's current falls to a tenth of its value before the edge. The delay does not
depend on the load, so each row of the table repeats one value across the load axis, and the
transition tables repeat the delay tables, as in the kit's own three-state cells, because OpenSTA
requires them.

We checked one value by hand. For ifx_einvn_1 at the typical corner with A high (0 to Z) and an
input transition of 0.3294 ns, the probe's current, printed every picosecond, was 139.8 uA before
the edge and fell through 13.98 uA between 0.5745 and 0.5755 ns, while TE_B crossed 0.6 V at
0.4745 ns. That is 0.1005 ns. The table holds 0.1004 ns.

Capacitance, leakage and energy
-------------------------------

Input capacitance is the charge that the pin's source delivers over a full swing (a 0.1 ns ramp and
5 ns of settling, the output loaded with 0.001 pF) divided by the swing, for each side state and
for both edges. The Liberty gives the largest value of each edge and the range over the side states.
A diffusion input draws most in the states in which it charges the inner node, and the datasheets
list every state. The three-state output's capacitance is measured in the same way with the driver
off.

Leakage is the power that every source of the cell delivers in a settled input state: the supply
and each input held high. Internal energy is the energy that the same sources deliver over a
transition, less the static power before and after the input's 50 % crossing, and less C V^2 of the
load when the output rises. A held diffusion input can charge the inner node on its own (in
ifx_fsf2_1, A charges ``x`` when B falls), so counting only the supply would understate the energy
of the GDI cells.

The ``signoff`` arcs check counts only the supplies when it compares energy. For B of ifx_fsf2_1 at
the slow corner (18.6 ps, 0.001 pF, rise plus fall) it finds 5.859 fJ where our table holds
12.76 fJ, and the difference is the 6.9 fJ that the held input A delivers. That item is listed in
``signoff/pending`` with a reason starting ``tool:``, and a unit test compares our energy with a
second simulation instead.

Side drivers
------------

A diffusion input reaches a source or drain, so the gate that drives it carries part of the current
that switches the cell. The Liberty is timed with an ideal source on every input, and is therefore
optimistic for the arcs of the gate inputs. The bench ``side_NAME`` of each cell with a diffusion
input measures by how much. It times every arc of a gate input (B of ifx_fsf1_1 and ifx_fsf2_1, S
of ifx_gdimux2_1) in every side state in which the arc moves the output, on two instances in one
deck. In the first, every side input is held by an ideal source. In the second, each diffusion
input is driven by an sg13g2_inv_1 whose input is tied to the opposite rail and which also drives
one sg13g2_inv_1. Both outputs are loaded by one sg13g2_inv_1. The input is a straight ramp of 20 ps
from 20 % to 80 % (33.3 ps in full), delays are taken between the 50 % crossings, and each edge has a
window of 1 ns. The kit inverter is also taken from the layout, with
``signoff extract signoff/ifx.toml sg13g2_inv_1``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``ARC_ideal_ps``, ``ARC_real_ps``
     - Delay with the ideal source and with the inverter
   * - ``ARC_penalty_pct``
     - Delay with the inverter over delay with the ideal source, less 1, in %
   * - ``ARC_PIN_excursion_mv``
     - Largest distance of the driven net PIN from its rail within the edge's window
   * - ``worst_penalty_pct``, ``worst_excursion_mv``
     - Largest of each over the cell's arcs

ARC names the input, its edge and the side state (``b_rise_a_low``, ``s_fall_a0_high_a1_low``).
signoff runs the bench as a command on the netlist that it extracted itself, and
``python -m ifmux_forge.benches.side --all`` runs every cell at both corners and writes
``build/side/CORNER/NAME.json`` for the datasheets.

The penalty depends on the edge. When B of ifx_fsf1_1 rises with A low, the inner node ``x``
discharges through the pass devices into A, and the inverter that drives A has to sink that charge.
At the slow corner A rises by 116 mV and B to Y takes 87.6 ps against 68.0 ps with an ideal A
(+28.8 %). When B falls, ``x`` is charged from VDD through the pMOS whose gate is B. A then sees only
coupling (36 mV), and the penalty stays under 1 %. The worst figures of each cell, from ``make side`` on commit bf82062, are:

.. list-table::
   :header-rows: 1

   * - Cell
     - Penalty typ (%)
     - Penalty slow (%)
     - Excursion typ (mV)
     - Excursion slow (mV)
   * - ifx_fsf1_1
     - 25.0
     - 28.8
     - 136
     - 116
   * - ifx_fsf2_1
     - 30.1
     - 33.2
     - 143
     - 123
   * - ifx_gdimux2_1
     - 21.1
     - 22.6
     - 222
     - 179

These worst figures, rounded up, are the bounds of our specification, which the rows
``NAME_side_penalty`` and ``NAME_side_excursion`` of the sign-off configuration hold at both
corners: 30 % and 150 mV for ifx_fsf1_1, 35 % and 150 mV for ifx_fsf2_1, and 25 % and 250 mV for
ifx_gdimux2_1. The datasheets list every arc.

The design review's case R2 gave 65.4 ps against 88.9 ps (+36 %) for the same arc at schematic
level, with a ramp of 20 ps in full (12 ps from 20 % to 80 %). At that ramp the extracted netlists
give 64.5 ps against 84.8 ps (+31.4 %). The extracted A net carries 0.9 fF of wiring and the
junctions of its devices, which the schematic lacks, so it rises 117 mV where the schematic's rose
135 mV.
