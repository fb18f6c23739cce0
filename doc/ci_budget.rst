CI budget
=========

CI must end within 60 minutes on a machine with 2 cores, so every stage has a budget set for 2
cores. ``.ci/run`` prints the minutes of each stage as it ends, and every change that adds work
to CI is timed again with ``taskset -c 0,1`` before it lands.

The measured column is one run of ``.ci/run`` on a clean clone of commit f047eca, with an empty
HOME, under ``taskset -c 0,1``. It ran 549 unit tests (and one expected failure that stands for a
listed miss), built the five first cells, caught the poly space fault and took 12.3 minutes in all.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Stage
     - Budget (min)
     - Measured (min)
   * - environment and unit tests
     - 5
     - 0.2 + 2.7
   * - cells and extraction
     - 4
     - 4.4 + 0.0 (over)
   * - Liberty at two corners, views
     - 20
     - not built yet
   * - cellmix through ORFS
     - 8
     - not built yet
   * - signoff run of the library, with its faults
     - 20
     - 4.9
   * - total
     - 57
     - 12.3

The unit tests synthesise ifx_einvn_1 and ifx_fsf1_1 once per run, ifx_einvn_1 once more with
M1.a = 0.165, and the folded output case twice (with one and with four workers). The pin-access
tests start OpenROAD four times, once on a row of every cell's offsets, and took 136 s in a run of
that file alone on one core. ``make cells``
builds one cell at a time, routing its candidate placements on one worker process per core, and
draws each cell as soon as it routes in the one main process, so gdsfactory is imported once. The
workers are forked once, before the first cell is drawn. The placement search is most of
the cells stage: on one core the five cells take 27, 138, 172, 478 and 53 s (``doc/figures.rst``),
14.5 minutes of processor time, so the stage misses its 4 minutes on 2 cores
(``ifmux:figure:synthesis_seconds`` in ``signoff/pending``). The signoff stage is mostly the poly
space fault (4.6 of its 4.9 minutes), whose build runs ``make cells`` again in a copy of the
project. Earlier runs took 6.8 and 7.2 minutes for these two stages on commit bff98d5, 7.3 and 7.7
on 5899dc6, 7.4 and 8.1 on bb6e15b, and 7.1 and 12.6 on 6af34cf; the fault's build alone varied
from 4.6 to 11.7 minutes across them.

``make cases`` is not part of CI. It took 3.2 minutes in all on four cores, sign-off included, in
the run on commit 5899dc6 that ``doc/figures.rst`` reports.
