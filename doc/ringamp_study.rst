=====================
Ring amplifier study
=====================

The ring amplifier ``ringamp`` is the residue amplifier of a gain-of-2
switched-capacitor stage at 50 MHz with a 0.5 pF load. This document gives
the hand sizes of its first layout, the path that led to them, and the step
bench's figures at the 29 locked corners on the extracted netlist.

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
input inverter. Their resistance degenerates stage 1 where its transconductance
is high, at the fast corners, and hardly acts where the trip current is a few
microamperes. With k = 1 the output gates settle at V_SG9 + V_GS10, so the
quiescent output current follows I_b times the width ratio of M5 to M9.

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
a634614, which ended in SIGNOFF OPEN. DRC was clean in the KLayout deck and in
Magic's full rules, LVS matched 22 devices and 4 ports, and the extraction
gave 90.36 fF and 2075 resistors of wiring. The area is 577.11 um2 against the
2500 um2 limit. The three planted faults of the layout were each caught.

The step bench's figures at every corner are listed below, as signoff's run
logs hold them. The table was written by ``python3 doc/step_table.py`` from
``build/signoff/ringamp/spec/step``.

=================  =========  =========  ==============  ==============  ==============
Corner             settle_ns  settle_ok  phase_error_mv  az_residual_mv  final_error_mv
=================  =========  =========  ==============  ==============  ==============
ff_1v62_125        9.725      1          1.645           0.0499          0.823
ff_1v62_m40        36.175     0          129.395         1.6086          5.279
ff_1v98_125        7.225      1          0.184           0.0021          0.2538
ff_1v98_125_rhigh  8.225      1          0.3659          0.0051          0.2724
ff_1v98_125_rlow   6.325      1          0.226           0.0021          0.2439
ff_1v98_m40        6.725      1          0.3753          0.0033          0.413
ff_1v98_m40_rhigh  7.575      1          0.4419          0.0067          0.3879
ff_1v98_m40_rlow   5.925      1          0.4513          0.0021          0.4538
fs_1v62_125        7.725      1          0.718           0.0204          0.781
fs_1v62_m40        33.775     0          193.237         15.7789         60.9379
fs_1v98_125        5.675      1          0.462           0.005           0.463
fs_1v98_m40        6.625      1          0.361           0.0216          0.353
sf_1v62_125        9.575      1          1.3985          0.0162          0.626
sf_1v62_m40        78.5741    0          400.629         129.065         407.225
sf_1v98_125        5.975      1          0.1361          0.0008          0.1463
sf_1v98_m40        7.275      1          0.4476          0.0019          0.4061
ss_1v62_125        10.325     1          1.6488          0.0066          0.675
ss_1v62_125_rhigh  9.225      1          0.7148          0.0196          0.654
ss_1v62_125_rlow   11.225     1          2.118           0.0146          0.757
ss_1v62_m40        99.825     0          541.142         253.034         486.549
ss_1v62_m40_rhigh  99.825     0          547.773         207.631         385.006
ss_1v62_m40_rlow   99.825     0          532.119         270.546         638.78
ss_1v98_125        4.425      1          0.374           0.0031          0.373
ss_1v98_m40        9.475      1          1.0813          0.0105          0.223
tt_1v62_125        7.625      1          0.7451          0.0237          0.75
tt_1v62_m40        52.025     0          206.104         21.0078         69.1798
tt_1v98_125        5.875      1          0.294           0.0027          0.297
tt_1v98_m40        6.925      1          0.1417          0.0071          0.1579
tt                 8.475      1          0.384           0.0197          0.47
=================  =========  =========  ==============  ==============  ==============

The 40-sample Monte Carlo of the settle_yield row gave the shares below. The
one sample that missed at the typical corner settled in time and ended
1.03 mV from its ideal output. The capacitor-ratio error of the samples had a
mean of 0.015 % and a standard deviation of 0.053 %, which the bench takes
out of the ideal output of each sample. The project's stretch row
ratio_error reads 0.176 % for the mean plus three sigma, from the same
samples in ``signoff run signoff/ringamp.toml --only spec`` at commit
887bceb with that row added. That is just over 1 mV on a 0.6 V step, so a
bench that took the ideal output from the nominal ratio would charge about
1 mV of capacitor mismatch to the amplifier.

===========  =======  =======  =====
Corner       Samples  Settled  Yield
===========  =======  =======  =====
ff_1v98_125  40       40       1.000
sf_1v62_m40  40       0        0.000
ss_1v62_m40  40       0        0.000
tt           40       39       0.975
===========  =======  =======  =====

4 Misses
========

The settle row holds at 22 of the 29 corners. It misses at the seven corners
at 1.62 V and -40 C, the worst being ss_1v62_m40 with its R and C variants,
where the output still oscillates at the end of the 100 ns phase 2 and ends
up to 639 mV from the ideal output. The yield row misses at ss_1v62_m40 and
sf_1v62_m40 for the same reason. Both rows stay in ``signoff/pending`` with
these figures.

At 1.62 V and -40 C the sum of the two thresholds comes close to the supply.
The input inverter then runs near weak inversion at a few microamperes, while
the bias branch sees only the small headroom VDD - V_SG9 - V_GS10 across R_b
and starves stage 2 as well. The delay through the first two stages grows
until the output overshoots by more than the dead zone can absorb, and the
ring oscillates. The fast corners at 1.62 V and -40 C fail more mildly for
the same reason. The cures to try are the ones the architecture lists: a
clamp that limits stage 1 only at fast corners so that stage 1 can be made
stronger, a floor current for stage 2 at cold corners, and narrower output
devices against the overshoot.

The stretch row of the 9.5 ns phase error holds at 17 corners. It misses at
the seven cold corners and at five more where 1.62 V or slow devices leave the
output 1.08 mV to 2.12 mV from its ideal value at the end of the phase.

5 Observations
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
pending list until a design depends on its dead zone, which is also where the
cold corners point.
