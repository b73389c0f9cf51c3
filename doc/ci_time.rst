CI time
=======

This table gives how long each part of ``.ci/run`` took in one run on a clean
clone of commit 643fc58, which adds the ring oscillator, on an 8-core machine
that was running other simulations beside it. The step times come from the
lines that ``.ci/run`` prints at its end. Inside the check step, the test time
is pytest's own and the sign-off times are the check lines of ``signoff run``,
which count whole seconds. Processor time adds all cores, so it is the figure
to hold against the plan's budget of 100 core-minutes for every simulation of
the sign-off. The processor time of a bench added since is that of a
``signoff sim`` of it on the same tree.

.. list-table::
   :header-rows: 1

   * - Part
     - Wall time
     - Processor time
   * - install (pip, with the tool and kit checks)
     - 9.5 s
     - 8.6 s
   * - build (``make``, fifteen cells, four views each)
     - 17.8 s
     - 118 s
   * - check (``make check``, the tests, the layout query and the sign-off)
     - 3819 s
     - 12,914 s
   * - of which tests (712 and one expected failure, pytest's time)
     - 131 s
     -
   * - of which sign-off lef, rebuilt, lvs, pex and drc
     - 79 s
     -
   * - of which sign-off spec
     - 1194 s
     -
   * - of which sign-off faults (two layout faults, two pump faults at three
       corners each)
     - 2487 s
     -
   * - whole run
     - 3846 s
     - 13,041 s
   * - vco, three corners of the extracted ring oscillator, in the spec step
     - about 120 s
     - about 6 min
   * - vclk, three corners of the extracted clock rail regulator, added since
     - 41 s
     - 113 s
   * - vclk_set, 40 mismatch samples at tt, added since
     - 9 s
     - 44 s

The whole run took 64 minutes on 8 cores and 215 core-minutes, over both the
60 minutes that CI allows and the plan's 100 core-minutes. The pump's open-loop
bench and its two faults, which run it at every corner, take most of it; the
plan's section Simulation budget and the open issue on the pump's sign-off
simulation bring them down. The clock rail regulator's benches add about
2.6 core-minutes.
