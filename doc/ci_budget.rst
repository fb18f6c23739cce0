CI budget
=========

CI must end within 60 minutes on a machine with 2 cores, so every stage has a budget set for 2
cores. ``.ci/run`` prints the minutes of each stage as it ends, and every change that adds work
to CI is timed again with ``taskset -c 0,1`` before it lands.

The measured column is one run of ``.ci/run`` on a clean clone of commit 52d1ebe, with an empty
HOME, under ``taskset -c 0,1``, while other work ran on the machine's other cores. It built the five
cells, extracted them with the kit inverter, characterised them at both corners, routed cellmix,
ran 941 unit tests (and one expected failure that stands for a listed miss), caught the three
faults and took 50.0 minutes in all. The stages run in the order of the table, except that the
unit tests come after cellmix.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Stage
     - Budget (min)
     - Measured (min)
   * - environment and unit tests
     - 5
     - 1.5 + 6.4 (over)
   * - cells and extraction
     - 4
     - 11.0 + 0.1 (over)
   * - Liberty at two corners, side benches, views
     - 20
     - 4.5
   * - cellmix through ORFS
     - 8
     - 1.5
   * - signoff run of the library, with its faults
     - 20
     - 25.0 (over)
   * - total
     - 57
     - 50.0

Three stages are over their budgets while the total is within it. The cells stage is the maze
router's (``ifmux:figure:synthesis_seconds``). The signoff stage is mostly its three faults (1,400
of its 1,500 s), which signoff runs side by side: the poly space fault rebuilds all five cells,
the select swap fault rebuilds ifx_gdimux2_1 and the SR fault ifx_fsf1_1. Without
``scripts/stale_cells`` the last two would rebuild all five as well. The unit tests grew by the
README test, which runs the README's commands in a copy of the project.

Unit tests
----------

The unit tests run after the build, because the side-driver and README tests read the extracted
netlists and the committed views. The stage prints pytest's ten slowest tests. In the measured run
these took most of it:

.. list-table::
   :header-rows: 1
   :widths: 60 15

   * - Test and what it spends the time on
     - Seconds
   * - ``test_readme.py``, the README's commands on ifx_einvn_1 in a copy, ``views`` included
     - 112.4
   * - ``test_contacts.py``, first user of the shared ifx_fsf1_1, which it synthesises
     - 90.7
   * - ``test_search.py``, the folded output case with one and with four workers
     - 34.5
   * - ``test_cli.py``, first user of the shared ifx_einvn_1, which it synthesises
     - 17.2
   * - ``test_pin_access.py``, OpenROAD on the views of 5fe2087
     - 16.9
   * - ``test_api.py``, ifx_einvn_1 through the Python API, and its GDS drawn in a process of its own
     - 14.9 + 13.6
   * - ``test_grid.py``, ifx_einvn_1 again with M1.a = 0.165
     - 14.5

Every other test takes under eight seconds. ``tests/test_pin_access.py`` runs OpenROAD on the
tracks of ``scripts/kit_tracks.tcl``, whose offsets repeat every site and row, so each cell is
placed twice; on the platform's tracks it placed each cell 14 times and took 172 s in the run of
d8ad951 below.

Cells, characterisation and the block
-------------------------------------

``make cells`` builds one cell at a time, routing its candidate placements on one worker process
per core, and draws each cell as soon as it routes in the one main process, so gdsfactory is
imported once. The workers are forked once, before the first cell is drawn. The placement search
is most of the stage (Synthesis figures). ``make lib`` runs the side benches (a few seconds) and
then 366 ngspice decks for the five cells at two corners, one thread each on one worker per core.
cellmix runs the OpenROAD flow with our cells marked dont_touch and no synthesis, so it is short.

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
