=====================
Ring amplifier study
=====================

The ring amplifier ``ringamp`` is the residue amplifier of a gain-of-2
switched-capacitor stage at 50 MHz with a 0.5 pF load. This document gives
the hand sizes of its layout, the path that led to them, the step bench's
figures at the 29 locked corners on the extracted netlist, and the study of
the cold corners at 1.62 V and -40 C that the block still misses.

1 Design
========

The block has three inverting stages closed in a ring by the switched-capacitor
feedback network, and a bias branch that sets the stage 2 current and the
dead-zone voltage. Its devices are listed below with the hand sizes of
``design/ringamp.sizes.tcl``. For the resistors, W and L are those of one
segment and nf gives the number of segments in series.

=======  ====  ========  ======  =====  ==============================================
Device   Type  W (um)    L (um)  nf     Function
=======  ====  ========  ======  =====  ==============================================
M1       n     4         0.15    2      stage 1 inverter, gate on ``in``
M2       p     8         0.15    4      stage 1 inverter, gate on ``in``
M11      n     8         0.15    4      stage 1 clamp, gate on ``vdd``
M12      p     16        0.15    8      stage 1 clamp, gate on ``vss``
M3       n     4         0.15    2      stage 2 inverter, drain ``vn``
M4       p     8         0.15    4      stage 2 inverter, drain ``vp``
M7       n     4 x 2     0.25    1      stage 2 tail, four copies of M10
M8       p     4 x 4     0.25    2      stage 2 tail, four copies of M9
M5       p     4         0.25    2      output, gate ``vp``
M6       n     2         0.25    1      output, gate ``vn``
M9       p     4         0.25    2      bias diode
M10      n     2         0.25    1      bias diode
R_b      poly  0.35      0.6     8      bias resistor, res_xhigh_po segments
R_dz     poly  0.35      0.6     2      dead-zone resistor, k R_b / m with k = 1
=======  ====  ========  ======  =====  ==============================================

The clamp devices M11 and M12 sit in triode in series with the sources of the
input inverter. In unity feedback they drop 32 mV and 57 mV at ff, 1.98 V and
125 C, where stage 1 carries 300 uA, and under 2 mV at ss, 1.62 V and -40 C
(``.op`` of the block with ``in`` tied to ``out``). They degenerate stage 1
slightly at the fast corners and do not limit its current. With k = 1 the
output gates settle at V_SG9 + V_GS10, so the quiescent output current
follows I_b times the width ratio of M5 to M9.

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

3 Sign-off results
==================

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
logs hold them. The table was written by ``python3 doc/step_table.py`` from
``build/signoff/ringamp/spec/step``.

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

4 Cold-corner study
===================

4.1 Why the cold corners fail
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

4.2 Attempts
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

4.3 After extraction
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
netlister writes no drain and source areas, so the schematic runs leave out
the junction capacitance of every drain, and the extraction adds the wiring
on top. Both slow stages 1 and 2 by more than the cold-corner margin of the
schematic runs. One step run at the typical corner on an extracted netlist
of this topology took 96 s of one core (``signoff sim -j 1 --corner tt
--samples 0 signoff/ringamp.toml step`` in the working copy just before commit
ebccaf5, with stage 1 at 24 um and 48 um), against 27 s for a run of the hand
sizes in the CI run of commit 3c6a552, and the 189 runs of CI on 2 cores
could not hold that. The hand sizes therefore stay the block, and the
study's netlister and layout generator remain at commit ebccaf5.

4.4 What stops the cold corners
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

5 Misses
========

The settle row holds at 22 of the 29 corners and misses the seven at 1.62 V
and -40 C, the worst being ss_1v62_m40 with its R and C variants, where the
output still oscillates at the end of the 100 ns phase 2. The yield row misses
at ss_1v62_m40 and sf_1v62_m40 for the same reason. Both rows stay in
``signoff/pending`` with these figures and the limit of section 4.4.

The stretch row of the 9.5 ns phase error holds at 17 corners. It misses at
the seven cold corners and at five more where 1.62 V or slow devices leave the
output 1.08 mV to 2.12 mV from its ideal value at the end of the phase.

6 Observations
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
(``tests/faults/short_dead_zone.patch``) does not fail the settle row with
these sizes. In ``signoff sim -j 1 signoff/ringamp.toml step --samples 0`` on
a patched copy of commit a634614, the shorted block settled at the same 22
corners as the unpatched one, in 7.125 ns at the typical corner against
8.475 ns, with 0.509 mV of final error. The hand sizes therefore settle as a
three-stage amplifier whose dominant pole is the load, and the dead zone does
little of the work that the architecture gives it. The fault stays on the
pending list until a design depends on its dead zone.

The schematic runs of the tool leave out the junction capacitance of the
drains, so a size chosen on them can miss after extraction, as the cold-corner
attempts did. Drain and source areas in the netlister's devices would bring
the tool's own runs closer to the extracted netlist.
