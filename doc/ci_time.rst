CI time
=======

This table gives how long each part of ``.ci/run`` took in one run on a clean
clone of the commit that added the isolated wells to the layout query and the
isolation_deleted fault, on an 8-core machine. That commit also holds the
matched pair, the current mirror, the resistor string and the clock route.
The step times come from the lines that ``.ci/run`` prints at its end. Inside
the check step, the test time is pytest's own and the sign-off times are the
check lines of ``signoff run``, which count whole seconds. Processor time adds
all cores, so it is the figure to hold against the plan's budget of 80
core-minutes for the sign-off benches and faults.

.. list-table::
   :header-rows: 1

   * - Part
     - Wall time
     - Processor time
   * - install (pip, with the tool and kit checks)
     - 5.1 s
     - 4.8 s
   * - build (``make``, eight cells, four views each)
     - 4.6 s
     - 29.4 s
   * - check (``make check``, the tests, the layout query and the sign-off)
     - 49.6 s
     - 159.6 s
   * - of which tests (277, pytest's time)
     - 34.0 s
     -
   * - of which the layout query on four cells
     - under 1 s
     -
   * - of which sign-off drc
     - 8 s
     -
   * - of which sign-off spec (off_backflow at three corners, pair_offset and
       mirror_ratio at 40 samples each)
     - 6 s
     -
   * - of which sign-off faults (guard_ring_deleted and isolation_deleted)
     - 5 s
     -
   * - of which sign-off lvs and pex
     - 1 s each
     -
   * - of which sign-off lock, lef and rebuilt
     - under 1 s
     -
   * - whole run
     - 59 s
     - 194 s

The tests take most of the check step. Of their 34 s, tests/test_sizes.py
builds and checks the other sizes, and tests/test_mismatch.py runs both
mismatch benches on the schematic. The sign-off has no bench of the block yet,
so nearly all of the 80 core-minute budget is still free.
