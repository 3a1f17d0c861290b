=======
CI time
=======

CI runs ``.ci/run``, which installs what it needs and runs ``make test``.
Each step of ``make test`` prints its wall time, the test runner prints the
time of each suite, and signoff prints the time of each of its checks. CI
must end within 60 minutes on a machine with 2 cores. Each split of
sections 1, 4, 5 and 9 comes from one run of
``HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`` in a fresh clone of
the commit named, with a copy of the locked files beside it, on 2 of this
machine's cores. Section 1 names what else ran on the machine.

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
Specification against the lock         --           0            ``make check-spec``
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
Specification against the lock         0                           ``make check-spec``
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

4 Benches on 2 cores
====================

From commit e828904 signoff runs the static, noise, supply and start-up
benches at the 29 corners beside the step bench and its 160 samples. The
split of commit ebc0474 is listed below, measured on 2 cores with the other
six cores of the machine idle.

=====================================  ============  ==================================================
Step                                   ebc0474 (s)   Content
=====================================  ============  ==================================================
Tests                                  324           tcltest suites, 488 tests; step 79 s, layout 72 s,
                                                     supply 40 s, method 27 s, noise 23 s, fixture 21 s,
                                                     start-up 21 s, static 17 s, hand 13 s
Specification against the lock         0             ``make check-spec``
Build                                  28            device fits, block netlist, five bench decks and
                                                     layout
Sizing                                 239           ``make size``: the method on the default
                                                     specification (60 transients) and the hand first
                                                     cut of the second
Guard ring check                       0             KLayout reading of the GDS
DRC, LVS and extraction                16            drc 9 s, lvs 2 s, pex 5 s
Bench runs                             3545          the five benches, listed below
Planted faults                         16            three layout faults
Whole ``make test``                    4153
=====================================  ============  ==================================================

The bench runs are listed below by bench. Each time is the median of the
bench's runs, two at a time on the 2 cores, read from the run folders.

========  ====  =======================================  ==========  ==============
Bench     Runs  Content of one run                       Median (s)  Core time (s)
========  ====  =======================================  ==========  ==============
step      189   311.5 ns at 50 ps, 29 corners and 160    19.7        3799
                samples
static    29    1255 ns at 50 ps                         81.4        2348
noise     29    two operating points and two noise       6.5         198
                analyses of about 700 points each
supply    29    290.5 ns at 100 ps                       11.2        338
start-up  29    180 ns at 50 ps                          13.0        380
========  ====  =======================================  ==========  ==============

The run took 69 minutes and misses the 60. The step run came down from the
47 s of one core that signoff's typical-corner run took at commit d4d6285 on
this machine to 19.7 s, with the same figures at every corner where both
steps settle: the KLU solver, which ngspice 45 offers and signoff's runs now
select, halved the run, the reference phase 1 of 40 ns instead of 100 ns cut
16 % of the simulated time, and storing only the vectors that the deck
measures cut 6 %. A reference phase 1 of 20 ns cut 6 % more but moved the
auto-zero residual at three slow corners that settle, so it was not taken.

The static bench alone takes 20 minutes, against the 8 minutes that the plan
gave to all four new benches, because its eleven 100 ns phases 2 take
1255 ns at a 50 ps step. A step of 100 ps would halve it, but moved the
static error by up to 0.34 mV, where 25 ps stays within 0.06 mV of 50 ps
(section 6.5 of the study), so the bench keeps 50 ps. The step bench with
its 160 samples takes 32 minutes on 2 cores, and the two together leave 8
minutes for the tests, the sizing and the other benches, which need 17.
A time step refined only where the final value is decided, with breakpoints,
was the plan's way to cheaper long phases. ``signoff run
signoff/ringamp.toml -j 6`` of commit e828904 took 26 minutes on 6 cores of
this machine while the tests ran on the other 2. Section 5 gives the
change that brought CI within its 60 minutes on 2 cores.

5 Shorter measured phases and a step that follows the error
============================================================

From commit 3b97f47 the step bench's two measured phases 2 last 50 ns,
twice the settling window, instead of 100 ns, and the static bench lets
ngspice choose its step from the truncation error, with ``trtol`` at 0.01
up to 1 ns, instead of a fixed 50 ps. Section 6.5 of the study gives the
figures behind both changes. The split of commit f843edb is listed below,
measured on 2 cores with the other six cores of the machine idle.

=====================================  ============  ============  ==================================================
Step                                   ebc0474 (s)   f843edb (s)   Content at f843edb
=====================================  ============  ============  ==================================================
Tests                                  324           335           tcltest suites, 488 tests; layout 85 s, step 72 s,
                                                                   supply 38 s, method 30 s, fixture 23 s, start-up
                                                                   22 s, noise 21 s, static 17 s, hand 13 s
Specification against the lock         0             0             ``make check-spec``
Build                                  28            30            device fits, block netlist, five bench decks and
                                                                   layout
Sizing                                 239           200           ``make size``: the method on the default
                                                                   specification (60 transients) and the hand first
                                                                   cut of the second
Guard ring check                       0             0             KLayout reading of the GDS
DRC, LVS and extraction                16            16            drc 8 s, lvs 2 s, pex 6 s
Bench runs                             3545          2520          the five benches, listed below
Planted faults                         16            14            three layout faults
Whole ``make test``                    4153          3101
=====================================  ============  ============  ==================================================

The bench runs are listed below by bench. Each time is the median of the
bench's runs, two at a time on the 2 cores, read from the run folders as
the time between the deck's and the log's last writes.

========  ====  =======================================  ==========  ==============
Bench     Runs  Content of one run                       Median (s)  Core time (s)
========  ====  =======================================  ==========  ==============
step      189   211.5 ns at 50 ps, 29 corners and 160    15.3        2843
                samples
static    29    1255 ns, step by the truncation error    40.6        1234
                up to 1 ns
noise     29    two operating points and two noise       6.1         178
                analyses of about 700 points each
supply    29    290.5 ns at 100 ps                       13.9        401
start-up  29    180 ns at 50 ps                          11.5        350
========  ====  =======================================  ==========  ==============

The run took 52 minutes, within the 60. The machine ran slower than for the
run of section 4: the supply deck, which neither change touched, took a
median of 13.9 s against 11.2 s. The step run came down from 19.7 s to
15.3 s, by 22 % where the shorter phases cut 32 % of its simulated time,
and the static run from 81.4 s to 40.6 s. The step bench with its 160
samples still takes 24 minutes against the 30 of the plan, and the four
other benches take 18 minutes against 8, the static bench 10 of them. The
tests take 5.6 minutes against 5, and the sizing 3.3 minutes against 8.

6 Junction areas and the step deck's truncation-error step
==========================================================

From commit 05b74f2 the step deck also lets ngspice choose its step from the
truncation error, with ``trtol`` at 0.01 up to 1 ns, and the netlister
writes junction areas, which only the tool's own runs see (sections 6.6 and
8 of the study). The method suite runs its five written stand-ins a second
time, driven through 10 Ohm. The split of commit 8a8a69e is listed below,
measured on 2 cores with the other six cores of the machine idle.

=====================================  ============  ============  ==================================================
Step                                   f843edb (s)   8a8a69e (s)   Content at 8a8a69e
=====================================  ============  ============  ==================================================
Tests                                  335           353           tcltest suites, 505 tests and 7 listed misses;
                                                                   layout 87 s, step 64 s, method 46 s, supply 36 s,
                                                                   noise 27 s, fixture 24 s, start-up 23 s, static
                                                                   17 s, hand 16 s
Specification against the lock         0             0             ``make check-spec``
Build                                  30            24            device fits, block netlist, five bench decks and
                                                                   layout
Sizing                                 200           194           ``make size``: the method on the default
                                                                   specification (60 transients) and the hand first
                                                                   cut of the second
Guard ring check                       0             1             KLayout reading of the GDS
DRC, LVS and extraction                16            18            drc 9 s, lvs 2 s, pex 7 s
Bench runs                             2520          2456          the five benches, listed below
Planted faults                         14            13            three layout faults
Whole ``make test``                    3101          3042
=====================================  ============  ============  ==================================================

The bench runs are listed below by bench, read from the run folders as in
section 5.

========  ====  =======================================  ==========  ==============
Bench     Runs  Content of one run                       Median (s)  Core time (s)
========  ====  =======================================  ==========  ==============
step      189   211.5 ns, step by the truncation error   14.6        2789
                up to 1 ns, 29 corners and 160 samples
static    29    1255 ns, step by the truncation error    33.9        1111
                up to 1 ns
noise     29    two operating points and two noise       5.7         171
                analyses of about 700 points each
supply    29    290.5 ns at 100 ps                       14.3        389
start-up  29    180 ns at 50 ps                          14.2        414
========  ====  =======================================  ==========  ==============

The run took 51 minutes, within the 60. The step deck's new step costs
about what the fixed 50 ps step did, a median of 14.6 s against 15.3 s,
because most of its 211.5 ns are phases that switch and settle, where the
error estimate keeps the step near or below 50 ps. The slowest step run,
38.3 s, is at ss_1v98_125, where the output stalls 45 mV short of its ideal
value.
The step bench with its samples takes 23 minutes on 2 cores, the four other
benches 17 minutes, and the tests 5.9 minutes.

7 The dead-zone sweep and the block it chose
============================================

From commit 10034f0 step 4 sweeps the dead-zone factor k with a k = 0
reference at five design corners, step 5 runs, and its choice (M5 3.945 um,
k = 1.5, m = 3) is the block that signoff judges. The split of that commit
is listed below, measured on 2 cores with the other six cores of the
machine idle but for a 24 s probe of ``signoff sim`` on core 7.

=====================================  ============  ============  ==================================================
Step                                   8a8a69e (s)   10034f0 (s)   Content at 10034f0
=====================================  ============  ============  ==================================================
Tests                                  353           360           tcltest suites, 532 tests and 8 listed misses
Specification against the lock         0             0             ``make check-spec``
Build                                  24            34            device fits at five corners, block netlist, five
                                                                   bench decks and layout
Sizing                                 194           748           ``make size``: the method on the default
                                                                   specification (125 transients) and the hand
                                                                   first cut of the second
Guard ring check                       1             0             KLayout reading of the GDS
DRC, LVS and extraction                18            18            drc 10 s, lvs 3 s, pex 5 s
Bench runs                             2456          1013          the five benches, listed below
Planted faults                         13            13            three layout faults
Whole ``make test``                    3042          2170
=====================================  ============  ============  ==================================================

The bench runs are listed below by bench, read from the run folders as in
section 5.

========  ====  ==========  ==============  ==========
Bench     Runs  Median (s)  Core time (s)   Slowest (s)
========  ====  ==========  ==============  ==========
step      189   5           1072            9
static    29    15          441             21
noise     29    3           100             5
supply    29    7           215             10
start-up  29    5           164             8
========  ====  ==========  ==============  ==========

The run took 36 minutes. The sizing run of the default specification took
125 transients of its bound of 300 and about 12 minutes on 2 cores, against
60 transients and 3 minutes before: step 4 now runs seven values of k at
each of two widths and five design corners, and step 5 ran five values of
m, each with the step and static decks. The bench runs fell to less than
half, because the new block is smaller: its extracted netlist holds 37
devices and 1353 resistors, against 2080 resistors for the block of k = 1
and m = 8 (study, section 3.1), with M7 and M8 three copies each instead of
eight and R_b in two segments instead of eight. The step run's median fell
from 14.6 s to 5 s.

8 The second specification and make mc
======================================

From commit 4129883 ``make size`` sizes the second specification by the
method too, and ``make mc`` exists but is not part of CI. The split of
commit 720daca, which differs from 4129883 only in the Monte Carlo suite's
template file and the method suite's load and clock cases, is listed
below. It was measured on 2 cores while ``make mc`` ran its last corner on
five of the other cores for the run's first minute.

=====================================  ============  ============  ==================================================
Step                                   10034f0 (s)   720daca (s)   Content at 720daca
=====================================  ============  ============  ==================================================
Tests                                  360           393           tcltest suites, 558 tests and 8 listed misses
Specification against the lock         0             0             ``make check-spec``
Build                                  34            40            device fits at five corners, block netlist, five
                                                                   bench decks and layout
Sizing                                 748           1456          ``make size``: the method on the default
                                                                   specification (125 transients, about 750 s) and
                                                                   on the second (128 transients, about 700 s by
                                                                   difference)
Guard ring check                       0             0             KLayout reading of the GDS
DRC, LVS and extraction                18            17            drc 10 s, lvs 2 s, pex 5 s
Bench runs                             1013          903           the five benches: step median 5 s, static 12 s,
                                                                   noise 3 s, supply 6 s, start-up 5 s
Planted faults                         13            10            three layout faults
Whole ``make test``                    2170          2804
=====================================  ============  ============  ==================================================

The run took 47 minutes, within the 60. Sizing is now the second largest
share after the benches. In the run folders of the default specification's
sizing on five workers, about half of the time went to step 5, which runs
the step and static decks for each value of m. ``make mc`` of section 4.4
of the study took 2695 s on five workers, about 1.35 s of wall time for
each of its 2000 samples, and would not fit CI.

9 Views, datasheet and the corner header
========================================

From commit fccd1cb the build fits the settling model to the extracted
step runs (``bin/staramp views``), and after sign-off ``make test`` runs the
model against signoff's step runs (``make check-views``) and writes the
datasheet. From commit 612125e the tool's own decks load their corner
through the lines of its section of the combined library, as signoff's
header does, instead of through ``.lib``, which had taken about 6 s more of
each run to load. The sizing runs chose the same sizes and wrote the same
trace. The split of commit cd97136 is listed below beside that of 720daca.
Nothing else ran on the run's two cores, while a second fresh clone of the
same commit ran ``.ci/run`` on six of the other cores and passed in 1033 s.

=====================================  ============  ============  ==================================================
Step                                   720daca (s)   cd97136 (s)   Content at cd97136
=====================================  ============  ============  ==================================================
Tests                                  393           175           tcltest suites, 648 tests and 8 listed misses
Specification against the lock         0             0             ``make check-spec``
Build                                  40            103           device fits at five corners, block netlist, five
                                                                   bench decks, layout, LEF, and the settling model's
                                                                   fit, about 65 s of it on two workers: five
                                                                   extracted step runs and about 130 runs of the
                                                                   model
Sizing                                 1456          739           ``make size`` of both specifications
Guard ring check                       0             0             KLayout reading of the GDS
DRC, LVS and extraction                17            13            drc 7 s, lvs 2 s, pex 4 s
Bench runs                             903           969           the five benches: step median 5.2 s, static 13.2
                                                                   s, noise 3.1 s, supply 6.0 s, start-up 5.7 s
Planted faults                         10            13            three layout faults
Views check                            --            2             two runs of the model
Datasheet                              --            13            two reruns of signoff's step deck, the layout
                                                                   picture and the plots
Whole ``make test``                    2804          2016
=====================================  ============  ============  ==================================================

The run took 34 minutes. The sizing share halved with the corner header,
and the tests fell from 393 s to 175 s for the same reason, because most
suites run the tool's own decks. The bench runs are signoff's, whose header
already loaded the models through their lines, so they moved by machine
noise only.


10 Hand noise by source and the R and C header
==============================================

From commit 7b4b820 the hand analysis integrates every class of noise
source over the bench's band in a node model of each phase, which the
sizing's steps 1 and 1a call for every candidate, and the tests add the
per-device noise summary and the corner header's suite. The sizing and its
sizes are those of commit cd97136. The split of commit 7b4b820 is listed
below beside that of cd97136. A second fresh clone of the same commit ran
``.ci/run`` on six of the other cores during the first 20 minutes and
passed in 1221 s.

=====================================  ============  ============  ==================================================
Step                                   cd97136 (s)   7b4b820 (s)   Content at 7b4b820
=====================================  ============  ============  ==================================================
Tests                                  175           265           tcltest suites, 687 tests and 11 listed misses
Specification against the lock         0             0             ``make check-spec``
Build                                  103           113           as at cd97136
Sizing                                 739           847           ``make size`` of both specifications
Guard ring check                       0             0             KLayout reading of the GDS
DRC, LVS and extraction                13            10            drc 6 s, lvs 1 s, pex 3 s
Bench runs                             969           972           the five benches on the extracted block
Planted faults                         13            10            three layout faults
Views check                            2             1             two runs of the model
Datasheet                              13            14            as at cd97136
Whole ``make test``                    2016          2223
=====================================  ============  ============  ==================================================

The run took 37 minutes. The sizing grew by 108 s. One call of step 1
with the node model of the hand noise takes about 4 s over the five design
corners, and step 1a calls it for nine pairs of lengths, about 40 s in all.
The rest of the growth was not split, and the other clone ran beside this
one during the sizing. The tests grew by 90 s with the summary and header
suites. The method with the noise deck
in step 5 (study, section 10.4) is not in this split. Its run of the
default specification alone took 49 minutes of processor time on the
one-threshold topology, and its block of m = 8 on the stacked one took
134 s for an extracted step run at tt, which signoff's 29 corners and 160
samples would repeat.
