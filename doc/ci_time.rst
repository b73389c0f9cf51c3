CI time
=======

This table gives how long each part of ``.ci/run`` took in one run on a clean
clone of commit 0bc4be2, which adds the regulation comparator to the charge
pump, on an 8-core machine. The step times come from the lines that
``.ci/run`` prints at its end. Inside the check step, the test time is
pytest's own and the sign-off times are the check lines of ``signoff run``,
which count whole seconds. Processor time adds all cores, so it is the figure
to hold against the plan's budget of 80 core-minutes for the sign-off benches
and faults. The processor time of a single bench is estimated from the times
of its run folders, since ngspice runs one thread a run, and that of the
comparator's bench from a ``signoff sim`` of the same tree.

.. list-table::
   :header-rows: 1

   * - Part
     - Wall time
     - Processor time
   * - install (pip, with the tool and kit checks)
     - 5.3 s
     - 5.0 s
   * - build (``make``, fourteen cells, four views each)
     - 7.8 s
     - 48.8 s
   * - check (``make check``, the tests, the layout query and the sign-off)
     - 2151 s
     - 6820 s
   * - of which tests (580 and one expected failure, pytest's time)
     - 47 s
     -
   * - of which the layout query on six cells
     - about 2 s
     -
   * - of which sign-off drc, lvs, pex, lef and rebuilt
     - 40 s
     -
   * - of which sign-off spec
     - 697 s
     -
   * - of which open_loop, three corners of the rc-extracted pump at once
     - about 680 s
     - about 34 min
   * - of which offset, three corners and 40 samples of the comparator
     - under 30 s
     - about 2 min
   * - of which cts, phase_timing, off_backflow, pair_offset and mirror_ratio
     - under 30 s
     - not measured apart
   * - of which sign-off faults (two layout faults, two pump faults at three
       corners each)
     - 1404 s
     - about 68 min
   * - whole run
     - 2164 s
     - 6875 s

The sign-off benches and faults take about 105 core-minutes, over the plan's
budget of 80. The pump's open-loop bench takes a third of them and its two
faults, which run the same bench at every corner, nearly two thirds. The
bench now runs for 3.2 us so that VBUS is read settled (doc/charge_pump.rst),
against 2.4 us before, which added about a third to both. The open-loop bench
and its faults are where the time can be won back, for instance with a fault
run at one corner, since each pump fault is caught at every corner.
