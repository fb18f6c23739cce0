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

An arc with several side states is first run at the four corner points of its table (fastest and
slowest input, least and top load), one instance each. Only the side states that are slowest at
some corner point get the full table, and each entry keeps the largest value over those states.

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
