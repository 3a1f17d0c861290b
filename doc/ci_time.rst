=======
CI time
=======

CI runs ``.ci/run``, which installs what it needs and runs ``make test``.
Each step of ``make test`` prints its wall time, and signoff prints the time
of each of its checks. CI must end within 60 minutes on a machine with 2
cores. Each split of section 1 comes from one run of
``HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`` in a fresh clone of
the commit named, with a copy of the locked files beside it, on 2 of this
machine's cores with nothing else on the machine but the three short decks
named in section 2.

1 Split
=======

The times of the two runs are listed below. The run of commit cbbc119 adds
the specification comparison, the device fits, the hand sizing of both
specifications and the specification, device and hand-analysis suites.

=====================================  ===========  ===========  ==================================================
Step                                   3c6a552 (s)  cbbc119 (s)  Content at cbbc119
=====================================  ===========  ===========  ==================================================
Tests                                  122          436          tcltest suites, 394 tests, of which the step,
                                                                 hand, fixture, layout and guard suites run
                                                                 ngspice, Magic and signoff
Specification against the lock        --           0            ``make check-spec``
Build                                  1            43           device fits at four corners, block netlist,
                                                                 step deck and layout
Hand sizing                            --           28           ``make size`` for both specifications
Guard ring check                       0            1            KLayout reading of the GDS
DRC, LVS and extraction                8            19           drc 12 s, lvs 2 s, pex 5 s
Bench runs                             2552         5892         step bench at 29 corners and 160 Monte Carlo
                                                                 samples on the extracted netlist
Planted faults                         9            13           three layout faults
Whole ``make test``                    2685         6414
=====================================  ===========  ===========  ==================================================

2 Budget
========

The run of cbbc119 took 107 minutes and misses the 60. Its 189 step runs
cost 62 s of one core each against 27 s at 3c6a552, although this change
leaves the step run as it was: the step deck of the typical corner, with the
hand-sized block in schematic, took 16.6 s at both
c663888 and cbbc119 when the two ran side by side on cores 6 and 7 during
that CI run. The machine itself ran slower that day: the device sweep deck
of the typical corner took 7.5 s in the morning and 10.3 s during the run.
By the build and hand sizing steps above and by separate runs of the hand
and step suites on 2 cores, the additions of this change cost about 2.5
minutes of the run at that speed.

The bench runs decide the budget. The static, noise, supply and start-up
benches, the sizing runs, the views and the fault that shorts the dead zone
are not built yet and will add to the total, so the step run must become
cheaper before they land, by a shorter long phase and fewer stored points.
An extracted netlist of the cold-corner study's topology cost 96 s a run,
which the budget could not hold.

3 Sizing run
============

From commit 2a5631b ``make test`` sizes the default specification by the
method, and the block that signoff judges is the method's choice. The split
of the run of that commit is listed below. It was measured on all 8 cores of
the machine, ``HOME=$(mktemp -d) CI=true bash .ci/run`` in a fresh clone with a
copy of the locked files beside it, because a whole run on 2 cores takes
about two hours at this machine's speed and did not fit the session. The
sizing run alone was timed on 2 cores.

=====================================  ==========================  ==================================================
Step                                   2a5631b, 8 cores (s)        Content
=====================================  ==========================  ==================================================
Tests                                  391                         tcltest suites, 441 tests, with the method and
                                                                   static suites added
Specification against the lock        0                           ``make check-spec``
Build                                  26                          device fits, block netlist, step deck and layout
Sizing                                 190                         ``make size``: the method on the default
                                                                   specification (60 transients, 4 workers) and the
                                                                   hand first cut of the second
Guard ring check                       0                           KLayout reading of the GDS
DRC, LVS and extraction                18                          drc 11 s, lvs 2 s, pex 5 s
Bench runs                             1637                        step bench at 29 corners and 160 Monte Carlo
                                                                   samples on the extracted netlist
Planted faults                         13                          three layout faults
Whole ``make test``                    2260
=====================================  ==========================  ==================================================

The sizing run took 340 s on 2 cores (``taskset -c 0,1 tclsh bin/staramp size
specs/ringamp_g2.tcl --output ...`` in the working tree of 2a5631b, with the
other six cores busy), within its 8-minute share. The method's block keeps
the extracted netlist near the size of the hand sizes' (2080 resistors
against 2075) by drawing fingers of at most 4 um, and one step run at the
typical corner on it took 58 s of one core against 53 s for the hand sizes
on the same afternoon. At that cost the 189 step runs alone would take about
90 minutes on 2 cores, an estimate that no 2-core run has checked at this
commit, so CI stays over its 60 minutes until the step run comes down. The tests took 391 s on 8 cores, over the 5 minutes
that the budget gives them on 2.
