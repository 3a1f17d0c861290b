=======
CI time
=======

CI runs ``.ci/run``, which installs what it needs and runs ``make test``.
Each step of ``make test`` prints its wall time, and signoff prints the time
of each of its checks. CI must end within 60 minutes on a machine with 2
cores, so the split below comes from one run of
``HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`` in a fresh clone of
commit 3c6a552 with a copy of the locked files beside it, on 2 of this
machine's cores with nothing else on them.

1 Split
=======

The times of the run are listed below.

=====================================  ========  =============================================
Step                                   Time (s)  Content
=====================================  ========  =============================================
Tests                                  122       tcltest suites, 187 tests, of which the step,
                                                 fixture, layout and guard suites run ngspice,
                                                 Magic and signoff
Build                                  1         block netlist, step deck and layout
Guard ring check                       0         KLayout reading of the GDS
DRC, LVS and extraction                8         drc 5 s, lvs 1 s, pex 2 s
Bench runs                             2552      step bench at 29 corners and 160 Monte Carlo
                                                 samples on the extracted netlist
Planted faults                         9         three layout faults
Whole ``make test``                    2685
=====================================  ========  =============================================

2 Budget
========

The run took 44.8 minutes of the 60. The bench runs take most of it: the
189 runs of the step bench cost 27 s of one core each on the extracted
netlist with its 2075 wiring resistors. The static, noise, supply and
start-up benches, the sizing runs, the views and the fault that shorts the
dead zone are not built yet and will add to the total, so the step run must
become cheaper before they land. An extracted netlist of the cold-corner
study's topology cost 96 s a run, which the budget could not hold.
