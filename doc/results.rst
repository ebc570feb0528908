Results
=======

The figures below come from ``make lib``, the Monte Carlo check and
``signoff run signoff/opwear.toml`` at commit 039d92d on 2026-12-20 (8 cores),
read from ``build/signoff/opwear/report.json``, ``build/report/*.midpoints.txt``,
``build/report/montecarlo.txt`` and the sensitivity models. The corners are the fresh tt_025C_1v80 corner
and the two aged corners of ten years with every input at DF 0.5 and at DF 0.9.
N_ot, η0 and σ0 are stated assumptions of the project, not sky130 data.

Accuracy
--------

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - limit
   * - median error of delays and slews against the kit's tables, fresh corner (648 entries, inputiso0n_1 alone)
     - 16.4%
     - 25% (plain netlists)
   * - worst delay or slew of ``signoff`` against a direct run, tt_025C_1v80 (16 items, clkinvkapwr_8 left out there)
     - 0.9% (0.78 ps), inputiso0n_1 rise delay of SLEEP_B to X between grid points, at 87.8 ps and 1.06 fF
     - 5% or 2 ps
   * - the same, tt_025C_1v80_aged (16 items, clkinvkapwr_8 left out there)
     - 1.0% (0.29 ps), inputiso0n_1 fall slew of SLEEP_B to X at 0.651 ns and 0.81 fF
     - 5% or 2 ps
   * - the same, tt_025C_1v80_aged_df90 (16 items, clkinvkapwr_8 left out there)
     - 1.5% (2.2 ps), inputiso0n_1 rise delay of SLEEP_B to X between grid points, at 0.202 ns and 6.2 fF
     - 5% or 2 ps
   * - worst of all grid-cell midpoints of the aged tables against direct runs on the mean-shifted netlists, tt_025C_1v80_aged (912 figures, clkinvkapwr_8 checked by ``derive`` though left out of the library)
     - 1.95 ps (5.8%), clkinvkapwr_8 cell_fall at 1.35 ns and 3.7 fF
     - 5% or 2 ps
   * - the same, tt_025C_1v80_aged_df90 (912 figures)
     - 1.80 ps (11.1%), clkinvkapwr_8 cell_fall at 1.35 ns and 3.7 fF
     - 5% or 2 ps
   * - driver delay with lumped pin capacitance against the pin, every input of both cells (Capacitance.DriverSeesTheWrittenCapacitance)
     - 3.0% (5.4 ps), clkinvkapwr_8 A rising
     - 5%, own bound

The worst ``signoff`` errors are taken from the ``table_ps`` and ``ngspice_ps``
fields of its arcs items, and every figure of this table except the driver test
comes from the clean-clone 2-core ``.ci/run`` of commit 99a7edf. The midpoint figures are the project's own check in
``derive``, and both of their worst cases sit at the smallest loads and a slow
input edge, where the delay is short and the 2 ps floor applies.

The driver test loads a kit inv_1 with each input pin of the two cells, and
then with a capacitor that holds the written capacitance of the same edge. The
other input of inputiso0n_1 is held at its sensitising level, so the cell's
output switches. The inv_1 input has a 50 ps slew, and transitions are taken
between 20% and 80% of the swing. The edge is that of the driven node, and the
error is the capacitor's figure less the pin's.

.. list-table::
   :header-rows: 1

   * - cell
     - pin
     - edge
     - delay into pin
     - delay into lumped C
     - transition into pin
     - transition into lumped C
     - transition error
   * - clkinvkapwr_8
     - A
     - fall
     - 66.3 ps
     - 66.6 ps
     - 85.7 ps
     - 57.6 ps
     - −28.1 ps (−32.8%)
   * - clkinvkapwr_8
     - A
     - rise
     - 178.3 ps
     - 172.9 ps
     - 208.4 ps
     - 203.5 ps
     - −5.0 ps (−2.4%)
   * - inputiso0n_1
     - A
     - fall
     - 20.5 ps
     - 20.9 ps
     - 13.5 ps
     - 13.1 ps
     - −0.5 ps (−3.4%)
   * - inputiso0n_1
     - A
     - rise
     - 38.0 ps
     - 38.5 ps
     - 19.7 ps
     - 20.0 ps
     - +0.3 ps (+1.4%)
   * - inputiso0n_1
     - SLEEP_B
     - fall
     - 20.8 ps
     - 21.0 ps
     - 13.3 ps
     - 13.1 ps
     - −0.2 ps (−1.6%)
   * - inputiso0n_1
     - SLEEP_B
     - rise
     - 38.1 ps
     - 38.7 ps
     - 21.2 ps
     - 20.2 ps
     - −1.0 ps (−4.7%)

The lumped capacitance gives the driver's delay within 3.0% on every pin, but
not its transition. Into the clkinvkapwr_8 pin the falling edge takes 28.1 ps
(33%) longer than into its written 13.05 fF, because the pin's Miller and gate
charge arrive late in the edge, after the 50% crossing up to which the
capacitance is taken. The figures are printed by the test
Capacitance.DriverSeesTheWrittenCapacitance, which bounds the delays only
(``build/cmake/opwear_tests --gtest_filter='Capacitance.*'``).

Beside the kit's library
------------------------

``make beside-kit`` reads the kit's tt_025C_1v80 library and then one written library in an OpenSTA session, once for each file of ``build/lib``. In the ``make check`` run that wrote ``doc/samples``, all three written libraries read with no warning or error, and each session held two libraries of different names. A copy of the fresh library renamed to the kit's name gives warning 1140 (library already exists), and the default aged corner with the arc-less clkinvkapwr_8 still in it gave warning 1111 (timing group not found) twice. ``make same-library`` derived the DF 0.9 corner again into two other folders with ``--jobs 1`` and ``--jobs 3``, and both files were equal byte for byte to the one of ``build/lib``. Pool.FiguresDoNotDependOnTheWorkerCount ran 12 transients of clkinvkapwr_8 with one and with three workers, and every figure was equal exactly.

Characterisation
----------------

.. list-table::
   :header-rows: 1

   * - cell
     - arc
     - grid after refinement
     - device groups
     - cross terms
   * - lpflow_clkinvkapwr_8
     - A to Y
     - 11 × 11
     - 2 (12 pMOS, 8 nMOS fingers)
     - 1
   * - lpflow_inputiso0n_1
     - A to X, SLEEP_B to X
     - 9 × 9 each
     - 6 single devices
     - 7

clkinvkapwr_8 is left out of both aged corners because its sigma misses the
Monte Carlo check (Sigma against the Monte Carlo). A design therefore times it
there with the kit's fresh model and zero sigma. It is left out of the fresh
library for the same reason, so the kit's model stands in there as well. No arc
is left out for the accuracy of its mean tables. Twelve refinement midpoints of the
clkinvkapwr_8 arc stay above half of 5% or 2 ps after four added points per
axis, and all of them lie within the bound itself.

.. list-table::
   :header-rows: 1

   * - pin
     - rise capacitance
     - fall capacitance
   * - clkinvkapwr_8 A
     - 18.8 fF
     - 13.1 fF
   * - inputiso0n_1 A
     - 0.94 fF
     - 0.90 fF
   * - inputiso0n_1 SLEEP_B
     - 0.96 fF
     - 0.91 fF

With the step control of Method (commit 393a45e) the written capacitances are
18.791 and 13.038 fF for clkinvkapwr_8 A, 0.9369 and 0.9024 fF for inputiso0n_1
A and 0.9579 and 0.9087 fF for its SLEEP_B, within 0.18% of the values at the
fixed step (commit 54d18e7). The driver test still passes on every pin and
edge.

At the DF 0.9 corner the output pMOS of inputiso0n_1 has a stress duty factor
of 0.01 (its gate is the internal NAND node), P̄c = 0.1345 and μ = 6.72 mV. The
pMOS fingers of clkinvkapwr_8 have DF 0.9 and μ = 46.1 mV, its nMOS fingers DF
0.1 and μ = 23.8 mV (``build/models/tt_025C_1v80_aged_df90/*.shifts.csv``).

Sigma against the Monte Carlo
-----------------------------

The Monte Carlo check (``reference/montecarlo.py reference/montecarlo.toml``, 200 samples, seed 130, bootstrap seed 131) was run on the libraries of each step of the sigma work, all with the same list rule. Up to commit c4afef7 it checked the default aged corner and the σ0 = 1 mV corner, m = 60 figures with every arc written. The least-sigma points follow each library's own tables, so they differ between rows.

.. list-table::
   :header-rows: 1

   * - library
     - inside the simultaneous interval
     - written over Monte Carlo sigma
   * - first-order variance, slope S + H·μ + Σ H_gh·μ_h (commit c22daa8)
     - 47 of 60
     - 0.06 to 1.31
   * - variance of the quadratic in the per-finger shifts, same slope
     - 48 of 60
     - 0.05 to 1.32
   * - the same with a cubic term from a run at +2h (not kept)
     - 52 of 60
     - not kept
   * - the same variance with the slope simulated at the aged mean by a forward step (commit 039d92d)
     - 55 of 60
     - 0.79 to 1.37
   * - the same with central steps about the aged mean
     - 58 of 60
     - 0.92 to 1.21
   * - central steps and the sigma refinement with two points a axis, ranked by the error over the allowance as a ratio
     - 58 of 60
     - 0.92 to 1.22, not kept

Both central rows were read from builds whose cache still held figures of older measuring code (design review row 51). The two misses of both were the σ0 = 1 mV figures clkinvkapwr_8 rise_transition off grid (0.0697 ps written against 0.0579 ps [0.0477, 0.0677]) and inputiso0n_1 A rise_transition at the largest slew and 6 fF (0.684 ps against 0.563 ps [0.467, 0.668]). The sigma computed at the nearest grid-cell midpoints from slopes simulated there lay inside both intervals, so both are misses of interpolation.

The check covered every written aged corner, DF 0.9 included, and took as its off-grid point the geometric middle of the grid interval that holds the configured value (Monte Carlo check). With every arc written it held m = 90 figures. The sigma grids below were derived from the same sensitivity models from the shared cache with ``opwear derive`` and an empty pending list, and checked with ``/usr/bin/python3 reference/montecarlo.py reference/montecarlo.toml --build B --jobs 5`` in a build folder B of their own:

.. list-table::
   :header-rows: 1

   * - sigma grid
     - runs an aged corner
     - default corner
     - σ0 = 1 mV
     - DF 0.9
   * - the mean tables' grid with one point a axis in the interval of the largest summed error (commit f3c39a6)
     - 4,625
     - 29 of 30
     - 28 of 30
     - 29 of 30
   * - every interval of the model's grid split, edge midpoints from their neighbours' slopes (not kept)
     - 5,425
     - 27 of 30
     - 29 of 30
     - 28 of 30
   * - every interval of the model's grid split, every point simulated (not kept)
     - 7,412
     - 29 of 30
     - 30 of 30
     - 29 of 30
   * - the kit's grid split where a midpoint breaks the rule, every point simulated, with the aged curvature of single-finger groups (kept)
     - 4,483
     - 30 of 30
     - 29 of 30
     - 30 of 30

With the kept grid the written sigma lies between 0.816 and 1.118 times the Monte Carlo sigma at the default corner, 0.830 to 1.205 at σ0 = 1 mV and 0.906 to 1.134 at DF 0.9, and 28 of 30 figures at each corner lie inside their per-figure 95% intervals. Every Monte Carlo mean lies within 5% or 2 ps of the Liberty mean. The SLEEP_B fall_transition at 1.5 ns that missed at every corner with the first grid is inside (0.594 ps written at the default corner). The one miss is clkinvkapwr_8 rise_transition at 0.348 ns and 19.2 fF at σ0 = 1 mV, 0.0713 ps written against 0.0592 ps [0.0483, 0.0695], inside a cell of the split grid whose corners the first grid had as well. The two other misses of the fully simulated model grid were the least-sigma point of inputiso0n_1 A fall_transition at 0.186 ns and 0.5 fF, written 0.0575 ps against 0.0764 ps, which the aged curvature brought inside.

``reference/montecarlo_review.toml`` checks the list rule with the review's seeds, the three figures of the review's Monte Carlo and two figures inside cells of the split grid at both written aged corners, m = 97. On the kept grid 95 are inside. The three review figures are inside (inputiso0n_1 A cell_rise at 0.0626 ns and 0.87 fF at DF 0.9, the narrowest, 1.122 ps written against 0.970 ps [0.805, 1.134]). clkinvkapwr_8 fall_transition at 0.80 ns and 272 fF misses at both corners, 0.393 ps written against 0.099 ps [0.075, 0.126] at the default corner and 0.288 against 0.084 [0.068, 0.099] at DF 0.9. The cell lies across a valley of the transition sigma where the first-order slope of the nMOS group changes sign, and its corners carry 0.3 to 0.6 ps.

Each missing arc is left out of its corner and stands on ``signoff/pending`` with its figures, and clkinvkapwr_8, whose only arc misses, is out of both written aged corners whole. inputiso0n_1 is in both.

The mean-bias finding of the check gives every Monte Carlo mean of a delay above the Liberty mean at the default corner, by 1.0 to 6.0 ps, mostly the difference between the check's own run with every finger at its mean shift and the Liberty mean. The part ½·Σ k_g·F_g·m2_g that the finger curvature explains is −0.5 to +0.6 ps, and the Monte Carlo mean less that run lies within two standard errors of it at 35 of the 36 delays of the three corners, so the curvature term can be neither confirmed nor rejected with 200 samples (Monte Carlo check, Mean bias).

The fresh corner
~~~~~~~~~~~~~~~~

The fresh library's ``ocv_sigma_*`` tables hold the σ0 term alone (N_c = 0), and the check covers that corner as well. With clkinvkapwr_8 written there (``reference/montecarlo.toml``, seed 130, m = 94 with the four listed fresh figures of clkinvkapwr_8, on the model that ``make lib`` writes, unchanged since commit 0d8ed2c), 91 of the 94 figures were inside, every fresh figure of inputiso0n_1 among them. The three misses are transitions of clkinvkapwr_8:

.. list-table::
   :header-rows: 1

   * - table
     - slew, load
     - written
     - Monte Carlo [simultaneous interval]
     - from terms simulated at the point
   * - rise_transition
     - 0.3053 ns, 76.86 fF
     - 0.0283 ps
     - 0.0170 ps [0.0139, 0.0201]
     - 0.0153 ps
   * - fall_transition
     - 0.0213 ns, 1.485 fF
     - 0.0028 ps
     - 0.0061 ps [0.0049, 0.0073]
     - 0.0057 ps
   * - rise_transition
     - 0.01326 ns, 0.571 fF
     - 0.0020 ps
     - 0.0038 ps [0.0031, 0.0045]
     - 0.0034 ps

The last column takes S, H, the one-finger curvature and the cross term from runs at the point itself, with a fine step of 0.1 ps in place of 0.5 ps at the last two points (the first, a 112 ps edge, takes a hundredth of its edge either way). Every value lies inside its interval, so the misses come from reading the terms off the term grid. With the characteriser's 0.5 ps step on the 5 to 7 ps edges of the last two they come out 0.0066 and 0.0042 ps, above their intervals. The terms turn sharply inside single cells of the term grid. At rise_transition and 0.2823 ns the slope of the 12-finger pMOS group is +2.15 ps/V at 72.1 fF, −1.06 ps/V at 90.0 fF and +11.57 ps/V at 100.5 fF, the last two points 12% apart in load. clkinvkapwr_8 is therefore left out of the fresh library too, stands on ``signoff/pending`` with these figures, and is in no written library.

``make check`` gates m = 80 figures, those of the two inputiso0n_1 arcs at the four corners (Run time). The four listed figures of clkinvkapwr_8 are printed as not checked while the arc is left out.

Sigma from the model alone
--------------------------

Since ``derive`` computes sigma from the stored terms with no run of its own, the models of three term rules were derived from one shared cache and checked with ``/usr/bin/python3 reference/montecarlo.py reference/montecarlo.toml --build B --jobs 6`` with an empty pending list (m = 90, every arc written), and the kept rule also with ``reference/montecarlo_review.toml`` (the review's seeds, m = 97).

.. list-table::
   :header-rows: 1

   * - terms and term grid
     - term points an arc (clkinvkapwr_8, inputiso0n_1 A, SLEEP_B)
     - inside, seed 130
     - inside, review's seeds
   * - about zero shift only, floor 2% of the table's largest sigma (not kept)
     - 12 × 13, 7 × 7, 7 × 7
     - 74 of 90
     - not run
   * - at zero shift and at μ_max = 50 mV, the same floor (not kept)
     - 12 × 12, 7 × 7, 7 × 7
     - 84 of 90
     - 90 of 97
   * - at both levels, floor 2% of the largest sigma at the cell's corners, at most 13 points an axis (kept)
     - 13 × 13 each
     - 89 of 90
     - 93 of 97

With the zero-shift terms alone all 16 misses were transitions written 20 to 50% high, and the written sigma of inputiso0n_1 and clkinvkapwr_8 transitions differed from that of the earlier method, whose slopes were simulated at the aged mean, by up to +33% at common grid points, while every delay table agreed within 3%. Direct runs at inputiso0n_1 A to X rise_transition, 1.5 ns and 3.4 fF, located the cause (Method, Sigma). With the second level every inputiso0n_1 figure was inside with seed 130, and the remaining misses were clkinvkapwr_8 rise_transition off grid and at its least-sigma cell at all three corners. With the local floor the one miss with seed 130 is clkinvkapwr_8 rise_transition off grid at σ0 = 1 mV (0.0714 ps against 0.0592 ps [0.0483, 0.0695]), the figure that the earlier method missed as well. With the review's seeds the four misses are all clkinvkapwr_8 fall_transition: at 0.8018 ns and 271.6 fF, 0.3697 ps against 0.0988 ps [0.0745, 0.1260] (default) and 0.2704 against 0.0839 [0.0681, 0.0988] (DF 0.9), and at its least-sigma cell 0.988 ns and 378.4 fF, 0.2067 ps against [0.1322, 0.2062] and 0.1817 against [0.1141, 0.1783] at σ0 = 1 mV. clkinvkapwr_8 therefore stays out of both written aged corners. inputiso0n_1 is inside at every figure of both seeds, and its figure of the review at 0.0626 ns and 0.87 fF at DF 0.9, which the second row put 1.7% above its interval (1.152 ps against [0.805, 1.134]), is at 1.126 ps. A term grid of up to 19 points an axis with the local floor put all 90 figures of seed 130 inside, clkinvkapwr_8 included, at about 30,700 runs of characterisation against the 18,961 of the kept grid (Budget).

In ``make check``, with clkinvkapwr_8 left out, the kept model puts all 80 figures of inputiso0n_1 at the four corners inside, written at 0.916 to 1.132 times the Monte Carlo sigma (0.925 to 1.028 at the fresh corner), and 79 of them inside their per-figure 95% intervals (``make check`` of the commit that added the fresh corner, 8 workers). The slope check of the kept model with every arc written puts 113, 102 and 117 of the 140 group slopes of seed 130 within three standard errors of the slope that ``derive`` used, at the default, σ0 = 1 mV and DF 0.9 corners. The largest differences (8 to 11 standard errors) lie on minor groups of inputiso0n_1 SLEEP_B at 0.528 ns and 14.4 fF, where a slope of 0.006 to 0.06 ns/V moves the figure's sigma by well under 1%.

Two findings of the review are explained by the slope check together with the drawn shifts that the check keeps.

* Of the figures outside their per-figure 95% interval the written sigma lies above the Monte Carlo sigma at every one, 7 of 7 with seed 130 and 10 of 10 with the review's seeds. Apart from clkinvkapwr_8, they are inputiso0n_1 A to X cell_rise at the DF 0.9 corner, 12 to 16% high at all three checked points (off grid, largest slew, listed). There the slope of the dominant group X2 that ``derive`` used agrees with the fitted slope within 0.0%, 0.0% and 2.0%, so the slopes are not the cause. The drawn shifts of X2 at that corner have a sample deviation of 15.43 mV against the 16.99 mV of the model (seed 130), and every figure that X2 dominates shares that 10% deficit. The per-figure intervals of figures that one group dominates are therefore not independent, and a run of misses on one side comes from the draws of that group.
* The review's inputiso0n_1 A to X cell_fall, 10 to 14% high at every checked point of its workload corner, is dominated by group X1. With the kept model at that corner (``reference/montecarlo_review_workload.toml``, samples 20261223) it is written 4.5% and 5.5% below the Monte Carlo sigma (3.545 ps against 3.712 ps off grid, 23.81 ps against 25.20 ps at the largest slew). The X1 slope that ``derive`` used lies 1.2% and 1.6% below the fitted one, and the drawn X1 shifts spread 3.7% wider than the model (20.11 mV against 19.39 mV), which together account for the difference. Both figures lie inside their intervals.

The review workload corner derives in 0.9 s from a warm cache and its 228 midpoint runs take about 20 s on 2 workers. With the kept model 30 of its 32 figures are inside. The review's SLEEP_B fall_transition at 0.9386 ns and 6.37 fF is inside (0.1710 ps against 0.1528 ps [0.1294, 0.1755]), and its row is off ``signoff/pending``. clkinvkapwr_8 rise_transition at 0.3384 ns and 67.8 fF stays out (0.0377 ps against 0.0231 ps [0.0191, 0.0272]), beside its fall_transition at the least-sigma cell 0.988 ns and 378.4 fF (0.1325 ps against 0.0986 ps [0.0815, 0.1171]).

Shift audit and planted faults
------------------------------

``make audit`` (``reference/shift_audit.py reference/audit.toml``) on the build of ``make lib`` at commit 64c4f54 compared 686 items over 98 devices of four corners (the two aged corners, the σ0 = 1 mV corner and the case clkinvkapwr_8_df90) and passed all of them. The worst differences lie far inside the bound of 50 µV:

.. list-table::
   :header-rows: 1
   :widths: 15 45 20 20

   * - item
     - where
     - written
     - difference
   * - gate source
     - tt_025C_1v80_aged, clkinvkapwr_8 X0
     - 39.956180 mV
     - −0.021 µV
   * - μ
     - tt_025C_1v80_aged_df90, clkinvkapwr_8 X0
     - 46.1164 mV
     - −0.038 µV
   * - σ
     - tt_025C_1v80_aged_df90, inputiso0n_1 X5
     - 11.0639 mV
     - −0.044 µV
   * - N_c, as N_c · η
     - tt_025C_1v80_aged_df90, inputiso0n_1 X1
     - 46.1163 mV
     - −0.168 µV

Every difference comes from the six significant digits of the shift table, and the worst is 0.34% of the bound. The audit's own P̄c at ten years is 0.004016 at DF 0, 0.1345 at DF 0.01, 0.3513 at DF 0.05 and 0.9223 at DF 0.9.

``signoff run signoff/opwear.toml --only faults`` ran the four fault entries in 42 s on 8 cores (41 s inside the 6-core run of commit 64c4f54), and each turned its check from pass to fail:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - fault
     - figure that catches it
   * - duty_factor_on_pmos
     - μ of the pMOS fingers of clkinvkapwr_8 at A = DF 0.9 written 23.7744 mV against 46.1164 mV, with σ, the duty factor and P̄c of the same rows (73 items past the bound)
   * - factor_two
     - all 10 gated figures of the σ0 = 1 mV corner miss their simultaneous intervals, with written over Monte Carlo sigma from 0.69 to 0.82 (cell_rise off grid 6.72 ps against 9.46 ps [7.71, 11.35]). All 1,600 transients came from the cache. These figures were read from ``montecarlo.txt`` of a copy patched and rebuilt by hand with the entry's build step and command, because signoff removes its copies
   * - factor_two_audit
     - σ of every device of the σ0 = 1 mV corner (27 items, clkinvkapwr_8 X0 written 8.2215 mV against 11.5839 mV)
   * - sign_of_one_shift
     - the gate source of X0 of each cell at the default aged corner, clkinvkapwr_8 X0 written −39.956 mV against +39.956 mV

Each fault's fresh CMake tree took about 5 s to configure and build with 21 of 22 compilations served by ccache, measured on a copy of the project.

Error histograms
----------------

``reference/report.py`` writes ``fresh_vs_kit.png``, ``aged_vs_direct.png`` and ``audit_differences.png`` with ``report.txt`` to ``build/report/``. From the clean-clone ``.ci/run`` of commit 99a7edf on 2 cores:

.. list-table::
   :header-rows: 1
   :widths: 34 10 12 44

   * - histogram
     - figures
     - median of the error
     - worst
   * - fresh corner against the kit's tables (``models/reference.tt_025C_1v80.csv`` of signoff, inputiso0n_1 alone)
     - 648
     - 16.4%
     - −43.1% (−98.2 ps), inputiso0n_1 A to X cell_rise at the largest slew and least load, 129.9 ps against the kit's 228.1 ps
   * - signoff arcs items, DF 0.5 corner (clkinvkapwr_8 left out there)
     - 16
     - 0.42%
     - −1.03% (−0.29 ps), inputiso0n_1 SLEEP_B fall slew
   * - signoff arcs items, DF 0.9 corner (clkinvkapwr_8 left out there)
     - 16
     - 0.41%
     - −1.45% (−2.25 ps), inputiso0n_1 SLEEP_B rise delay between grid points
   * - midpoint check, DF 0.5 corner
     - 912
     - 0.49%
     - +8.9% (+0.45 ps), clkinvkapwr_8 fall_transition at 0.0152 ns and 0.97 fF, inside 2 ps
   * - midpoint check, DF 0.9 corner
     - 912
     - 0.51%
     - −11.1% (−1.80 ps), clkinvkapwr_8 cell_fall at 1.35 ns and 3.65 fF, inside 2 ps
   * - shift audit, difference over the bound
     - 686
     - 0.0004
     - 0.0034, N_c of inputiso0n_1 X1 at the DF 0.9 corner

Every stress and kit corner temperature is 25 °C, inside −40 to 125 °C, so the report flags no extrapolation.

Cost of a transient
-------------------

``opwear_bench_transient`` simulates 15 points of each arc of both cells in one
session a cell: the first, middle and last slew and load of the kit's grid, and
six points where refinement would add a slew. Each point runs the way the
characteriser ran before (every finger and cross term at every point, the whole
window at the fine step) and the way it runs now (the step control of Method,
finger and cross terms of active groups at the kit's points only). The times
are from ``opwear_bench_transient --processes 3`` at commit 393a45e, held to one
core while a 2-core CI run used two others, so both settings share the same
load.

.. list-table::
   :header-rows: 1

   * - figure
     - before
     - now
   * - transients at the 45 points
     - 975
     - 663
   * - time points a transient
     - 4,655
     - 1,832
   * - cost of a transient
     - 0.267 s
     - 0.125 s (2.14 times less)
   * - cost of the 45 points
     - 260.3 s
     - 82.6 s (3.15 times less)
   * - one batch ngspice process a deck, three decks
     - 6.47 s a deck (66 times the run in a session)
     - 129 times the run in a session

By kind of point the cost fell 4.13 times at the smallest loads, 3.87 times at
the middle loads and 1.66 times at the largest, where the output's fine step is
a hundredth of its slow edge in both settings (design review row 47). Halving
the settling time after each edge, as a window sized from the point's measured
delay would, saved only a further 1.13 times in the same run. It is not kept,
because the window would then rest on one simulation of the point.

The finger and cross terms that the active-group and held-off rules leave out at
the kit's points move a figure by at most 0.0012 ps at 50 mV, measured from the
old runs of every term. At the added points those terms are read from the kit's
grid; their own size there reaches 0.73 ps at 50 mV, and the aged midpoint check
and the Monte Carlo check judge what the interpolation leaves.

``opwear_bench_transient --reference --detail`` at commit 2f0bb67 compared the
slopes and curvatures of both settings with a run at a fifth of the fine step
over the whole window, on every term that moves a figure by more than 0.05 ps at
50 mV:

.. list-table::
   :header-rows: 1

   * - figure
     - before
     - now
   * - worst slope off the converged run
     - 131% (inputiso0n_1 SLEEP_B, added fast slew, largest load)
     - 10.5% (clkinvkapwr_8, added fast slew, largest load, a term of 0.051 ps at 50 mV, 8.3% before)
   * - worst curvature off the converged run
     - 57%
     - 5.5% (inputiso0n_1 SLEEP_B, middle slew and load, 5.4% before)
   * - points with a term more than 1% off
     - 20 of 45
     - 17 of 45

The old setting's worst cases are the internal NAND node of inputiso0n_1 at large
loads, which it stepped at a hundredth of the slow output edge (design review
row 40). Session.SensitivityConvergedAtAFastSlew and
Session.SensitivityConvergedAtASlowSlew hold clkinvkapwr_8 at its fastest and
slowest kit slew and smallest load to 1%, and pass.

Run time
--------

Stage times of clean-clone ``taskset -c 0,1 bash .ci/run`` runs with an empty
HOME and an empty cache. Commit 54d18e7 is the last run before the step control
of Method, and ran alone on the machine. Commit 393a45e shared the machine with
a 5-core run and a benchmark during its build and the first half of its
characterisation, which slowed both stages. The same characterisation held to 2
cores with the machine otherwise idle (``opwear characterise
corners/tt_025C_1v80.toml --jobs 2`` at that commit) took 435 s. Commit 751e466
adds the central slopes, the sigma refinement and the Monte Carlo at every aged
corner, and shared the machine with a compile on two other cores. Commit 4855adc
writes the sigma on a grid of its own and leaves clkinvkapwr_8 out of every aged
corner, and shared the machine with a 3-worker Monte Carlo study. Commit aaae501
simulates every term on a term grid at zero shift and at μ_max, derives its aged
corners from the model with only their midpoint check, and leaves clkinvkapwr_8
out of every aged corner; it shared the machine with runs held to the other six
cores. Commit 99a7edf adds the fresh corner to the Monte Carlo and leaves
clkinvkapwr_8 out of every corner. It ran alone, on a machine on which the same
18,961 characterisation runs took 29% longer than at commit aaae501.

.. list-table::
   :header-rows: 1

   * - stage
     - 54d18e7, 2 cores
     - 393a45e, 2 cores
     - 751e466, 2 cores
     - 4855adc, 2 cores
     - aaae501, 2 cores
     - 99a7edf, 2 cores
   * - build
     - 218 s
     - 328 s
     - 208 s
     - 195 s
     - 166 s
     - 215 s
   * - characterise, both cells
     - 2,036 s
     - 739 s (435 s alone)
     - 547 s
     - 511 s
     - 1,412 s, 18,961 runs with the term grid at two levels
     - 1,823 s, the same runs on a slower machine
   * - derive with its midpoint check and slopes at the mean, DF 0.5 corner
     - 486 s
     - 188 s
     - 500 s, 4,625 runs with the sigma refinement
     - 449 s, 4,483 runs with the sigma grid
     - 21 s, its 228 midpoint runs and no other
     - 31 s
   * - the same, DF 0.9 corner
     - 504 s
     - 192 s
     - 511 s
     - 432 s
     - 22 s
     - 28 s
   * - unit tests
     - 117 s
     - 90 s
     - 103 s
     - 142 s
     - 102 s
     - 113 s
   * - reference tests
     - 50 s
     - 40 s
     - 49 s
     - 53 s
     - 41 s
     - 48 s
   * - Monte Carlo check
     - 852 s, 1,600 transients
     - 620 s, 1,600 transients
     - 590 s, 1,206 transients of clkinvkapwr_8 at two corners
     - 1,038 s, 2,010 transients of inputiso0n_1 at three corners
     - 524 s, 1,608 transients of inputiso0n_1 at three corners
     - 842 s, 1,809 transients of inputiso0n_1 at four corners
   * - shift audit and its case
     - 17 s
     - 11 s
     - 14 s
     - 13 s
     - 12 s
     - 13 s
   * - signoff, with the four faults
     - 81 s
     - 59 s
     - 79 s
     - 123 s
     - 153 s
     - 219 s
   * - beside the kit, path check, same library, report and the rest
     - 17 s
     - 15 s
     - 24 s
     - 19 s
     - 11 s
     - 19 s
   * - whole ``make check``
     - 4,378 s (73 min)
     - 2,282 s (38 min)
     - 2,626 s (44 min)
     - 2,977 s (50 min)
     - 2,466 s (41 min)
     - 3,353 s (56 min)

The first two runs ended with exit status 0, MONTECARLO PASS 30 of 30, AUDIT PASS
686 of 686 and SIGNOFF OPEN on the pending rows only (rebuilt 3 of 3, logic 5 of
5, reference 1 of 1, arcs 64 of 64, faults 4 of 4). The run of commit 751e466
ended with exit status 0, MONTECARLO PASS 20 of 20, AUDIT PASS 686 of 686 and
SIGNOFF OPEN on the pending rows only (rebuilt 3 of 3, logic 4 of 4, reference 1
of 1, arcs 40 of 40, faults 4 of 4). Its Monte Carlo is the cheaper because
inputiso0n_1 is left out of both written aged corners; with every arc written the
check would take about 1,670 s (Budget). The run of commit 4855adc ended with
exit status 0, MONTECARLO PASS 60 of 60, AUDIT PASS 686 of 686 and SIGNOFF OPEN
on the pending rows only (rebuilt 3 of 3, logic 4 of 4, reference 1 of 1, arcs
56 of 56, faults 4 of 4).

The run of commit aaae501 ended with exit status 0, MONTECARLO PASS 60 of 60,
AUDIT PASS 686 of 686 and SIGNOFF OPEN on the pending rows only (rebuilt 3 of 3,
logic 4 of 4, reference 1 of 1, arcs 56 of 56, faults 4 of 4).

The memory bench (``opwear_bench_memory``, 1,000 transients of clkinvkapwr_8 in
one session, commit abf0da5) held the resident size at 112,636 KiB from the
tenth run to the last.
