CI timing
=========

``.ci/run`` makes a virtual environment, installs the package with its test extra, and runs
``make test``. That builds the netlist, the benches and the layout, runs the tests, runs
``signoff run signoff/stage4.toml`` and prints ``signoff/pending``.

The steps were timed on a fresh clone of the first pass (commit 01cff95) with an empty HOME,
once on all 8 cores of this machine and once under ``taskset -c 0,1``. Each step ran on its
own, in the order of CI.

.. list-table::
   :header-rows: 1

   * - Step
     - 8 cores (s)
     - 2 cores (s)
     - Target on 2 cores (s)
   * - virtual environment and package install
     - 30
     - 25
     - 300, with the build
   * - build of netlist, benches and layout
     - 3
     - 2
     -
   * - tests (pytest)
     - 13
     - 9
     - 360
   * - ``signoff run signoff/stage4.toml``
     - 47
     - 134
     - 1680
   * - all
     - 93
     - 170
     - 2880

The install time depends on the package index and varies from run to run. The whole of
``CI=true bash .ci/run`` took 78 s on 8 cores in a separate run. The signoff run has no
faults and no stage16 configuration yet, so its time will grow with the later issues.
