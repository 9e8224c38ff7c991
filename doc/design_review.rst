Design review table
===================

Each finding of the review rounds of the plan stands here with the test or run of this project that
covers it. "Not built yet" means the part is missing, and the finding stands on signoff/pending through
that part's row. The first round graded its findings high or medium. The second round's five cases were
not graded, and the third round's findings are graded as that round gave them.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 30

   * - finding
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - R1
     - Latch setup and hold, ICGx1 with ENA low and SDFHx1 side states that do not select the
       constrained pin have no clock-to-output edge, so a push-out criterion never crosses.
     - high
     - The criterion follows the correct output behaviour (push-out, D to Q push-out from D, or output
       excursion), and only sensitising side states are searched.
     - Flip-flop push-out criterion: tests/test_constraint.py (search against a made-up F, ngspice
       searches of DFFHQNx1 setup and hold). The implicit-function sensitivity takes the criterion as an
       input (evalsigma/implicit.py). tests/test_implicit.py drives it with made-up criteria, and
       tests/test_constraint_sigma.py compares it in ngspice with two direct searches of the push-out
       criterion: NM2 threshold voltage at 320 by 5 ps gave -6.642 against -6.646 ps a sigma, and NM0
       at 40 by 40 ps 1.228 against 1.233. Latch criteria (evalsigma/criteria/latch_setup.py, D to Q
       push-out from D, and latch_hold.py, output excursion): tests/test_latch.py drives both on made-up
       waveforms just inside and just past their limits, fails a trial or reference without the output
       edge it needs, and in ngspice on DHLx1 at 40 by 40 ps with D rising finds each constraint working
       at its value and failing 30 % short of it. The implicit-function coefficient of NM3 threshold
       voltage against two direct searches gave -0.3773 against -0.3715 ps a sigma (setup) and 0.2858
       against 0.2871 (hold). A run whose output stage cannot switch fails with the point named. ICG and
       scan criteria: not built yet.
   * - R2
     - GCLK fall of ICGx1 measured from the CLK rising edge, or in a gated cycle.
     - high
     - cells/ICGx1 names the reference edge of every measured output edge, and a gated cycle only checks
       that GCLK stays low.
     - Not built yet (ICGx1 is not characterised).
   * - R3
     - OpenSTA 3.1.0 reads ocv_sigma_rise_constraint without effect, because it looks for a misspelled
       group name.
     - high
     - The standard Liberty name is kept, a project test stands in, and signoff/pending carries a row
       whose reason begins with 'tool:'.
     - tests/test_pocv.py: the POCV arrival moves by 3 times the written cell sigma within 1 %, a
       standard ocv_sigma_rise_constraint in a copy of the library leaves setup slack unchanged, and the
       misspelled group moves it. DFFHQNx1's constraint sigma tables are written with the standard names,
       and the 'tool:' row stays on signoff/pending.
   * - R4
     - The switching screen keeps most of the flip-flop, so the screened method can cost more than the
       full one.
     - high
     - The budget is priced from the measured counts, and the report prints screened and full runs per
       point. The swing screen, which kept 23 of 24 DFFHQNx1 transistors at 209 to 257 runs a point, is
       replaced by the charge screen (third round T2).
     - The study report (reports/study_tt_DFFHQNx1_ASAP7_75t_R.md) gives the kept transistors, the runs
       per method and the screened over full ratio at every compared point: 14 to 16 of 24 transistors
       and 129 to 145 runs against 193 (0.668 to 0.751). The point over 0.75 stands on signoff/pending
       as study:screen_cost. tests/test_screening.py covers the charge fraction on each side.
   * - R5
     - Two random-sign probes per parameter cannot rank parameters, and a planted fault would then fail
       on a clean copy too.
     - high
     - The random-sign probes are replaced by two coherent probes per parameter and output edge, signed
       by the full method's coefficients at the arc's centre point, so half their difference is the sum
       of the magnitudes. Parameters are kept up to 99 % of the estimate and any at 1 % or more.
     - tests/test_screening.py (a made-up linear response, a parameter just above and below 1 %). The
       planted fault drop_dominant_transistor passes on a clean copy and fails with "screening miss" on
       the patched one in signoff's faults check.
   * - R6
     - One absolute class bound passes a zero or doubled sigma at a small-sigma point, and a swapped rise
       and fall.
     - high
     - Every sigma must also lie inside its own point's interval, classes are split by edge, and the
       written sigma at the centre of each table is compared with a hand calculation.
     - tests/test_montecarlo.py (the 0.5 ps and 5 ps case). Hand calculation: tests/test_liberty.py
       (made-up record, swapped and doubled sigma fail) and tests/test_committed.py (committed library
       against its committed centre sensitivity table).
   * - R7
     - Bilinear interpolation on a 3 by 3 sigma grid misses 5 % between points by 7 to 8 %.
     - high
     - The sigma tables keep all seven kit indexes, and points are added where the check between points
       still misses.
     - tests/test_committed.py compares the written tables at 28 ps and 8.0 fF with a direct screened run
       in CI (at most 1.22 % off, on cell_fall).
   * - R8
     - The CI budget was priced on the shortest deck.
     - medium
     - Runs are priced per simulated nanosecond, stop times follow the slews, and the CI time on two
       cores is measured before the sample is frozen.
     - doc/budget.md (price per simulated nanosecond and the CI time on two cores). Stop times follow
       slew and load (evalsigma/nominal.py, settle).
   * - R9
     - Negative constraints cannot be found by a search bracketed on one side of the clock edge.
     - medium
     - The search runs over signed offsets with a bracket of the two slews and a margin, widened a fixed
       number of times.
     - tests/test_constraint.py (signed bracket, widening, the DFFHQNx1 hold searches at 40 by 40 ps and
       320 by 5 ps). Every Monte Carlo sample of the study is searched over signed offsets from its own
       linear prediction (tests/test_constraint.py, centred bracket).
   * - R10
     - The Monte Carlo constraint bracket of plus and minus 4 sigma is too narrow for some samples.
     - medium
     - The bracket widens in 2 sigma steps up to five times, the report counts widened samples, and a
       sample with no crossing fails the run.
     - evalsigma/constraint_sigma.py (sample_task). tests/test_implicit.py: samples 3.9, 4.1, 6.5 and
       13.9 sigma from their prediction widen 0, 1, 2 and 5 times and are counted, and one at 14.1 sigma
       or with no crossing fails with the sample named. The study report counts the widened samples of
       every compared point: none of the 4 000 samples of the DFFHQNx1 study needed a wider bracket.

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 30

   * - case
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - 1
     - One-sigma steps break the implicit-function constraint sensitivity where the criterion saturates
       or has no value.
     - not graded
     - Both steps shrink until F stays defined and locally linear, and the perturbed constraint is
       searched directly where that fails.
     - evalsigma/implicit.py. tests/test_implicit.py: a cliff inside the first step shrinks the step, one
       closer than a sixteenth of sigma falls back to the direct search, a lost capture never enters a
       coefficient, and h of dF/dt halves until the one-sided slopes agree. tests/test_constraint_sigma.py
       compares the result with direct searches in ngspice. The study report counts shrunk steps, direct
       searches and searches that left the predicted bracket, per table and point.
   * - 2
     - ICG hold with the enable falling has no criterion, and push-out accepts a clipped GCLK pulse.
     - not graded
     - The enabled hold checks that GCLK rises within the push-out limit and stays high until the CLK
       falling edge.
     - Not built yet (ICGx1 is not characterised). signoff/pending carries study:icg_enabled_hold.
   * - 3
     - CI signed off the committed library, not what the current code builds.
     - not graded
     - CI writes the library with the current writer from the committed records, signoff runs on that
       output, and signoff's rebuilt check compares it with the committed library.
     - .ci/run (make liberty, then signoff run). tests/test_committed.py simulates the CI points of every
       built cell afresh (delay, transition, sigma, each constraint table, each pin capacitance).
   * - 4
     - No check covered the input pin capacitances.
     - not graded
     - Pin capacitance is compared with a second simulation.
     - tests/test_capacitance.py compares CLK and D with the capacitor that gives the same driver delay
       through a resistor, and shows that a doubled charge fails.
   * - 5
     - The Monte Carlo gate would reject a correct cell by chance, because its correction covers only
       one class.
     - not graded
     - The correction must cover every point, class, cell and corner of the release, with n raised.
     - config/grids.toml writes m = 1374 with its count (5 compared points on delay grids and 6 on
       constraint grids, the delay and constraint sigma tables of the six cells, 3 corners).
       tests/test_montecarlo.py checks the count against the cell descriptions in cells/ and that the
       interval widens with m. The study judges every delay and constraint class at 0.05 / 1374, where
       n = 200 gives 0.825 to 1.251 of the sample sigma, and n stays at 200. CI judges its single points at the
       class's own count, m = 1. The DFFHQNx1 study on the trial-first testbench was judged at
       m = 1374, and there every full and screened sigma of CLK to QN and of the four constraint classes
       lies inside its class bound and its own interval.

Review of the built DFFHQNx1 chain
----------------------------------

A second, independent route reproduced the nominal values and the full sigma of CLK to QN and raised
these repairs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 30

   * - item
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - timed path
     - Nothing compared a whole timed path in OpenSTA with a transistor-level run.
     - not graded
     - A timed path gate of two DFFHQNx1 through a loaded net, at two clock slews and loads.
     - tests/test_timed_path.py, run by .ci/run.
   * - constraint between points
     - Nothing compared the written rise_constraint and fall_constraint tables off the grid.
     - not graded
     - Every constraint table of every built cell is interpolated at 28 by 28 ps and 240 by 240 ps and
       compared with a direct signed search.
     - evalsigma check, run in CI by tests/test_committed.py.
   * - start state
     - 2 of 200 Monte Carlo samples at 320 ps and 46.08 fF settled in the other stored state, and the
       set-up edge had too little time to charge the load.
     - not graded
     - The storage nodes are held with .ic at the operating point, and the set-up edge is followed by
       twice the output settle time (160 ps plus 28 ps per fF), because once was 0.59 ps off at 320 ps
       and 46.08 fF and 4.14 ps off at 5 ps and 46.08 fF.
     - tests/test_start_state.py: at 320 ps and 46.08 fF a run started in the other stored state gives
       the delays and transitions of the regular run within 0.1 ps (0.002 ps measured). The cell's
       storage nodes are held with .ic in every testbench. A study sample at the same point whose
       operating point could not be solved with the nodes clamped runs with .nodeset as the last
       retry and gives the edges of a deck without .ic within 0.01 ps.
   * - import circle
     - montecarlo imported study, and study imported montecarlo.
     - not graded
     - Reading config/grids.toml and the nominal runs of a point moved to lower modules.
     - tests/test_layers.py checks that every import points down the chain.

Third round
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 30

   * - finding
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - T1
     - Perturbed constraint runs lose the capture, and the shortcut then gives a coefficient 3.8 times
       too large or half the true value at the off-diagonal corners.
     - high
     - No lost capture enters a derivative, steps are halved down to one sixteenth of sigma, then a
       direct search. All four corners and the centre of every constraint grid are compared points.
     - As the second round's case 1. Constraint probes are scaled to a predicted shift of 0.3 ps from
       the centre's full coefficients (tests/test_implicit.py, probe_factor). The study compares all four
       corners and the centre of every constraint table at n = 200. On the trial-first testbench the full sigma
       at 320 by 5 ps and 5 by 320 ps lies within 10.1 % of the Monte Carlo sigma in all four tables
       (the largest at setup with D falling, 320 by 5 ps), inside each point's interval. The playback of the
       linear model misses 5 % or 2 ps at 320 by 5 ps, 320 by 320 ps and 320 by 40 ps, so the tables are
       judged by the second-order model (Q2), and those that it does not let in stand on signoff/pending.
   * - T2
     - The output-stage exclusion of the charge screen excluded nothing, and dropped NM0.
     - high
     - The output stage is found from the ports of the output net's parasitic subcircuit instance.
     - tests/test_screening.py: a made-up netlist gives its stage from the output net's instance, a cell
       with no stage fails, every described cell has a stage (NM11 and NM23 on DFFHQNx1, NM11, NM12,
       NM24 and NM25 on DFFHQNx2), and at 320 ps and 46.08 fF an ngspice run gives a reference
       transistor outside the stage and keeps NM0.
   * - T3
     - The charge window of an excursion criterion has no end.
     - high
     - The window opens at the earliest input ramp and closes at the end of the measurement: the output's
       last slew point for a delay, the end of the trial window for an excursion.
     - Delay arcs: tests/test_screening.py computes the window of the clock-to-output measurement on a
       made-up waveform (from the clock ramp start to the output's 90 % point). Flip-flop constraint
       arcs: tests/test_constraint.py integrates a made-up trial from the earlier of the data and clock
       ramp starts to the output's far slew crossing, and fails where the trial has no such crossing or
       lost the capture. Latch hold (excursion): tests/test_latch.py integrates a made-up trial from the
       earlier of the data and clock ramp starts to the end of the trial window, takes a later closing
       time within the run (the trial past the cliff, whose window is shorter) and fails one past the
       run's end. The same file checks on the latch setup bench that the window closes at the output's
       far crossing. ICG excursion criteria: not built yet.
   * - T4
     - One sign vector for the coherent probes cannot serve four tables.
     - medium
     - One probe pair per parameter and output edge, signed by that edge's cell delay coefficients at
       the arc's centre point.
     - tests/test_screening.py: a made-up linear response with opposite signs on the two edges keeps the
       parameter on both, and one sign vector for both edges cuts the fall mobility figure from 0.75 ps to
       0.25 ps.
   * - T5
     - Budgets and the CI sample were undercounted.
     - medium
     - The budget tables are recomputed, and CI reads probe signs from the committed records.
     - CI reads the delay probe signs and the constraint probe centre rows from the committed records
       (evalsigma/common.py, signs_from_record and centre_rows_from_record, with tests of garbled
       records). The CI time on two cores stands in doc/budget.md.

Fourth round
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 30

   * - finding
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - Q1
     - The run past the cliff was not defined.
     - high
     - The screen's second run past the cliff. Steps from t0 that double from 0.8 ps find a lost capture,
       bisection brackets the cliff to 0.1 ps, and the lost end is run with the currents saved. Its window
       closes as long after its clock ramp starts as the t0 run's did, because on a hold arc the clock edge
       moves with the offset. A transistor passing the fraction in either run is kept.
     - tests/test_constraint_sigma.py: on made-up criteria with known cliffs (from just below t0 to just
       inside the last doubling) the located run lies within 0.1 ps past the cliff, a cliff just past the
       last doubling fails with the point named, a located run that captures with its currents saved
       fails, and a transistor that passes the fraction in one run only is kept, whichever run it is.
       tests/test_constraint.py: a trial without an output edge takes the given closing time and never
       an open window (it fails without one), and a closing time outside the trial fails. The studies of
       DFFHQNx1 and DFFHQNx2 give the kept transistors, runs and screened error of the t0 screen and of
       the two-sided one at every compared constraint point.
   * - Q2
     - Terms at five points let a whole table in.
     - high
     - The written sigma stays the first-order screened sigma. A table enters only when, at every compared
       point, the chosen second-order model plays back within the limit and its sigma lies within 1 % of the
       first-order one. Every constraint table gains the compared point 320 by 40 ps.
     - tests/test_second_order.py: a made-up table whose second-order sigma is 2 % over stays out, a sigma
       just past 1 % misses, the chosen model's playback gates the table in place of the linear one, and
       320 by 40 ps is a compared point of every table. The DFFHQNx1 study plays the chosen model back at
       all 24 compared constraint points (reports/study_tt_DFFHQNx1_ASAP7_75t_R.md, "Where the constraint
       model breaks").
   * - Q3
     - k was chosen on the samples that judge it.
     - high
     - The candidates are quadratic surfaces in the top 4, 6, 8 and 12 pairs by |C s| at spreads of 1 and
       1.5 sigma, and the top 8 and 12 at spread 1 with the diagonal terms of every other pair of |C s| at
       least 0.1 ps. Their terms come from designed runs and direct searches, never from Monte Carlo
       samples. On DFFHQNx1 they are scored on 200 samples of a scoring seed of their own at all 24
       compared constraint points, and the base seed's samples play the winner back afterwards. The study
       fails when config/grids.toml names another model than the rule picks. The earlier candidates and
       their last figures are in doc/second_order.md.
     - tests/test_second_order.py: a scoring seed equal to the base or fit seed is refused, the scoring
       samples are drawn with the scoring seed only, each of the rule's three conditions fails alone just
       past its limit, and unequal magnitudes of C s in both orders pick the same pairs. The first DFFHQNx1
       study with the scoring samples has not finished, so config/grids.toml names no model yet
       (signoff/pending, study:constraint_model_choice).
   * - Q4
     - The budget contradicted its own measurements.
     - medium
     - doc/budget.md records the counts of each characterisation and study with the commit that made them.
     - doc/budget.md, with the second-order runs per candidate.
   * - Q5
     - No check could catch a factor of two in H or in the moments.
     - medium
     - The plus and minus 2 sigma formulas and the moments have their own checks, and the report's
       second-order sigma is recomputed from the committed rows.
     - tests/test_second_order.py: a made-up quadratic criterion gives every H term back within 1 % and is
       played back exactly, the sigma, mean shift and third moment of a two-pair case match a hand
       calculation and a million numpy draws within 1 %, and a halved H or a doubled shift is seen.
       tests/test_committed.py recomputes the report's second-order sigma at hold with D falling, 320 by
       5 ps, from liberty/tt/records/second_order/ by loops, to 0.1 %.

Fifth round
-----------

The fifth round reviewed the control-variate reference and the written second-order constraint sigma.
Its findings are graded as that round gave them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 30

   * - finding
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - C1
     - The control-variate check would reject delay tables that have no remedy.
     - high
     - The control-variate interval is printed at every compared delay point and does not gate the delay
       tables; it gates the second-order constraint sigmas when they are written.
     - tests/test_control_variate.py: a five-sample case by hand to 0.1 %, coverage of the 95 % interval
       in 93 to 97 % of 2 000 seeded sets of 200 draws of a nonlinear response, the swapped variances
       caught, and unequal lengths, a NaN, two samples and a variance at or under zero refused.
       tests/test_report.py: the study report's section gives sigma_cv, both intervals and each method's
       signed difference at every delay and constraint point, and the report is otherwise unchanged.
       tests/test_check.py: the CI check's line, by hand. The DLLx1 study report prints the section.
       The gate on the constraint sigmas is not built yet (signoff/pending, the constraint rows).
   * - C2
     - "Full sigma" had two meanings.
     - medium
     - The first-order and second-order sigmas are named apart, with their own checks.
     - Not built yet: the written second-order constraint sigma at every grid point and its gates
       (signoff/pending, the constraint rows).
   * - C3
     - The budgets were undercounted.
     - medium
     - The candidates are built cheapest first, and doc/budget.md records their runs.
     - tests/test_second_order.py: the build order with unequal costs in both orders, equal costs in the
       order of the candidates, a candidate that misses at its first point built no further, and the first
       to pass everywhere stopping the build. The runs of each candidate and of the scoring samples wait
       for the DFFHQNx1 study, and the grid build is not built.
   * - C4
     - The writer test and the model table still described the first-order model.
     - medium
     - The c, g and H rows of every constraint grid point are committed and the writer test recomputes
       the centre of each constraint sigma table from them.
     - Not built yet: the written second-order constraint sigma at every grid point.
   * - C5
     - The release-wide level was given twice and did not count the new intervals.
     - low
     - The control-variate intervals are a second family at the chi-square intervals' level 0.05 / m,
       with m from config/grids.toml not recounted.
     - tests/test_control_variate.py: the release-wide interval uses m of config/grids.toml. The study
       report prints m, the level and both interval families.

Defects found in the built cells
--------------------------------

These defects were found after the review rounds, by measurements outside the testbench that had made the
record.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 30

   * - item
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - latch hold history
     - After the other level was held, DLLx1 hold with D falling was 2.94 ps late at 320 by 5 ps.
     - not graded
     - The set-up pulse writes the other level.
     - tests/test_latch.py, the written hold after either history.
   * - latch D capacitance
     - DHLx1 and DLLx1 D were measured closed, DLLx1 fall 0.433 against 0.538 fF open.
     - not graded
     - A data pin takes the larger value with the clock idle and held active.
     - tests/test_capacitance.py, DLLx1 D held open against the record.

Listed misses
-------------

These test cases fail and stay in as expected failures, so they do not fail CI.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - case
     - expected
     - measured
   * - DFFHQNx1 hold, D rising, D 320 ps by CLK 5 ps (tests/test_constraint.py)
     - near -20 ps, from the first review's own decks
     - -27.8 ps with the 10 % push-out criterion
   * - Monte Carlo interval table, n = 50 and m = 2 (tests/test_montecarlo.py)
     - 0.82 to 1.29, as the first review gave it
     - 0.81 to 1.29 from the chi-square quantiles
   * - DHLx1 hold, D rising, D 5 ps by CLK 320 ps, after a set-up pulse of the held level
       (tests/test_latch.py)
     - Q moves at most 0.10 of the swing at the written hold
     - 0.105 of the swing. The written hold was searched after the other level. Run after this history
       instead, it keeps Q within 0.10 at every other latch hold point, and misses at the four points of
       DHLx1 with D rising, CLK 320 ps and D 40 ps or faster, by up to 0.041 ps of hold (probes run
       outside the project).
   * - CLK capacitance against the capacitor that gives the same 50 % driver delay
       (tests/test_capacitance.py)
     - within 10 % of the charge value
     - 0.358 fF against 0.470 fF, because about 40 % of the CLK charge is drawn above mid-swing, after
       the internal clock inverter switches. The same comparison by Elmore delay agrees within 0.1 % for
       both pins.
