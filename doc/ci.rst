CI timing
=========

``.ci/run`` makes a virtual environment, installs the package with its test extra, and runs
``make test``. That builds the netlist, the benches, the layout and its LEF, runs the tests,
the guard-ring check and the gate-net quality, runs ``signoff run signoff/stage4.toml`` and
prints ``signoff/pending``.

The figures below come from one run of ``CI=true bash .ci/run`` on a fresh clone of 50063eb
with an empty HOME, on two cores of this machine (``taskset -c 0,1``). It ended with SIGNOFF
PASS, GUARD RING PASS and LAYOUT QUALITY PASS.

.. list-table::
   :header-rows: 1

   * - Step
     - 2 cores (s)
     - Target on 2 cores (s)
   * - whole run
     - 679
     - 3600
   * - ``make test``, from the build to the pending list
     - 654
     -
   * - tests (pytest, 183 tests)
     - 59
     - 360
   * - signoff spec check
     - 578
     -
   * - signoff faults check (one planted fault)
     - 10
     -

Almost all of the sign-off time is the spec check, which runs seven benches at seven corners on
the extracted netlist and the op and ac benches over 40 mismatch samples at every corner. DRC
took 9 s, extraction 4 s and LVS 1 s. The install time depends on the package index and varies
from run to run. The run has one planted fault and no stage16 configuration yet, so its time
will grow with the later issues.
