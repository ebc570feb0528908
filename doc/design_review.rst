Design review
=============

The plan was reviewed against the specification by working concrete cases through it. Each row is a case that failed, with its fix and the test or run that covers it. Rows 13 to 19 come from the review of later changes, rows 20 to 28 from a Monte Carlo of the written sigma, the measured remedies and a fresh review of them, rows 29 to 35 from a fresh review of the shift audit and the planted faults, rows 36 to 38 from reading the written libraries beside the kit's as a timing engineer would, rows 39 to 50 from the benchmark of the cost of a transient and two fresh reviews, one of its step control and one of the sensitivities on the kit's grid, rows 51 to 67 from the work on sigma at every aged corner and a fresh review of it, rows 68 to 76 from the sigma grid of its own and a fresh review of it, rows 77 to 81 from the review of the term grid, rows 82 to 89 from building it with the Monte Carlo of every written corner, rows 90 to 95 from a fresh review of the terms at two levels, row 96 from the Monte Carlo of the fresh corner, and row 97 from reading the documents as a user would. A part that is not built yet stands on ``signoff/pending`` under the key given.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - 1
     - P̄c at ten years is 0.004 at DF 0, 0.134 at DF 0.01 and 0.351 at DF 0.05. The output pMOS of inputiso0n_1 sits at DF 0.01 at the DF 0.9 corner, where a DF grid of 0.05 interpolates 0.074 and gives μ = 3.7 mV in place of 6.7 mV.
     - high
     - P̄c is computed by direct quadrature at each device's duty factor, so no interpolation enters. The table with a node at 0 and geometric DF nodes from 1e-4 is not built yet.
     - OccupancyMean.ReferenceValuesAtTenYears, at DF 0 and 0.01 among others. The table and its reference are pending as ``unbuilt:occupancy_table``.
   * - 2
     - An audit held to 1 µV cannot agree with an independent quadrature that may differ by 1e-3 in P̄c (50 µV of μ at the defaults), so it fails a clean build and leaves the faults nothing to turn.
     - high
     - Audit bound N_ot · η0 · 1e-3 on μ and σ. The planted faults move μ by 22 mV and 80 mV.
     - tests/reference/test_audit.py, with cases just inside and just past the bound on each side, and ``make audit``, which passes a clean build with its worst difference at 0.09% of the bound.
   * - 3
     - A CMake tree copied with the project still compiles the original sources, so a C++ fault escapes or its reconfigure stops on the cache path.
     - high
     - Each fault's build configures a fresh tree at a relative path inside the copy, with ccache, and regenerates only its case.
     - The four ``[[fault]]`` entries of ``signoff/opwear.toml``, run by the ``faults`` check of ``signoff run``.
   * - 4
     - The latch's setup and hold were timed against the closing SLEEP_B edge, which moves no Q edge, so a 10% degradation had nothing to measure, and the hold test passed on the failing outcome.
     - high
     - Setup passes when the D-to-Q delay is at most 10% above its large-separation value and Q holds after the close. Hold passes when Q keeps the stored value and any glitch stays within 10% of the swing. Both use a coarse scan and a bisection, limited by count.
     - Not built yet (``unbuilt:latch_constraints``).
   * - 5
     - ``derive`` runs no simulation, so derived corners carried no latch constraints, and the budget counted two corners where there are three.
     - medium
     - ``derive`` bisects the latch constraints on each corner's mean-shifted netlist, and three corners are budgeted.
     - Not built yet (``unbuilt:latch_constraints``).
   * - 6
     - With 20 sigma figures each inside its own 95% interval, a correct model passes all of them with probability 0.36, and a fixed seed makes the failure permanent.
     - high
     - A fixed list of m figures is gated on simultaneous 95% intervals (percentile bootstrap at 1 − 0.05/m). The single-figure intervals are reported as findings.
     - tests/reference/test_gate.py, and the Monte Carlo check of ``make check``.
   * - 7
     - At σ0 = 10 mV the factor-2 fault moves σ of a 1 µm pMOS by −16%, inside the interval, and no corner with a small σ0 was planned.
     - medium
     - A Monte Carlo corner at σ0 = 1 mV is derived from the same model and shares one deck per sample with the default corner.
     - The ``factor_two`` fault entry, which the Monte Carlo check catches at all 10 gated figures of that corner.
   * - 8
     - The duty-factor fault moves the pMOS μ by 22 mV, which is 1.1 ps (3.3%) at a 53 ps slew, inside 5% or 2 ps, so the Monte Carlo mean misses it there.
     - medium
     - The shift audit catches it, and the Monte Carlo points include the largest slew of every arc, where the fault moves the delay by 12.6%.
     - The ``duty_factor_on_pmos`` fault entry, which the shift audit catches at μ of every pMOS of clkinvkapwr_8.
   * - 9
     - With a 10 ps step the rise slope of clkinvkapwr_8 came out 4% low and its curvature changed sign, which left the predicted sigma 18% low at μ = 46 mV. A fixed 16 ns window at 1 ps cost 1.25 s per transient.
     - high
     - The window scales with the point, the step is 0.5 ps for output edges under 100 ps, and crossings are found by cubic interpolation. With linear crossings the rise-transition curvature of clkinvkapwr_8 moved 12% between steps of 1 ps and 0.5 ps, and at 1 ps the nMOS fall-delay curvature stayed 1% off its converged value.
     - Session.SensitivityConvergedAtAFastSlew and Session.SensitivityConvergedAtASlowSlew: S and H of clkinvkapwr_8 within 1% of a run at a fifth of the fine step over the whole window, and ``opwear_bench_transient --reference`` at 27 points.
   * - 10
     - ngspice keeps every plot. 200 transients grew a session from 79 to 175 MB, and a latch worker would reach 6.5 to 16 GB.
     - medium
     - Only the measured vectors are saved, and ``destroy all`` follows every run.
     - ``bench/session_memory``: 1,000 runs, with the resident memory printed near the start and at the end. At commit abf0da5 it stayed at 112,636 KiB from the tenth run to the last.
   * - 11
     - With POCV on, OpenSTA reports the mean plus 3σ and prints no sigma, so the ring period was biased and the path sigma could not be read.
     - low
     - Each path is timed at quantiles 0 and 1, and the sigma is the difference.
     - Not built yet (``unbuilt:ring_correlation``).
   * - 12
     - At the plan's own unit costs CI took about 68 minutes on 2 cores.
     - high
     - The budget was redone at about 48 minutes: one deck set for both Monte Carlo corners, no Monte Carlo at DF 0.9, and ccache for the fault builds.
     - Every stage of ``make`` and ``.ci/run`` prints its wall time in the CI log.
   * - 13
     - Latch constraints and switching energy were compared at one point only, and only closely enough to catch a factor of 2, so an error well inside that factor, or away from that point, passes.
     - medium
     - Not built yet. Rule: setup, hold, pulse width and energy get a gated check at fixed points off the grid in both axes at every corner, within 5% or 2 ps.
     - Not built yet (``unbuilt:constraint_energy_unseen_points``).
   * - 14
     - The bound of 10% over whole timed paths was shown on a ring of one cell only, where the rise and fall errors of alternate stages cancel.
     - high
     - Not built yet. Rule: fixed mixed-cell paths that use all six cells, each edge timed separately, at the fresh and aged corners, within 10%.
     - Not built yet (``unbuilt:mixed_cell_paths``).
   * - 15
     - A DF step of 0.05 above DF 0.1 misses the bound of 1e-3: linear interpolation at DF 0.125 between the nodes 0.10 and 0.15 is 3.4e-3 low at ten years.
     - high
     - Not built yet. Rule: the DF axis keeps the ratio of 1.15 until the step reaches 0.05 (near DF 0.33), and the reference checks the midpoint of every DF interval.
     - Not built yet (``unbuilt:occupancy_table``).
   * - 16
     - An arc whose refinement midpoint still missed after the last added point was written into the library.
     - high
     - Such an arc is left out of the written library and listed with its error in ``build/report/CORNER.left_out.txt``.
     - ``make check`` fails unless every left-out arc stands on ``signoff/pending`` by cell and related pin.
   * - 17
     - Refinement judged only the fresh tables, and cross terms between groups were neglected. On clkinvkapwr_8 the pMOS and nMOS groups conduct together during a slow input edge, and shifting both moved the fall delay 1.95 ps more than the sum of the single shifts. The aged fall delay at slew 1.351 ns and load 3.65 fF came out 3.49 ps short of the direct run, and some grid points were 2 ps short, while the left-out lists stayed empty.
     - high
     - Mixed curvatures for every pair of groups in one channel-connected stage enter the aged mean and the slope at the mean. ``derive`` simulates every midpoint on the aged netlists and leaves out an arc past 5% or 2 ps.
     - Ageing.CrossTermAgainstHandCalculation, Netlist.ChannelConnectedStages, and ``build/report/CORNER.midpoints.txt`` of every ``make lib``.
   * - 18
     - Rise and fall capacitance were the whole charge of a half period over the supply, so both edges got the same value (17.98 fF on clkinvkapwr_8 A). A kit inverter driving the pin matched its own delay with 12.96 fF on a falling and 19.56 fF on a rising A, and 17.98 fF put its fall delay 19% high.
     - medium
     - Charge up to the input's own 50% crossing, over the swing to that crossing, for each edge. The written values are now 18.8 fF and 13.1 fF. ``signoff`` holds the whole charge of an edge, so the configuration declares the capacitance as differing.
     - Capacitance.DriverSeesTheWrittenCapacitance: a kit inv_1 driving the pin and lumped capacitors of the written values give delays within 5%.
   * - 19
     - The cache key held no trace of the measurement code, so a changed crossing or charge method reused stale results (8% on one curvature), and a user's ``.spiceinit`` could change results without changing the key.
     - low
     - The measurement definitions in the key name the crossing, capacitance and step methods, and every run folder gets a fixed ``.spiceinit`` whose text is hashed into the key.
     - Cache.ChangedModelFileMisses covers the model files. The measurement text is part of every canonical deck.
   * - 20
     - The aged transition sigma fell outside its 95% Monte Carlo interval at 11 of 16 figures (delays at 2 of 16). On clkinvkapwr_8 the rise_transition slope crosses zero near 0.429 ns and 100.5 fF, where the first-order sigma was 0.002 ps against a Monte Carlo sigma of 0.036 ps. Between grid points the interpolated sigma of inputiso0n_1 rise_transition at 1.43 ns and 1.0 fF was 0.420 ps against 0.366 ps computed at the point.
     - high
     - The variance is that of a quadratic in the per-finger shifts, with the measured curvature of one finger, and ``derive`` simulates the slope at the aged mean at every grid point. On the list of 60 figures this took the count inside the simultaneous interval from 48 to 55. A table that still misses leaves its arc out of that corner, listed on ``signoff/pending`` as ``sigma:CORNER:CELL:PIN`` with its figures: clkinvkapwr_8 at both Monte Carlo corners and inputiso0n_1 A at σ0 = 1 mV.
     - The Monte Carlo check of ``make check`` (``reference/montecarlo.py``) over its fixed list of figures at both Monte Carlo corners.
   * - 21
     - A second-order variance with only each finger's own curvature leaves out the pairs of fingers of one group, which share every net. For the 12 pMOS fingers of clkinvkapwr_8 the 66 pairs give about ten times the diagonal part, and that variance would have written 0.011 ps against the Monte Carlo's 0.036 ps.
     - high
     - Two fingers of one group share (H_g / k − F_g) / (k − 1), and fingers of two groups of one stage share H_gh / (k_g · k_h). The pair terms enter the variance.
     - Ageing.VarianceOfTwoGroupQuadraticByHand, Ageing.VarianceAgainstSampledQuadratic, and the Monte Carlo check.
   * - 22
     - A sigma refinement on 3% relative error alone cannot converge at a minimum of the sigma table, and at σ0 = 0 the test is 0/0. The rule with a floor of 2% of the table's largest sigma was built and measured: it cannot see the interpolation misses at small sigma (inputiso0n_1 rise_transition at 1.5 ns and 6 fF, 0.96 ps written against 0.78 ps), because the table's largest sigma is 33 ps, and it cost about 8,400 transients for 2 of 60 figures.
     - high
     - Not kept, because the characterisation would not fit 60 minutes on 2 cores with it. A rule with a local floor waits for the cost of a transient to fall. The arcs that miss are left out and listed.
     - The Monte Carlo check, and ``signoff/pending``.
   * - 23
     - 200 batch decks, each loading the models for about 10 s, take 16 minutes on 2 cores before any transient, and one deck holding every checked instance grows with every cell.
     - high
     - Every sample's deck text is written, hashed and cached, but a worker loads the models once and alters the shift sources, stimulus and load for each sample. One sample's deck text is also run as a fresh batch deck.
     - tests/reference/test_deck.py, and the ``monte-carlo`` stage time of ``make check``.
   * - 24
     - The sensitivity model held no per-finger terms, so ``derive`` could not apply the new variance without simulation.
     - medium
     - The model stores the fresh tables, S, H, the cross terms and the finger curvature. The slope at the aged mean depends on the workload and is simulated by ``derive``, which costs 1,497 transients a corner for the two built cells.
     - Library.ModelRoundTripAndGarbledModel, and every aged corner of ``make lib`` derived from the stored model.
   * - 25
     - The Monte Carlo's maximum step of the larger of 1 ps and 0.008 of the edge put 1 ps on the 6.1 ps fall edge of clkinvkapwr_8 at 0.023 ns and 0.5 fF, and its sigma there came out 0.0195 ps against 0.0075 ps at a 0.02 ps step. A step study that only halves the step cannot see noise that both steps share.
     - high
     - The step is a hundredth of the faster output edge at a point with a least-sigma or a listed figure and 0.015 of it elsewhere, with no fixed cap.
     - The step-rule comparison in the Monte Carlo manual page, tests/reference/test_timing.py and the Monte Carlo check.
   * - 26
     - A cubic term from one more run at +2h, tried for the slope at the aged mean, amplifies the noise of its four runs where a slope crosses zero. In the pMOS rise_transition table of clkinvkapwr_8 it reached 22 and 34 ns/V³ at two points whose neighbours lie between 0.2 and 15, and there it moved the sigma from 0.087 to 0.020 ps and from 0.092 to 0.150 ps.
     - medium
     - The cubic term is not kept. The slope is simulated at the aged mean instead, which took the Monte Carlo count from 52 to 55 of 60.
     - The Monte Carlo check.
   * - 27
     - The Monte Carlo costs about 20 minutes held to 2 cores against the 13 minutes budgeted, and about 800 transients for every further arc, so six cells would fill the whole CI time. Its finer step at fast edges adds about a third.
     - high
     - Not fixed here. An arc left out of both Monte Carlo corners is not simulated, which leaves 1,600 transients today. The cost of a transient is the next item of work.
     - The ``monte-carlo`` stage time of ``make check``.
   * - 28
     - With ``make check`` stopping at the first failed stage, a Monte Carlo miss hid ``signoff`` and the left-out check, and the left-out check did not read the σ0 = 1 mV corner's report.
     - medium
     - CI runs ``make -k check``, and the left-out check reads the report of every corner that is written.
     - ``.ci/run``.
   * - 29
     - The Monte Carlo check draws its shifts from N_c and η of the shift table, which the audit did not compare. A table with N = N_ot · W · L in place of N_c passed the audit, and it would raise the drawn σ by 7% at σ0 = 10 mV and 12% at σ0 = 1 mV, both inside the simultaneous interval.
     - medium
     - The audit also compares the duty factor, P̄c, N_c and η of every row, each as the mean shift that it gives, within the same bound.
     - tests/reference/test_audit.py (the bound on each side for N_c, η and P̄c, and the duty factor against its mean shift).
   * - 30
     - The fault commands read the audit's case, the σ0 = 1 mV corner and the Monte Carlo cache, but ``signoff-run`` depended only on ``make lib``. On such a build the audit of the clean copy could not run, so ``signoff`` rejected every fault.
     - medium
     - ``signoff-run`` depends on the σ0 = 1 mV corner and the case, and ``make check`` runs the Monte Carlo before it, so its cache is warm. A Monte Carlo miss still lets ``signoff`` run, and its clean copy then fails the fault check, which is the right verdict.
     - The order of ``make check``.
   * - 31
     - The bound of 50 µV passes any error smaller than that. Collapsing τ_c,relax to its middle decade moves μ by −40 µV at DF 0.5.
     - low
     - None. The occupancy table may differ from the audit's quadrature by 1e-3 in P̄c by design, so a tighter bound would have to be widened when the table is built. That example moves μ by −119 µV and −180 µV on the devices at DF 0.1 and 0.01 of the DF 0.9 corners, which the audit reads.
     - ``make audit`` on the DF 0.9 corner and its case.
   * - 32
     - The Monte Carlo check at σ0 = 1 mV gates only the arcs that are not left out there (inputiso0n_1 SLEEP_B to X today). If that arc also missed, the factor-2 fault would find no figure at that corner and escape.
     - low
     - The factor-2 patch is planted a second time with the shift audit as its command, which sees σ of every device.
     - The ``factor_two_audit`` fault entry.
   * - 33
     - A ``build/fault`` left in the project by a run of ``tests/faults/rebuild`` is copied with it, and configuring the copy stops because the tree was configured elsewhere. Every fault then fails in its build, which is no catch.
     - low
     - The build step deletes ``build/fault`` before it configures.
     - ``tests/faults/rebuild``.
   * - 34
     - The Monte Carlo's deck text, which is hashed for its cache, holds the point's index. A fault that moves one least-sigma point renumbers the later points, whose samples are then simulated again in the copy (about 200 transients a point).
     - low
     - Not changed. In the ``factor_two`` copy all 1,600 transients came from the cache, because the least-sigma points did not move.
     - The ``factor_two`` fault's log, ``1600 cached, 0 to simulate``.
   * - 35
     - The last 2-core CI before this change took 65 minutes, and the audit, the four fault copies and the report add about 1.5 minutes, so CI stays over the 60 minutes on 2 cores. Held to 2 cores beside a 6-core run, commit 64c4f54 took 70 minutes.
     - high
     - Fixed by rows 39 to 41. The characterisation and the derived corners took about 50 of the 70 minutes. The fault builds take about 5 s each with ccache and reuse every cached run.
     - The stage times of ``.ci/run`` in the Results page.
   * - 36
     - The fresh library had the kit library's name, so OpenSTA warned (1140, library already exists) when a design read both and linked the cells to the last one read. The DF 0.5 and DF 0.9 headers differed only in the command line, and related_bias_pin, physical_connection, clock and the output max_transition were missing against the kit cell.
     - medium
     - Every library is named ``opwear_sky130_fd_sc_hd__CORNER``. The header comment states the kit corner, the stress, every pin duty factor, the defect figures of each polarity and the four distributions, and names the command without its job count or paths. Structural attributes are taken from the kit cell, and output max_transition and max_capacitance from the largest characterised index.
     - ``make beside-kit`` (OpenSTA reads the kit's and each written library in one session with no warning), Library.HeaderStatesTheWorkloadOfTheDf90Corner, Library.KitStructureCarriedOver, ``make same-library`` and Pool.FiguresDoNotDependOnTheWorkerCount.
   * - 37
     - The lumped fall capacitance of clkinvkapwr_8 (13.05 fF, charge to the pin's 50% crossing) gives a driving kit inv_1 its delay (66.6 ps against 66.3 ps into the pin) but not its transition (57.6 ps against 85.7 ps, 33% short).
     - medium
     - Not fixed. An NLDM pin has one capacitance per edge, which cannot give both figures, so the definition that gives the delay is kept and declared to ``signoff``. A receiver model with capacitance over the edge (CCS) would carry the transition, and is not built.
     - Capacitance.DriverSeesTheWrittenCapacitance prints the transition error of every pin and edge, and the Results page lists them.
   * - 38
     - A cell whose every arc was left out stayed in the library with no timing group, so a design timed through it as through a wire, and OpenSTA warned (1111, timing group not found) when the kit's library was read too. It happened to clkinvkapwr_8 at the default aged corner.
     - medium
     - A cell with no arc left is left out of that corner whole and stands on ``signoff/pending`` as not present, beside the row that holds the arc's error.
     - Library.ArcPastTheBoundIsLeftOut, Library.ArcWithASigmaMissIsLeftOut and ``make beside-kit``.
   * - 39
     - Every transient ran at its fine step over the whole window, although the output moves for a small part of it. A transient cost about 0.33 s on 2 cores, and six cells could not fit the 60 minutes of CI.
     - high
     - The step is limited through ngspice's synchronisation callback: the fine step on a lattice where a watched node moves, ngspice's own control up to 20 ps elsewhere (Method, Transient runs).
     - ``opwear_bench_transient``, StepPlan.* and Session.StepPlanHoldsTheLatticeWhileANodeMoves, and the 2-core stage times in the Results page.
   * - 40
     - The old fine step followed only the output edge, so at a large load the fast edge of inputiso0n_1's internal NAND node ran at a hundredth of the slow output edge. Against the converged run, one slope of the A arc at 0.01 ns and the largest load was 97% off and a curvature of the SLEEP_B arc 30% off.
     - high
     - Internal gate nets are watched and hold their own lattice of 0.5 ps, or one two-hundredth of a slow input ramp.
     - ``opwear_bench_transient --reference``: the worst slope of the new setting there is 0.3% off, against 97% before.
   * - 41
     - A coarse step scaled with a slow output edge (40 fine steps) went over the start of that edge. One slope of clkinvkapwr_8 at the slowest slew and largest load came out 48% off. With a 20 ps coarse step alone, a curvature at the middle slew and smallest load was still 41% off, and the limit on the change of a watched node in one step brought it to 1.9%.
     - high
     - The coarse step is 20 ps whatever the edge, and no step lets a watched node move by more than half the margin at its last rate.
     - StepPlan.CoarseStepIsTheLargest, StepPlan.RisingNodeShortensTheStepBeforeItLeavesItsRail and the benchmark.
   * - 42
     - Each run decided its own lattice from its own waveform, so a node near the 1% margin put the + and − runs of one point on different grids. inputiso0n_1 SLEEP_B to X at the middle slew and largest load came out with a curvature 127% and a slope 256% off, and the fresh review found a glitch of 24.15 mV against the 18 mV margin on a static net of isobufsrc_2 that moves by about 0.5 mV between the runs.
     - high
     - Every run of a point takes the lattice windows of one extra run of its unshifted deck, widened by 20 steps and a tenth of their length.
     - StepPlan.LatticeWindowSetsTheLattice, StepPlan.SmallestLatticeWhereWindowsOverlap and the benchmark, where that point is now 0.07% and 0.6% off its converged values (2.8% and 2.6% before). isobufsrc_2 is not built yet, so its case has no test.
   * - 43
     - Every point ran the finger and cross runs of every group, although a group that the arc's side input holds off, or whose own shift moves no figure, gives neither term. In inputiso0n_1 the pairs with the SLEEP_B pMOS in the A arc (and the A pMOS in the SLEEP_B arc) cost 6 of 27 runs a point.
     - low
     - A pair with a group held off by a side input is not run. The finger and cross runs are made only for active groups, whose slope or curvature moves a figure by more than 0.05 ps at 50 mV. A term left out is written as zero, and an inactive group's finger curvature as H_g / k_g.
     - ActiveGroups.* and the benchmark, which runs the terms left out the old way and gives the largest of them in the Results page.
   * - 44
     - One eighth of the input ramp as the step left five current samples up to the pin's 50% crossing and took 0.8% off the fall capacitance of clkinvkapwr_8 (12.943 against 13.053 fF converged).
     - low
     - One sixty-fourth of the ramp. One thirty-second still took 0.23% off the same figure.
     - The written capacitances against those of commit 54d18e7, characterised at the fixed step: within 0.18% on every pin and edge (Results).
   * - 45
     - The 0.5 ps step is itself not converged to 1% in every curvature. At the benchmark's 45 points the worst curvature of the old setting is 57% off and of the new one 5.5%, at inputiso0n_1 SLEEP_B to X at the middle slew and load, where the old setting is 5.4% off too. The new setting is worse than the old at a few terms, the largest a slope of clkinvkapwr_8 at an added fast slew and the largest load (10.5% against 8.3%, a term that moves a figure by 0.051 ps at 50 mV).
     - low
     - Not fixed. Halving the fine step would double the cost across edges. The aged midpoint check, the signoff arcs and the Monte Carlo check pass with these figures.
     - ``opwear_bench_transient --reference --detail`` lists every term more than 1% off (17 of 45 points now, 20 before).
   * - 46
     - An internal net at 0.5 ps on a slow input ramp made a point of clkbufkapwr_4 (1.5 ns, 0.522 pF) 1.9 times slower than the fixed step, in the fresh review.
     - medium
     - The internal lattice is the larger of 0.5 ps and one two-hundredth of the ramp, no more than the output's fine step.
     - Not measured on clkbufkapwr_4, which is not built yet. On the built cells the benchmark's slow-slew points cost less than the fixed step.
   * - 47
     - Large loads gain little: the output's fine step is a hundredth of its slow edge in both settings, and that edge fills most of the window. At the benchmark's points the largest loads cost 1.66 times less, the middle and smallest 3.87 and 4.13 times less, and one point, clkinvkapwr_8 at the middle slew and largest load, costs 1.4 times more than before (0.218 s against 0.153 s a run), with the extra run that finds the lattice windows.
     - low
     - Not changed. A fiftieth of a slow edge would halve their cost, but took one slope of clkinvkapwr_8 from 1.0% to 1.7% off its converged value.
     - The benchmark.
   * - 48
     - With every term of a point added by refinement read from the kit's grid by interpolation, the aged cell_fall of clkinvkapwr_8 at the midpoint 1.097 ns and 3.65 fF came out 2.22 ps (5.41%) off the direct run, past its bound, and the arc was left out. The slopes there bend between the kit's slews of 0.651 and 1.5 ns, and the fresh delay is small against the shift terms (1.94 ps against 21.2 ps at 1.217 ns and 1.88 fF). The fresh review also found a curvature interpolated with the wrong sign at 0.186 ns and 51.8 fF, which would have moved the sigma that derive corrects with it by about 24%.
     - high
     - Every grid point keeps its own slope and curvature runs, and only the finger and cross terms are read from the kit's grid.
     - Superseded by row 77: the mean grid now reads every term off the term grid, and the aged midpoint check judges the result (worst clkinvkapwr_8 cell_fall 1.86 ps of the 2 ps allowed at the default aged corner, 1.73 ps at DF 0.9).
   * - 49
     - The held-off rule takes one side-input state an arc. The latch's SLEEP_B to Q arc has two (D at 0 and at 1), so the D pMOS or the D nMOS would be flagged off in the half where it conducts and its cross term with its series partner written as zero (about 0.02 ps, judged from the similar pair of inputiso0n_1).
     - low
     - Not fixed, because the latch is not built and an arc with two sensitising states is refused today. The rule must take the off groups per output edge and skip a pair only when its group is off in both halves.
     - Not built yet (``opwear:liberty:sky130_fd_sc_hd__lpflow_inputisolatch_1/*/present``).
   * - 50
     - Projected from the per-cell cost, the six-cell characterisation takes 25 minutes on 2 cores only if about half of the latch's pairs are inactive, and 32 minutes with all of them active (16 single devices and 32 pairs of groups within a stage, 97 runs a grid point). The derived corners come to about 30 minutes and the Monte Carlo to about 35, so the six-cell CI does not fit 60 minutes.
     - high
     - Not fixed here. The active-group rule is the first remedy for the latch. The other levers are listed in the Budget page.
     - The Budget page and the 2-core stage times of every CI run.
   * - 51
     - A warm cache kept figures made by older measuring code, because a result was keyed on the deck text, the simulator and the models only. A cold build of the same commit wrote clkinvkapwr_8 A rise capacitance 18.79 fF against 18.82 fF in the committed samples, moved small ``ocv_sigma_fall_transition`` entries by up to 34% (all under 5 fs) and the left-out note's written sigma from 0.08311 to 0.08253 ps.
     - high
     - Every characteriser key also covers a digest of the measuring sources (measurement, session and step control, runs, pool, cache), generated at build time, and every per-run setting is in the deck text. The Monte Carlo key covers a digest of its deck and runner modules.
     - CacheKey.ChangedMeasuringDigestMisses, CacheKey.ChangedRunSettingMisses, MeasuringDigest.*, tests/reference/test_cache_key.py.
   * - 52
     - The internal gate nets that get their own lattice are chosen from the netlist by code outside the digest, and their names were in neither the deck text nor the measurement definition, so a changed choice would reuse stale figures. The choice is worth a slope 97% off (row 40).
     - medium
     - The measurement definition of every deck names each watched internal net.
     - CacheKey.DeckNamesEveryWatchedInternalNet.
   * - 53
     - The forward step at the aged mean was corrected with the fresh curvature, so the difference between the aged and the fresh curvature stayed in the slope. Where the slope of a transition nears zero that is a large share of the sigma, and central steps took the Monte Carlo count from 55 to 58 of 60.
     - high
     - Central steps about the aged mean for every group whose model S or H moves a figure by more than 0.05 ps at 50 mV, the model's slope for the others. Superseded by rows 77 and 82: ``derive`` runs no slope runs, and the slope at the aged mean comes from terms at two levels.
     - SlopeRule.* and the Monte Carlo check.
   * - 54
     - The written sigma is not bilinear between grid points: inputiso0n_1 rise_transition at 1.5 ns and 6 fF written 0.684 ps at σ0 = 1 mV against 0.563 ps [0.467, 0.668], and clkinvkapwr_8 rise_transition at 0.35 ns and 20 fF written 0.0699 ps against 0.0579 ps [0.0477, 0.0677]. The sigma computed at the nearest midpoints from slopes simulated there lies inside both intervals (0.529 and 0.0617 ps).
     - high
     - The sigma tables have a grid of their own: the kit's grid with every interval split once where a midpoint breaks the rule of 3% of the larger sigma and 2% of the largest sigma at the grid cell's corners, and every point of that grid simulated (Method, Sigma grid). Both figures are inside the check of the closing run. The sigma inside the cells of the split grid is still past the rule in many transition cells (row 72).
     - Superseded by rows 78 and 84. SigmaRule.*, SigmaGrid.*, ``build/report/CORNER.sigma_midpoints.csv`` and the Monte Carlo check.
   * - 55
     - Ranked by the error over its allowance as a ratio, the refinement put every point of clkinvkapwr_8 at its fastest slews and smallest loads, where its transition sigma is 2 to 30 fs, and none beside the misses above.
     - medium
     - Superseded: no interval is ranked any more, every interval with a midpoint past the rule is split.
     - SigmaGrid.SplitsTheGivenIntervalsAtTheirGeometricMiddles.
   * - 56
     - With two points a axis the derived corner ran about 6,100 to 7,000 runs against 1,725 with the forward step, about 11 minutes a corner on 2 cores at the rate of commit 393a45e, and changed no figure of the Monte Carlo list.
     - high
     - Superseded by the split kit grid, which takes 4,483 runs a corner against 4,625 with one point a axis (Budget).
     - The runs that ``derive`` prints and the derive stage times of the 2-core CI run (Budget).
   * - 57
     - The cells of the split sigma grid are not tested inside, since no run lies there (384 cells a corner).
     - low
     - Superseded by row 84: the written sigma grid is computed, not simulated, and tests the centre and edges of every cell it keeps up to three levels. The Monte Carlo reads the tables at its off-grid and largest-slew points, and row 72 gives what a grid twice as dense found inside the cells.
     - ``derive`` output and the Monte Carlo check.
   * - 58
     - The refined grid depends on the corner's sigma, so a corner of the same workload at another σ0 can need new runs, and a planted change of the variance can move the points.
     - medium
     - The Audit page and the Makefile no longer claim that the σ0 = 1 mV corner needs no new transient.
     - The runs that ``derive`` prints for that corner and the factor-2 fault log.
   * - 59
     - A cell that a written library leaves out is timed from the kit's library with sigma 0 in a design that reads both, and nothing warned (the default aged library left out clkinvkapwr_8 whole).
     - high
     - OpenSTA times a path through every arc of every cell of each written library, read after the kit's, and fails where a stage is not timed from the written library or its sigma is 0. A cell or arc that ``signoff/pending`` lists as left out of that corner is not placed on the path.
     - tests/reference/test_cell_path.py, with a library that leaves a cell out, and the ``cell-path`` stage.
   * - 60
     - The path check timed its first stage at input slew 0 and its last at load 0, below every index, so it judged extrapolated sigma, and OpenSTA puts no transition sigma into a path delay: a library with its transition sigma tables zeroed passed.
     - low
     - The path is timed at 0.1 ns input transition and 5 fF load. Transition sigma is checked by the Monte Carlo only.
     - The ``cell-path`` stage.
   * - 61
     - ``derive`` itself has no test with a replaceable figure source, so a wrong assembly of the central slope, the mean of an added point or the last-split rule would be caught only by the Monte Carlo and the aged midpoint check.
     - medium
     - Not fixed. The central slope and curvature, the split of an axis and the resampling are tested by hand values, and written tables with their own grid by Library.DerivedTablesKeepTheirOwnGrid and LibertyWriter.SigmaOnAGridOfItsOwn.
     - The Monte Carlo check and the aged midpoint check.
   * - 62
     - The configured off-grid point of the Monte Carlo lies beside a point that a corner's sigma refinement adds (inputiso0n_1 A at 0.2 ns, 0.15 of the way from the added 0.186 ns), and the check stops. The grids of the three corners can differ.
     - medium
     - The point checked is the geometric middle of the interval that holds the configured value among the index values of every corner's tables. At the middle the interpolation is coarsest. The SLEEP_B fall_transition at the largest slew is inside at every corner with the split kit grid.
     - tests/reference/test_setup.py, the off-grid point tests.
   * - 63
     - A cell that lacks one of its arcs leaves that arc untimed in a design that reads the kit's library first, and OpenSTA only warns (Warning 1111 for inputiso0n_1 SLEEP_B to X in the default aged library).
     - high
     - A cell with any arc left out goes out whole, its other arcs named in the header, and stands on ``signoff/pending`` under its present row. inputiso0n_1 is out of both written aged corners.
     - Library.CellWithOneArcLeftOutGoesOutWhole, the ``beside-kit`` and ``left-out`` stages.
   * - 64
     - With every arc of the σ0 = 1 mV corner left out, the planted factor-2 change of the BTI variance had no arc to move there, so the Monte Carlo could not turn.
     - medium
     - The fault derives the DF 0.9 corner, whose clkinvkapwr_8 pMOS fingers carry the largest BTI share of any written arc. The audit entry of the same patch is unchanged.
     - The ``faults`` check of ``signoff run``.
   * - 65
     - The DF 0.9 library kept arcs that no Monte Carlo checked, and with the review's seeds 13 of its 14 rise figures of inputiso0n_1 were written above the Monte Carlo sigma.
     - high
     - The Monte Carlo checks every written aged corner. A corner of another workload draws its own shifts, and m and the simultaneous level follow the figures.
     - tests/reference/test_workloads.py and the ``monte-carlo`` stage.
   * - 66
     - The Monte Carlo means of the delays lie 1.0 to 6.0 ps above the Liberty means at the default corner, and the check's own decks at zero shift sit 0.3 to 2.8 ps above the fresh library at six points, so most of that bias is a difference between the check's decks and the characteriser's, not ageing.
     - medium
     - Not fixed. It is reported as a finding with the part that the finger curvature explains, and every mean still lies within 5% or 2 ps.
     - The mean-bias table of ``build/report/montecarlo.txt``.
   * - 67
     - The clean 2-core CI of commit 751e466 took 2,626 s, but its Monte Carlo checked only the 20 figures of clkinvkapwr_8, because inputiso0n_1 is left out of both written aged corners. With every arc written the check holds m = 90 figures and 3,417 transients, about 1,670 s on 2 cores at the same rate, and the two-cell CI would take about 62 minutes. The derived corners take 500 and 511 s against 188 and 192 s before.
     - high
     - Not fixed for both cells. The sigma grid takes 4,483 runs a corner against 4,625, and the 2-core CI of commit 4855adc took 2,977 s with clkinvkapwr_8 left out of every aged corner; with it written the check would add about 800 s (Budget).
     - The stage times of every 2-core CI run.
   * - 68
     - With the model's fresh curvatures the sigma at a least-sigma point where the first-order slope vanishes fell short: inputiso0n_1 A to X fall_transition at 0.186 ns and 0.5 fF written 0.0575 ps against 0.0764 ps [0.0594, 0.0980] at the default corner, and 0.0595 against 0.1027 at DF 0.9. A fit of the samples on their shifts left 0.041 ps to second-order terms.
     - high
     - Every sigma grid point also runs at the aged mean, and a group of one finger takes its curvature from the three runs (Method, Sigma). Both figures are inside.
     - The Monte Carlo check. The runs at the aged mean are gone (row 77); a group of one finger now takes its curvature between the two levels of terms (row 82), tested by WorkloadTerms.SlopeBetweenTheLevelsByHand.
   * - 69
     - Signed slopes at the midpoints of the grid edges read from their neighbours, in place of runs there, put the sigma up to 15 times low at least-sigma points of the written tables (clkinvkapwr_8 fall_transition at 0.023 ns and 0.97 fF written 0.0012 ps against 0.0176 ps), six misses of 90.
     - high
     - Not kept. Every point of the sigma grid is simulated.
     - The Monte Carlo check.
   * - 70
     - Splitting every interval of the model's grid (21 × 21 sigma points for clkinvkapwr_8) took 7,412 runs a corner, 60% more than the one-point refinement, which the 2-core budget cannot carry.
     - high
     - The sigma grid starts from the kit's grid, 4,483 runs a corner with the runs at the aged mean.
     - The runs that ``derive`` prints.
   * - 71
     - The aged whole-group curvature in the pair term of a group of several fingers, beside the model's finger curvature, puts the whole change of the curvature into the pairs and leaves the skew term on the fresh curvature, and moved clkinvkapwr_8 transition sigma by −14% to +27% at femtosecond-level points.
     - medium
     - A group of several fingers keeps the model's curvatures. One finger shifted about the aged mean would give its own curvature, for about 680 runs a corner, and is not built.
     - The Monte Carlo check.
   * - 72
     - Inside the cells of the split sigma grid the transition sigma is often not bilinear. The sigma simulated at those cells' middles with a grid twice as dense breaks the 3% rule in 25 to 28 of 48 transition cells of clkinvkapwr_8 a corner. With the review's seeds the Monte Carlo finds clkinvkapwr_8 fall_transition at 0.80 ns and 272 fF written 0.393 ps against 0.099 ps [0.075, 0.126] at the default corner and 0.288 against 0.084 [0.068, 0.099] at DF 0.9, across a valley where the first-order slope changes sign, and the σ0 = 1 mV off-grid figure stays out (0.0713 against 0.0592 [0.0483, 0.0695]). Halving an interval cuts such an error by about 2, and the kit midpoints lie 12 to 28 times past their allowance.
     - high
     - Not fixed. clkinvkapwr_8 is left out of both written aged corners and stands on ``signoff/pending`` with these figures. A denser grid only at valleys is not possible in a table, and a second split everywhere would take about 2,300 more runs a corner for clkinvkapwr_8 alone.
     - ``reference/montecarlo_review.toml``, run by hand, and ``signoff/pending``. The point 0.8018 ns and 271.6 fF is a point of the term grid now (row 78); clkinvkapwr_8 stays out for row 87.
   * - 73
     - The written sigma tables no longer sit at the indices of the delay tables, which the architecture states, and a reader that takes the sigma template from the delay table would read them wrong.
     - medium
     - The writer gives every table its own template and requires only the same index range. OpenSTA read the sigma of a 13 × 13 table beside an 11 × 11 delay table within 0.01% of a bilinear reading, and every written library reads with no warning beside the kit's.
     - LibertyWriter.SigmaOnAGridOfItsOwn, the ``beside-kit`` and ``cell-path`` stages.
   * - 74
     - The Monte Carlo's configured point must lie at least a fifth of an interval from its ends in every table of the arc, and a sigma grid that splits a kit interval which the mean grid keeps can put it 0.14 to 0.18 of the way into a mean interval, which stops the check. The three configured points are clear of this today.
     - low
     - Not fixed.
     - tests/reference/test_setup.py, the off-grid point tests.
   * - 75
     - A kit midpoint close to the rule (largest excess 0.91 and 0.96 in two unsplit intervals of inputiso0n_1 SLEEP_B) can split at one corner and not at another, so the corners' sigma grids and the Monte Carlo's off-grid point can move with a small change. Today the three corners have the same sigma grids.
     - low
     - Not fixed.
     - ``build/report/CORNER.sigma_midpoints.csv``.
   * - 76
     - An arc whose kit grid has one value on an axis would get no midpoint and no sigma or mean check.
     - low
     - ``derive`` stops when a kit axis has fewer than two values or is not in the model's grid.
     - No test with such a grid, since every kit table of the six cells is 7 × 7.
   * - 77
     - ``derive`` simulated the slopes at the aged mean on a sigma grid of its own, 4,483 runs a corner against 4,123 to characterise, and a held-out workload took 8 min 51 s on 2 cores. The ring study would pay that for every stress time.
     - high
     - The terms are simulated once on a term grid in characterisation, and ``derive`` computes the mean and sigma tables from the model. Its only runs are the midpoint check of the mean tables, one run a midpoint (228 runs a corner on the two built cells), and it prints how many it planned and simulated.
     - DeriveRuns.OnlyTheMidpointsOfTheMeanGrid, which fails on any other run, and the derive stage times of the 2-core CI run (Budget).
   * - 78
     - Stored terms read bilinearly between grid points miss where a slope crosses zero inside a cell (clkinvkapwr_8 fall_transition at 0.035 ns and 7.09 fF, 0.02605 ps against 0.00340 ps), and a timing tool's bilinear reading of sigma misses across a valley even where the terms hold (0.8018 ns and 271.6 fF, 0.3925 against 0.0988 ps).
     - high
     - Term grid split where the interpolated terms move the sigma at two reference spreads, up to two levels and 13 points an axis (row 87). Each ``ocv_sigma_*`` table gets a written grid of its own, split again by computation up to three levels (row 84).
     - TermGrid.KinkSplitsItsIntervalAtEachLevel, TermRule.*, WrittenSigmaGrid.*, and the Monte Carlo check at its valley points. clkinvkapwr_8 still misses (row 87).
   * - 79
     - Finger and mixed runs chosen by a workload's sigma have no workload to go by in characterisation (every sigma is zero at σ0 = 0), and valleys move with μ (an output pMOS slope zero near 1.0 fF fresh, 0.78 fF at 14 mV, 0.55 fF at 31 mV). Without F_g the 12-finger group of clkinvkapwr_8 gets 0.002 ps against 0.036 ps.
     - high
     - Finger and cross runs at every term point for every group that moves a figure there, whatever the workload. The model states μ_max, and ``derive`` refuses a corner with a larger group mean shift, naming the cell and group.
     - PointTerms.EveryTermByHand, MuMax.CornerJustPastFails and Library.DeriveRefusesACornerJustPastMuMax.
   * - 80
     - A split rule on a term's own size fires on numerical noise: an output pMOS curvature changed sign four times over nine loads at a 1 ps step, and the latch's D to Q arc with 10 of 16 groups static or off would run to 625 points.
     - medium
     - The split test is on the sigma the terms make at the two reference spreads, against 3% of the larger and 2% of the largest sigma at the cell's corners (row 87); a group that moves no figure at any corner of the cell is left out of it; at most 13 points an axis, the worst intervals first.
     - TermRule.GroupsLeftOutOfTheTestDoNotSplit, TermGrid.NoiseOnAGroupThatMovesNoFigureDoesNotSplit, TermGrid.PointLimitHoldsTheAxis and SplitLevel.PointLimitKeepsTheWorstIntervalInEitherOrder.
   * - 81
     - The Liberty text placed the sigma tables at the delay tables' indices and the model held only D0, S and H.
     - low
     - Each sigma table carries its own indices, and the model holds every term on the term grid with μ_max.
     - LibertyWriter.SigmaOnAGridOfItsOwn, Library.ModelRoundTripAndGarbledModel and the ``beside-kit`` stage.
   * - 82
     - Terms about zero shift, extrapolated to the aged mean as S + H · μ + Σ C · μ, miss the transition slopes: 74 of 90 Monte Carlo figures inside, all 16 misses transitions written 20 to 50% high. At inputiso0n_1 A to X rise_transition, 1.5 ns and 3.4 fF, default aged corner, the X1 slope is 15.9 ps/V about zero, 15.4 ps/V with X1 alone at its mean and 13.2 ps/V with every group at its mean; the expansion gives 16.1, and 15.75 with the cross terms of every pair, so the slope depends on the other groups' shifts far from quadratically over 0 to 40 mV.
     - high
     - A second level of S and H with every group at μ_max, read linearly between the levels at λ, the mean of the group means, and expanded about λ with the zero-shift cross terms. A group of one finger takes H(λ) as its curvature. At that point the X1 slope comes within −4.7% at the default corner and −11.2% at DF 0.9 (X2 −4.9%) against +19% and +14% (fresh review, with the pairs that characterisation makes), and the Monte Carlo puts every inputiso0n_1 figure inside at every written corner and at the review workload.
     - WorkloadTerms.*, TermRule.StressedSpreadReadsTheUpperLevel and the Monte Carlo check.
   * - 83
     - The upper level must lie near the working shifts: with the level at 60 mV the X1 slope above came out −7.5% (default) and −12.8% (DF 0.9), at 100 mV −11.8% and −14.4%, against −4.7% and −11.2% at 50 mV (fresh review).
     - medium
     - μ_max, the upper level, defaults to 50 mV against 47.1 mV for the most stressed group of the default corners and 34.6 mV of the review workload. A corner past it is refused; ``--mu-max`` raises it at that cost.
     - MuMax.CornerJustPastFails and ReferenceSpreads.HandValues.
   * - 84
     - The written sigma grid with a floor of 2% of the table's largest sigma, tested at cell centres only, let a 37% error through on the grid's edge: inputiso0n_1 SLEEP_B fall_transition at 1.5 ns and 14.4 fF computed 0.617 ps and read 0.849 ps from its neighbours, inside a floor of 0.29 ps (2% of 14.5 ps), against a Monte Carlo sigma of 0.600 ps [0.496, 0.705].
     - high
     - The written grid tests the middle of every edge of a cell besides its centre, and an edge past the rule splits its own axis. Its floor is 2% of the largest sigma at the cell's corners, since these points cost no run.
     - SplitLevel.AnEdgeSplitsItsOwnAxis, WrittenSigmaGrid.SigmaBentAlongTheLoadSplitsTheLoadAxisAlone, WrittenSigmaGrid.CellFloorJustInsideAndPast and the Monte Carlo check.
   * - 85
     - The written sigma tables grow: with the 13 × 13 term grids the delay sigma stays at 13 × 13, but the transition sigma reaches 47 × 46 for inputiso0n_1 at the default aged corner and 64 × 59 for clkinvkapwr_8 at the fresh corner, 12,531 sigma entries an aged corner with both cells against 455 before. The aged sample grows to 565 lines and 138 kB, the fresh one to 839 lines and 259 kB.
     - low
     - Not capped, because every split is a cell past the rule and the Monte Carlo reads these tables. OpenSTA reads every written library beside the kit's with no warning. A cap of points an axis, worst intervals first, would bound the size if a reader needs it.
     - The ``beside-kit`` and ``cell-path`` stages.
   * - 86
     - The Monte Carlo took its off-grid point from the union of every table's indices, and the finer written sigma grids left no interval of a mean table wide enough (inputiso0n_1 A at 0.196 ns stopped the check).
     - medium
     - The point is the geometric middle of the interval of the mean tables' indices that holds the configured value. The sigma tables are read at it wherever it falls in them.
     - tests/reference/test_setup.py.
   * - 87
     - With the term rule's floor at 2% of the table's largest sigma, the terms were not bilinear inside cells whose centre passed: clkinvkapwr_8 rise_transition off grid at 0.348 ns and 19.2 fF was written 0.0953 ps against 0.0785 ps [0.0639, 0.0929], and the inputiso0n_1 terms, kept on the kit's 7 × 7 grid, read X2 4.6% high at 0.0626 ns and 0.87 fF, which put that DF 0.9 cell_rise 1.7% above its interval with the review's seeds (1.152 ps against [0.805, 1.134]).
     - high
     - The floor is 2% of the largest sigma at the cell's corners, and an axis holds at most 13 points, because without that limit every arc reached 19 points, about 30,700 runs of characterisation against 18,961. Every built arc reaches 13 × 13. inputiso0n_1 is inside at every figure of both seeds. clkinvkapwr_8 still misses (row 89).
     - TermGrid.PointLimitHoldsTheAxis, the Monte Carlo check and ``reference/montecarlo_review.toml``.
   * - 88
     - The term rule judges λ = 0 and λ = μ_max only. A workload between them reads a mix of the two levels, which can put a valley where neither level has one.
     - medium
     - Not fixed. The Monte Carlo of every written corner and of the review workload judges the mix.
     - The Monte Carlo check.
   * - 89
     - clkinvkapwr_8 misses with 13 × 13 term points: rise_transition off grid at σ0 = 1 mV 0.0714 ps against 0.0592 ps [0.0483, 0.0695], and with the review's seeds fall_transition at 0.8018 ns and 271.6 fF 0.3697 ps against 0.0988 ps [0.0745, 0.1260] (default corner) and 0.2704 against 0.0839 [0.0681, 0.0988] (DF 0.9), across the valley of row 72, which lies between the term points that the limit keeps.
     - high
     - Not fixed. clkinvkapwr_8 is left out of both written aged corners and stands on ``signoff/pending`` with these figures. With 19 points an axis the Monte Carlo put it inside at all 90 figures of ``reference/montecarlo.toml``, at about 30,700 runs of characterisation against 18,961, roughly 15 more minutes on 2 cores, with the Monte Carlo of clkinvkapwr_8 adding about 5 more (Budget).
     - ``signoff/pending`` and the Results page.
   * - 90
     - The slopes of clkinvkapwr_8 transitions bend sharply between 25 and 50 mV, so no chord between the two levels follows them: at DF 0.9 rise_transition 0.1225 ns and 26.7 fF, S of X0 is −0.55, −1.22 and −5.56 ps/V at 0, 25 and 50 mV, and the sigma comes out +37.4% (the slopes simulated at the aged mean gave −4.6%). At the review workload rise_transition 0.0531 ns and 7.09 fF is +58.5% and fall_transition 0.988 ns and 378 fF +26.9%; at the default corner that fall_transition is +10.7% (fresh review).
     - high
     - Not fixed. clkinvkapwr_8 is left out of every written aged corner (row 89). A third level at 25 mV read piecewise brought the X0 slope above to +2.4% for another 1 + 2G runs a point. A cheaper guard would compare the expansions from both levels in ``derive`` and refuse, or list, a point where they disagree.
     - The review's probe runs; the Monte Carlo misses of clkinvkapwr_8 on ``signoff/pending``.
   * - 91
     - At a light workload (the default corner with every mean and occupied-defect count scaled by 0.25, λ = 10 mV) the chord carries the bend of row 90 down to shifts where the expansion about zero alone is accurate: clkinvkapwr_8 rise_transition 0.0531 ns and 7.09 fF +28.6% against +0.6% about zero, fall_transition 0.988 ns and 378 fF +20.7% against −1.2%. inputiso0n_1 stays within −3.9% and +1.1% there.
     - high
     - Not fixed, and it bears on the ring study, which derives short stress times. Expanding about the nearer level alone gave +0.5%, −0.4% and +2.2% on those slopes but fails at row 90 (−19.8%), so three levels are the general remedy. The written libraries are not affected today, because clkinvkapwr_8 is left out.
     - The review's probe runs.
   * - 92
     - The cross terms are read at zero shift, and in an unbalanced workload they carry the shift of a group far from λ: at DF 0.9 (X5 at 6.7 mV, λ = 32.3 mV) inputiso0n_1 A to X fall_transition at 0.2823 ns and 0.5 fF comes out −9.9% (zero expansion +7.9%), with C(X0, X5) −20.1 ps/V² at zero and +0.2 ps/V² at 50 mV. Cross terms of different stages (X1 and X5, −20.4 ps/V²) are not made at all, and once the expansion is about λ their product with μ_h − λ is no longer small.
     - medium
     - Not fixed. The cross runs at μ_max cost 8 runs a point for inputiso0n_1 and 2 for clkinvkapwr_8, and the stage rule must be stated again for the expansion about λ. The Monte Carlo holds every inputiso0n_1 figure inside at DF 0.9 with seed 130 and with the review's seeds.
     - The review's probe runs and the Monte Carlo check at DF 0.9.
   * - 93
     - μ_max is the upper level, so raising it to admit a heavier workload moves the level and costs every corner accuracy: the DF 0.9 corner with N_ot = 215 µm⁻² puts X0 at 50.6 mV and is refused, and with the level at 60 or 100 mV the DF 0.9 sigma above came out −10.4% and −12.4%.
     - medium
     - Not fixed. The level and the limit could be kept apart, with a further level added only when μ_max lies above it. Today a corner past 50 mV is refused by name.
     - MuMax.CornerJustPastFails and Library.DeriveRefusesACornerJustPastMuMax.
   * - 94
     - The level at μ_max adds 1 + 2G runs to every term point (13 on 21 a point for inputiso0n_1, +62%), and every point of that level needs a lattice-discovery run of its own per worker chunk. The six-cell characterisation was already projected at 50 to 64 minutes on 2 cores against its 24.
     - high
     - Not fixed here. The runs of a group that the arc holds off or that moves no figure could be left out at μ_max, or the level could run as extra instances in one transient. The two-cell stage times are in Budget.
     - The 2-core CI stage times (Budget).
   * - 95
     - A group of several fingers keeps the zero-shift H and F: clkinvkapwr_8 fall_transition at 0.1225 ns and 26.7 fF of the review workload comes out −6.7% against −0.5% with both read at λ, and at the sigma minimum 0.429 ns and 100.5 fF of the default corner −5.3% against +0.9%, both inside the Monte Carlo interval there.
     - low
     - Not fixed. Two single-finger runs a group at μ_max would give F at that level and let H and F be read at λ together, 4 runs a point for clkinvkapwr_8.
     - The review's probe runs.
   * - 96
     - Fresh clkinvkapwr_8 rise_transition at 0.3053 ns and 76.86 fF was written 0.0283 ps against a Monte Carlo 0.0170 ps, its terms turning sharply inside term-grid cells.
     - high
     - The fresh corner is checked and the arc left out.
     - ``make check``, ``reference/montecarlo.toml``.
   * - 97
     - The README called σ0 process mismatch, so the ``ocv_sigma`` tables read as the kit's process spread, which they do not hold.
     - medium
     - σ0 is stated as an assumption in the README, method and every header.
     - ``signoff`` rebuilt check of ``doc/samples``.
