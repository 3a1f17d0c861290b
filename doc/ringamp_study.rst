=====================
Ring amplifier study
=====================

The ring amplifier ``ringamp`` is the residue amplifier of a gain-of-2
switched-capacitor stage at 50 MHz with a 0.5 pF load. This document gives
the sizes that the tool's five-step method chose for its layout, the hand
sizes that came before them, the figures of the step, static, noise, supply
and start-up benches at the 29 locked corners on the extracted netlist, the
checks of each bench against hand values, and the study of the cold corners
at 1.62 V and -40 C that the block still misses.

1 Design
========

The block has three inverting stages closed in a ring by the switched-capacitor
feedback network, and a bias branch that sets the stage 2 current and the
dead-zone voltage. Its devices are listed below with the method's sizes of
``design/ringamp.sizes.tcl`` and the hand sizes of
``design/ringamp.hand.sizes.tcl``. Each entry gives W in um, L in um and the
number of fingers. For the resistors, W and L are those of one segment and
the last number counts the segments in series.

=======  ====  ===================  ===================  ==============================================
Device   Type  Method               Hand                 Function
=======  ====  ===================  ===================  ==============================================
M1       n     10.005, 0.15, 3      4, 0.15, 2           stage 1 inverter, gate on ``in``
M2       p     20, 0.15, 5          8, 0.15, 4           stage 1 inverter, gate on ``in``
M11      n     20, 0.15, 5          8, 0.15, 4           stage 1 clamp, gate on ``vdd``
M12      p     40, 0.15, 10         16, 0.15, 8          stage 1 clamp, gate on ``vss``
M3       n     8, 0.15, 2           4, 0.15, 2           stage 2 inverter, drain ``vn``
M4       p     16, 0.15, 4          8, 0.15, 4           stage 2 inverter, drain ``vp``
M7       n     8 x 2, 0.25, 1       4 x 2, 0.25, 1       stage 2 tail, m copies of M10
M8       p     8 x 4, 0.25, 1       4 x 4, 0.25, 2       stage 2 tail, m copies of M9
M5       p     3.945, 0.25, 1       4, 0.25, 2           output, gate ``vp``
M6       n     1.975, 0.25, 1       2, 0.25, 1           output, gate ``vn``
M9       p     4, 0.25, 1           4, 0.25, 2           bias diode
M10      n     2, 0.25, 1           2, 0.25, 1           bias diode
R_b      poly  0.69, 0.69, 16       0.35, 0.6, 8         bias resistor, res_xhigh_po segments
R_dz     poly  0.69, 0.69, 4        0.35, 0.6, 2         dead-zone resistor, k R_b / m with k = 2
=======  ====  ===================  ===================  ==============================================

The method widened stage 1 to 10 um, the widest at which the hand supply
current still holds the supply row at every design corner, doubled stage 2
and the mirror ratio m from 4 to 8, and raised k from the 1.5 of step 4 to
2 in step 5, where the noise at the settled design corners fell. Sections 3
and 4 describe the earlier block of commit fccd1cb (k = 1.5, m = 3, M1 at
8 um), and section 10 the noise work that led to this one and its figures.

The clamp devices M11 and M12 sit in triode in series with the sources of the
input inverter. For the hand sizes they drop 32 mV and 57 mV at ff, 1.98 V
and 125 C, where stage 1 carries 300 uA, and under 2 mV at ss, 1.62 V and
-40 C (``.op`` of the block with ``in`` tied to ``out``). They degenerate
stage 1 slightly at the fast corners and do not limit its current. With
k = 1 the output gates settle at V_SG9 + V_GS10, so the quiescent output
current follows I_b times the width ratio of M5 to M9.

The switched-capacitor stage around the block is the bench's fixture. Its
switches are bootstrapped nfet_01v8 devices whose gate drive a behavioural
source models. Each dummy of S3 is 0.6 of the width of S3 rather than half,
because with half-size dummies the summing node kept a net share of the
channel charge of S3 and the output ended high at the typical corner.

2 Sizing by hand
================

Two changes led from the first hand sizes to the ones above. Each figure
below comes from ``signoff sim signoff/ringamp.toml step --corner tt
--samples 0`` on the extracted netlist at the commit named.

The first sizes had every device at L = 0.15 um, and their finite loop gain
left more than 1 mV of final error at the hot corners in schematic runs.
Moving the output stage and the bias branch to L = 0.25 um (commit 9886a5a)
raised the gain of stage 3 without slowing the ring. A longer stage 1 made
the ring oscillate in the same schematic runs, because the pole at the stage 1
output moves down as its gain goes up.

On the extracted netlist the same sizes read ``settle_ns`` = 18.19,
``final_error_mv`` = 2.615 and ``az_residual_mv`` = 0.841 at commit 9886a5a.
The auto-zero crept for the whole of phase 1. With R_b of eight 2.0 um
segments, I_b was near 3 uA and the diodes M9 and M10 held the bias nodes
through tens of kiloohms, so the kick of every stage 2 transition on the gates
of M7 and M8 decayed over several nanoseconds. Segments of 0.6 um cut R_b by
a factor of about 3.4 (hand value from the kit's sheet and head resistance)
and raised I_b by about as much. At commit a634614 the typical corner reads
``settle_ns`` = 8.475, ``final_error_mv`` = 0.47 and ``az_residual_mv`` =
0.0197, and the 9.5 ns phase error is 0.384 mV.

3 Sizing by the method
======================

3.1 Method
----------

``bin/staramp size specs/ringamp_g2.tcl`` sizes the block from the default
specification by the five steps of "Ring amplifiers for high speed pipeline
assisted SAR ADCs", section 3.3, starting from the hand sizes. Steps 1 to 3
use the hand analysis of ``doc/hand_analysis.rst`` and steps 4 and 5 run the
step deck, and the static deck for the chosen candidate, at the five design
corners of the specification: tt, ss_1v62_m40, sf_1v62_m40, ff_1v98_125 and
ff_1v62_125. The last was added when the block sized at the first four
missed there after extraction (section 4.1). Each worker runs one corner's
share of a step 4 sweep in one ngspice process. The R_dz chain of the
largest k is drawn in the deck, and ``alterparam`` with ``reset`` sets how
many of its segments are in use, so the models load once for the seven runs
of a width. The taps that pick the segments are switches of 1 mOhm closed
and 1 TOhm open. They stand only in the sizing decks, and the committed
block and signoff's decks draw R_dz whole. The steps as built are listed
below.

=====  ==================================================================================
Step   Rule
=====  ==================================================================================
1      M1 and M2, with M11 and M12 in proportion, in whole 2 um fingers for the amplifier's
       share of the noise row at every design corner
1a     The shortest lengths of the input inverter and of the output group (M5, M6, M9,
       M10) that give A beta of at least 2500 at the worst design corner, counting only
       pairs that keep the noise and supply rows by hand and a phase 2 crossover no lower
       than that of the starting lengths at every design corner
2      m and the widths of M3 and M4 raised together, up to twice the starting values,
       while stage 2 and the bias branch stay within 250 uA by hand at every design corner
3      not applicable, because the single-ended block has no common-mode feedback
       capacitor
4      At the R_b of step 2, the dead-zone factor k over 0.5, 1, 1.5, 2, 2.5 and 3, with
       R_dz = k R_b / m in whole segments of the same length as those of R_b, and one run
       at k = 0 as a reference that is never a candidate. The first width is set by the
       load: the current that moves the step across the phase 2 load C_L,eff in a quarter
       of the amplify phase, which the device fits convert into a factor on M5 and M6 at
       the design corner that needs the most. A candidate ranks by the number of design
       corners where it misses and then by its worst settling time over the other
       corners. The best candidate's slower edge at its worst corner decides the next
       width: 1.5 times wider when slewing takes more than half of its settling time,
       1.5 times narrower otherwise. The loop stops when the best candidate no longer
       improves, when the next width was run already, after six widths, or at the run
       bound.
5      From the step 4 choice, m down to the whole number nearest 0.8 of the last, M3,
       M4, M7 and M8 with it, and R_dz = k R_b / m redrawn so that the dead-zone voltage
       stays, for as long as every design corner that the choice passes still passes and
       the worst settling time there stays within 80 % of the window. The misses of the
       choice are printed and may go on.
=====  ==================================================================================

A candidate passes when both steps settle within the 25 ns window and end
within 1 mV of the ideal output, the auto-zero residual at the summing node
after a full-swing cycle is at most 0.03 mV, the average supply current of
the step bench is within 1000 uA, and, for the chosen candidate, the static
deck's largest error over 0.4 V to 1.4 V is within 1 mV, each at every design
corner. Slewing lasts from the start of phase 2 until the output first comes
within the settling band of its final value from the side where it starts,
the point where the thesis's waveform leaves its slewing phase and begins to
overshoot. The trace says that a width "has not reached the ring-amplifier
regime" when its k = 0 reference also settles at every design corner that
its best k passes. Every device is drawn in the fewest fingers of at most
4 um. With 2 um fingers an earlier run of the method chose a block whose
extracted netlist held 4087 resistors against 2075 for the hand sizes, and
one step run at the typical corner took 105 s of one core against 53 s for
the hand sizes. With 4 um fingers it held 2080 and took 58 s (``ngspice -b``
of signoff's typical-corner deck on one core, with each block's extracted
netlist, the same afternoon). The netlister writes the drain and source
areas and perimeters of every device (section 8), so the sizing runs carry
the junction capacitance, but not the wiring capacitance of the layout.

3.2 Trace
---------

The trace below is that of ``bin/staramp size specs/ringamp_g2.tcl --base
design/ringamp.hand.sizes.tcl --devices design/devices.tcl`` with
``STARAMP_JOBS=5``, run in the working tree that was committed as 10034f0,
which printed it and wrote it to ``build/size/ringamp.trace.txt``. Steps 1 to
3 went as follows.

- Step 1 sized M1 at 8 um and M2 at 16 um, twice the hand sizes, the width
  that the hand analysis needs for the amplifier's share of the noise row at
  ff_1v98_125.
- Step 1a found no pair of lengths within its rule. With the starting
  lengths A beta is 1197 at ff_1v98_125. Every longer output group lowered the
  phase 2 crossover at all five design corners, and a longer input inverter
  alone (0.25 um) needed 2165 uA by hand. The starting lengths stayed.
- Step 2 took m = 8, the cap of twice the start, with 113 uA of stage 2 and
  bias current at the worst design corner.
- Step 3 was recorded as not applicable.

Step 4 drew R_b = 33.3 kOhm at the typical corner in 16 segments of
0.69 um by 0.69 um, so that k = 0.5 is one segment of R_dz at m = 8. It
started from 170 uA, the current that moves the 0.6 V step across C_L,eff in
2.38 ns, a quarter of the 9.5 ns amplify phase, which M5 and M6 reach at
sf_1v62_m40 when scaled by 0.986 (M5 3.945 um, M6 1.97 um). It ran the two
widths below, with seven runs at each of the five design corners.

==========  ======  ===============  ============================  =============  ==============================
M5 W (um)   Best k  Missing corners  Worst settling                Slewing of it  k = 0 reference
==========  ======  ===============  ============================  =============  ==============================
3.945       1.5     3                8.30 ns, tt falling           1.55 ns        8.82 ns, 3 missing corners
2.63        1       4                6.74 ns, ff_1v98_125 falling  1.67 ns        7.47 ns, 4 missing corners
==========  ======  ===============  ============================  =============  ==============================

At 3.945 um the k values from 0.5 to 2 each missed three corners and
settled in 8.70 ns, 8.54 ns, 8.30 ns and 11.56 ns at their worst corners.
k = 1.5, the best, missed the two cold ones on settling and ff_1v62_125 on
the auto-zero residual (0.068 mV). k = 2.5 missed three corners and k = 3 four. The
falling edge at tt spent 1.55 ns of its 8.30 ns slewing, so the loop went
narrower. At 2.63 um the best candidate also missed at ff_1v98_125, so it
ranked below the first width, and the loop stopped. At both widths the
trace said that the width has not reached the ring-amplifier regime: the
k = 0 reference settled at every design corner that the best k passed, and
was slower by 0.52 ns and 0.73 ns.

Step 5 then ran from the 3.945 um choice, whose misses were printed: at
ss_1v62_m40 and sf_1v62_m40 it settles in 49.89 ns and 45.99 ns, with
auto-zero residuals of 76 mV and 103 mV and static errors of 464 mV and
226 mV, and at ff_1v62_125 its auto-zero residual is 0.068 mV. m = 6, 5, 4
and 3 were kept, with worst settling times of 9.13 ns, 10.16 ns, 10.09 ns and
13.36 ns at the corners that the choice passes, and m = 2 was refused,
because it misses at ff_1v98_125. The choice is M5 3.945 um, k = 1.5 and
m = 3, with M3 at 3 um, M4 at 6 um, and R_b drawn in two segments of
0.35 um by 2.29 um with R_dz one more. The run took 125 transients of its
bound of 300 and 5 min 37 s on five workers (21 min 29 s of processor time).
The same method at the first four design corners, in the working tree of
commit c380b3d, chose the same sizes in 100 transients.

3.3 Figures of the choice
-------------------------

The final table of the same run is listed below. Misses are marked with a
star.

====================  ====  ========  ===========  ===========  ===========  ===========  =====
Figure                Unit  tt        ss_1v62_m40  sf_1v62_m40  ff_1v98_125  ff_1v62_125  Limit
====================  ====  ========  ===========  ===========  ===========  ===========  =====
Settling time         ns    7.64      48.78 *      47.48 *      10.57        13.36        25
Final error           mV    0.263     280.4 *      29.68 *      0.2663       0.687        1
Auto-zero residual    mV    0.0002    114.2 *      19.25 *      0.0051       0.0118       0.03
Supply current        uA    228.8     31.89        38.01        708.2        322          1000
Static error          mV    0.3       395.1 *      220 *        0.5965       0.744        1
====================  ====  ========  ===========  ===========  ===========  ===========  =====

Step 5 cut stage 2 from m = 8 to m = 3, which brought the supply current at
tt to 228.8 uA, while the worst settling time at the passing corners rose from 8.30 ns to 13.36 ns,
within the 20 ns that the rule allows. The cold design corners still miss
for the reason of section 5.4.

3.4 Against a full grid
-----------------------

``tclsh doc/method_grid.tcl`` runs the step 4 sweep at six output widths,
from 1.5^-3 to 1.5^2 times the start width, each over the same k grid and
the k = 0 reference at the design corners, and ranks each width's best
candidate by the method's rule. Its output in the working tree of commit
c380b3d, at the first four design corners and with ``STARAMP_JOBS=2``, is
listed below.

==========  ======  ===============  ====================  ============  ==================
M5 W (um)   Best k  Missing corners  Worst settling (ns)   Worst corner  k = 0 (ns, misses)
==========  ======  ===============  ====================  ============  ==================
1.17        0.5     3                8.01                  ff_1v98_125   8.37, 3
1.755       1       3                7.20                  ff_1v98_125   7.93, 3
2.63        1       3                6.74                  ff_1v98_125   7.47, 3
3.945       1.5     2                8.30                  tt            8.82, 2
5.92        1.5     2                7.80                  tt            8.11, 2
8.88        1.5     2                7.17                  tt            7.28, 2
==========  ======  ===============  ====================  ============  ==================

The grid's best by the method's ranking is the widest output, 8.88 um with
k = 1.5, which misses the two cold corners and settles in 7.17 ns at its
worst, at a cost of 168 transients. The method took the start width and
went narrower, because at 3.945 um the falling edge at tt spent under half
of its time slewing, and the narrower width missed one more corner. Against
the grid, the split rule of step 4 points the wrong way for this block: the
wider outputs settle faster, although at the start width stabilization
outweighed slewing, which by the thesis's rule calls for a narrower output.
The k = 0 reference lies 0.11 ns to 0.73 ns behind each width's best k and
misses as many corners, so no width of the grid reaches the ring-amplifier
regime in schematic.

3.5 The dead zone
-----------------

In schematic the dead zone gains little: at every width of the trace and of
the grid the shorted block, the k = 0 reference, settles at the same design
corners as the best k and within 0.8 ns of it. On the extracted netlist
the dead zone costs time. ``signoff sim signoff/ringamp.toml step --samples
0 -j 4`` on a copy of commit 10034f0 with
``tests/faults/short_dead_zone.patch`` applied, beside the block's own
figures from ``signoff run`` (section 4.1), read the figures below.

==============  =========================  =========================
Corner          Method's sizes             R_dz shorted
==============  =========================  =========================
tt              12.93 ns, 0.477 mV         8.57 ns, 0.541 mV
ff_1v98_125     14.55 ns, 0.706 mV         7.11 ns, 0.718 mV
ff_1v62_125     19.06 ns, 1.302 mV         10.30 ns, 0.999 mV
sf_1v62_m40     48.67 ns, 305 mV           48.54 ns, 347 mV
ss_1v62_m40     49.78 ns, 267 mV           49.78 ns, 287 mV
==============  =========================  =========================

The shorted block settles within 25 ns at the same 22 corners as the block
and ends within 1 mV of the ideal output at all 22, where the block misses
the band at ff_1v62_125. No design corner where the chosen k passes fails
with R_dz shorted, so the fault still has no ``[[fault]]`` entry and stays
in ``signoff/pending`` with these figures, and the design was not changed
to catch it. The wiring runs of section 4.1 point at the cause: on the
extracted netlist vp and vn carry 6.8 fF and 5.5 fF of wiring beside the
gates of M5 and M6, and these loads alone slow the schematic block from
7.64 ns to 16.43 ns at tt. With the dead zone, stage 2 must move vp and vn
apart by the dead-zone voltage before the output stage turns off, through
that wiring and with the 3/8 of its current that step 5 left it. The
shorted block has no such voltage to cross. A run of the shorted block with
the wiring loads alone was not made.

3.6 The second specification
----------------------------

``make size`` also sizes ``specs/ringamp_g4_1p.tcl``, a gain-of-4 stage at
50 MHz into 1 pF with the same limits and the four yield corners as its
design corners, by the same method, and writes
``build/size/ringamp_g4_1p.sizes.tcl``, which signoff holds to the committed
``design/ringamp_g4_1p.sizes.tcl``. The second specification is sized only:
it has no layout, no extraction and no sign-off, so its figures below are
the method's schematic runs at its own load and gain. The run described here
is ``bin/staramp size specs/ringamp_g4_1p.tcl --base
design/ringamp.hand.sizes.tcl --devices design/devices.tcl --output
build/size/ringamp_g4_1p.sizes.tcl`` with ``STARAMP_JOBS=3`` in the working
tree of commit e42d490. It took 128 transients of its bound of 300 and
578 s on three workers.

- Step 1 sized M1 at 6 um and M2 at 12 um, narrower than for the default
  specification, because the larger capacitors of the 1 pF stage leave a
  smaller sampled k T / C and so a larger share of the noise row to the
  amplifier.
- Step 1a kept the starting lengths, for the same reasons as in section
  3.2: A beta is 721 at ff_1v98_125 with them.
- Step 2 took m = 8 with 113 uA of stage 2 and bias current.
- Step 4 started from 279 uA, which M5 and M6 reach at sf_1v62_m40 when
  scaled by 1.615 (M5 6.46 um), 1.64 times the current of the default
  specification for its larger C_L,eff. It ran three widths. The best k
  was 1 at 6.46 um (9.02 ns) and at 4.305 um (8.94 ns), and 0.5 at 2.87 um
  (10.12 ns), each missing the two cold corners, so the loop stopped and
  chose 4.305 um with k = 1. The k = 0 reference settled at tt and
  ff_1v98_125 at every width, 0.6 ns to 1.2 ns behind the best k.
- Step 5 kept m = 6, 5, 4 and 3 and refused m = 2, whose worst settling
  time at the corners that the choice passes, 21.35 ns, passed 80 % of the
  window.

The choice is M5 4.305 um, M6 2.155 um, k = 1 and m = 3. Its figures at the
design corners are listed below, with the misses marked by a star.

====================  ====  ========  ===========  ===========  ===========  =====
Figure                Unit  tt        ss_1v62_m40  sf_1v62_m40  ff_1v98_125  Limit
====================  ====  ========  ===========  ===========  ===========  =====
Settling time         ns    14.87     48.4 *       48.96 *      12.66        25
Final error           mV    0.538     842.1 *      109.8 *      0.496        1
Auto-zero residual    mV    0.0002    217.8 *      12.36 *      0.0007       0.03
Supply current        uA    196       23.77        46.56        557.9        1000
Static error          mV    0.593     900 *        188.2 *      0.7581       1
====================  ====  ========  ===========  ===========  ===========  =====

The eight misses all lie at the two cold design corners, ss_1v62_m40 and
sf_1v62_m40, and what stops them is what stops the default block there
(section 5.4): at ss, 1.62 V and -40 C, V_thn + \|V_thp\| is 1.70 V against
the 1.62 V supply, so every stage of the ring balances in weak inversion
and the loop still rings at the end of the 50 ns phase. sf_1v62_m40, with
the slow nfet, misses in the same way in every run of the trace; its
thresholds were not read for this specification. No width or k of the
trace settles at either corner, as none did for the default specification,
so the misses stay until the low-threshold devices or the split stage 2 of
section 5.4 are built. The hand first cut predicted one miss, 1.06 mV of static error at
ff_1v98_125; the method's choice reads 0.758 mV there. These are schematic
figures: section 4.1 showed that the wiring of vp and vn slowed the default
block, also cut to m = 3 by step 5, from 7.64 ns to 12.93 ns after
extraction, so the 14.87 ns at tt would need a layout and extraction before
anything is claimed for this block.

4 Sign-off results
==================

4.1 Method's sizes
------------------

The block is the method's choice of section 3: M5 3.945 um, M6 1.97 um,
k = 1.5 and m = 3. The figures below come from the sign-off run of
``.ci/run`` in a fresh clone of commit 10034f0 on 2 cores (``doc/ci_time.rst``,
section 7), which ended in SIGNOFF OPEN with the settle, static_error, noise
and settle_yield rows open and the supply and area rows met. ``signoff run
signoff/ringamp.toml -j 6`` in the working tree of commit c380b3d with the
same sizes, block netlist and layout gave the same tables to the last
digit. DRC was clean in the KLayout deck and in Magic's
full rules, LVS matched, the three planted faults of the layout were each
caught, and the three ``[[rebuilt]]`` entries matched. The area is
569.1 um2, against 1205.9 um2 for the block of k = 1 and m = 8 and the
2500 um2 limit. Each cell of the table gives that earlier block's figure
from the runs of section 4.3 and then the new block's, as ``python3
doc/bench_table.py BENCH`` printed them from both runs' logs, rounded to
three figures. ``final_error_mv`` is the larger of the two steps' errors at
the end of the 50 ns measured phase 2.

=================  ===========  ==============  ===============  ==========  ==============  ===============
Corner             settle_ns    final_error_mv  static error_mv  vin_uv      supply iavg_ua  start-up cycles
=================  ===========  ==============  ===============  ==========  ==============  ===============
ff_1v62_125        6.69 / 19.1  0.93 / 1.30     0.97 / 2.89      605 / 1058  351 / 291       1 / 5
ff_1v62_m40        23.4 / 47.2  14.9 / 10.1     28.7 / 121       330 / 422   88 / 79         5 / 5
ff_1v98_125        4.05 / 14.6  0.65 / 0.71     0.77 / 0.31      669 / 1393  793 / 631       1 / 5
ff_1v98_125_rhigh  4.59 / 16.9  0.60 / 0.91     0.72 / 1.70      716 / 1434  779 / 627       1 / 5
ff_1v98_125_rlow   3.58 / 12.3  0.72 / 0.59     0.84 / 0.66      626 / 1329  809 / 637       1 / 5
ff_1v98_m40        6.24 / 14.0  0.27 / 0.25     0.29 / 0.34      580 / 804   449 / 387       1 / 1
ff_1v98_m40_rhigh  6.75 / 15.7  0.28 / 0.30     0.28 / 1.15      577 / 805   444 / 384       1 / 5
ff_1v98_m40_rlow   5.72 / 12.4  0.28 / 0.24     0.33 / 0.30      583 / 801   455 / 389       1 / 5
fs_1v62_125        5.54 / 14.0  0.72 / 0.67     0.76 / 0.90      447 / 626   273 / 219       1 / 5
fs_1v62_m40        31.0 / 46.8  115 / 109       168 / 160        285 / 315   54 / 45         5 / 5
fs_1v98_125        3.76 / 11.4  0.58 / 0.55     0.63 / 0.55      487 / 901   665 / 518       1 / 1
fs_1v98_m40        5.92 / 8.68  0.32 / 0.30     0.30 / 0.24      443 / 584   329 / 272       1 / 1
sf_1v62_125        5.64 / 14.1  0.70 / 0.68     0.73 / 0.77      458 / 585   233 / 189       1 / 5
sf_1v62_m40        49.1 / 48.7  175 / 305       267 / 625        271 / 264   41 / 28         5 / 5
sf_1v98_125        3.66 / 10.6  0.49 / 0.45     0.56 / 0.47      483 / 798   607 / 478       1 / 1
sf_1v98_m40        5.98 / 10.8  0.18 / 0.17     0.20 / 0.21      415 / 454   265 / 219       1 / 2
ss_1v62_125        9.70 / 10.9  2.42 / 0.66     4.46 / 0.67      586 / 434   186 / 145       1 / 1
ss_1v62_125_rhigh  8.95 / 12.2  0.73 / 0.58     0.77 / 0.59      484 / 425   182 / 143       1 / 1
ss_1v62_125_rlow   11.2 / 9.73  33.2 / 0.75     43.8 / 0.77      1559 / 453  193 / 147       5 / 1
ss_1v62_m40        49.9 / 49.8  320 / 267       296 / 900        656 / 253   33 / 23         5 / 5
ss_1v62_m40_rhigh  49.9 / 49.7  353 / 217       371 / 758        417 / 236   36 / 24         5 / 5
ss_1v62_m40_rlow   49.9 / 49.6  320 / 338       405 / 900        749 / 274   31 / 21         5 / 5
ss_1v98_125        3.62 / 6.85  44.9 / 0.52     43.5 / 0.55      640 / 581   519 / 394       5 / 1
ss_1v98_m40        9.10 / 8.83  0.76 / 0.29     0.85 / 0.25      474 / 378   213 / 165       1 / 2
tt                 6.63 / 12.9  0.50 / 0.48     0.45 / 0.48      437 / 562   248 / 203       1 / 1
tt_1v62_125        5.25 / 14.0  0.72 / 0.68     0.75 / 0.85      452 / 614   253 / 205       1 / 5
tt_1v62_m40        46.7 / 47.4  183 / 226       218 / 230        273 / 287   45 / 36         5 / 5
tt_1v98_125        3.71 / 11.1  0.55 / 0.51     0.60 / 0.52      484 / 861   638 / 500       1 / 1
tt_1v98_m40        5.81 / 10.6  0.26 / 0.23     0.26 / 0.25      425 / 512   297 / 246       1 / 1
=================  ===========  ==============  ===============  ==========  ==============  ===============

The settle row holds at 22 corners against 23 and misses the seven at
1.62 V and -40 C, where the supply leaves the ring without the overdrive
that it needs (section 5.4). Of the 22, ff_1v62_125 settles in 19.1 ns but
ends 1.30 mV from its ideal output, so both steps end within the band at 21
corners, against 19 for the earlier block. The stalls of the earlier block
at ss_1v98_125, ss_1v62_125_rlow and ss_1v62_125 (44.9 mV, 33.2 mV and
2.4 mV) are gone, and with them its static misses there. The new block is
about twice as slow: 12.9 ns at tt against 6.6 ns, and 6.9 ns to 19.1 ns
where it settles, so the stretch rows of the 9.5 ns phase and of start-up
now miss at most corners. The static row holds at 19 corners, as before,
but the misses moved: besides the seven cold corners it now misses
ff_1v62_125 (2.89 mV), ff_1v98_125_rhigh (1.70 mV) and ff_1v98_m40_rhigh
(1.15 mV), each at the 1.4 V end of the range. The noise row holds only at
ss_1v62_m40_rhigh (236 uV), a corner where the block does not settle, and
rises at tt from 437 uV to 562 uV. The supply bench's current fell by a fifth to
a third at every corner, to 637 uA at most.

The 40-sample Monte Carlo of the settle_yield row gave the shares below, from
the same run. The stretch row ratio_error reads 0.148 % for the mean plus
three sigma of the capacitor-ratio error over the 40 typical samples.

===========  =======  =======  =====
Corner       Samples  Settled  Yield
===========  =======  =======  =====
ff_1v98_125  40       39       0.975
sf_1v62_m40  40       0        0.000
ss_1v62_m40  40       0        0.000
tt           40       38       0.950
===========  =======  =======  =====

The typical corner holds the 0.95 yield with two misses in 40 samples,
where the earlier block settled all 40.

The method's schematic runs foresaw none of the slowing. At tt they read
7.64 ns and the extracted block 12.93 ns, and at ff_1v62_125 13.36 ns
against 19.06 ns, where the extracted block also leaves the band.
``tclsh doc/wire_load.tcl design/ringamp.sizes.tcl EXTRACTED tt
ff_1v62_125``, with ``STARAMP_JOBS=1`` in the working tree of commit
10034f0 and the extracted netlist of the run in the working tree of
commit c380b3d, sums the
extracted capacitance of each net, coupling capacitors counted in full at
both of their nets, and adds it to the schematic step deck as capacitors
to vss. The sums are vp 6.82 fF, vn 5.50 fF, a 9.05 fF, out 4.07 fF,
bp 8.14 fF, bn 6.47 fF, t2p 7.13 fF, t2n 4.57 fF, in 4.64 fF, p1 11.50 fF
and n1 6.27 fF.

==============  ==================  =========  =========  ===============  ===============
Corner          Wiring              Rise (ns)  Fall (ns)  Rise error (mV)  Fall error (mV)
==============  ==================  =========  =========  ===============  ===============
tt              schematic           7.140      7.640      -0.262           -0.052
tt              all nets            12.080     12.370     -0.485           -0.267
tt              vp and vn           16.430     15.900     -0.291           0.050
tt              all but vp and vn   4.650      6.160      -0.508           -0.267
tt              extracted           12.630     12.930     -0.477           -0.264
ff_1v62_125     schematic           13.060     13.360     -0.688           -0.101
ff_1v62_125     all nets            17.990     17.590     -0.538           -0.975
ff_1v62_125     vp and vn           22.330     21.430     -0.874           -0.391
ff_1v62_125     all but vp and vn   10.970     11.070     -0.849           -0.315
ff_1v62_125     extracted           19.060     18.470     -0.357           -1.302
==============  ==================  =========  =========  ===============  ===============

The extracted rows are signoff's. With every net loaded the schematic deck
comes within 0.6 ns and 0.02 mV of the extracted block at tt and within
1.1 ns at ff_1v62_125. The wiring of vp and vn alone slows the block by
more than the whole wiring does, and the wiring of the other nets alone
makes it faster. So the method's runs leave out the load that decides the
block's speed: the gates of M5 and M6 are about 8 fF and 4 fF, and their
wiring adds about as much again, on nodes that step 5 then drives with 3/8
of the current. Step 5's rule of 80 % of the window left the schematic
block 13.36 ns at its worst, which the wiring turns into 19.1 ns and a miss
at ff_1v62_125. Until the sizing decks carry the layout's wiring, a choice
of the method can pass in schematic and miss after extraction.

4.2 Hand sizes
--------------

The figures below come from ``signoff run signoff/ringamp.toml`` at commit
3c6a552, run by ``.ci/run`` in a fresh clone, which ended in SIGNOFF OPEN.
DRC was clean in the KLayout deck and in Magic's full rules, LVS matched,
and the three planted faults of the layout were each caught. The area is
577.11 um2 against the 2500 um2 limit. The block is the one of commit a634614
and its layout is unchanged, so these figures repeat the earlier sign-off and
add the average supply current ``iavg_ua`` of the step bench.

``iavg_ua`` is the largest average ``vdd`` current over one clock period from
the start of each phase 1 of the bench after the first. The four periods are
the two cycles at the opposite extreme and the first 20 ns of the two
measured steps. A stand-in amplifier that draws a known current from ``vdd``
reads it back within 1 % in ``tests/step.test``, with the larger period
first and last. At the typical corner the block draws 123.5 uA in its
operating point (``.op`` of the block in unity feedback). Moving the output
0.6 V up once a period onto the 0.67 pF that it sees in phase 2, the load
and C_f in series with C_s, adds 20 uA by hand, 143 uA in all against the
136.9 uA that the bench reads.

The step bench's figures at every corner are listed below, as signoff's run
logs hold them. The table was written by the step table generator of that
commit from ``build/signoff/ringamp/spec/step``, whose output ``python3
doc/bench_table.py step`` repeats.

=================  =========  =========  ==============  ==============  ==============  =======
Corner             settle_ns  settle_ok  phase_error_mv  az_residual_mv  final_error_mv  iavg_ua
=================  =========  =========  ==============  ==============  ==============  =======
ff_1v62_125        9.725      1          1.645           0.0499          0.823           176.896
ff_1v62_m40        36.175     0          129.395         1.6086          5.279           61.1047
ff_1v98_125        7.225      1          0.184           0.0021          0.2538          365.127
ff_1v98_125_rhigh  8.225      1          0.3659          0.0051          0.2724          359.598
ff_1v98_125_rlow   6.325      1          0.226           0.0021          0.2439          372.359
ff_1v98_m40        6.725      1          0.3753          0.0033          0.413           219.083
ff_1v98_m40_rhigh  7.575      1          0.4419          0.0067          0.3879          217.528
ff_1v98_m40_rlow   5.925      1          0.4513          0.0021          0.4538          221.41
fs_1v62_125        7.725      1          0.718           0.0204          0.781           147.519
fs_1v62_m40        33.775     0          193.237         15.7789         60.9379         46.7562
fs_1v98_125        5.675      1          0.462           0.005           0.463           317.026
fs_1v98_m40        6.625      1          0.361           0.0216          0.353           174.989
sf_1v62_125        9.575      1          1.3985          0.0162          0.626           128.848
sf_1v62_m40        78.5741    0          400.629         129.065         407.225         26.1905
sf_1v98_125        5.975      1          0.1361          0.0008          0.1463          293.512
sf_1v98_m40        7.275      1          0.4476          0.0019          0.4061          144.797
ss_1v62_125        10.325     1          1.6488          0.0066          0.675           108.517
ss_1v62_125_rhigh  9.225      1          0.7148          0.0196          0.654           107.88
ss_1v62_125_rlow   11.225     1          2.118           0.0146          0.757           109.658
ss_1v62_m40        99.825     0          541.142         253.034         486.549         22.0131
ss_1v62_m40_rhigh  99.825     0          547.773         207.631         385.006         22.6661
ss_1v62_m40_rlow   99.825     0          532.119         270.546         638.78          21.4076
ss_1v98_125        4.425      1          0.374           0.0031          0.373           253.292
ss_1v98_m40        9.475      1          1.0813          0.0105          0.223           118.302
tt_1v62_125        7.625      1          0.7451          0.0237          0.75            138.586
tt_1v62_m40        52.025     0          206.104         21.0078         69.1798         46.0551
tt_1v98_125        5.875      1          0.294           0.0027          0.297           306.251
tt_1v98_m40        6.925      1          0.1417          0.0071          0.1579          160.335
tt                 8.475      1          0.384           0.0197          0.47            136.908
=================  =========  =========  ==============  ==============  ==============  =======

The 40-sample Monte Carlo of the settle_yield row gave the shares below, from
the same run. The one sample that missed at the typical corner settled in
8.2 ns and ended 1.03 mV from its ideal output. The capacitor-ratio error of
the samples had a mean of 0.015 % and a standard deviation of 0.054 %, which
the bench takes out of the ideal output of each sample, and the project's
stretch row ratio_error reads 0.176 % for the mean plus three sigma. That is
just over 1 mV on a 0.6 V step, so a bench that took the ideal output from
the nominal ratio would charge about 1 mV of capacitor mismatch to the
amplifier.

===========  =======  =======  =====
Corner       Samples  Settled  Yield
===========  =======  =======  =====
ff_1v98_125  40       40       1.000
sf_1v62_m40  40       0        0.000
ss_1v62_m40  40       0        0.000
tt           40       39       0.975
===========  =======  =======  =====

4.3 All five benches of the block of k = 1 and m = 8
----------------------------------------------------

The block before the dead-zone sweep, M5 4 um, k = 1 and m = 8 with R_b in
eight segments of 1.41 um by 1 um, was chosen by the method's earlier R_b
sweep of step 4 (commit 2a5631b). Its figures stay here for the comparison
of section 4.1. They come from ``signoff run signoff/ringamp.toml -j 5`` on the
method's sizes in the working tree of commit ca234a9, whose step deck is
that of commit 05b74f2. The run ended in SIGNOFF OPEN with the settle,
static_error, noise and settle_yield rows open and the supply and area rows
met. The tables were written by ``python3 doc/bench_table.py BENCH`` from
that run's logs. In that run the step bench's two measured phases 2 last 50
ns, and the step and static benches step by ngspice's truncation error
(sections 6.5 and 6.6). The static, noise, supply and start-up tables are
the same to the last printed digit as those of the run of the working tree
of commit 3b97f47, which had the step deck at a fixed 50 ps step.

The step bench prints the settling time of the slower edge, whether both
edges end within 1 mV of their ideal outputs, the error at the end of the
9.5 ns phase, the auto-zero residual, the final error and the largest
average supply current over a cycle.

=================  =========  =========  ==============  ==============  ==============  =======
Corner             settle_ns  settle_ok  phase_error_mv  az_residual_mv  final_error_mv  iavg_ua
=================  =========  =========  ==============  ==============  ==============  =======
ff_1v62_125        6.69       1          0.905           0.0034          0.933           362.784
ff_1v62_m40        23.44      0          33.1061         4.6379          14.937          95.4668
ff_1v98_125        4.05       1          0.652           0.0037          0.651           806.017
ff_1v98_125_rhigh  4.59       1          0.603           0.0031          0.602           792.502
ff_1v98_125_rlow   3.58       1          0.723           0.0046          0.722           822.121
ff_1v98_m40        6.24       1          0.27            0.001           0.274           458.155
ff_1v98_m40_rhigh  6.75       1          0.268           0.0029          0.275           454.155
ff_1v98_m40_rlow   5.72       1          0.281           0.0016          0.281           463.117
fs_1v62_125        5.54       1          0.713           0.0057          0.725           284.868
fs_1v62_m40        30.99      0          102.425         45.4265         115.09          64.9336
fs_1v98_125        3.76       1          0.582           0.014           0.582           680.304
fs_1v98_m40        5.92       1          0.31            0.0022          0.317           338.631
sf_1v62_125        5.64       1          0.68            0.004           0.703           242.829
sf_1v62_m40        49.15      0          128.895         19.4677         174.713         43.7954
sf_1v98_125        3.66       1          0.493           0.0126          0.493           620.572
sf_1v98_m40        5.98       1          0.177           0.0038          0.182           271.042
ss_1v62_125        9.7        0          3.6192          2.6031          2.419           196.402
ss_1v62_125_rhigh  8.95       1          0.255           0.2828          0.7276          193.922
ss_1v62_125_rlow   11.21      0          34.4988         32.9522         33.2185         203.53
ss_1v62_m40        49.86      0          313.397         242.86          319.995         32.0986
ss_1v62_m40_rhigh  49.88      0          304.054         249.309         352.626         31.1557
ss_1v62_m40_rlow   49.86      0          263.947         268.64          319.999         31.4312
ss_1v98_125        3.62       0          44.894          91.7517         44.894          532.433
ss_1v98_m40        9.1        1          0.453           0.2201          0.7575          219.068
tt_1v62_125        5.25       1          0.695           0.0028          0.716           264.346
tt_1v62_m40        46.67      0          320.535         82.5231         183.029         55.2621
tt_1v98_125        3.71       1          0.553           0.0106          0.552           652.086
tt_1v98_m40        5.81       1          0.255           0.0026          0.26            305.3
tt                 6.63       1          0.482           0.0032          0.502           256.553
=================  =========  =========  ==============  ==============  ==============  =======

===========  =======  =======  =====
Corner       Samples  Settled  Yield
===========  =======  =======  =====
ff_1v98_125  40       40       1.000
sf_1v62_m40  40       0        0.000
ss_1v62_m40  40       0        0.000
tt           40       40       1.000
===========  =======  =======  =====

The settle row holds at the same 23 corners as in section 4.1, and
``settle_ok`` is the same at all 29. Against the fixed 50 ps step of the
run of commit 3b97f47, the settling times moved by 0.14 ns at most, and the
final errors by up to 0.24 mV at the fast hot corners, where the fixed step
was 0.2 mV from a 12.5 ps step (section 6.6). The four corners that settle
in time but end outside the band read 44.9 mV at ss_1v98_125 (22.4 mV
before), 33.2 mV at ss_1v62_125_rlow (40.2 mV), 14.9 mV at ff_1v62_m40 and
2.4 mV at ss_1v62_125. Where the output stalls short of the ideal output,
the final value moved with the step control by up to 22 mV. The yields of the 40-sample Monte Carlo are listed in the second table.

The static bench runs eleven cycles of a clock phase 1 and a 100 ns phase 2
over 0.4 V to 1.4 V in the order of the plan. It prints the largest error
against each sample's own ideal output, the level where it occurs, the gain
error from the two ends and the offset at 0.9 V.

=================  ========  =============  ==============  =========
Corner             error_mv  error_worst_v  gain_error_pct  offset_mv
=================  ========  =============  ==============  =========
ff_1v62_125        0.97      1.4            -0.09405        -0.51
ff_1v62_m40        28.658    1.3            3.82458         -5.0084
ff_1v98_125        0.774     1.4            -0.11828        -0.206
ff_1v98_125_rhigh  0.716     1.4            -0.11398        -0.1669
ff_1v98_125_rlow   0.838     1.4            -0.12179        -0.2567
ff_1v98_m40        0.289     1.4            -0.05705        -0.0222
ff_1v98_m40_rhigh  0.2787    0.4            -0.05047        -0.0227
ff_1v98_m40_rlow   0.325     1.4            -0.06076        -0.0307
fs_1v62_125        0.755     1.4            -0.04672        -0.5277
fs_1v62_m40        167.613   1.4            -5.92874        30.4627
fs_1v98_125        0.633     1.4            -0.0574         -0.3505
fs_1v98_m40        0.304     1.4            -0.02868        -0.1835
sf_1v62_125        0.731     1.4            -0.04272        -0.511
sf_1v62_m40        267.154   1.2            34.7847         -158.623
sf_1v98_125        0.562     1.4            -0.05284        -0.3002
sf_1v98_m40        0.202     1.4            -0.02768        -0.064
ss_1v62_125        4.457     1.2            0.39936         2.2443
ss_1v62_125_rhigh  0.768     1.1            -0.01454        -0.4816
ss_1v62_125_rlow   43.7614   0.4            -8.21904        -23.0878
ss_1v62_m40        295.519   1.3            45.4455         -150.427
ss_1v62_m40_rhigh  370.59    0.6            56.8962         -222.196
ss_1v62_m40_rlow   405.287   0.5            -12.9788        36.3404
ss_1v98_125        43.4856   0.9            4.49177         43.4856
ss_1v98_m40        0.854     1.1            0.13621         -0.327
tt_1v62_125        0.748     1.4            -0.04452        -0.5347
tt_1v62_m40        218.099   1              7.51827         -151.831
tt_1v98_125        0.599     1.4            -0.05417        -0.3376
tt_1v98_m40        0.256     1.4            -0.02811        -0.1243
tt                 0.451     1.4            -0.02761        -0.3581
=================  ========  =============  ==============  =========

The static row holds at 19 corners and misses the seven at 1.62 V and
-40 C, where the auto-zero rings (section 5.1), and three slow corners at
125 C where the step bench also ends short of the ideal output:
ss_1v98_125 (43.5 mV), ss_1v62_125_rlow (43.8 mV) and ss_1v62_125
(4.5 mV). Where the row holds, the largest error is 0.20 mV to 0.97 mV
and lies at 1.4 V at 16 of the 19 corners, at 0.4 V at ff_1v98_m40_rhigh,
and at 1.1 V at the two corners where the auto-zero rings. The highest,
0.97 mV at ff_1v62_125, lies 0.03 mV inside the limit. The auto-zero
settles there, and on copies of this run's folder ``trtol`` at 0.003 moved
the final values by 0.004 mV at most and read 0.967 mV, and a fixed 25 ps
step read 0.964 mV. ss_1v98_m40 (0.85 mV) and ss_1v62_125_rhigh (0.77 mV)
hold with about 0.2 mV of resolution, because the auto-zero still rings
there when S3 opens (section 6.5). The method's own schematic run read
1.038 mV at ff_1v98_125, and the extracted block reads 0.77 mV there.

The noise bench holds the phase 2 operating point with a noiseless 1 MOhm
resistor across the amplifier and reads the output noise at ``load``, and
in phase 1 the noise of the charge held on the summing node. Both are
referred to the stage input by the deck's own capacitors and integrated
from fclk / 3 to 10 GHz, and the kT/C of S1 and S4 at the run's own
temperature is added in power. ``trip_v`` and ``az_level_v`` are the
summing node's level at the two held points.

=================  =======  ==========  =======  =======  ========  ==========
Corner             vin_uv   sampled_uv  az_uv    amp_uv   trip_v    az_level_v
=================  =======  ==========  =======  =======  ========  ==========
ff_1v62_125        605.406  126.904     406.09   430.7    0.822704  0.822701
ff_1v62_m40        330.144  97.1113     225.727  220.481  0.743186  0.743186
ff_1v98_125        669.009  126.904     447.82   480.547  0.9635    0.963523
ff_1v98_125_rhigh  715.985  117.394     476.927  520.955  0.963632  0.963653
ff_1v98_125_rlow   626.023  137.791     425.57   437.96   0.963417  0.96344
ff_1v98_m40        579.559  97.1113     394.412  413.397  0.882861  0.882861
ff_1v98_m40_rhigh  577.08   89.8336     391.304  414.526  0.883293  0.883292
ff_1v98_m40_rlow   583.377  105.442     399.99   411.362  0.88238   0.882379
fs_1v62_125        447.432  126.904     292.283  314.103  0.868866  0.868866
fs_1v62_m40        285.36   97.1113     201.199  177.535  0.786936  0.786934
fs_1v98_125        486.743  126.904     328.775  335.74   1.01187   1.01187
fs_1v98_m40        443.268  97.1113     302.856  308.763  0.936176  0.936168
sf_1v62_125        457.994  126.904     305.089  317.135  0.766463  0.766461
sf_1v62_m40        271.404  97.1113     201.807  153.309  0.67767   0.67767
sf_1v98_125        482.792  126.904     323.919  334.754  0.909732  0.909731
sf_1v98_m40        415.12   97.1113     291.31   279.343  0.832033  0.832032
ss_1v62_125        585.605  126.904     429.017  377.853  0.810364  0.810364
ss_1v62_125_rhigh  483.762  117.394     310.344  352.039  0.810355  0.810355
ss_1v62_125_rlow   1559.09  137.791     1498.07  409.33   0.810373  0.810374
ss_1v62_m40        656.027  97.1113     620.331  190.081  0.721619  0.721618
ss_1v62_m40_rhigh  416.603  89.8336     363.155  183.321  0.721627  0.721625
ss_1v62_m40_rlow   748.584  105.442     714.553  196.655  0.721611  0.72161
ss_1v98_125        639.787  126.904     527.027  339.803  0.955948  0.955948
ss_1v98_m40        474.021  97.1113     349.309  305.366  0.878417  0.878417
tt_1v62_125        451.668  126.904     297.401  315.359  0.817979  0.817979
tt_1v62_m40        273.127  97.1113     196.769  162.633  0.732708  0.732706
tt_1v98_125        483.894  126.904     325.134  335.167  0.961247  0.961247
tt_1v98_m40        425.139  97.1113     293.76   291.578  0.884603  0.884603
tt                 436.947  110.185     296.717  301.232  0.841871  0.841868
=================  =======  ==========  =======  =======  ========  ==========

The noise row misses at every corner, by 21 uV at sf_1v62_m40 and with
437 uV at the typical corner. Section 6.2 gives the sources. The
worst corner, ss_1v62_125_rlow, reads 1498 uV of stored noise, where the
phase 1 loop peaks sharply near its crossover, as it does at the three
ss_1v62_m40 corners.

The supply bench runs ten 50 MHz cycles alternating between 0.4 V and
1.4 V after a 40 ns reference phase and two warm-up cycles, at a 100 ps
step. It prints the largest average ``vdd`` current over one clock period
and the peak current.

=================  =======  ========
Corner             iavg_ua  ipeak_ma
=================  =======  ========
ff_1v62_125        351.41   0.75576
ff_1v62_m40        87.6999  0.448266
ff_1v98_125        792.853  1.27851
ff_1v98_125_rhigh  779.241  1.2326
ff_1v98_125_rlow   809.417  1.29796
ff_1v98_m40        449.175  1.1085
ff_1v98_m40_rhigh  444.354  1.07064
ff_1v98_m40_rlow   455.008  1.13629
fs_1v62_125        272.798  0.663137
fs_1v62_m40        54.1021  0.455921
fs_1v98_125        665.396  1.18131
fs_1v98_m40        329.362  1.03307
sf_1v62_125        232.747  0.66489
sf_1v62_m40        40.779   0.309265
sf_1v98_125        607.111  1.12517
sf_1v98_m40        264.721  1.02136
ss_1v62_125        185.552  0.538314
ss_1v62_125_rhigh  182.242  0.535054
ss_1v62_125_rlow   192.608  0.535634
ss_1v62_m40        32.5012  0.29476
ss_1v62_m40_rhigh  35.9705  0.296527
ss_1v62_m40_rlow   31.4692  0.275911
ss_1v98_125        518.979  1.04916
ss_1v98_m40        213.065  0.9243
tt_1v62_125        253.06   0.640381
tt_1v62_m40        45.2898  0.420695
tt_1v98_125        637.59   1.13452
tt_1v98_m40        297.384  1.03077
tt                 247.633  0.79687
=================  =======  ========

The supply row holds at every corner, with 809 uA at ff_1v98_125_rlow,
where low R raises I_b. The current spreads 26 times between the slow cold
corners and the fast hot ones.

The start-up bench ramps ``vdd`` from 0 V in 100 ns with every node
discharged and the phases held off, then clocks four cycles between 1.3 V
and 0.7 V. ``cycles`` is the first cycle whose output at the end of its
9.5 ns phase 2 lies within 1 mV of the ideal, and reads 5 with
``settled`` = 0 where none of the four does.

=================  ======  =======
Corner             cycles  settled
=================  ======  =======
ff_1v62_125        1       1
ff_1v62_m40        5       0
ff_1v98_125        1       1
ff_1v98_125_rhigh  1       1
ff_1v98_125_rlow   1       1
ff_1v98_m40        1       1
ff_1v98_m40_rhigh  1       1
ff_1v98_m40_rlow   1       1
fs_1v62_125        1       1
fs_1v62_m40        5       0
fs_1v98_125        1       1
fs_1v98_m40        1       1
sf_1v62_125        1       1
sf_1v62_m40        5       0
sf_1v98_125        1       1
sf_1v98_m40        1       1
ss_1v62_125        1       1
ss_1v62_125_rhigh  1       1
ss_1v62_125_rlow   5       0
ss_1v62_m40        5       0
ss_1v62_m40_rhigh  5       0
ss_1v62_m40_rlow   5       0
ss_1v98_125        5       0
ss_1v98_m40        1       1
tt_1v62_125        1       1
tt_1v62_m40        5       0
tt_1v98_125        1       1
tt_1v98_m40        1       1
tt                 1       1
=================  ======  =======

The block settles in its first cycle at 20 corners. The nine where no cycle
settles are the seven at 1.62 V and -40 C and the two slow corners at 125 C
that also stall in the step bench, ss_1v98_125 and ss_1v62_125_rlow. The
start-up row is a stretch row and gates nothing.

4.4 Monte Carlo of 500 samples
------------------------------

``STARAMP_JOBS=5 make mc``, in the working tree of commit e42d490 with the
``make mc`` code of commit 4129883, ran ``signoff sim signoff/ringamp.toml
step --corner C --samples 500 -j 5`` on the extracted block at the four
yield corners of the locked limits in turn, 2000 mismatch samples with
signoff's fixed seeds. It took 2695 s on five workers, while the test
suites, a 2-core CI run and a probe on one core shared the machine for
about 20 of its 45 minutes. The yields that signoff
wrote, with the 95 % Wilson intervals that ``bin/staramp mc`` put around
them, are listed below.

===========  =======  =======  =====  ================
Corner       Samples  Settled  Yield  95 % interval
===========  =======  =======  =====  ================
tt           500      495      0.990  0.9768 to 0.9957
ss_1v62_m40  500      0        0.000  0.0000 to 0.0076
sf_1v62_m40  500      0        0.000  0.0000 to 0.0076
ff_1v98_125  500      474      0.948  0.9249 to 0.9643
===========  =======  =======  =====  ================

The typical corner holds the 0.95 row with its whole interval. Its five
misses (samples 29, 32, 305, 340 and 400) settle in 11.1 ns to 14.5 ns and
end 1.00 mV to 1.11 mV from the ideal output, just outside the band, beside
0.477 mV for the nominal sample. The cold corners settle no sample: at
ss_1v62_m40 every sample is still ringing at 47.1 ns to 49.9 ns of the
50 ns phase, with 7.9 mV to 672 mV of final error, and at sf_1v62_m40 at
44.9 ns to 49.8 ns with 91 mV to 735 mV, for the reason of section 5.4.

ff_1v98_125 misses the row: 474 of 500 is 0.948, and the interval reaches
from 0.925 to 0.964, so the yield there may lie on either side of 0.95. The
40 samples of CI read 39 of 40 there and pass. All 26 misses settle in
13.8 ns to 20.9 ns, within the window, and end 1.00 mV to 1.42 mV from the
ideal output, beside 0.706 mV for the nominal sample: the nominal final
error at ff_1v98_125 already uses 71 % of the band, and the spread under
mismatch carries about one sample in twenty past it. The settle row is
therefore met at ff_1v98_125 in CI but not with the stated confidence, and
its pending row says so.

The samples of ``signoff sim`` are those of ``signoff run``: ``signoff sim
signoff/ringamp.toml step --corner tt --samples 40 -j 1`` in the CI clone of
commit 10034f0 gave the settling time of each of its 40 samples to the last
digit of the CI run's, with samples 29 and 32 missing in both, and the same
two samples miss among the first 40 of the 500 above. The Wilson interval is
held to a hand value at 495 of 500 and at 40 of 40 in ``tests/mc.test``
(mc-1.1 and mc-1.2); the first is the typical corner's figure above.

5 Cold-corner study
===================

5.1 Why the cold corners fail
-----------------------------

At ss and -40 C the thresholds of the input pair add up to more than the
1.62 V supply. The operating point of the hand-sized block in unity feedback
(``ngspice -b`` with ``.op``, ``in`` tied to ``out`` and 1 pF on ``out``)
reads V_th = 0.817 V for M1 and 0.884 V for M2, 1.70 V in all. Every path
that stacks an n and a p channel across the supply then sits in weak
inversion at its balance point. Stage 1 carries 5.3 uA, stage 2 0.93 uA, the
output stage 0.40 uA and the bias branch 0.38 uA, against 97 uA, 15 uA,
6.7 uA and 4.9 uA at the typical corner, and the block draws 7.0 uA.

The step deck of the hand sizes at ss_1v62_m40 in schematic, with its
waveforms written out, shows why that stops the ring. The output gates
``vp`` and ``vn`` lie only 5 mV to 10 mV apart, because the bias branch leaves
13 mV across R_b, and stage 2 needs about 5 ns to swing them. The output
overshoots during that delay and the ring oscillates with a period of about
12 ns in both phases, so the auto-zero of phase 1 never settles.

5.2 Attempts
------------

Four attempts were made, each from the last. Each is a sizes file of commit
ebccaf5 (folder ``doc/study`` there), whose netlister knows the floor
reference, the mirrored clamp and the stage 2 floor. The devices that they add
are listed below.

=========  =====  ====================================================================
Device     Type   Function
=========  =====  ====================================================================
R_f        poly   floor reference resistor from ``vdd`` to ``bf``, res_xhigh_po segments
M13        n      floor reference diode, I_f = (VDD - V_GS13) / R_f
M14, M15   p, n   copy of I_f into the p diode M14
M11, M12   n, p   stage 1 clamp, copies of M13 and M14, limits stage 1 at fast corners
M16, M17   n, p   I_f less eight copies of I_b, into the floor diode M18
M18 - M20  n, p   floor diodes for the n and the p side
M21, M22   n, p   stage 2 floor tails beside M7 and M8
=========  =====  ====================================================================

The floor current is the larger of zero and I_f less eight times I_b, so it
fills in for the bias branch where the branch has no headroom and fades at
the corners where it has. In schematic study runs outside the repository, a
floor without the subtraction grew with the supply and widened the dead zone
until the fast corners stalled short of the ideal output.

Each attempt ran with ``tclsh bin/staramp netlist doc/study/NAME.sizes.tcl``
and ``signoff sim -j 8 --schematic --samples 0 signoff/ringamp.toml step`` at
commit ebccaf5, at all 29 corners in schematic. The results are listed
below, with the hand sizes on the extracted netlist for comparison.

==================  =======================================  =======  =========================  ======================
Attempt             Change                                   Corners  Worst settling             Largest ``iavg_ua``
==================  =======================================  =======  =========================  ======================
Hand sizes          extracted netlist, commit 3c6a552        22       ss_1v62_m40, 99.8 ns       372 at ff_1v98_125_rlow
1 clamp             stage 1 at 12 and 24 um, clamp of 24     22       ss_1v62_m40_rlow, 92.1 ns  593 at ff_1v98_125_rlow
                    copies of M13 and M14, 14 R_f segments
2 floor             stage 2 floor of 4 copies of M18         23       ss_1v62_m40, 99.9 ns       624 at ff_1v98_125_rlow
3 narrower outputs  M5 at 1.5 um, M6 at 0.8 um               24       ss_1v62_m40_rlow, 28.0 ns  605 at ff_1v98_125_rlow
4 longer outputs    M5 and M6 at L = 0.35 um                 25       ss_1v62_m40_rlow, 25.1 ns  596 at ff_1v98_125_rlow
==================  =======================================  =======  =========================  ======================

The clamp alone changed nothing at the cold corners, because stage 2, not
stage 1, is starved there. The floor met ff_1v62_m40 and brought tt, sf and
fs at 1.62 V and -40 C into the window, with 1.2 mV to 70 mV of error left by
the auto-zero. The narrower outputs cut the overshoot and met those three,
but left ff_1v98_125_rlow and ff_1v98_m40_rlow 1.03 mV and 1.08 mV short of
the ideal output. The longer outputs recovered ff_1v98_125_rlow with their
static gain, not ff_1v98_m40_rlow (1.07 mV), and left the three ss_1v62_m40
corners with 10 mV to 100 mV of error. The largest step-bench current of any
attempt was 624 uA, under the 1000 uA of the supply row, whose own bench is
not built yet.

5.3 After extraction
--------------------

Attempts 3 and 4 were drawn by the layout generator of commit ebccaf5, passed
DRC and LVS (918 um2 and 920 um2), and ran on the extracted netlist with
``signoff sim -j 8 --corner ... --samples 0 signoff/ringamp.toml step`` after
``signoff run --only drc,lvs,pex``. The figures are listed below.

=================  ======================  ======================
Corner             Attempt 3               Attempt 4
=================  ======================  ======================
tt                 13.2 ns, 0.47 mV        17.9 ns, 0.40 mV
ff_1v98_125        14.7 ns, 0.54 mV        20.3 ns, 0.46 mV
ff_1v98_125_rlow   12.5 ns, 0.59 mV        17.4 ns, 0.54 mV
ff_1v62_m40        18.3 ns, 4.0 mV         20.3 ns, 3.9 mV
fs_1v62_m40        26.1 ns, 73 mV          25.6 ns, 49 mV
sf_1v62_m40        41.7 ns, 169 mV         28.9 ns, 92 mV
tt_1v62_m40        32.7 ns, 126 mV         27.2 ns, 43 mV
ss_1v62_m40        99.9 ns, 416 mV         99.9 ns, 328 mV
=================  ======================  ======================

None of the five cold corners survives extraction. The auto-zero of phase 1
rings again, with residuals of 0.8 mV to 176 mV at the summing node. The
netlister of that commit wrote no drain and source areas, so the schematic
runs left out the junction capacitance of every drain, and the extraction
added the wiring on top. Both slowed stages 1 and 2 by more than the cold-
corner margin of the schematic runs. One step run at the typical corner on
an extracted netlist of this topology took 96 s of one core (``signoff sim
-j 1 --corner tt --samples 0 signoff/ringamp.toml step`` in the working copy
just before commit ebccaf5, with stage 1 at 24 um and 48 um), against 27 s
for a run of the hand sizes in the CI run of commit 3c6a552, and the 189
runs of CI on 2 cores could not hold that. The hand sizes therefore stay the
block, and the study's netlister and layout generator remain at commit
ebccaf5.

5.4 What stops the cold corners
-------------------------------

The limit is the supply against the sum of the thresholds. At ss, 1.62 V
and -40 C, V_thn + \|V_thp\| = 1.70 V, so every CMOS stage of the ring balances
in weak inversion, stage 2 cannot carry more than the few microamperes that
M3 and M4 pass at the trip point of stage 1 whatever its tails offer, and the
dead zone that the bias branch sets falls to about 13 mV. In unity feedback
through S3 during phase 1 the loop then rings, and four attempts that moved
currents, widths and lengths within the plan's devices and topology did not
stop it after extraction.

Two schematic probes of commit 6fd1b41 show the ways out. Each replaced the
block of attempt 3 in ``build/netlist/ringamp.spice`` and ran with
``signoff sim -j 8 --schematic --corner ... --samples 0 --out build/probe_NAME
signoff/ringamp.toml step``. Their figures are listed below.

=================  ======================  ======================  ======================
Corner             Attempt 3               Split stage 2 gates     Low-threshold devices
=================  ======================  ======================  ======================
ss_1v62_m40        25.5 ns, 62.5 mV        17.3 ns, 6.6 mV         6.3 ns, 0.26 mV
ss_1v62_m40_rhigh  24.4 ns, 44.0 mV        18.3 ns, 3.2 mV         6.7 ns, 0.24 mV
ss_1v62_m40_rlow   28.0 ns, 121 mV         15.4 ns, 21.5 mV        5.8 ns, 0.29 mV
sf_1v62_m40        12.2 ns, 0.08 mV        9.6 ns, 0.26 mV         5.5 ns, 0.29 mV
tt_1v62_m40        10.4 ns, 0.35 mV        8.2 ns, 0.23 mV         7.6 ns, 0.37 mV
tt                 8.4 ns, 0.30 mV         9.2 ns, 0.38 mV         12.0 ns, 1.46 mV
ff_1v98_125        9.8 ns, 0.96 mV         10.5 ns, 0.97 mV        17.0 ns, 2.86 mV
=================  ======================  ======================  ======================

The split-input structure of "Ring amplifiers for high speed pipeline
assisted SAR ADCs", section 4.1, stores an offset between the two halves of
stage 1 on their input capacitors. The probe stands for it with ideal 50 mV
sources that lift the gate of M3 and lower that of M4, which gives stage 2
the overdrive that the supply denies it. It settles all three ss_1v62_m40
corners inside the window, but leaves 3 mV to 22 mV of error, so the stored
offset would need its own sizing against the auto-zero. The probe with
nfet_01v8_lvt and pfet_01v8_lvt devices (the pfet at L = 0.35 um) for M1 to
M6 settles every cold corner that it ran in under 8 ns within 0.4 mV, and
misses tt and ff_1v98_125 only because its output stage was not resized. The
low-threshold devices are the stronger way out, but they are not among the
plan's devices, so they need a change of the plan before a block can use
them. Both probes
ran in schematic only and hold ideal or untuned parts.

6 Bench checks
==============

6.1 Hand checks
---------------

The tests named below hold each kind of figure that the benches print to a
hand value or a second simulation at one point, each tight enough to catch
a factor of 2. The runs are schematic
runs of the tool's own decks at the typical corner unless the row says
otherwise.

===================================  =====================  =====================  ==========================
Figure                               Bench                  Hand or second run     Test
===================================  =====================  =====================  ==========================
``sampled_uv``                       110.185 uV             110.185 uV, k T / C_s  noise-4.1
                                                            and k T C_f / C_s^2
``sampled_uv`` at 125 C over 27 C    ratio of sqrt(T)       within 1e-4            noise-3.4
``amp_uv``, stand-in of 100 uS       within 5 %             k T R g_m / (beta      noise-3.1
with a noisy 1 MOhm input                                   C_eff) C_f / C_s
``az_uv``, same stand-in             within 5 %             k T R g_m / (C_s +     noise-3.2
                                                            C_f), referred
``amp_uv``, trapezoid sum            stand-in               ngspice's integral,    noise-3.5
                                                            within 0.1 %
``amp_uv``, block                    312 uV                 127 uV, equation 3.6   noise-4.2, listed miss
                                                            with g_m from ``.op``
thermal noise of M1 and M2 alone     138 uV                 127 uV                 noise-4.3
``iavg_ua``                          260.1 uA               272.1 uA, quiescent    supply-3.1
                                                            253.2 uA and 0.378 pC
                                                            a cycle
``offset_mv``, stand-in trip level   each sign, within      +2.00 mV and -2.00 mV  static-3.1, static-3.2
1.102 V and 0.698 V                  0.3 mV
===================================  =====================  =====================  ==========================

Equation 3.6 of "Ring amplifiers for high speed pipeline assisted SAR
ADCs" counts the input inverter alone, and its thermal part agrees within
10 %. The bench counts every source of the stage, and the rest is the
subject of section 6.2. The supply estimate adds the charge that the rising
cycle's phase 2 moves onto C_L and the feedback network to the quiescent
current of the block in unity feedback. It lies 5 % above the bench,
because the output device M5 carries about 20 uA of the quiescent current
and gives part of it up while the output falls.

6.2 Noise sources
-----------------

The noise summary of the phase 2 analysis at the typical corner in
schematic gave the contributions below, referred to the stage input over
the bench's band. They come from ``ngspice -b`` on the tool's own noise deck
with a summary of every device, in the working tree of commit 5033773 with
the band of commit e828904 and the 1 GOhm hold of the first deck, which
reads the total 0.03 % from the 1 MOhm hold.

======  ===========  ================================
Device  Input (uV)   Part
======  ===========  ================================
M10     179          bias diode, 160 uV thermal
M1      156          113 uV thermal, 107 uV flicker
M9      100          bias diode
M7      88           stage 2 tail
S2      87           switch of C_s to ``vcm``
M2      80           input inverter
======  ===========  ================================

The bias branch outweighs the input inverter. The noise current of the
diodes M9 and M10 is copied m = 8 times into the tails of stage 2, and the
input stage at L = 0.15 um has too little gain to keep it off the input.
The hand analysis of the budget counted the input inverter alone and
predicted 350 uV for these sizes, so the method's noise step sized M1 and M2
against the wrong sources. Bringing the row in needs a smaller mirror ratio
or a filtered bias, more gain in stage 1 and a wider S2, which belong to the
sizing method.

The band starts at fclk / 3, where the weight 4 sin^2(pi f T) of the
auto-zero's subtraction, with T half a clock period, crosses one. From
1 kHz instead, the flicker noise that the auto-zero removes would count and
the typical corner would read 481 uV against 434 uV in the same schematic
runs.

6.3 Held operating point
------------------------

With a noiseless hold of 1 GOhm, the operating points of the two phases lay
up to 1.4 V apart at 11 of the 29 corners on the extracted netlist
(``signoff sim signoff/ringamp.toml noise --samples 0 -j 6`` in the working
tree of commit 5033773 with the trapezoid sum added), one of
them a false solution with the output stage off. A 1 MOhm hold and source
stepping without gmin stepping put the two points within 25 uV of each
other at every corner of the run of section 4.3. At the typical corner in
schematic the held summing node lies within 10 uV, and the supply current
within 1 %, of the end of a settled 100 ns phase 2 (noise-5.1). The same
hold made noisy adds about 10 uV at the input in the bench's band, 0.1 uV
to the typical corner's total (noise-5.3).

6.4 Integration of the spectra
------------------------------

ngspice's own noise totals integrate each source apart. On the extracted
netlist they read NaN at 17 of the 29 corners (``signoff sim
signoff/ringamp.toml noise supply startup --samples 0 -j 6`` at commit
5033773). In the run that was traced,
the quarter-width block at the typical corner, one wire resistor with both
ends on ``vss`` had a density of zero and its integral was NaN. At ss_1v62_m40 in schematic (``ngspice -b`` on the tool's own deck of the
same working tree),
where the phase 1 loop peaks within 1 % of 85 MHz, they read the held
charge at 456 uV against 800 uV for the trapezoid sum of the same run's
spectrum, which moved by 0.01 % from 1000 to 16000 points a decade. The
bench therefore integrates the summed spectrum by trapezoids, on 250 points
a decade, within 0.1 % of 16000 points at that corner. On the smooth
spectrum of a stand-in both integrals agree within 0.1 % (noise-3.5).

6.5 Time step of the static bench
---------------------------------

The static bench reads each final value at the end of a 100 ns phase 2, so
it spends most of its run where the output rests. With a fixed 50 ps step
its runs took a median of 81 s of one core in the 2-core CI run of commit
ebc0474, over a quarter of the CI time. Its deck now lets ngspice choose the
step from its truncation-error estimate, with ``trtol`` at 0.01 instead of
the default 7 and at most 1 ns. The settings below were run with ``ngspice
-b`` and signoff's start-up file on copies of the extracted static run
folders of signoff's run at commit e828904. Each entry is the largest
distance, over the eleven samples, of a final value from the same sample at
a fixed 25 ps step.

=====================  =====  ===========  ===========  ===========  =================  ===========
Step (mV from 25 ps)   tt     ff_1v98_125  tt_1v98_125  ff_1v98_m40  ss_1v62_125_rhigh  ss_1v98_m40
=====================  =====  ===========  ===========  ===========  =================  ===========
fixed 50 ps            0.140  0.171        0.143        0.231        0.100              0.331
trtol 0.1, up to 1 ns  0.025  0.077        0.108        0.065        1.007              1.357
trtol 0.03             0.032  0.050        0.029        0.046        0.412              0.606
trtol 0.01             0.032  0.035        0.015        0.025        0.220              0.297
trtol 0.003            0.029  0.029        0.010        0.016        0.083              0.123
=====================  =====  ===========  ===========  ===========  =================  ===========

Cutting ``trtol`` from 0.01 to 0.003, which shortens the step to 0.55 of its
length where the error estimate sets it (at second order the step goes with
the square root of ``trtol``), moved the final values by 0.006 mV to 0.010
mV at the first four corners, against the 0.05 mV that the plan asks of a
setting. A fixed step did not converge there: 50 ps lay 0.14 mV to 0.23 mV
from 25 ps, in one direction at every sample of the typical corner. At
ss_1v62_125_rhigh and ss_1v98_m40 the cut moved them by 0.136 mV and 0.176
mV. The waveforms of the 50 ps runs give the cause: at both corners the
whole amplifier in unity feedback still rings at the end of phase 1, with a
period near 1 ns and 0.3 mV to 1.5 mV on the summing node, so the charge
that S3 leaves depends on the phase of the ringing when it opens. The output
of phase 2 stays within 5 uV from 20 ns to 100 ns at ss_1v98_m40, where the
summing node ends within 3 uV at every step, so the final values differ only
by the charge held. The bench's resolution is therefore about 0.01 mV where
the auto-zero settles and 0.2 mV where it rings. A fixed step resolves the
ringing no better, since 50 ps lay 0.10 mV and 0.33 mV from 25 ps there,
and runs on copies of the run folders of commit 95200ff read 0.856 mV,
0.801 mV, 1.136 mV and 3.522 mV at ss_1v98_m40 for 25 ps, 50 ps, 100 ps and
200 ps.

The setting costs less than the fixed step. Run side by side on six
cores, one run to a core, the typical corner took 34.2 s at ``trtol``
0.01 against 82.8 s at 50 ps (9897 time points against 25761), and
ss_1v98_m40 took 52.0 s against 89.3 s. ``trtol`` 0.003 took 48.5 s and
66.4 s. The bench takes 0.01, whose resolution is a fifth of the fixed
step's where the auto-zero settles.

6.6 Time step of the step bench
-------------------------------

The step deck had a fixed 50 ps step, and its final values did not
converge either. It now takes the static deck's setting, ``trtol`` at 0.01
up to 1 ns, and resamples its vectors onto the 10 ps output grid with
``linearize`` before it reads them, so the settling time is still read from
the last sample outside the band. The settings below were run with
``ngspice -b`` and signoff's start-up file on copies of the extracted step
run folders of signoff's run of the working tree of commit 3b97f47 (50 ns
measured phases). Each entry is the distance of the rising and the falling
final value from the same run at a fixed 12.5 ps step, in mV.

======================  ============  ============  ============  =================
Step                    tt            ff_1v98_125   ss_1v98_m40   ss_1v62_125_rhigh
======================  ============  ============  ============  =================
fixed 50 ps             0.014, 0.029  0.198, 0.197  0.040, 0.231  0.073, 0.068
fixed 25 ps             0.039, 0.031  0.031, 0.028  0.072, 0.136  0.013, 0.018
trtol 0.01, up to 1 ns  0.020, 0.008  0.002, 0.009  0.025, 0.309  0.186, 0.135
trtol 0.003             0.016, 0.003  0.002, 0.001  0.001, 0.153  0.074, 0.070
======================  ============  ============  ============  =================

At tt and ff_1v98_125, where the auto-zero settles, cutting ``trtol`` from
0.01 to 0.003 moved the final values by 0.008 mV at most, and the setting
lies within 0.02 mV of 12.5 ps. The fixed 50 ps step lay 0.2 mV from it at
ff_1v98_125, a fifth of the settling band. At the two corners where the
auto-zero still rings when S3 opens, the cut moved them by 0.024 mV to
0.156 mV, so the step bench, like the static bench, resolves its final
values to about 0.2 mV there. ``settle_ns`` moved by 0.02 ns to 0.05 ns
between the settings and from 12.5 ps, within the 50 ps of the old step's
sampling. The method's run of the default specification with the new deck
chose the same sizes (``bin/staramp size`` in the working tree of commit
ca234a9).

The step deck's two measured phases 2 last 50 ns, twice the settling
window, instead of 100 ns. Runs of the extracted step deck at all 29
corners with the two lengths (copies of the run folders of the run of
commit e828904, at its fixed 50 ps step) read the same ``settle_ns``,
``settle_ok``, ``phase_error_mv`` and ``az_residual_mv`` at every corner
where both steps settle, and ``final_error_mv`` within 0.001 mV there. The
figures changed only at the seven corners at 1.62 V and -40 C, which end
outside the band in either phase and where the settling time reads up to
the phase's length, and none of them moved across a limit.

6.7 Time step of the supply bench
---------------------------------

The supply bench integrates the charge of each cycle and takes a 100 ps
step. Against a 50 ps step (the run of commit e828904), ``signoff sim
signoff/ringamp.toml supply --samples 0`` at commit ebc0474 read
``iavg_ua`` within 0.7 % at every corner and 809.4 uA at
ff_1v98_125_rlow, and ``ipeak_ma`` within 9 %.

7 Misses
========

The settle row holds at 22 of the 29 corners on the extracted netlist and
misses the seven at 1.62 V and -40 C, where the supply leaves the ring
without the overdrive that it needs (section 5.4). ff_1v62_125 settles in
time but ends 1.30 mV from its ideal output, because the wiring of vp and vn
slows a stage 2 that step 5 cut to m = 3 (section 4.1). The yield row misses
at ss_1v62_m40 and sf_1v62_m40, and holds at tt with 38 of 40 samples. Both
rows stay in ``signoff/pending`` with these figures. The static row misses
at the seven cold corners and at ff_1v62_125, ff_1v98_125_rhigh and
ff_1v98_m40_rhigh, each at 1.4 V, and the noise row at 28 corners, so both
stay in ``signoff/pending``. Between the corners, at a lower supply or
temperature than a corner that meets a row, the static row fails (for example
at tt, 1.62 V and 27 C, and at ss, 1.8 V and -40 C), because the auto-zero
does not settle within the 50 MHz phase 1 when the stage 2 current is low,
and so does the settle row (at tt, 1.7 V and -40 C), where the low stage 2
current also leaves the step ringing past the window, as in section 5.4. The
supply row holds at every corner.

The planted fault ``tests/faults/quarter_input.patch`` cuts M1 and M2 to a
quarter of their width in the sizes file, so the netlist and the layout
both carry it. On the extracted netlist of the block of k = 1 and m = 8
(``signoff sim signoff/ringamp.toml noise --samples 0`` in a patched copy
of the working tree of commit e828904) it raised the noise bench from
437 uV to 762 uV at the typical corner and from 271 uV to 477 uV at the best
corner. The committed block holds the noise row only at ss_1v62_m40_rhigh,
where it does not settle, so the row fails without the fault. The fault
therefore has no passing row of a working block to fail, gets no
``[[fault]]`` entry, and stays in ``signoff/pending`` with both figures.

The fault that shorts R_dz stays in ``signoff/pending`` as well: the
shorted block fails no design corner that the chosen k passes, and is
faster after extraction (section 3.5).

The method's own acceptance misses at the two cold design corners in
schematic, where its choice settles in 48.78 ns and 47.48 ns. It holds at
tt, ff_1v98_125 and ff_1v62_125 in schematic, but the extracted block misses
ff_1v62_125, so its pending row stays open as not met.

The stretch row of the 9.5 ns phase error holds at 3 corners and misses at
26, the worst at ss_1v62_m40_rhigh with 610 mV, and the start-up stretch row
misses at 16 corners: the block settles in 6.9 ns to 19.1 ns, mostly past
the 9.5 ns phase.

8 Observations
==============

The auto-zero switch S3 leaves an offset that depends on the output
impedance of the amplifier, because that impedance sets how the channel
charge of S3 splits when it opens. With the stand-in amplifier of
``tests/step.test``, a 10 mS transconductor, the dummies sized for the ring
amplifier leave 1.73 mV of final error (``final_error_mv`` of the runs
``rise_slow`` and ``fall_slow`` in that test). The ring amplifier's own
offset is within the 1 mV band at 22 corners, but the split is a second
order effect that a differential stage or a smaller S3 would remove.

The planted fault that shorts R_dz in the netlist and the layout
(``tests/faults/short_dead_zone.patch``) did not fail the settle row with the
hand sizes either. In ``signoff sim -j 1 signoff/ringamp.toml step --samples 0``
on a patched copy of commit a634614, the shorted block settled at the same 22
corners as the unpatched one, in 7.125 ns at the typical corner against
8.475 ns, with 0.509 mV of final error. Both blocks settle as three-stage
amplifiers whose dominant pole is the load, and the dead zone does little of
the work that the architecture gives it (section 3.5).

The final value of a step moves by about 0.2 mV with the simulator's time
step. The step deck of the hand sizes at the typical corner in schematic, run
by ``ngspice -b`` on the tool's own deck of commit b8827ca with the maximum
step changed, read the figures below. Figures of a few tenths of a millivolt,
and the 0.03 mV limit of the auto-zero residual, therefore lie near the
resolution of the benches.

=====================  ==============  ==============  ==============
Maximum step           error_rise_mv   error_fall_mv   az_residual_mv
=====================  ==============  ==============  ==============
25 ps                  -0.192          0.022           0.0124
50 ps, the bench's     -0.079          0.132           0.0113
100 ps                 0.144           0.224           0.0028
50 ps with gear        -0.018          0.196           0.0003
=====================  ==============  ==============  ==============

Until commit fc254e6 the schematic runs of the tool left out the junction
capacitance of the drains, so a size chosen on them could miss after
extraction, as the cold-corner attempts did. The netlister now writes the
drain and source areas and perimeters of every device from the fingers and
shared diffusion that the layout generator draws. For M1 (nf = 2) they
equal the sums over its two fingers of Magic's extraction in the sign-off
run of section 4.1, AD 1.32 um2, PD 8.66 um, AS 2.48 um2 and PS 17.24 um, and
for M3 (nf = 2 of 1.5 um) AD 0.495 um2, PD 3.66 um, AS 0.93 um2 and PS
7.24 um. The table below compares the step figures of the committed block
in schematic without the areas, in schematic with them, and extracted. The
schematic rows are those of ``tclsh doc/junction_areas.tcl
design/ringamp.sizes.tcl tt ff_1v98_125 sf_1v62_m40`` with
``STARAMP_JOBS=2`` in the working tree of commit 10034f0, and the extracted
rows those of the sign-off run of section 4.1.

==============  ============  =========  =========  ===============  ===============
Corner          Netlist       Rise (ns)  Fall (ns)  Rise error (mV)  Fall error (mV)
==============  ============  =========  =========  ===============  ===============
tt              no areas      9.050      9.060      -0.139           0.061
tt              areas         7.140      7.640      -0.262           -0.052
tt              extracted     12.630     12.930     -0.477           -0.264
ff_1v98_125     no areas      10.000     11.840     -0.137           0.382
ff_1v98_125     areas         10.500     10.570     -0.248           0.268
ff_1v98_125     extracted     14.550     14.400     -0.706           0.229
sf_1v62_m40     no areas      49.120     46.050     -109.162         852.452
sf_1v62_m40     areas         39.900     47.480     -15.065          -29.793
sf_1v62_m40     extracted     48.670     46.950     -69.266          305.012
==============  ============  =========  =========  ===============  ===============

The areas move the schematic figures by up to 1.9 ns and 0.12 mV where the
block settles, but not towards the extracted ones: at tt they make it
faster, and the extracted block is slower than either by 2.6 ns to 5.5 ns.
The wiring of section 4.1, not the junctions, makes most of that gap. At
sf_1v62_m40 no netlist settles, and the final errors of a block that still
oscillates at the end of the phase say only that.

9 Settling model
================

9.1 Model
---------

``views/ringamp_settle.va`` reproduces the block's settling times within
20 % and its supply current inside the step testbench's stage. Its input
error against a trip level, a share of the supply, drives an internal node
through a first-order lag of time constant ``tdelay``. That node sets the
output current, up to ``islew_rise`` sourced from ``vdd`` and ``islew_fall``
sunk into ``vss``, with a small-signal transconductance ``gm``. In the
stage, ``gm`` with the load and ``tdelay`` sets the damping of the settling
tail. A static error, given as an input-referred error at the two step
levels (``error_rise`` at 1.3 V and ``error_fall`` at 0.7 V) and zero at the
auto-zero level, sets the final value of each edge, and ``idd`` is the
supply current beside the output current. The model has no absolute delay
element, because OpenVAF compiles ``absdelay`` but ngspice 45 stopped with a
segmentation fault on the first test deck that used it.

The model's output is an ideal current source without conductance,
capacitance or limit at the rails, so out runs past the rails whenever no
switch holds it, in each non-overlap gap and at an operating point with every
switch open. Its final errors hold only in that stage with nothing else on
out. The block's static error is the one of section 5 of the ringamp
datasheet.

9.2 Fit
-------

``bin/staramp views`` runs the step deck on signoff's extraction of the
block (``signoff extract``) at the five design corners, with signoff's own
model lines and ngspice settings, so that its figures equal those of the
sign-off run. It fits the model at tt and at the design corner whose slower
edge settles last within the window. At commit fccd1cb that corner is
ff_1v62_125 (19.06 ns), since ss_1v62_m40 and sf_1v62_m40 do not settle.
A Nelder-Mead search over the logarithms of ``islew_rise``, ``islew_fall``,
``gm`` and ``tdelay``, at most 60 runs at each corner, matches the settling
time and slewing time of each edge and, with a tenth of the weight, its
overshoot. Three linear corrections then set ``error_rise``, ``error_fall``
and ``idd`` from the final errors and the average supply current. The fit
took 69 s on two workers (``STARAMP_JOBS=2``) at commit 8ab12b9, which
wrote the same model and cards as fccd1cb.

The table below compares the committed model, run by ``bin/staramp views
--check`` with each card inside the step deck, with signoff's extracted step
run of the sign-off run of commit fccd1cb.

===========  ==============  =========  =======  ============
Corner       Figure          Extracted  Model    Difference %
===========  ==============  =========  =======  ============
tt           settle_rise_ns  12.63      12.12    -4.0
tt           settle_fall_ns  12.93      12.71    -1.7
tt           error_rise_mv   -0.477     -0.477   +0.0
tt           error_fall_mv   -0.2641    -0.2584  +2.2
tt           iavg_ua         213.602    213.591  -0.0
ff_1v62_125  settle_rise_ns  19.06      16.71    -12.3
ff_1v62_125  settle_fall_ns  18.47      17.25    -6.6
ff_1v62_125  error_rise_mv   -0.357     -0.378   -5.9
ff_1v62_125  error_fall_mv   -1.302     -1.2607  +3.2
ff_1v62_125  iavg_ua         300.264    300.238  -0.0
===========  ==============  =========  =======  ============

9.3 Where the model departs
---------------------------

The model settles 12 % early on the rising edge at ff_1v62_125. The
extracted waveform of that corner, written with ``wrdata`` from signoff's
deck of the sign-off run of commit bdee977 (the same block), shows why. Its rising output peaks 71 mV over its final value
at 4.5 ns and then rings at -12 mV, +2.1 mV and -0.5 mV at about 9.5 ns,
16 ns and 22.5 ns. The first half period lasts 5 ns and the later ones
6.5 ns, while the decay from peak to peak falls from six times to four
times. At tt the half periods grow from 3 ns to 5 ns. The ring amplifier
slows as it settles, because its output stage enters the dead zone and its
transconductance falls, and one linear damping can follow either the first
overshoot or the tail but not both. With equal weights on the settling
time, the slewing time and the overshoot, the search left both settling
times at ff_1v62_125 16 % to 19 % short. The overshoot therefore has a
tenth of the weight, and the model's overshoots are the ones that give. In
the fit's last runs at commit fccd1cb they read 125 mV against 89 mV rising
at tt, and 116 mV against 71 mV at ff_1v62_125.

9.4 Swapped edges
-----------------

The model with ``islew_rise`` and ``islew_fall``, and ``error_rise`` and
``error_fall``, exchanged misses the comparison at both corners
(``tests/views.test``). In runs of the check's decks at commit fccd1cb with
the two pairs exchanged, tt is caught by the final errors alone:
-0.291 mV against -0.477 mV rising and -0.008 mV against -0.264 mV falling,
while its settling times of 11.73 ns and 13.28 ns lie within 8 % of the
extracted 12.63 ns and 12.93 ns. At ff_1v62_125 its final errors are
-4.48 mV and +6.84 mV against -0.357 mV and -1.302 mV.

10 Noise
========

10.1 Sources of the block
-------------------------

The per-device noise summary below is of the extracted block of commit
fccd1cb (k = 1.5, m = 3), from ``tclsh doc/noise_summary.tcl --deck`` on
signoff's noise decks of that commit's sign-off run. Each figure is one
device's noise at the stage input, integrated by ngspice over the bench's
band, with the fingers of one device added in power. The table gives the
devices above 20 uV at tt and at ff_1v98_125, phase 2 and phase 1.

======  ==============  ==============  ==================  ==================
Device  tt, phase 2     tt, phase 1     ff_1v98_125, ph. 2  ff_1v98_125, ph. 1
======  ==============  ==============  ==================  ==================
M10     269.2           244.3           732.3               703.4
M9      154.7           140.8           389.7               377.7
M7      99.2            93.3            257.6               250.9
M1      76.3            83.5            71.7                75.6
M8      62.2            58.6            143.8               141.2
S2      48.8            0.0             53.1                0.0
M6      21.4            33.3            30.1                45.4
S1      0.0             54.9            0.0                 46.6
S4      0.0             39.6            0.0                 41.9
======  ==============  ==============  ==================  ==================

The bench read 562 uV at tt and 1396 uV at ff_1v98_125 in these runs. The
bias diodes M10 and M9 and the tails M7 and M8 carry 66 % of the
amplifier's power of both phases at tt and 78 % at ff_1v98_125. The tails sit in series with the sources of M3
and M4 and pass their noise current, with the diodes' noise copied m times,
into ``vp`` and ``vn`` as a common-mode current, which the output stage
amplifies as it amplifies the signal. Stage 2's transconductance for that
common mode is g_m3 / (1 + g_m3 r_o7) and g_m4 / (1 + g_m4 r_o8), about
1 / r_o7 + 1 / r_o8, because the tails degenerate M3 and M4, so the tails'
noise, referred to the gate of stage 2, is their noise current times r_o7
and r_o8. At ff_1v98_125 the diodes carry the largest current and the
tails' V_DS is smallest, which is why that corner is worst.

10.2 One-threshold bias branches
--------------------------------

A tail is quiet at the gate of stage 2 only when its output resistance is
low, so the probe gives each diode its own R_b to the far rail: M9 from
``bp`` to ``vss`` and M10 from ``vdd`` to ``bn``. Each tail gate then rests
one threshold from its rail, the tails run in triode (V_DS of M7 48 mV
against a V_DSAT of 126 mV at tt in the operating point of the probe's
noise deck), and their noise and the diodes' are shunted by their own
channel conductance. The table below gives the probe
with R_b of two 0.35 um by 3.0 um segments in each branch and R_dz of one
0.35 um by 2.29 um segment, the other sizes those of the committed block,
from ``tclsh doc/bias_probe.tcl design/ringamp.sizes.tcl 2 3.0 1 2.29`` at
all 29 corners in schematic at commit fccd1cb's sizes.

==================  =========  =========  ==========  ==========  ===========  ==========  ===========
Corner              Rise (ns)  Fall (ns)   Rise (mV)   Fall (mV)  Static (mV)  Noise (uV)  Supply (uA)
==================  =========  =========  ==========  ==========  ===========  ==========  ===========
tt                       2.31       2.08      -0.292      -0.023        0.342         200          277
tt_1v62_m40             10.90      13.58      53.066      13.471       59.265         228          103
tt_1v62_125              3.33       2.87      -0.552      -0.250        0.605         252          271
tt_1v98_m40              3.76       1.64      -0.012       0.245        0.368         150          335
tt_1v98_125              4.74       2.75      -0.235       0.113        0.296         218          614
ss_1v62_m40             49.75      49.89     125.667     212.353      335.887         483          123
ss_1v62_125              3.23       2.97      -0.520      -0.352        0.543         321          205
ss_1v98_m40              3.29       3.79      -0.037       0.090        0.152         224          239
ss_1v98_125              3.79       2.41      -0.262      -0.065        0.294         243          496
ff_1v62_m40              6.86       2.91      -0.516      -0.048        0.604         145          131
ff_1v62_125              6.66       3.43      -0.704      -0.099        0.813         213          366
ff_1v98_m40             18.02      16.65      -0.009       0.402        0.544         121          499
ff_1v98_125             13.42       7.34      -0.336       0.398        0.788         220          762
sf_1v62_m40             20.19      23.27      90.044     -10.402       93.253         240          100
sf_1v62_125              4.77       2.63      -0.506      -0.207        0.560         258          254
sf_1v98_m40              4.06       1.12       0.068       0.325        0.453         157          303
sf_1v98_125              4.74       4.20      -0.143       0.168        0.344         224          589
fs_1v62_m40              9.26       9.42       0.743       5.453        4.683         219          102
fs_1v62_125              3.33       3.14      -0.582      -0.276        0.638         248          288
fs_1v98_m40              1.69       1.72      -0.077       0.173        0.301         144          365
fs_1v98_125              4.79       4.61      -0.340       0.097        0.406         212          635
ss_1v62_m40_rlow        49.89      49.89    -353.139      23.177      221.102         429          133
ss_1v62_m40_rhigh       49.75      49.89      61.742     143.818      260.478         952          115
ss_1v62_125_rlow         3.08       2.50      -0.559      -0.434        0.640         374          212
ss_1v62_125_rhigh        3.71       3.51      -0.463      -0.293        0.493         283          201
ff_1v98_m40_rlow        12.58      13.02       0.026       0.500        0.713         139          510
ff_1v98_m40_rhigh       21.52      18.38       0.053       0.239        0.621         108          491
ff_1v98_125_rlow         8.98       4.73      -0.306       0.413        0.782         234          778
ff_1v98_125_rhigh       18.77      10.26      -0.471       0.458        0.705         212          750
==================  =========  =========  ==========  ==========  ===========  ==========  ===========

It settles at 23 of the 29 corners in schematic, ff_1v62_m40 among them,
against 22 for the committed block after extraction, and meets the noise
row at 18 of them. In schematic the noise at tt falls from 630 uV to 200 uV, and at
ff_1v98_125 from 1608 uV to 220 uV, against the committed block's figures
from ``tclsh doc/noise_summary.tcl design/ringamp.sizes.tcl tt
ff_1v98_125``. The per-device
summary of the probe at tt (``tclsh doc/noise_summary.tcl --deck`` on the
probe's own noise deck) is below.

======  ============  ============
Device  Phase 2 (uV)  Phase 1 (uV)
======  ============  ============
M1      81.1          112.6
S2      37.5          0.0
M2      30.5          50.1
S5      16.9          0.1
M3      13.6          19.4
M7      11.3          18.3
M10     9.8           14.5
S1      0.0           52.6
S4      0.0           38.0
======  ============  ============

The input inverter now leads, M1 with 69 uV of flicker noise in phase 2,
and S2 takes about its k T / C_s in phase 2 whatever its width. The probe
misses the row at the 1.62 V hot corners (252 uV at tt_1v62_125, 321 uV at
ss_1v62_125, 374 uV at ss_1v62_125_rlow). There the diodes' currents,
(vdd - V_GS) / R_b, are smallest, the triode tails carry less, the dead zone
I2 R_dz shrinks, the output stage rests at 0.93 uA against 0.27 uA at tt,
and the loop's noise band reaches 1 GHz in phase 1 against 500 MHz at tt.
These come from the operating point and the written spectrum of the
probe's noise decks, read by one-off scripts in the working tree of this
change that were not kept.
At the same time the sampled kT/C of S1 and S4 (127 uV) and the phase 2
kT/C of S2, S5 and S6 (about 105 uV) leave about 186 uV for the amplifier
at 125 C.

10.3 Attempts
-------------

Each row below is one change to the probe of section 10.2, run in
schematic at tt, tt_1v62_125, ss_1v62_125 and ff_1v98_125. The first six
rows come from ``tclsh doc/bias_probe.tcl design/ringamp.sizes.tcl`` with
the segments given. The next three were one-off schematic probes on copies
of the probe's block in the working tree of this change, not kept.

=====================================  =========  ============  ============  ==================
Change                                 tt (uV)    1.62 V hot    ss_1v62_125   ff_1v98_125
=====================================  =========  ============  ============  ==================
R_b 2 x 3.0 um, R_dz 1 x 2.29 um       200        252           321           220, 13.4 ns
R_b 2 x 2.29 um, R_dz 1 x 2.29 um      182        235           311           stalls, 9.8 mV
R_b 2 x 3.0 um, R_dz 1 x 3.0 um        156        206           276           stalls, 34.7 mV
R_b 6 x 1.0 um, R_dz 2 x 1.0 um        223        273           340           295, 5.0 ns
R_b 8 x 0.75 um, R_dz 3 x 0.75 um      205        257           326           227, 11.2 ns
R_b 5 x 1.2 um, R_dz 2 x 1.2 um        193        246           315           193, 19.9 ns
S2 and S5 at 6 um                      198        250           324           220
tails replaced by resistors            241        277           362           206
M1 and M2 at 0.21 um, 1.4 times wider  333        377           1150          207
=====================================  =========  ============  ============  ==================

A larger dead zone lowers the noise at every corner and stalls the fast
1.98 V corners, because I2 R_dz grows with the supply when the tails are in
triode, while at 1.62 V it shrinks. No single R_dz meets the row at
ss_1v62_125 and settles at ff_1v98_125. A wider S2 leaves its share, which
is the kT/C of its array, and moves the static error. Resistor tails flatten
the dead zone over the supply but add their own noise, and miss the static
row at ss_1v62_125 (8.2 mV). A longer stage 1 rings: at 0.21 um it misses
the static row at tt (8.8 mV), and at 0.3 um four of the 21 corners
without R and C variants settle.

10.4 The method with noise guards
---------------------------------

A version of the method with the noise deck in step 5 was built and run,
and is kept on branch ``one-threshold-bias`` at commit c7a9a06. Step 5 runs
the step, static and noise decks for each trial and keeps it only while
every design corner where the step 4 choice settles still settles within
80 % of the window, no static, noise or supply figure met there starts to
miss, and none missed there gets worse. It first raises k one step of the
grid at a time while the worst noise over the settled design corners falls
("Ring amplifiers for high speed pipeline assisted SAR ADCs", section 3.2:
a larger offset voltage leaves the settled output stage a lower
bandwidth). Step 4 runs its whole k grid at the slowest and the fastest
design corner by the hand analysis and only the reference and the best two
k at the others, and ss_1v62_125_rlow joins the design corners. Two runs of
``bin/staramp size specs/ringamp_g2.tcl`` on eight workers gave the
choices below.

======================  =========================  ==================  ==================  ==================
Topology                Choice                     tt (uV, schematic)  ff_1v98_125         ss_1v62_125_rlow
======================  =========================  ==================  ==================  ==================
one-threshold branches  M5 5.92 um, k = 1, m = 8   260.6               306.9, 4.71 ns      misses, 68.6 mV
stacked branch          M5 3.945 um, k = 2, m = 8  485.6               1057, 11.08 ns      394.8, 6.15 ns
======================  =========================  ==================  ==================  ==================

On the one-threshold topology step 2 raised stage 2 to m = 8 with M3 and M4
doubled within the 250 uA share, which puts more current through the
triode tails and so more dead zone at 1.98 V for the same R_dz. Step 4
ranked k = 0.5 first by settling, step 5 raised it to k = 1 and refused
k = 1.5, which stalled at ff_1v98_125, and the choice missed
ss_1v62_125_rlow, where the probe of section 10.2 settles. That run took
49 minutes of processor time for the default specification alone. On the
stacked branch the noise guard refused every cut of m, because each raised
the noise at a settled corner, so the block kept m = 8. Its extracted step
run took 134 s at tt in the settling model's fit, against about 5 s for the
committed block of m = 3, and signoff's 29 corners and 160 Monte Carlo
samples of it would not fit CI's 60 minutes on 2 cores.

Neither choice improves on the committed block without losing a corner or
the CI time, so the method and the committed block stay those of commit
fccd1cb (k = 1.5, m = 3) for this change. The method's noise step still
sizes the input inverter from equation 3.6 alone, while the hand analysis
gives the full formula beside it (section 10.6).

10.5 The committed block after extraction
-----------------------------------------

The table below gives the settling time and the noise of the committed
block (k = 1.5, m = 3) at each corner, as signoff wrote them to
``spec/values.csv`` in the sign-off run of commit fccd1cb on the extracted
netlist. A noise figure over the 250 uV row is marked with an asterisk.

==================  ===========  ============
Corner              Settle (ns)  Noise (uV)
==================  ===========  ============
tt                        12.93         562 *
tt_1v62_m40               47.36         287 *
tt_1v62_125               13.97         614 *
tt_1v98_m40               10.64         512 *
tt_1v98_125               11.12         861 *
ss_1v62_m40               49.78         253 *
ss_1v62_125               10.93         434 *
ss_1v98_m40                8.83         378 *
ss_1v98_125                6.85         581 *
ff_1v62_m40                47.2         422 *
ff_1v62_125               19.06        1058 *
ff_1v98_m40               14.03         804 *
ff_1v98_125               14.55        1393 *
sf_1v62_m40               48.67         264 *
sf_1v62_125                14.1         585 *
sf_1v98_m40               10.84         454 *
sf_1v98_125               10.63         798 *
fs_1v62_m40               46.78         315 *
fs_1v62_125               13.97         626 *
fs_1v98_m40                8.68         584 *
fs_1v98_125               11.44         901 *
ss_1v62_m40_rlow          49.63         274 *
ss_1v62_m40_rhigh         49.73           236
ss_1v62_125_rlow           9.73         453 *
ss_1v62_125_rhigh         12.15         425 *
ff_1v98_m40_rlow          12.41         801 *
ff_1v98_m40_rhigh          15.7         805 *
ff_1v98_125_rlow          12.32        1329 *
ff_1v98_125_rhigh          16.9        1434 *
==================  ===========  ============

The row holds at ss_1v62_m40_rhigh alone (236 uV), a corner where the block
does not settle. Where it settles, the noise reads 378 uV at ss_1v98_m40 to
1434 uV at ff_1v98_125_rhigh, in the order of the diodes' current. The best
figure of the probe of section 10.2 at each corner is in its table.

10.6 Hand formula by source
---------------------------

The hand analysis now counts every class of source in both phases, each
referred to the stage input through the node model of its phase over the
bench's band: the input inverter's thermal noise and its flicker noise from
the fitted density kf / (w f^ef), the clamps M11 and M12, stage 2 and the
bias diodes through G_m2(f) with the tail nodes' admittance, the switches
and the output stage. ``tests/noise.test`` holds each class against
ngspice's per-device summary at tt on the committed block, within 1.3.
The figures below are those of the test's runs at tt in schematic, in uV at
the stage input.

======================  ========================  ========================
Class                   Phase 2, hand / ngspice   Phase 1, hand / ngspice
======================  ========================  ========================
input inverter thermal  79.7 / 82.9               96.2 / 98.5
input inverter flicker  85.0 / 91.8               85.0 / 91.7
clamps M11 and M12      20.1 / 27.1 *             24.3 / 32.5 *
stage 2 and tails       277 / 238                 267 / 224
bias diodes M9, M10     426 / 360                 405 / 330
switches                64.2 / 62.7               2.8 / 4.3 *
output stage M5, M6     18.9 / 19.9               29.0 / 30.4
total                   526 / 454                 503 / 423
======================  ========================  ========================

The classes marked with an asterisk miss the factor and are listed misses
with their causes in ``tests/misses.txt``: the clamps, whose fitted triode
conductance of the short pfet is half of ngspice's, and S3 in phase 1,
whose noise reaches the summing node through the capacitance of ``out``,
where the fixture's switch lines give no junctions. The totals hold, and
with them noise-4.2, which compares ``amp_uv`` with the full formula and has
left the listed misses.
