=======
CI time
=======

CI runs ``.ci/run``, which installs what it needs and runs ``make test``.
Each step of ``make test`` prints its wall time, and signoff prints the time
of each of its checks. The split below comes from one run of
``HOME=$(mktemp -d) CI=true bash .ci/run`` in a fresh clone of commit 887bceb
on this machine's 8 cores, with nothing else running.

1 Split
=======

The times of the run are listed below.

=====================================  ========  =============================================
Step                                   Time (s)  Content
=====================================  ========  =============================================
Tests                                  127       tcltest suites, 183 tests, of which the step,
                                                 fixture, layout and guard suites run ngspice,
                                                 Magic and signoff
Build                                  1         block netlist, step deck and layout
Guard ring check                       0         KLayout reading of the GDS
DRC, LVS and extraction                8         drc 5 s, lvs 1 s, pex 2 s
Bench runs                             707       step bench at 29 corners and 160 Monte Carlo
                                                 samples on the extracted netlist
Planted faults                         7         three layout faults
Whole ``make test``                    843
=====================================  ========  =============================================

2 Budget
========

The architecture plans 60 minutes for CI on 8 cores. The run above took 14
minutes. The bench runs take most of it, about 30 s of one core for each of
the 189 runs of the step bench on the extracted netlist with its 2075 wiring
resistors.
Sizing, the remaining benches, the views and the fault that shorts the dead
zone are not built yet and will add to the total.
