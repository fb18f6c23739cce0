Synthesis figures
=================

These are the figures of the placement search for the two library cells and the synthesiser's own
cases in ``tests/cases``. Sites, area, Metal2 segments, placements and contacts come from the
lines that ``make cells`` and ``make cases`` print, in one run of each on commit 9f18cf7. The
area ratio is against the kit neighbour that the catalogue names, from the kit's LEF. A placement
is one arrangement and split-column layout placed at one width and routed once, and
"arrangements" counts the distinct arrangements among them. All five pass drc, lvs, lef and
abutment in ``signoff run``: the cells in the CI run of that commit, the cases through
``make cases``.

Seconds are the whole process of ``synthesis.synth`` on one netlist, without drawing, pinned to one
core so that the search runs in a single worker: the median of three runs on this machine, made
while other jobs ran on its other cores (``/usr/bin/time -v`` gives the same figure for one run).
The slowest of three runs took up to 30 % longer than the fastest (case_gdimux_core). The figures
are kept here and never asserted in a test.

.. list-table::
   :header-rows: 1
   :widths: 22 7 9 16 7 8 12 12 8

   * - Cell or case
     - Sites
     - Area (um2)
     - Kit neighbour
     - Ratio
     - Metal2 segments
     - Arrangements in placements
     - Contacts given up
     - Seconds
   * - ifx_einvn_1
     - 6
     - 10.886
     - sg13g2_einvn_2
     - 0.67
     - 0
     - 2 in 14
     - none
     - 24
   * - ifx_fsf1_1
     - 7
     - 12.701
     - sg13g2_nor2b_1
     - 1.40
     - 0
     - 14 in 24
     - A 1
     - 109
   * - case_folded_output
     - 6
     - 10.886
     - sg13g2_inv_2
     - 1.50
     - 0
     - 4 in 14
     - none
     - 16
   * - case_gdimux_core
     - 6
     - 10.886
     - sg13g2_mux2_1
     - 0.60
     - 2
     - 18 in 32
     - A0 1, mid 1
     - 192
   * - case_tg_pair
     - 6
     - 10.886
     - sg13g2_mux2_1
     - 0.60
     - 16
     - 18 in 32
     - none
     - 189

Against the figures asked of this change:

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Asked
     - Reached
   * - ifx_fsf1_1 sites
     - at most 6
     - 7, its least width with one diffusion break (missed)
   * - GatPoly and Metal1 only
     - ifx_einvn_1, ifx_fsf1_1, the static and the transmission-gate cases
     - all but the transmission-gate case, which needs 16 Metal2 segments (missed)
   * - GDI multiplexer core
     - at most 7 sites and 2 Metal2 segments
     - 6 sites and 2 segments (met)
   * - synthesis time
     - under 40 s on one core each
     - ifx_einvn_1 and the folded output case (missed for the other three)
   * - contact columns
     - full except on pass nets
     - every cell and case (met); ifx_einvn_1 and the folded case pay a site or two for it

Every figure that is not reached has its row in ``signoff/pending``.
