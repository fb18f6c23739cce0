CI budget
=========

CI must end within 60 minutes on a machine with 2 cores, so every stage has a budget set for 2
cores. ``.ci/run`` prints the minutes of each stage as it ends, and every change that adds work
to CI is timed again with ``taskset -c 0,1`` before it lands.

The measured column is one run of ``.ci/run`` on a clean clone of commit 9f18cf7, with an empty
HOME, under ``taskset -c 0,1``. It ran 379 unit tests (and one expected failure that stands for a
listed miss), built ifx_einvn_1 and ifx_fsf1_1 and took 6.2 minutes in all.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Stage
     - Budget (min)
     - Measured (min)
   * - environment and unit tests
     - 5
     - 0.6 + 2.6
   * - cells and extraction
     - 4
     - 2.2 + 0.1
   * - Liberty at two corners, views
     - 20
     - not built yet
   * - cellmix through ORFS
     - 8
     - not built yet
   * - signoff run of the library, with its faults
     - 20
     - 0.7
   * - total
     - 57
     - 6.2

The unit tests synthesise both cells once per run, ifx_einvn_1 once more with M1.a = 0.165, and
the folded output case twice (with one and with four workers). ``make cells`` builds one cell at a
time, each routing its candidate placements in one worker process per core, and draws them all in
one process, so gdsfactory is imported once. The placement search is most of both stages: on one
core ifx_einvn_1 takes about 24 s and ifx_fsf1_1 about 109 s (``doc/figures.rst``).

``make cases`` is not part of CI. It took 3.2 minutes in all on four cores, sign-off included, with
7.9 minutes of processor time, in the run that ``doc/figures.rst`` reports. On 2 cores that is
about 5 minutes, which the budget above can't hold as the search stands.
