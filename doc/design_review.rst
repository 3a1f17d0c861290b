============================
Ring amplifier design review
============================

The design review of the architecture came before any design work, from three
reviewers outside the project who received only the requirements and the
architecture. The tables below hold each of its findings with the fix as built
or planned, the test or run that covers it, and the status of that test in the
current step.

1 Design review of the architecture
===================================

The review looked at ordinary operation, at limits, errors and mode changes,
and at the budgets. A status of "later step" means that neither the fix nor
its test is built yet.

1.1 Ordinary operation
----------------------

The findings on ordinary operation are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 22 22 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - OP1
     - Step 5 shrank the stage 2 tail devices M7 and M8 but kept R_dz, so the
       dead zone narrowed and the quiescent output current rose 2.2 to 2.8
       times. Step 4 swept R_dz alone, which broke the tracking factor k and
       with it the supply tracking.
     - critical
     - The netlister computes R_dz = k R_b / m from whole resistor segments.
       Step 4 sweeps R_b, and step 5 scales R_dz together with M7 and M8.
     - ``tests/netlist.test`` checks the relation in the written netlist. A
       method test checks every sizes dict that the method writes and that
       step 5 never raises the output quiescent current.
     - Built in the sizing-method step. Step 5 lowers m to a whole number
       near 0.8 of the last, scales M3 and M4 with it, and redraws R_b in a
       segment count that keeps R_dz = k R_b / m in whole segments of the
       same length. Tests method-3.4 to method-3.7 of ``tests/method.test``
       check k R_b / (m R_dz) = 1 within 1e-9 for every step 5 sizes dict,
       that the hand output current rises by no more than 1 % a step, and
       that the same check flags a step that leaves R_dz alone.
   * - OP2
     - The noise bench held its operating point with a noisy 1 TOhm resistor.
       Beside ngspice's gmin it let ``out`` rest 0.28 V low, and its own noise
       added 38 uV to 44 uV at the input.
     - major
     - A noiseless hold resistor of at most 1 GOhm (``noisy=0``).
     - A noise bench case that compares the held operating point with the
       settled transient and bounds the hold element's noise.
     - Built in the benches step. The noise bench holds ``out`` to ``sum``
       with a noiseless 1 MOhm resistor, because with 1 GOhm the operating
       points of the two phases lay up to 1.4 V apart at 11 of the 29
       corners on the extracted netlist. noise-5.1 of ``tests/noise.test``
       holds the held ``v(sum)`` within 10 uV and the supply current within
       1 % of the end of a settled 100 ns phase 2 at tt in schematic,
       noise-5.2 holds the two phases' points within 10 uV, and noise-5.3
       shows that the same hold made noisy adds its hand value of about
       10 uV at the input within 30 %, 0.1 uV to the total in power. The
       noise runs of ``signoff run signoff/ringamp.toml`` at commit e828904
       read the two held points within 25 uV of each other at all 29
       corners.
   * - OP3
     - The step bench's only phase 1 started from the DC solution with S3
       closed, so ``az_residual_mv`` read 0 at every corner whatever the
       auto-zero did.
     - major
     - The step bench (``staramp::benches``, deck ``build/bench/step.sp``)
       runs one full cycle at the opposite extreme before each measured
       phase 1, with both directions in one ngspice process.
     - A case in ``tests/step.test`` with a deliberately shortened phase 1
       that must read a non-zero ``az_residual_mv``.
     - Built in the step bench's step.
   * - OP4
     - CI signed off the committed sizes without running ``staramp size``, so
       a change to the method that picks a ringing design could land.
     - major
     - ``make test`` sizes both specifications, and a ``[[rebuilt]]`` entry
       holds the committed sizes to the fresh ones.
     - The CI run, and a test that a changed method output fails the rebuilt
       check.
     - Built in the sizing-method step for the default specification.
       ``make test`` runs ``bin/staramp size specs/ringamp_g2.tcl`` and a
       ``[[rebuilt]]`` entry holds ``design/ringamp.sizes.tcl`` to
       ``build/size/ringamp.sizes.tcl``. From the corners step the second
       specification is sized by the method in ``make size`` as well, and a
       second ``[[rebuilt]]`` entry holds ``design/ringamp_g4_1p.sizes.tcl``
       to ``build/size/ringamp_g4_1p.sizes.tcl`` (method-5.4 checks that
       ``make size`` runs both). The rebuilt check is signoff's own and has
       no project test.
   * - OP5
     - Grid keys for supply, temperature and process gave 45 points against
       the 25 then locked and could not express the R and C corners. The
       architecture also gave the wrong R and C direction for the ss corner
       at 125 C.
     - major
     - A ``corners`` list of dicts, compared entry by entry with the locked
       limits. The text of the architecture is corrected.
     - A tcltest that compares the default specification with the locked
       limits file, with a case where one corner differs.
     - Built in the specification step. ``tests/spec.test`` pipes ``bin/staramp
       spec specs/ringamp_g2.tcl`` into ``specs/compare_limits.py``, which reads
       the limits through Python's ``tomllib``, and holds a case with
       ss_1v62_m40 at -30 C and one with a changed noise limit, both of which
       must fail. ``make test`` runs the comparison as ``make check-spec``.

1.2 Limits, errors and mode changes
-----------------------------------

The findings on limits, errors and mode changes are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 22 22 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - LM1
     - At ss, 1.62 V and -40 C a minimum transmission gate measures 1.3 MOhm
       to 2.5 MOhm at mid-scale, while S6 alone must stay under 12.8 kOhm to
       settle 0.5 pF to 1 mV in 25 ns. The ideal switches of the first study
       hid this.
     - critical
     - Bootstrapped nfet_01v8 switches, each sized at ss, 1.62 V and -40 C.
       The bench models the bootstrap as a controlled source that holds the
       gate one ``vdd`` above the switch's source.
     - A switch settling case at ss_1v62_m40 in ``tests/fixture.test``. The
       step bench runs every corner with the same switches.
     - Built in the step bench's step.
   * - LM2
     - ``settle_ns`` was measured against the output's own final value, so an
       output that stalled 41 mV to 55 mV short of its target read a few ns
       and ``settle_ok`` = 1. Step 4 was drawn towards the largest R_dz.
     - critical
     - ``settle_ok`` also needs both final values within 1 mV of the ideal
       output, and the method judges candidates by the same figure.
     - A case in ``tests/step.test`` with a stalled output (large R_b) that
       must read ``settle_ok`` = 0.
     - Bench and test built in the step bench's step. The method judges a
       candidate by the same ``settle_ns`` and final error against the band,
       tested by method-1.3 of ``tests/method.test``.
   * - LM3
     - After a 1.4 V phase 2 the next phase 1 kicks the summing node by
       0.31 V, which the auto-zero must remove to 0.31 mV in 9.5 ns. No bench
       set up that history.
     - critical
     - The step bench precedes each measured phase 1 with an opposite-extreme
       cycle. The static bench alternates its points between the ends of the
       output range, and the method rejects a candidate whose phase 1
       residual exceeds the limit of SR1 (section 2).
     - The OP3 case in ``tests/step.test``, the static bench order in its
       test, and a method test with a candidate whose auto-zero is too slow.
     - Opposite-extreme cycle built in the step bench's step. The static
       deck with its alternating order and the method's residual limit of
       0.03 mV are built in the sizing-method step, tested by
       ``tests/static.test`` and by method-1.1 of ``tests/method.test``.
   * - LM4
     - The yield row sampled mismatch at tt only, with 14 ns of settling
       margin, while the cold corner has 5 ns and a dead zone of about 60 mV
       that 10 mV of threshold mismatch moves.
     - critical
     - The row samples tt, ss_1v62_m40, sf_1v62_m40 and ff_1v98_125, and the
       locked limits state the reason.
     - The 40-sample Monte Carlo of the settle_yield row in signoff at those
       four corners in CI, and ``make mc`` with 500 samples.
     - CI run built in the step bench's step. ``make mc`` belongs to a
       later step.
   * - LM5
     - The resistor corners paired low R and C with -40 C only, so low C at
       125 C (the worst noise case) and low R at ff, 1.98 V and 125 C (the
       worst current case) never ran.
     - major
     - Eight resistor corners put ss at 1.62 V and ff at 1.98 V at both
       temperatures, with R and C both low and both high.
     - Signoff runs the step bench at all 29 locked corners on the extracted
       netlist in CI.
     - Built for the step bench in the step bench's step, and for the
       static, noise, supply and start-up benches in the benches step.
       In the sign-off run of commit e828904, low C at 125 C is not the
       worst noise corner of the method's block
       (1559 uV at ss_1v62_125_rlow against 626 uV at ff_1v98_125_rlow),
       and low R at ff, 1.98 V and 125 C is the worst supply corner, 810 uA.

1.3 Budgets
-----------

The findings on the budgets are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 22 22 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - BG1
     - The auto-zero stores the amplifier's own noise at about 2.6 times the
       phase 2 term in power. With 190 uV given to phase 2 the total reached
       384 uV, and the hand formula left the stored term out.
     - critical
     - The noise budget gives the stored term its own share, and the hand
       analysis includes it.
     - A hand-versus-ngspice test of the stored term within a factor of 1.3.
     - Built in the hand-analysis step: test hand-1.4 of ``tests/hand.test``
       reads 0.80 of ngspice at tt (``doc/hand_analysis.rst``). The noise
       bench is built in the benches step and prints the stored term as
       ``az_uv``, 297 uV at tt on the extracted netlist in the sign-off run
       of commit e828904, against 301 uV for
       the phase 2 term, so the budget's ratio of 1.62 in rms does not hold
       for the method's sizes (section 6 of the study).
   * - BG2
     - The budget gave stage 1 500 uA, yet the unclamped 6/12 um stage 1 of
       the first study drew about 560 uA at ff, 1.98 V and 125 C, and the
       doubled stage took the total to 1.2 mA.
     - critical
     - A stage 1 clamp that limits only at fast corners, and a budget from
       the measured figures. The first form is built as triode devices M11
       and M12 in series with the input inverter's sources, gates on the
       rails, which degenerate the stage more where its current is high.
     - A supply bench run at the ff corners with low R, and a
       hand-versus-ngspice test of the clamped current.
     - Clamp in its first form built with the first layout. The hand check is
       test hand-2.1 of ``tests/hand.test``, 1.06 of ngspice at tt. The hand
       first cut predicts 672 uA for stage 1 at ff_1v98_125, above its share.
       The supply bench is built in the benches step. In the sign-off run
       of commit e828904 the method's block draws at most 810 uA at
       ff_1v98_125_rlow,
       so the supply row holds at all 29 corners, and supply-3.1 of
       ``tests/supply.test`` holds the bench at tt within 0.9 to 1.0 of the
       hand estimate of quiescent current plus the charge of the larger
       cycle.
   * - BG3
     - The budget gave 0.5 mV to finite gain while the first study measured
       2.4 mV of settled error with every device at L = 0.15 um, and no step
       of the method set a length.
     - critical
     - Step 1a sets the lengths for A beta of at least 2500 at the worst
       design corner and counts the added gate capacitance in beta and in the
       noise. The auto-zero residual has its own share of the static budget.
     - A hand-versus-ngspice test of the loop gain, and the static bench over
       the 29 corners.
     - Hand test built: hand-3.2 of ``tests/hand.test`` reads 1.12 of the loop
       gain that ngspice measures at tt, and hand-4.2 compares the
       finite-gain error per volt with the step bench. Step 1a is built in the
       sizing-method step. It finds no pair of lengths that reaches A beta of
       2500 at ff_1v98_125 without lowering the phase 2 crossover or
       breaking the noise or supply row by hand, so it keeps L = 0.15 um and
       0.25 um. The static deck at the design corners reads 1.038 mV at
       ff_1v98_125 for the method's sizes in schematic, a miss that the
       method prints. The static bench of signoff, built in the benches step,
       reads 0.61 mV at ff_1v98_125 in the sign-off run of commit e828904
       and holds 1 mV
       at 19 of the 29 corners. It misses the seven corners at 1.62 V and
       -40 C and three slow corners at 125 C, where the auto-zero rings or
       the output stalls.
   * - BG4
     - The noisy 1 TOhm hold resistor of OP2 adds 44 uV at the input above
       1 Hz, which left 28 uV of headroom in the old noise split.
     - major
     - The fix of OP2.
     - The test of OP2.
     - Built in the benches step with OP2.

2 Second review
===============

A second review of the architecture followed the first and raised the two
cases below, numbered SR1 and SR2. Both held for the architecture as written.

.. list-table::
   :header-rows: 1
   :widths: 5 30 25 22 18

   * - Id
     - Failing case
     - Fix
     - Test or run
     - Status
   * - SR1
     - Sizing accepts ten times the budgeted auto-zero residual. The
       candidate limit of 0.3 mV at the summing node allows about 0.9 mV at
       the output, while the static budget gives the residual 0.1 mV at the
       output. Step 5 shrinks stage 2 towards that limit, and sizing checks
       the output only at 0.7 V and 1.3 V.
     - A candidate limit of 0.03 mV at the summing node after a full-swing
       cycle. Step 4 or step 5 accepts a size only when the static bench
       passes at the design corners.
     - The method test of LM3, and the static bench at the design corners
       inside the sizing run.
     - Built in the sizing-method step. Method-1.1 and method-1.2 of
       ``tests/method.test`` reject a candidate with 0.031 mV of residual or
       1.01 mV of static error and keep one just inside. The method's choice
       misses at ss_1v62_m40 and sf_1v62_m40, so its pending row stays open
       as not met.
   * - SR2
     - Capacitor mismatch has no budget, so the yield row could charge a
       ratio error of the MIM array to the amplifier. At a matching
       coefficient of 1 % um the 16-unit to 8-unit ratio can cost about
       0.65 mV on a 0.6 V step.
     - The step bench measures each sample's own C_s and C_f in the deck,
       takes the ideal output from that sample's ratio, and prints the ratio
       error as ``ratio_error_pct``. The 1 mV limit stays on the amplifier.
     - The Monte Carlo of the step bench in signoff, which prints
       ``ratio_error_pct`` for every sample, and a case in
       ``tests/step.test`` that holds the deck's capacitor sums to the hand
       values of 512 fF and 256 fF at the nominal corner.
     - Built at commit dad6556. A stretch row of the project, ratio_error,
       prints mean plus three sigma of the ratio error over the 40 typical
       samples, 0.176 % in ``signoff run signoff/ringamp.toml --only spec``
       at commit 887bceb with that row added, against 0.17 % for 1 mV on a 0.6 V step.
       The kit's MIM mismatch model gives a ratio sigma of 0.053 %, less than
       the 1 % um that the case assumed, yet three sigma still reaches 1 mV.

3 Review at the first landing
=============================

Three findings came from reading the landed block and its sign-off
figures, each checked by a run. A test or run that belongs to another step
is named as such.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 22 22 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - FL1
     - At ss, 1.62 V and -40 C the two diodes of the replica take 1.60 V of
       the supply and leave 21 mV across R_b, so the block draws 7.8 uA and
       the auto-zero phase never settles, with residuals of 20 mV to 250 mV
       at the seven corners at 1.62 V and -40 C.
     - critical
     - A floor current for stage 2 from a reference that does not subtract
       two thresholds from the supply, or another topology that the
       cold-corner study shows.
     - ``.op`` at ss_1v62_m40 in schematic, and signoff's step figures at
       the 29 corners.
     - Open. The cold-corner study (sections 5.1 to 5.4 of the study) ran
       the ``.op`` and four attempts, the floor among them, none of which
       met a cold corner after extraction. The split-input variant is the
       planned route and belongs to a later step. The settle, static and
       noise rows stay in ``signoff/pending``.
   * - FL2
     - With k = 1 the output stage carries I_b rather than resting in weak
       inversion, so the dead zone does no work. Shorting R_dz rang at no
       corner and the planted fault cannot be caught.
     - major
     - Step 4 of the method sweeps the dead zone at a fixed R_b with wide
       output devices, which moves the block into the ring-amplifier
       regime, and the fault entry comes with that design.
     - ``signoff sim --schematic`` of the shorted block at tt,
       ff_1v98_125 and two cold corners, and the fault run once the
       method's new sizes land.
     - Open. The sweep of the dead-zone factor belongs to the step that
       changes step 4 of the method. The short-dead-zone fault stays in
       ``signoff/pending`` with its figures.
   * - FL3
     - One step run on the extracted netlist cost about 30 s of one core,
       so the 189 step runs of CI alone would take about 47 minutes on a
       2-core machine before four more benches join.
     - major
     - A 2-core CI budget with shorter long phases and fewer stored points.
     - CI timed under ``taskset -c 0,1`` on a clean clone.
     - Met in the benches step. signoff's runs use the KLU solver, which
       halved the step run with the same figures at tt, every deck stores
       only the vectors that it measures, the step deck's reference phase
       1 is 40 ns instead of 100 ns, and its measured phases 2 last 50 ns,
       twice the settling window, instead of 100 ns. Against 100 ns the
       50 ns phases read the same settling times, phase errors and
       auto-zero residuals at every corner where both steps settle, and
       final errors within 0.001 mV. The static deck steps by ngspice's
       truncation error at ``trtol`` 0.01 up to 1 ns, which halved its run
       and resolves its final values to 0.01 mV where the auto-zero
       settles, against 0.14 mV to 0.23 mV for the fixed 50 ps step, and
       to about 0.2 mV at the two corners where the auto-zero still rings
       (section 6.5 of the study). CI took 52 minutes on 2 cores at commit
       f843edb (``doc/ci_time.rst``). From commit 05b74f2 the step deck
       takes the same setting and reads its figures on the 10 ps output
       grid (section 6.6 of the study).

4 Review of the dead-zone sweep and the corner plan
===================================================

The plan was changed so that step 4 of the method sweeps the dead-zone
factor k at a fixed R_b, the netlister writes junction areas, a convergence
study sets the benches' time step, and the corners and mismatch got a
section of their own. One reviewer read the changed plan against the study
and the code and reported the five cases below, each worked by hand. A test
or run that belongs to another step is named as such.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 22 22 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - DZ1
     - A k grid that holds k = 0 ranks the shorted block with the others.
       The shorted hand block settled in 5.2 ns against 5.3 ns for k = 1 at
       the design corners that pass, so step 4 would choose the planted
       fault's design and the fault could never fail.
     - critical
     - k = 0 runs at each width as a reference that is never a candidate,
       the trace prints it beside the best k, and the netlister refuses a
       sizes file with k = 0.
     - Method test that a k = 0 reference faster than every candidate is
       not chosen; netlister test that k = 0 is refused.
     - Built. The netlister refuses k = 0, a garbled k and a missing k
       (``tests/netlist.test``). Step 4 sweeps k over 0.5 to 3 with a k = 0
       reference at each width (method-6.1 to method-6.5), and the default
       specification was sized again with it (study, section 3.2). The
       trace says at both widths that the reference also settles wherever
       the best k passes. The planted short of R_dz still fails no design
       corner that the chosen k passes, so it has no ``[[fault]]`` entry
       (study, section 3.5).
   * - DZ2
     - An own runner of all 29 corners cannot run the eight R and C
       corners, which the tool's corner header refuses, and one of them
       (ss_1v62_125_rlow, 40 mV stall) was a reason for the runner.
     - major
     - No own all-corner runner. The all-corner table of the signed-off
       block comes from signoff's ``report.json`` in the datasheet, and a
       corner that misses outside the design set is added to the
       specification's design corners.
     - Datasheet generator test on a report with a miss outside the design
       corners.
     - Partly built. The new block missed at ff_1v62_125 after extraction,
       so that corner joined the specification's design corners, and
       ``make check-spec`` now asks only that the design corners hold the
       yield row's corners (spec-7.4 to spec-7.4c). ff_1v98_125_rhigh and
       ff_1v98_m40_rhigh also miss the static row, but the tool's corner
       header cannot run R corners, so they stay in the all-corner table of
       the study, section 4.1. From commit cd97136 the datasheet
       ``doc/ringamp_datasheet.rst``, written by ``bin/staramp datasheet``
       from signoff's report, table and values, gives every row at every
       corner and marks the design corners, so the static misses at the two
       R corners show there. Its suite holds a report with a miss outside
       the design corners (``tests/datasheet.test``).
   * - DZ3
     - A 29-corner table of the step and static decks at the end of every
       sizing run costs about 11.5 minutes on 2 cores against the 8 that
       sizing both specifications may take, and adds 58 transients to a
       bound of 300.
     - critical
     - Same fix as DZ2. A sizing run is planned at 220 transients.
     - Sizing time on 2 cores and the method's transient count.
     - Built, with one figure over the plan. At five design corners the
       default sizing run took 125 transients, and its longest possible run
       is 275 (method-3.3), within the bound of 300 but over the planned
       220, which counted four corners. Its time on 2 cores is in
       ``doc/ci_time.rst``.
   * - DZ4
     - Halving a fixed step until the final value moves by less than
       0.05 mV does not end: the falling edge moved 0.092 mV from 100 ps to
       50 ps and 0.110 mV from 50 ps to 25 ps.
     - major
     - Refine only where the final value is decided, adopt a setting only
       within the CI share, and otherwise record the last difference as the
       bench's resolution.
     - Convergence study in the study, with the extracted step run timed
       on 2 cores.
     - Built, with a different means. The final values are decided while
       the output slews and, where the auto-zero still rings, by the phase
       of the ringing when S3 opens. Breakpoints would cut the step to a
       tenth after each one and drop to first order, so the step and static
       decks let ngspice follow the truncation error at ``trtol`` 0.01 up to
       1 ns. Halving the step moved the final values by 0.01 mV at most
       where the auto-zero settles, and by up to 0.18 mV where it rings,
       which is recorded as the benches' resolution there (sections 6.5 and
       6.6 of the study). The split of the 2-core CI run is in
       ``doc/ci_time.rst``.
   * - DZ5
     - ``make mc`` at tt and one worst corner leaves a tie between two
       corners at 0 of 40 unresolved, leaves ff_1v98_125 at 40 samples with
       a Wilson bound of 0.912, and undercounts its time by half.
     - major
     - 500 samples at each of the four yield corners, the yield taken from
       signoff's output with only the Wilson interval computed, and the
       time restated from the measured cost per run.
     - The recorded ``make mc`` run and a test of the interval against a
       hand value.
     - Built. ``make mc`` runs ``signoff sim`` with 500 samples at each of
       the four yield corners and puts the Wilson interval around the yield
       that signoff writes (mc-1.1 and mc-1.2 against hand values). Its run
       of the committed block took 2695 s on five workers, about 1.35 s of
       wall time a sample, and read 0.990 at tt, 0 at both cold corners
       and 0.948 at ff_1v98_125 (study, section 4.4).

5 Review of the noise repair
============================

A review of the plan's noise repair, the method's guards and wiring, and
the comparator read the changed plan for about ten minutes and reported
five cases, each worked by hand. The three that concern the noise row are
listed below with the fix as built and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 22 22 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - NC1
     - A candidate passed a corner only when it also met the noise row,
       which no k, width or m reached, so every candidate passed no corner,
       the ranking fell to a worst time at the end of the phase, and step 5
       cut m to its floor unchecked.
     - critical
     - Candidates rank on settling alone. The static, noise and supply
       rows are guards of step 5, which runs the step, static and noise
       decks for each trial and keeps it only while every design corner
       where the choice settles still settles within 80 % of the window,
       no row met there starts to miss, and no row missed there gets
       worse. Step 5 first raises k one step of the grid at a time while
       the worst noise over the settled corners falls.
     - method-9.1 (no candidate meets the noise row, step 5 cuts while the
       guards hold and stops at the first cut that loses a settled
       corner), method-9.2 to 9.4 and 9.10, method-10.1 to 10.4 for the
       k step.
     - Built and tested on branch ``one-threshold-bias`` (commit c7a9a06),
       not landed. Its choice for the committed topology kept m = 8,
       whose extracted step run takes 134 s at tt against about 5 s, so
       sign-off would pass CI's 60 minutes (study, section 10.4). Open.
   * - NC3
     - The stage 2 noise term divided each source by (g_m3 + g_m4)^2 A1^2,
       which cannot give stage 2 its measured share, because the tails
       degenerate M3 and M4 while their noise current reaches ``vp`` and
       ``vn`` whole.
     - major
     - The hand formula refers every stage 2 and bias source through
       G_m2(f) with the tail node's admittance and through A1(f), in a
       two-node model of each phase integrated over the bench's band, and
       counts the input inverter's flicker noise from fitted KF and AF,
       the clamps, the switches and the output stage.
     - noise-6.1 to 6.14, each class of source in each phase against
       ngspice's per-device summary at tt within 1.3, and noise-6.15 to
       6.20.
     - Built. The totals and eleven of the fourteen classes hold at tt on
       the committed block. The clamps in both phases and S3 in phase 1
       miss (noise-6.3, 6.10 and 6.13, listed misses), and the method's
       noise step still uses equation 3.6. Open.
   * - NC4
     - The noise shares were set at nominal C, while at low C and 125 C the
       passive share rises, and the method could not see an R and C
       corner, where the extracted block was worst.
     - major
     - The tool's corner header composes an R and C corner from the FET
       corner's section of the combined library and the kit's low or high
       resistor and capacitor files, so an R and C corner can be a design
       corner.
     - corners-1.1 to 1.7 and 3.4 to 3.5 (the header's files and the
       measured R and C at low, nominal and high), and the noise at the
       R and C corners in signoff's report (study, section 10.5).
     - The header is built and its tests pass. The method run with
       ss_1v62_125_rlow among the design corners is on branch
       ``one-threshold-bias``, and the default specification keeps its
       five design corners. Open.

6 Review of the documents
=========================

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 22 22 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - DOC1
     - Documents claimed the rows between the corners, the settling model
       beyond its stage, and wiring on out.
     - minor
     - Datasheet, study and pending reasons state each limit; README points there.
     - Own deck runs, named in the commit message.
     - Done.
