CI budget
=========

CI must end within 60 minutes on a machine with 2 cores, so every stage has a budget set for 2
cores. ``.ci/run`` prints the minutes of each stage as it ends, and every change that adds work
to CI is timed again with ``taskset -c 0,1`` before it lands.

The measured column is one run of ``.ci/run`` on a clean clone of commit 6f60267, with an empty
HOME, under ``taskset -c 0,1``. It ran 334 unit tests, built ifx_einvn_1 and ifx_fsf1_1 and took
3.9 minutes in all.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Stage
     - Budget (min)
     - Measured (min)
   * - environment and unit tests
     - 5
     - 0.5 + 1.5
   * - cells and extraction
     - 4
     - 1.3 + 0.0
   * - Liberty at two corners, views
     - 20
     - not built yet
   * - cellmix through ORFS
     - 8
     - not built yet
   * - signoff run of the library, with its faults
     - 20
     - 0.6
   * - total
     - 57
     - 3.9

The unit tests synthesise both cells once per run, ifx_einvn_1 twice more (once through the
string form of the API and once with M1.a = 0.165), and ``make cells`` routes each cell in a
worker process of its own before drawing them all in one process, so gdsfactory is imported once.
