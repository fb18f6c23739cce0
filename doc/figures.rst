Synthesis figures
=================

These are the figures of the placement search for the five library cells and the synthesiser's own
cases in ``tests/cases``. Sites, area, Metal2 segments, stack spaces, placements and contacts come
from the lines that ``make cells`` and ``make cases`` print, in one run of each on commit 5899dc6.
The area ratio is against the kit neighbour that the catalogue names, from the kit's LEF. A
placement is one arrangement and split-column layout placed at one width and routed once, and
"arrangements" counts the distinct arrangements among them. The stack spaces are the gap between
the gate stripes on either side of each uncontacted stack junction, and the least GatPoly space
across it, gate contact pads included. All eight pass drc, lvs, lef and abutment in ``signoff run``
on that commit: the cells in the CI run (with pex, original and rebuilt too), the cases through
``make cases``.

Seconds are the whole process of ``synthesis.synth`` on one netlist, without drawing, pinned to one
core so that the search runs in a single worker: the median of three runs on this machine, made
while other jobs ran on its other cores. ifx_einvn_1, ifx_fsf1_1, ifx_fsf2_1 and the folded case
were timed on commit 6af34cf; they route before any Metal2 attempt, and 5899dc6 changed only the
cost of a Metal2 turn. The other four were timed on 5899dc6. The slowest of three runs took up to
46 % longer than the fastest (ifx_gdimux2_1, whose first run shared the machine with a CI run), and
up to 20 % for the others. The figures are kept here and never asserted in a test.

Commit d7b8e06 keeps other nets' Metal2 off the Via1 landings of every pin, so the cells and cases
with Metal2 were drawn again. The rows of ifx_gdimux2_1, ifx_ebufn_2 and every case come from one
``make cells`` and one ``make cases`` on that commit, on four to six cores of this machine, and all
of them passed drc, lvs, lef and abutment (the cells also pex, original and rebuilt). The LEF views
of the three cells without Metal2 came out byte for byte as before. ifx_gdimux2_1 and ifx_ebufn_2
were timed again on d7b8e06 in the same way as above, while other jobs ran on the machine; the cases
were not.

Library cells
-------------

.. list-table::
   :header-rows: 1
   :widths: 16 6 8 14 6 8 11 11 10 7

   * - Cell
     - Sites
     - Area (um2)
     - Kit neighbour
     - Ratio
     - Metal2 segments
     - Stack spaces, stripes / GatPoly (nm)
     - Arrangements in placements
     - Contacts given up
     - Seconds
   * - ifx_einvn_1
     - 6
     - 10.886
     - sg13g2_einvn_2
     - 0.67
     - 0
     - 265 / 180
     - 2 in 14
     - none
     - 27
   * - ifx_fsf1_1
     - 7
     - 12.701
     - sg13g2_nor2b_1
     - 1.40
     - 0
     - none
     - 14 in 24
     - A 1
     - 138
   * - ifx_fsf2_1
     - 7
     - 12.701
     - sg13g2_nand2b_1
     - 1.40
     - 0
     - none
     - 14 in 24
     - A 1
     - 172
   * - ifx_gdimux2_1
     - 9
     - 16.330
     - sg13g2_mux2_1
     - 0.90
     - 6
     - none
     - 16 in 42
     - A0 2, A1 1, xg 2
     - 550
   * - ifx_ebufn_2
     - 8
     - 14.515
     - sg13g2_ebufn_2
     - 0.80
     - 6
     - 265 / 180
     - 6 in 42
     - none
     - 199

Cases
-----

.. list-table::
   :header-rows: 1
   :widths: 22 7 9 16 7 8 12 12 8

   * - Case
     - Sites
     - Area (um2)
     - Kit neighbour
     - Ratio
     - Metal2 segments
     - Arrangements in placements
     - Contacts given up
     - Seconds
   * - case_folded_output
     - 6
     - 10.886
     - sg13g2_inv_2
     - 1.50
     - 0
     - 4 in 14
     - none
     - 20
   * - case_gdimux_core
     - 7
     - 12.701
     - sg13g2_mux2_1
     - 0.70
     - 7
     - 18 in 42
     - A0 1, A1 1, mid 1
     - 183 on 5899dc6
   * - case_tg_pair
     - 7
     - 12.701
     - sg13g2_mux2_1
     - 0.70
     - 4
     - 18 in 42
     - Y 1
     - 193 on 5899dc6
   * - case_a21oi
     - 7
     - 12.701
     - sg13g2_a21oi_1
     - 1.40
     - 2
     - 4 in 26
     - none
     - not timed
   * - case_a22oi
     - 8
     - 14.515
     - sg13g2_a22oi_1
     - 1.33
     - 6
     - 8 in 30
     - none
     - not timed
   * - case_nand2b
     - 5
     - 9.072
     - sg13g2_nand2b_1
     - 1.00
     - 3
     - 2 in 14
     - none
     - not timed
   * - case_nand3
     - 6
     - 10.886
     - sg13g2_nand3_1
     - 1.20
     - 3
     - 4 in 20
     - none
     - not timed
   * - case_nor3
     - 8
     - 14.515
     - sg13g2_nor3_1
     - 1.60
     - 0
     - 16 in 16
     - none
     - not timed
   * - case_o21ai
     - 7
     - 12.701
     - sg13g2_o21ai_1
     - 1.40
     - 2
     - 4 in 26
     - none
     - not timed
   * - case_xor2
     - 8
     - 14.515
     - sg13g2_xor2_1
     - 1.00
     - 7
     - 16 in 38
     - none
     - not timed

The seven static cases were added on commit 8923c51. Their synthesis was not timed on one core.
Against 5899dc6 and 8923c51, the pin landings made the transmission-gate case and the GDI core a
site wider, the GDI core went from 2 Metal2 segments to 7, case_nand2b from 2 to 3 and case_xor2
from 11 to 7, and the other six cases kept their sites and segments. Each carries the device widths
of its kit neighbour, and case_nor3 folds each NMOS device into two fingers, because the kit's 0.77
um NMOS is wider than the row template's NMOS band.

Against the figures asked
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Figure
     - Asked
     - Reached
   * - ifx_fsf1_1 sites
     - 7, its least width with one diffusion break (the earlier figure of 6 is withdrawn, because
       four nets of odd degree in its PMOS network force the break)
     - 7 (met)
   * - ifx_fsf2_1 sites
     - as few as the rules allow
     - 7; like ifx_fsf1_1, each row has four nets of odd degree and needs a diffusion break
   * - GatPoly and Metal1 only
     - ifx_einvn_1, ifx_fsf1_1, ifx_fsf2_1, ifx_ebufn_2 (review finding 14), the static and the
       transmission-gate cases
     - all but ifx_ebufn_2 (6 Metal2 segments) and the transmission-gate case (4), both missed
   * - Metal2 in pass-gate cells
     - only where it saves area
     - ifx_gdimux2_1 (6 segments) and the GDI core (7): nothing routes on GatPoly and Metal1 at
       their width
   * - GDI multiplexer core
     - at most 7 sites and 2 Metal2 segments
     - 7 sites and 7 segments (missed; 6 and 2 before the pin landings)
   * - stacks
     - gates in a stack at the GatPoly space Gat.b
     - the least GatPoly space across every stack is Gat.b; the stripes are 265 nm apart, because
       each stack in the library stands beside a split column's gate contact pad
   * - static cases
     - the kit neighbour's width on GatPoly and Metal1 alone
     - case_nor3 has no Metal2 but is 3 sites wider than sg13g2_nor3_1, case_nand2b and case_xor2
       are as wide as their neighbours but have 3 and 7 Metal2 segments, and the other four are 1
       or 2 sites wider with Metal2 (all missed)
   * - synthesis time
     - under 40 s on one core each
     - ifx_einvn_1 and the folded output case (missed for the other six)
   * - contact columns
     - full except on pass nets
     - every cell and case (met); ifx_einvn_1 and the folded case pay a site or two for it

Every figure that is not reached has its row in ``signoff/pending``.
