CI time
=======

This table gives how long each part of ``.ci/run`` took in one run on a clean
clone of the commit that made it call ``make check``, on an 8-core machine.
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
     - 5.4 s
     - 4.9 s
   * - build (``make``, four cells, four views each)
     - 3.9 s
     - 15.3 s
   * - check (``make check``, the tests and then the sign-off)
     - 20.4 s
     - 65.5 s
   * - of which tests (70, pytest's time)
     - 13.1 s
     -
   * - of which sign-off drc
     - 6 s
     -
   * - of which sign-off lvs, pex and spec (the off_backflow bench at three corners)
     - 1 s each
     -
   * - of which sign-off lock, lef and rebuilt
     - under 1 s
     -
   * - whole run
     - 30 s
     - 86 s

The sign-off has no bench of the block yet, so nearly all of the 80
core-minute budget is still free.
