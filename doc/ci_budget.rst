CI budget
=========

CI must end within 60 minutes on a machine with 2 cores, so every stage has a budget set for 2
cores. ``.ci/run`` prints the minutes of each stage as it ends, and every change that adds work
to CI is timed again with ``taskset -c 0,1`` before it lands.

The measured column is one run of ``.ci/run`` on a clean clone of commit 37b3a29, with an empty
HOME, under ``taskset -c 0,1`` and with nothing else running on the machine. It ran 673 unit
tests (and one expected failure that stands for a listed miss), built the five first cells,
caught the poly space fault and took 29.9 minutes in all.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Stage
     - Budget (min)
     - Measured (min)
   * - environment and unit tests
     - 5
     - 1.1 + 2.8
   * - cells and extraction
     - 4
     - 10.4 + 0.1 (over)
   * - Liberty at two corners, views
     - 20
     - not built yet
   * - cellmix through ORFS
     - 8
     - not built yet
   * - signoff run of the library, with its faults
     - 20
     - 15.5
   * - total
     - 57
     - 29.9

Unit tests
----------

The tests stage prints pytest's ten slowest tests. In the measured run these took most of it:

.. list-table::
   :header-rows: 1
   :widths: 60 15

   * - Test and what it spends the time on
     - Seconds
   * - ``test_contacts.py``, first user of the shared ifx_fsf1_1, which it synthesises
     - 61.3
   * - ``test_search.py``, the folded output case with one and with four workers
     - 31.4
   * - ``test_pin_access.py``, OpenROAD on the views of 5fe2087
     - 17.3
   * - ``test_cli.py``, first user of the shared ifx_einvn_1, which it synthesises
     - 11.0
   * - ``test_grid.py``, ifx_einvn_1 again with M1.a = 0.165
     - 9.6
   * - ``test_split.py``, every split-column layout of the library's arrangements
     - 5.7

Every other test takes under two seconds. ``tests/test_pin_access.py`` runs OpenROAD on the
tracks of ``scripts/kit_tracks.tcl``, whose offsets repeat every site and row, so each cell is
placed twice; on the platform's tracks it placed each cell 14 times and took 172 s in the run of
d8ad951 below. The unit tests synthesise ifx_einvn_1 and ifx_fsf1_1 once per run, ifx_einvn_1
once more with M1.a = 0.165, and the folded output case twice (with one and with four workers).

Cells and sign-off
------------------

``make cells`` builds one cell at a time, routing its candidate placements on one worker process
per core, and draws each cell as soon as it routes in the one main process, so gdsfactory is
imported once. The workers are forked once, before the first cell is drawn. The placement search
is most of the stage: on one core the five cells take 27, 138, 172, 550 and 199 s (Synthesis
figures), so the stage misses its 4 minutes on 2 cores (``ifmux:figure:synthesis_seconds`` in
``signoff/pending``). Since d7b8e06 ifx_gdimux2_1 and ifx_ebufn_2 route around the Via1 landings
of their pins, which made them slower. The signoff stage is mostly the poly space fault (14.8 of its 15.5
minutes), whose build runs ``make cells`` again in a copy of the project.

Bytecode of the environment
---------------------------

The machine sets ``PYTHONDONTWRITEBYTECODE``, so an environment installed without bytecode is
compiled again by every process that imports it. Since d8ad951 ``make env`` has uv compile it as
it installs. ``import gdsfactory, ihp`` on one core then took 15.6 s instead of 40 s. The two runs
below were made at the same time on clean clones, pinned to cores 0 and 1 and to cores 2 and 3,
while other work ran on a third core, so both are slower than a run alone and compare only with
each other.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Stage
     - d60d806, no bytecode (min)
     - d8ad951, bytecode (min)
   * - environment
     - 0.5
     - 1.2
   * - tests
     - 5.2
     - 5.2
   * - cells
     - 8.8
     - 8.8
   * - extraction
     - 0.1
     - 0.1
   * - signoff
     - 10.3
     - 10.1
   * - total
     - 24.9
     - 25.4

Compiling costs about 0.7 minutes in the environment stage on 2 cores. The later stages import
gdsfactory a few times at most (once in ``make cells`` and once in the fault's build), so the
saving there was lost in the spread between runs. It serves a user's first ``synth``, which
no longer waits 40 s for the import.

``make cases`` is not part of CI. It took 3.2 minutes in all on four cores, sign-off included, in
the run on commit 5899dc6 that the synthesis figures report.
