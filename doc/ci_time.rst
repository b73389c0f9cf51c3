CI time
=======

This table gives how long each part of ``.ci/run`` took on a clean clone, on
the CI machine of the session that added the four primitive cells (8 cores).
The times come from the step lines that ``.ci/run`` prints at its end and from
the check lines of ``signoff run``, which count whole seconds. Processor time
adds all cores, so it is the figure to hold against the plan's budget of
80 core-minutes for the sign-off benches and faults.

.. list-table::
   :header-rows: 1

   * - Part
     - Wall time
     - Processor time
   * - install (pip, with the tool and kit checks)
     - 4.4 s
     - 4.3 s
   * - build (``make all``, four cells, four views each)
     - 3.0 s
     - 12.3 s
   * - tests (``make test``, 70 tests)
     - 15.7 s
     - 49.5 s
   * - of which tests/test_sizes.py (nine sizes, DRC and LVS)
     - 8.6 s
     -
   * - sign-off (``signoff run signoff/pumped_rail.toml``)
     - 8.0 s
     - 18.9 s
   * - of which drc
     - 7 s
     -
   * - of which lvs, pex and spec (the off_backflow bench at three corners)
     - 1 s each
     -
   * - of which lock, lef and rebuilt
     - under 1 s
     -
   * - whole run
     - 31 s
     - 85 s

The sign-off has no bench of the block yet, so nearly all of the 80
core-minute budget is still free.
