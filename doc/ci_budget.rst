CI budget
=========

CI must end within 60 minutes on a machine with 2 cores, so every stage has a budget set for 2
cores. ``.ci/run`` prints the minutes of each stage as it ends, and every change that adds work
to CI is timed again with ``taskset -c 0,1`` before it lands.

The measured column is one run of ``.ci/run`` on a clean clone of commit bff98d5, with an empty
HOME, under ``taskset -c 0,1``. It ran 501 unit tests (and one expected failure that stands for a
listed miss), built the five first cells, caught the poly space fault and took 16.3 minutes in all.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Stage
     - Budget (min)
     - Measured (min)
   * - environment and unit tests
     - 5
     - 0.3 + 2.0
   * - cells and extraction
     - 4
     - 6.8 + 0.0 (over)
   * - Liberty at two corners, views
     - 20
     - not built yet
   * - cellmix through ORFS
     - 8
     - not built yet
   * - signoff run of the library, with its faults
     - 20
     - 7.2
   * - total
     - 57
     - 16.3

The unit tests synthesise ifx_einvn_1 and ifx_fsf1_1 once per run, ifx_einvn_1 once more with
M1.a = 0.165, and the folded output case twice (with one and with four workers). ``make cells``
builds one cell at a time, routing its candidate placements on one worker process per core, and
draws each cell as soon as it routes in the one main process, so gdsfactory is imported once. The
workers are forked once, before the first cell is drawn. The placement search is most of
the cells stage: on one core the five cells take 27, 138, 172, 478 and 53 s (``doc/figures.rst``),
14.5 minutes of processor time, so the stage misses its 4 minutes on 2 cores
(``ifmux:figure:synthesis_seconds`` in ``signoff/pending``). The signoff stage is mostly the poly
space fault (6.8 of its 7.2 minutes), whose build runs ``make cells`` again in a copy of the
project. Earlier runs took 7.3 and 7.7 minutes for these two stages on commit 5899dc6, 7.4 and 8.1
on bb6e15b, and 7.1 and 12.6 on 6af34cf; the fault's build alone varied from 6.8 to 11.7 minutes
across them.

``make cases`` is not part of CI. It took 3.2 minutes in all on four cores, sign-off included, in
the run on commit 5899dc6 that ``doc/figures.rst`` reports.
