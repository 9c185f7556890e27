CI timing
=========

``.ci/run`` makes a virtual environment, installs the package with its test extra, and runs
``make test``. That builds the netlists, the benches and the signoff configurations of every
block (stage4, stage16 and the chain pga), the layouts and LEF of stage4 and stage16, runs the
tests, the guard-ring, latch-up and wide-metal checks and the gate-net quality on both layouts,
the hand model's comparison (``make model-check``) and the Verilog-A check, runs ``signoff run``
on stage4, stage16 and pga in turn, and prints ``signoff/pending``.

Current figures
---------------

Two runs of ``CI=true bash .ci/run`` on fresh clones of 3ec558e with an empty HOME, side by side
on this machine, one on two cores (``taskset -c 0,1``) and one on the six others
(``taskset -c 2-7``), both ended with exit code 0: stage4 SIGNOFF OPEN on its listed tail fault
(faults 7 of 8), stage16 SIGNOFF PASS after extraction, and pga SIGNOFF OPEN on its listed rows.
The six-core run ended after 37 minutes. For the rest of the two-core run, other sign-off and
THD runs of the project used cores 2 to 7. No run was made on all eight cores.

.. list-table::
   :header-rows: 1

   * - Step
     - 6 cores, ``taskset -c 2-7`` (s)
     - 2 cores, ``taskset -c 0,1`` (s)
   * - whole run
     - 2223
     - 4568
   * - ``make test``, from the build to the pending list
     - 2200
     - 4541
   * - tests (pytest, 932 passed and one expected failure)
     - 262
     - 287
   * - stage4 spec check
     - 360
     - 905
   * - stage4 faults check (8 planted faults)
     - 545
     - 625
   * - stage16 spec check, on its extracted layout
     - 401
     - 1044
   * - pga spec check, on its schematic
     - 588
     - 1633

On two cores CI took 76.1 minutes at 3ec558e, 16.1 minutes over the 60 minutes. The step over
budget is pga's spec check, 1633 s (27 minutes), which the plan estimated at 18 minutes. Most of
it is the 78 mismatch samples of the op and ac benches that find no operating point, about 30 s
each against some 3 s for a sample that solves (pga note, Solver count). Those samples are
asked for by the offset and gain-over-mismatch rows, so they are not cut.

After 3ec558e the chain's tran bench holds its step to 1 us at settings 1 and 2, so that those
14 runs finish (pga note, THD and the short transient). Each then takes some 190 s on one core,
which adds an estimated 22 minutes on two cores, to some 98 minutes. That figure is an estimate
from the runs' own times and was not measured in a CI run.

On two cores stage4's and stage16's checks took 1% to 15% longer than at dba8d9f (below), with
the six-core run beside them.

Earlier runs
------------

Two runs of ``CI=true bash .ci/run`` on fresh clones of dba8d9f with an empty HOME, one after the
other on this machine, both ended with exit code 0, stage4 SIGNOFF OPEN on its listed tail fault
and stage16 SIGNOFF PASS. They took 1348 s on eight cores and 2725 s on two cores: tests 249 s and
269 s, stage4's spec check 252 s and 898 s, its faults check 537 s and 542 s, and stage16's spec
check on its extracted layout 245 s and 952 s.

The figures below come from one run of ``CI=true bash .ci/run`` on a fresh clone of 25b7ee2
with an empty HOME, on two cores of this machine (``taskset -c 0,1``). It ended with exit code
0 and SIGNOFF PASS, with the seven planted faults caught.

.. list-table::
   :header-rows: 1

   * - Step
     - 2 cores (s)
     - Target on 2 cores (s)
   * - whole run
     - 1865
     - 3600
   * - ``make test``, from the build to the pending list
     - 1833
     -
   * - tests (pytest, 227 tests)
     - 128
     - 360
   * - signoff spec check
     - 991
     -
   * - signoff faults check (seven planted faults)
     - 699
     -

The spec check runs seven benches at seven corners on the extracted netlist and the op and ac
benches over 40 mismatch samples at every corner. Two of the benches run a transient of 240
periods (tran, and gate_bias for the settling of the gates), about 72 s each at tt on one
core. Most of the faults check is the THD entry of the shorted pseudo-resistor, which runs the
tran bench at the seven corners on the patched layout. DRC took 12 s, extraction 5 s and LVS
1 s. The install time depends on the package index and varies from run to run. That run had no
stage16 configuration yet.

The hand model added a comparison of a few seconds and an eighth planted fault that runs it.
A fresh clone of c87300d on four cores of this machine (``taskset -c 0-3``), with an empty
HOME, ended with exit code 0: ``make test`` took 1244 s, the tests (268 passed and one expected
failure) 94 s, the spec check 478 s and the faults check, 8 of 8 caught, 652 s. That run was
not repeated on two cores.

The optimiser added a two-trial study of the block at tt, run twice side by side, and the
study's tests on a stand-in. A fresh clone of 7148871 on eight cores, with an empty HOME, ended
with exit code 0 and SIGNOFF PASS: ``make test`` took 1186 s, the tests (357 passed and two
expected failures) 164 s, the spec check 288 s and the faults check, 8 of 8 caught, 711 s.

stage16 added its signoff run (schematic only, no faults) and the tests of the configuration
generator. A fresh clone of e4ccc86 on two cores of this machine (``taskset -c 0,1``), with an
empty HOME, ended with exit code 0 after 2207 s, SIGNOFF PASS for stage4 and SIGNOFF OPEN for
stage16: ``make test`` took 2178 s, the tests (406 passed and two expected failures) 190 s,
stage4's spec check 962 s and its faults check, 8 of 8 caught, 677 s, and stage16's spec check
324 s. The optimiser's study of stage16 and other runs were using the six other cores at the
time.

The Verilog-A check, the stretch attempts' 16 um dummy rows and the benches' pivoting came
after that. A fresh clone of c12830a on two cores of this machine (``taskset -c 0,1``), with an
empty HOME, ended with exit code 0 after 1627 s, SIGNOFF OPEN for stage4 on its listed tail
fault and SIGNOFF OPEN for stage16 on its listed rows: ``make test`` took 1609 s, the tests (711
passed and one expected failure) 210 s, stage4's spec check 716 s and its faults check, 7 of 8
caught, 453 s, and stage16's spec check 204 s. An attempt's sign-off run was using two of the
other cores at the time.

Failures on record
------------------

The project's CI on d9a0144 ended with exit code 2 after 1064 s: signoff's faults check gave 6
of 7, because the build of ``tail_width_doubled`` failed in the kit's PCell library with
``FileNotFoundError: '/tmp/via_stack_code_pre.py'``. As KLayout starts, that library writes a
preprocessed module into the temporary folder under a fixed name, loads it and removes it, and
signoff builds its faults side by side, so one build removed the file another was loading. The
runs on this machine had passed by their timing. Each KLayout run of the Makefile now gets an
empty temporary folder of its own (the ``KLAYOUT`` variable), as the tests' KLayout runs
already did, and ``tests/test_makefile.py`` runs each of those lines with a stand-in for
KLayout and checks that no two share a folder.
