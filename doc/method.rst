Method
======

Opwear ages a cell by shifting the threshold of each of its transistors. The shift of one transistor is a random variable whose mean and variance follow from the number of defects in its gate dielectric, the chance that a defect is occupied after the stress, and the mean impact of one occupied defect. The cell's delay and transition tables are characterised once at the kit corner together with their derivatives to each device's threshold, and an aged corner combines those derivatives with the shift statistics. The method is that of "Understanding the Impact of Transistor-Level BTI Variability", and the section of that paper is named where a formula comes from.

Duty factors
------------

The duty factor of an input pin is the fraction of the stress time during which the pin is held low. A pMOS is stressed while its gate is low (NBTI), so its stress duty factor is the probability that its gate is low. An nMOS is stressed while its gate is high (PBTI), so its stress duty factor is one less that probability.

Internal gate nets are not listed in the corner file. Their levels are read from an operating point of the transistor netlist at every input vector. The probability that an internal net is low is the summed probability of the input vectors that hold it low, with the inputs taken as independent. A stacked device is taken as stressed whenever its gate is at the stressing level, which is the usual simplification, and every written library states it.

Threshold shifts
----------------

For a device of width W and length L in micrometres, with N_ot, η0 and σ0 of its polarity from the corner file:

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - quantity
     - formula
     - paper
   * - defects
     - N = N_ot · W · L
     - Section II.A
   * - occupied defects
     - N_c = N · P̄c(DF, t)
     - Section III.A, eq. 7
   * - mean impact of one defect
     - η = η0 / (W · L)
     - Section II.A
   * - mean shift
     - μ = N_c · η
     - Section III.A, eq. 9
   * - variance of the shift
     - σ² = 2 · N_c · η² + σ0²
     - Section III.A, eq. 10

N_ot, η0 and σ0 are stated assumptions of the project, not sky130 data. σ0 is one value a polarity for every finger, not the kit's mismatch model. A fresh corner has N_c = 0, so its sigma is the σ0 term alone.

Gate sources
------------

Each shift enters as a DC source in series with the gate. The gate of device ``X3`` is moved to a new node ``bti_X3``, and the line ``Vbti_X3 bti_X3 g DC v`` joins it to the original gate net ``g``. The value is v = −ΔV for an nMOS and v = +ΔV for a pMOS, where ΔV is the increase in threshold magnitude. A positive ΔV therefore slows both polarities.

Device groups
-------------

Fingers of one device that share the model, W, L, gate, bulk and the unordered pair of source and drain nets form a group. A group is perturbed as a whole during characterisation, which keeps the number of transients proportional to the number of groups. Each finger still draws its own shift in the variance below.

Sensitivities
-------------

For every table entry and every group g, the slope S_g and curvature H_g of the figure with respect to a common shift of all fingers of the group are found by central differences with steps of ±20 mV:

  S_g = (D₊ − D₋) / (2 · 20 mV),   H_g = (D₊ − 2 · D₀ + D₋) / (20 mV)²

The paper's delay model is the first-order expansion of Section II.C, eq. 6. The curvature term is kept because mean shifts reach tens of millivolts, where the slope alone leaves a second-order error in the mean.

These runs are made at every point of the term grid (below). The mean grid, on which the fresh tables are written, has runs of the unshifted cell only, and the aged mean reads the terms there off the term grid.

A group is active at a point where its slope or curvature moves one of the four figures by more than 0.05 ps at 50 mV. The finger and cross runs of a point are made only for its active groups, because a group whose own shift moves no figure gives neither term. An inactive group is written with no pair term between its fingers (finger curvature H_g / k_g) and no cross term.

Cross terms
-----------

Groups in one channel-connected stage conduct at the same time during a slow input edge, so their shifts do not act independently. Devices joined through a source or drain net that is not a supply rail form a stage. For every pair of groups g and h in one stage, both groups are shifted together by +20 mV and by −20 mV, and the mixed curvature follows from

  H_gh = ( D₊₊ + D₋₋ − 2 · D₀ ) / ( 2 · (20 mV)² ) − ( H_g + H_h ) / 2

On clkinvkapwr_8 the pMOS and nMOS groups form one stage. Without the cross term the aged fall delay at slews of 0.8 ns and more and loads under 4 fF came out up to 3.5 ps short of the direct run on the mean-shifted netlist. Pairs in different stages are neglected.

A pair with a group whose gate is a side input held at the level that turns the group off (the SLEEP_B pMOS of inputiso0n_1 in its A arc, and the A pMOS in its SLEEP_B arc) is not run, and its cross term is written as zero. Such a group conducts no current during the arc. The benchmark runs the terms left out by both rules at its 27 points, and the Results page gives the largest of them.

Aged tables
-----------

A group of k_g fingers with mean shift μ_g per finger gives the aged mean of each table entry:

  D = D₀ + Σ_g ( S_g · μ_g + H_g · μ_g² / 2 ) + Σ_pairs H_gh · μ_g · μ_h

The mean is the paper's Section III.A, eq. 12, with the second-order terms added. The mean tables go into ``cell_rise``, ``cell_fall``, ``rise_transition`` and ``fall_transition``.

Sigma
-----

Each finger i draws its own shift x_i about its mean, and the table entry is taken as a quadratic in those shifts, with slope b_i and curvature at the aged mean. Fingers of one group share every net, so every finger of group g has the slope and the diagonal curvature of the group. Characterisation simulates S_g and H_g at two levels: about zero shift, and with every group at μ_max and each group ±20 mV from it. With λ the mean of the corner's group means and u = λ / μ_max, both are read between the levels,

  S_g(λ) = ( 1 − u ) · S_g(0) + u · S_g(μ_max),   H_g(λ) likewise,

and the slope at the aged mean is

  b_g = ( S_g(λ) + H_g(λ) · ( μ_g − λ ) + Σ_h H_gh · ( μ_h − λ ) ) / k_g

with every term read off the term grid at the point and the cross terms of zero shift. A group of one finger takes H_g(λ) as its curvature. A group of several fingers keeps the zero-shift H_g and F_g, because its pair term below is their difference. The zero-shift expansion alone, S_g + H_g · μ_g + Σ_h H_gh · μ_h, put 16 of 90 Monte Carlo figures outside, all of them transitions written 20 to 50% high. At inputiso0n_1 A to X rise_transition, 1.5 ns and 3.4 fF, the slope of X1 is 15.9 ps/V about zero and 13.2 ps/V with every group at its default aged mean, which a second-order expansion about zero cannot reach even with the cross terms of every pair (15.75 ps/V). With the cross terms that characterisation makes (pairs of one stage), the two levels put that slope 4.7% low at the default corner, and 11.2% and 4.9% low for X1 and X2 at the DF 0.9 corner (fresh review). The aged mean keeps the expansion about zero of Aged tables, which the midpoint check of ``derive`` judges.

  F_g is measured during characterisation by a pair of runs with one finger of the group shifted by ±20 mV

Two fingers of one group share F_gg' = ( H_g / k_g − F_g ) / ( k_g − 1 ), because shifting the whole group gives H_g = k_g · F_g + k_g · ( k_g − 1 ) · F_gg'. A finger of g and a finger of h in one stage share H_gh / ( k_g · k_h ). Groups of one finger need no extra runs, since F_g = H_g there.

The shift of one finger is a Poisson sum of exponential impacts plus the normal σ0 term, so its cumulants are κ_n = N_c · n! · ηⁿ, with σ0² added to κ_2. Its central moments are m2 = σ², m3 = 6 · N_c · η³ and m4 = 24 · N_c · η⁴ + 3 · m2². The variance of the quadratic is then exact:

  σ_D² = Σ_g k_g · ( b_g² · m2 + b_g · F_g · m3 + ¼ · F_g² · ( m4 − m2² ) ) + Σ_g ½ · k_g · ( k_g − 1 ) · F_gg'² · m2² + Σ_pairs H_gh² · m2_g · m2_h / ( k_g · k_h )

The first sum's first term is the paper's first-order variance of eq. 12 with the slope taken at the aged mean. The other terms carry the spread where the first-order slope vanishes (a transition whose slope changes sign over the grid) and the skew of the shift where the response bends over the spread of about 20 mV. For the 12 pMOS fingers of clkinvkapwr_8 the 66 pairs of one group dominate the second-order part. σ_D goes into the matching ``ocv_sigma_*`` table with ``sigma_type : "early_and_late"``. Pairs of groups in different stages are taken as independent here too.

Term grid
---------

Every term of an arc (S_g, H_g, F_g and H_gh of all four tables at zero shift, and S_g and H_g at μ_max, since one transient gives all four figures) is simulated on a term grid of its own, once per kit corner. The grid starts from the kit's grid of the arc. The geometric midpoint of every grid cell is simulated with all of its terms, and the sigma of each table is computed there twice: from the terms simulated at the midpoint, and from the terms read bilinearly off the cell's four corners. Where the two differ by more than 3% of the larger and by more than 2% of the largest sigma at the cell's four corners, both intervals of the cell are split at their geometric middles. Both sigmas are computed at two reference spreads that no workload exceeds: every group at zero shift with σ0 alone and the zero-shift terms, and every group at μ_max with the σ of the occupied defects that give that mean (σ² = 2 · μ_max · η + σ0²) and the terms of that level, with N_ot, η0 and σ0 of the characterisation's corner file. A group that moves no figure at any of the four corners of a cell (Sensitivities) is left out of both sigmas of that cell, because its terms are numerical noise. The halves of a split cell are tested again, up to two levels, so a kit interval gains at most three points, and an axis holds at most 13 points. Where more intervals fail than an axis has room for, those with the largest excess are split, and an arc with no room left on either axis simulates no further midpoint.

The floor is local because the Monte Carlo judges every figure against its own interval. With a floor of 2% of the table's largest sigma the term grid stayed at the kit's 7 × 7 points for inputiso0n_1, and a term read 4.6% high between them put the A to X cell_rise sigma at 0.0626 ns and 0.87 fF of the DF 0.9 corner 1.7% above its simultaneous interval (1.152 ps against 0.970 ps [0.805, 1.134], samples 20261221). The local floor splits far more cells, and the limit of 13 points an axis bounds the cost: every built arc reaches 13 × 13 points, and the figure comes inside (1.126 ps). Without the limit every arc reached 19 points an axis, about 30,700 runs of characterisation against 18,961.

μ_max is the upper level of the terms and a stated parameter of the characterisation (50 mV by default, ``--mu-max``), against 47.1 mV for the most stressed group of the default corners. The level must lie near the working shifts, because the terms are read linearly between the two levels: at the point above, the X1 slope of the default corner came out 4.7% low with the level at 50 mV, 7.5% low at 60 mV and 11.8% low at 100 mV (fresh review). The level is read linearly, so it does not follow a slope that bends between the levels: clkinvkapwr_8 transitions bend between 25 and 50 mV, and at light workloads the chord carries that bend down to shifts where the expansion about zero alone is accurate (Design review, rows 90 and 91). μ_max is stored in the model, and ``derive`` refuses a corner whose mean shift of any group exceeds it, naming the cell and the group.

Written sigma grid
------------------

A timing tool reads sigma bilinearly, and sigma is not bilinear across a valley even where every term is. ``derive`` therefore computes every ``ocv_sigma_*`` table on a grid of its own, with no simulation. It starts from the term grid and computes the sigma at the centre of every grid cell and at the middle of each of its edges from the terms read there. Each is compared with the bilinear reading of the table at the same place by the rule of 3% of the larger and 2% of the largest sigma at the cell's corners. An edge past the rule splits the interval along it, and a centre past the rule with no edge past it splits both intervals. The halves of a split cell are tested again, up to three levels. The floor is local, unlike the term grid's, because the Monte Carlo judges a small sigma as strictly as a large one and these points cost no run: with the table's largest sigma as the floor, inputiso0n_1 SLEEP_B fall_transition at 1.5 ns and 14.4 fF was read 0.849 ps from its neighbours where the terms give 0.617 ps and the Monte Carlo 0.600 ps. Each sigma table carries its own ``index_1`` and ``index_2`` over the range of the mean tables. Every tested point goes to ``build/report/CORNER.sigma_midpoints.csv`` with its level and place, the computed sigma, the bilinear reading, the error and the excess over the rule.

Mean occupancy
--------------

P̄c(DF, t) is the expectation of the single-trap occupancy of Section II.A, eqs. 2 to 4, over the joint density of the four time constants (Section II.B, eq. 5). The two relaxation constants τ_e,relax and τ_c,relax are log-uniform between the bounds in the corner file. The two stress constants are log-uniform about r · τ_e,relax, with r = 0.1 for τ_c,stress and r = 100 for τ_e,stress, and scatter uniformly over ±w decades. The paper gives only the means and a weak correlation, so this form and the value of w are stated assumptions.

P̄c is evaluated for now by direct composite Gauss-Legendre quadrature over the logarithms of the time constants, with four nodes per decade, at each device's own duty factor. A stress time of 0 gives P̄c = 0.

Transient runs
--------------

One transient applies a rising and then a falling edge at the related pin. Delay is measured between 50% crossings and transition between the 20% and 80% crossings, with the thresholds and slew derate of the kit's Liberty header. The window covers the input ramp and three times the expected delay plus transition, so it scales with the point. A run fails unless the output has settled within 5% of the supply at the end of each half, so a window that is too short gives an error, never a value.

The time step is set through ngspice's synchronisation callback, which may shorten any step that ngspice proposes. Every run of a point (the fresh run and its shifted runs) takes the same lattice windows, in which the step lands on multiples of a fine step:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - where
     - largest step
   * - in a lattice window of the output
     - the fine step, landing on multiples of it
   * - in a lattice window of an internal gate net
     - the larger of 0.5 ps and one two-hundredth of the input ramp, no more than the fine step, landing on multiples of it
   * - within an input ramp
     - one sixty-fourth of the ramp
   * - elsewhere
     - 20 ps, and no more than lets any watched node change by half of 1% of the supply at its last rate

The fine step is 0.5 ps when the faster output edge is under 100 ps and one hundredth of that edge above. An internal net drives one gate inside the cell, so its edge stays fast whatever the load, but it follows a slow input ramp. The step within an input ramp is small enough for the input charge to its 50% crossing. One eighth of the ramp left five current samples there and took 0.8% off the fall capacitance of clkinvkapwr_8, and one thirty-second still took 0.23% off it. ngspice's own truncation-error control with its default tolerances chooses every step below these limits.

The lattice windows come from one extra run of the point's unshifted deck at four times the lattice steps. The output and every internal gate net are watched in it, and a window covers a node from the accepted point before it moved more than 1% of the supply off its rails to the point at which it had stayed on them for 10 points. Each window is widened by 20 of its steps and a tenth of its length on each side and ends on its lattice, so an edge moved by a shift of a few tens of millivolts stays inside. A watched node that moves outside every window takes its own lattice there. A decision taken in each run from its own waveform would split the runs of a point onto different grids wherever a node lies near the margin. On inputiso0n_1 that took one curvature 127% and one slope 256% off their converged values.

Runs of one point differ only in small shifts, so their edges land on the same multiples of the fine step, as they did when the whole window ran at the fine step. The finite differences therefore see the shift and not a change in the time grid. The expected delay and transition that size the window and the fine step are read from the kit's tables of the cell, which are used for nothing else. Crossings are found by cubic interpolation through the neighbouring samples. A linear crossing or a coarser step biases the finite differences, and the curvature suffers most.

With synchronisation on, ngspice cuts a step that passes the final time to 1.1 minimum steps short of it, and the step after that fails as too small. The last step is therefore ended a few ulps before the final time, which ngspice counts as reaching it.

Only the measured and watched vectors are saved, and every run ends with ``destroy all`` to keep a session's memory flat.

Input capacitance
-----------------

The rise and fall capacitance of an input are the charge delivered by its source from the start of the input ramp to the input's own 50% crossing, divided by the voltage swing up to that crossing. That is the charge its driver must deliver before its output delay is measured, so charge that flows later through the Miller coupling does not count. The point is the smallest load and the middle slew of the kit's grid of the arc. For clkinvkapwr_8 this gives 18.8 fF on a rising and 13.1 fF on a falling A.

``signoff`` compares pin capacitance only with the whole charge of an edge over the swing, within a factor of 1.35, and that definition gives both edges the same 18.0 fF. The configuration therefore declares the capacitance as differing, and the test Capacitance.DriverSeesTheWrittenCapacitance stands in. A kit inv_1 drives the pin of clkinvkapwr_8, and then lumped capacitors of the written values. The driver's delays agree within 5% (66.3 against 66.6 ps falling, 178.3 against 172.9 ps rising), while the swapped values move the falling delay by 28%.

Cache
-----

Every run is cached in ``build/cache/results.sqlite``. The key is the SHA-256 of the canonical deck text after every alteration (including the transient line, the measurement definitions with the crossing and capacitance methods and the step rule, and the run's step and window scales), a hash of the libngspice file, a hash of the model library and every file that it includes, the simulator options, the text of the ``.spiceinit`` that is written into every run folder, so that no user's ``.spiceinit`` is read, and the measuring digest. That digest is the SHA-256 of the sources that measure crossings and charge, control the step and the lattice windows, time a run and carry its figures back from the workers and the cache (``MEASURING_SOURCES`` in ``CMakeLists.txt``). It is computed at build time, so an edit to any of those sources misses the cache. The level tables of the cells are keyed in the same way. A changed deck, model file, option or measuring source never reuses a stale result.

Grid refinement
---------------

Each arc starts from the kit's index grid of that cell (slews from ``index_1``, loads from ``index_2``) and keeps its points. The geometric midpoint of every grid cell is simulated. Where bilinear interpolation of any of the four tables misses a midpoint by more than half of 5% or 2 ps, whichever is larger, the geometric midpoint of the worst interval is added on that axis. Each pass adds at most one point per axis, and at most four points are added per axis.

An arc whose midpoint still misses the specification's 5% or 2 ps after that is left out of the written library and listed with its worst error in ``build/report/CORNER.left_out.txt``.

Refinement judges the fresh tables only. ``derive`` therefore simulates every grid-cell midpoint of every arc's mean grid again on the aged corner's mean-shifted netlists and compares the interpolated aged mean tables with those runs. An arc past 5% or 2 ps there is left out of that corner's library in the same way, and the worst midpoint of every arc goes to ``build/report/CORNER.midpoints.txt``. These runs are cached like all others, and they are the only simulation that ``derive`` does. It prints how many it planned and how many it simulated. The mean tables keep the mean grid, and the aged mean at its points is the formula of Aged tables with the terms read off the term grid.

Workers
-------

A job is one cell and related pin, cut into chunks of about the total runs divided by the number of workers (at least 60 runs), because every chunk loads the models again. Each worker is a process with its own libngspice instance and its own run folder ``build/run/worker-N``, and every ngspice run is single-threaded. The split depends only on the runs and ``--jobs``, and every result is keyed by its deck, so the written files do not depend on the number of workers. The test Pool.FiguresDoNotDependOnTheWorkerCount and ``make same-library`` check that.

Liberty output
--------------

Each corner's library is named ``opwear_sky130_fd_sc_hd__CORNER`` and written to ``build/lib/opwear_sky130_fd_sc_hd__CORNER.lib``. The name differs from every kit library, because OpenSTA warns when a second library of an existing name is read and then links cells to the last one. Cells keep the kit's names, so a design can be linked to the kit's library or to a written one. The header carries the kit header's units, thresholds, slew derate, voltage map, operating conditions, templates and driver waveform. Wire-load tables are not written.

The comment at the top of the file states the whole workload: the kit corner, the stress time and temperature, the duty factor of every input pin of every cell, N_ot, η0 and σ0 of each polarity, and the four trap time-constant distributions. It names the command that wrote the file by its subcommand, the model folder's name and the corner file's name, without the job count or any path, so two builds in different folders or with different ``--jobs`` write the same file. Arcs left out of the corner are listed there with their reason. A cell whose every arc is left out is left out of that corner whole, because a design would otherwise time through it as through a wire.

Attributes of the kit cell that no simulation gives are taken from the kit's Liberty as they stand there: ``cell_footprint``, ``always_on``, ``is_isolation_cell``, ``dont_touch``, ``dont_use`` and the driver waveform names on the cell, ``related_bias_pin`` and ``physical_connection`` on the pg_pins, and ``clock``, the isolation pin flags and ``power_down_function`` on the pins. Where a cell description in ``cells/`` gives one of them too, the two must agree, and a pg_pin must have the kit's ``pg_type``, or the library is not written. An output pin's ``max_transition`` and ``max_capacitance`` are the largest slew and load index of its characterised arcs, so a timing tool flags a net that would read the tables beyond their range. An input's ``max_transition`` is the largest slew index of the arcs that it starts.
