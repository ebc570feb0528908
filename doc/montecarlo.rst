Monte Carlo check
=================

The written ``ocv_sigma_*`` tables rest on sensitivities and a first-order variance. The Monte Carlo check simulates the per-finger model itself and compares its spread with what the Liberty files say. It is written in Python with numpy and shares no code with the characteriser. The Liberty reader, the netlist reader, the gate sources and the measurements are its own.

Every written corner is checked: the default aged corner (σ0 = 10 mV), the same workload with σ0 = 1 mV, where BTI dominates the spread, the DF 0.9 corner and the fresh corner. N_ot and η0 are stated assumptions of the project, not sky130 data, and every report of the check says so.

Draws
-----

Every transistor line of the kit subcircuit is one finger and draws its own shift. For a finger with N_c occupied defects and mean impact η from the corner's shift table, the BTI part is the sum of a Poisson(N_c) count of exponential impacts of mean η, drawn as a gamma variate of integer shape. A standard normal per finger is scaled by the σ0 of each corner and added. A fresh corner (a corner file with no stress time) has no shift table and takes N_c = 0, so every shift is the σ0 term alone. The configuration gives shift tables for every aged corner and none for a fresh one, and the check stops otherwise.

Corners of one workload have equal N_c and η on every device and differ only in σ0. They share the Poisson counts, the impacts and the normals of every sample. A corner of another workload draws its own from its own shift table. The configuration names the workload of each corner, and the check stops when two corners of one workload differ in N_c or η on any device, or when two workloads agree on every device of every cell.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - workload
     - corners
     - generator seed
   * - default (no ``workload`` key)
     - tt_025C_1v80_aged, tt_025C_1v80_aged_sigma1mv
     - configured seed, CRC-32 of the cell name
   * - ``df90``
     - tt_025C_1v80_aged_df90
     - configured seed, CRC-32 of the cell name, CRC-32 of the workload name
   * - ``fresh``
     - tt_025C_1v80
     - configured seed, CRC-32 of the cell name, CRC-32 of the workload name

The default workload keeps the seed rule of the earlier two-corner check, so its draws are those of that check. No draw depends on the order of the cells or of the corners.

The shift of one finger has mean N_c·η, variance 2·N_c·η² + σ0² and third cumulant 6·N_c·η³. The tests compare 400,000 draws with these values within five standard errors, and show that a draw without the factor 2 falls outside.

Checked figures
---------------

The list is made from the written Liberty files before any simulation and is printed. For every arc, corner and output edge it holds:

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - reason
     - point
     - figures
   * - off grid
     - the arc's point from the configuration
     - delay and transition of the edge
   * - largest slew
     - last ``index_1`` of the table, at the off-grid load
     - delay and transition of the edge
   * - least sigma against its neighbours
     - the grid point whose transition sigma over the mean of its neighbours along either axis is least (ties to the lower ``index_1`` and then ``index_2`` position)
     - transition of the edge

The configured point of an arc names a grid interval on each axis. The point checked is the geometric middle of the interval that holds the configured value among the index values of every corner's mean tables of the arc. It must lie inside a grid interval of every mean table of the arc on both axes, at least a fifth of the interval from either end. The sigma tables are split far finer by ``derive`` and are read at the point wherever it falls in them, since a union with their indices left no interval of a mean table wide enough. The third row looks for the points where the first-order slope of a transition vanishes. Every corner adds 10 figures an arc, so three arcs at four corners with none left out give m = 120.

An arc that a library leaves out is named there in a ``Left out:`` comment of the header, and has no figures at that corner, so that corner has no instance in the arc's decks. A configured arc that is missing from a library without such a comment stops the check, and so does a list with no figure left.

Decks
-----

One deck per sample and simulated point holds one instance of the cell for each corner with a figure at that point, in the order of the corner names. Each instance has its own gate sources and its own load capacitor, and all are driven by one ideal source. Instances of corners of different workloads carry their own draws, so a deck can mix workloads. A further deck at each point puts every finger of every instance at its mean shift μ from the corner's shift table (see Mean bias). The gate of device ``X3`` is moved to node ``bti_X3`` and ``Vbti_X3 bti_X3 g DC v`` is added, with v = −ΔV on an nMOS and +ΔV on a pMOS. The models are ``libs.tech/combined/sky130.lib.spice`` at the section of the kit corner, with ``.option scale=1e-6`` and ``.temp`` from the Liberty ``nom_temperature``. Supplies follow the ``pg_type`` of each pg_pin, and side inputs sit at the first levels that make the output follow the related pin with the arc's sense.

The related pin rises and then falls in one transient. Each ramp takes slew · slew_derate / (upper − lower slew threshold). Delay runs from the input threshold crossing to the output threshold crossing, and transition is the time between the slew thresholds over the slew derate, both from ``meas tran``. The output must be within 5% of the supply from its rail before the first ramp, before the second ramp and at the end, or the check fails.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - setting
     - value
   * - half window
     - ramp + 2 · (delay + transition) + 50 ps, with the largest Liberty mean of the deck's corners at the point
   * - maximum step
     - 0.015 of the faster output transition of the deck's corners at the point, or 0.01 at a point with a least-sigma or a listed figure

Three layouts were run on the libraries built on 2026-12-20 (m = 60, with clkinvkapwr_8 left out of both corners of the default workload and inputiso0n_1 A to X left out of the σ0 = 1 mV corner). Each ran from an empty cache with ``/usr/bin/python3 reference/montecarlo.py reference/montecarlo.toml --build B --jobs 3``, the first two with a temporary change to the deck layout that is not kept. The load average of the shared 8-core machine lay between 3 and 10 during these runs, so the CPU times (user and system of ngspice and Python) compare better than the wall times.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - layout
     - transients
     - wall
     - CPU
   * - one instance for every corner in every deck
     - 2,400
     - 1,367 s
     - 3,553 s
   * - one deck set for each workload
     - 4,000
     - 946 s
     - 2,622 s
   * - one instance for every corner with a figure at the point (kept)
     - 2,412
     - 838 s
     - 2,200 s

The first layout simulates clkinvkapwr_8 with three instances where one corner checks it. Between the other two the cost of an instance decides. At the off-grid point of each cell, 41 transients took 0.69, 1.45 and 1.96 s of CPU each with one, two and three instances of clkinvkapwr_8, and 0.36, 0.54 and 0.72 s with inputiso0n_1 (a measurement script run once and not kept). A deck of three instances therefore costs 8 to 20% less than a deck of two and one of one, also when no arc is left out. A corner's figures move by at most 0.03% in sigma and 0.0004 ps in mean between the layouts, which is step noise.

``--step-study N`` runs the first N samples again at half the step and prints the change of every figure's sigma. A halving study cannot see step noise that both steps share. At the fall_transition minimum of clkinvkapwr_8 (0.023 ns, 0.5 fF, a 6.1 ps edge) a step of 1 ps gave a Monte Carlo sigma of 0.0195 ps, while 50 samples at a 0.02 ps step gave 0.0075 ps, so the point of a sigma minimum is run at a hundredth of its edge.

In these decks ngspice takes about one time point per maximum step, so the cost of a transient follows its window over its step. The earlier cap of 1 ps bound at three of the 17 points only, because most points have an output edge under 100 ps. Step noise in a transition grows faster than the step. It weighs most where the sigma is small against the edge, as at the sigma minima of clkinvkapwr_8 at 0.023 ns and 0.5 fF (0.00088 ps on a 6.1 ps edge) and at 0.65 ns and 195 fF (0.040 ps on a 259 ps edge).

Seven step rules were run on libraries built on 2026-12-21 with a sigma grid that is not kept (Results, Sigma against the Monte Carlo; m = 90, no arc left out, 3,417 transients), each from an empty cache with ``/usr/bin/python3 reference/montecarlo.py C --build B --jobs 3``, where C is ``reference/montecarlo.toml`` with only its transient settings changed. The first five ran with the code before this rule, which read a cap ``step_ps`` (1000 ps for no cap). All draw the same samples. Work is the sum over the transients of time steps, transistors and instances, against the earlier rule, and does not depend on the load. The load average of the machine lay between 2 and 7, so CPU times of equal work differ by up to 13% (the second and third rows differ at one point only). The sigma change is that of the figure that moved most against the earlier rule, with its share of the half-width of the simultaneous interval in parentheses. The same 84 figures passed both gates under every rule.

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 30

   * - maximum step
     - work
     - wall
     - CPU
     - largest sigma change
   * - the smaller of 1 ps and 0.01 of the edge (earlier)
     - 1.00
     - 1,355 s
     - 3,941 s
     - none
   * - the smaller of 2 ps and 0.01 of the edge
     - 0.89
     - 1,257 s
     - 3,631 s
     - +0.29% (1.5%)
   * - 0.01 of the edge, the same decks as a cap of 3 or 5 ps
     - 0.88
     - 1,100 s
     - 3,218 s
     - +0.07% (0.36%)
   * - 0.015 of the edge
     - 0.59
     - 813 s
     - 2,377 s
     - +2.70% (6.3%)
   * - 0.02 of the edge
     - 0.44
     - 644 s
     - 1,857 s
     - +12.7% (29%)
   * - 0.02 of the edge, 0.01 at a least-sigma point
     - 0.70
     - 968 s
     - 2,789 s
     - −0.41% (2.4%)
   * - 0.015 of the edge, 0.01 at a least-sigma point (kept)
     - 0.76
     - 1,045 s
     - 3,051 s
     - −0.11% (0.46%)

With one fraction for every point, the DF 0.9 fall_transition minimum of clkinvkapwr_8 at 0.5 fF moves first (2.7% at 0.015, 12.7% at 0.02), and the σ0 = 1 mV rise_transition minimum at 195 fF next (1.2% at 0.015). The kept rule takes 23% less CPU time than the earlier one. Its largest sigma change is that of the DF 0.9 fall_transition of clkinvkapwr_8 at the off-grid point, and no figure moves by more than 0.56% of its half-width. Its largest change of a mean is +0.010 ps, a quarter of that figure's sigma, on the σ0 = 1 mV rise_transition at 195 fF, where the cap no longer binds. With the kept rule, ``--step-study 50`` moved no sigma at a point run at 0.015 of its edge by more than 0.30%, against 0.84% with 0.02. Its greatest change was 1.70%, at the DF 0.9 fall_transition minimum of clkinvkapwr_8, whose step is the same as before.

Workers and cache
-----------------

Each deck text, with its values, transient and measurements in place, is written to ``build/montecarlo/decks/CELL/pointNN/sampleNNN.sp``, and the run at the mean shift to ``mean_shift.sp`` beside them. Its cache key is the SHA-256 of the text together with the ngspice version line, the models path, the fixed ``.spiceinit`` and a digest of ``mc/decks.py`` and ``mc/runner.py``, the modules that write the control block, run ngspice and read its results. An edited measurement or parser therefore misses the cache. Results are kept in ``build/montecarlo/cache.sqlite``, so a second run simulates nothing.

``--jobs N`` runs N batch ngspice processes (``ngspice -b``), each in its own folder ``build/montecarlo/run/worker-K`` with a fixed ``.spiceinit`` and ``num_threads=1``. A process loads the models and the cell once. Its control block then alters the gate sources, the input waveforms and the loads for each (point, sample), runs ``tran``, measures, prints the tagged results and destroys the plot. A chunk holds consecutive samples of one cell and one set of instances and at least 60 runs where they have that many, because every chunk loads the models again. Results do not depend on the number of workers.

An error or warning line from ngspice, a failed or missing measurement, a non-finite value, a missing tag or a non-zero exit stops the check. The message names the cell, the point, the sample and the deck hash. ngspice runs under ``stdbuf`` so that its error lines stay in order with the run tags. A test runs one sample's deck text as a fresh batch deck and compares it with the altered run within 1e-4 ps.

Gate
----

The Monte Carlo sigma of every figure (ddof 1) gets a percentile bootstrap interval at level 1 − 0.05/m, from 100,000 resamples of the samples with a fixed seed. Every resample draws the same samples for all figures. The written sigma is read from the ``ocv_sigma_*`` table as a timing tool reads it, bilinear in the index values and extended linearly beyond the last interval, and must lie inside the interval. The Monte Carlo mean must lie within 5% or 2 ps, whichever is larger, of the mean table read the same way. A 95% interval for each figure alone is reported as a finding and not gated.

Mean bias
---------

The written mean is the figure at the mean shift, as the specification defines it. Each finger draws its own shift about that mean, so a figure that bends with the shift has a Monte Carlo mean away from the written one. With independent fingers the second-order part of that offset is

  E[D] − D(μ) ≈ ½ · Σ_g k_g · F_g · m2_g

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - term
     - source
   * - k_g
     - the number of fingers (``devices``) of group g in the sensitivity model ``build/models/tt_025C_1v80/CELL.json``
   * - F_g
     - the curvature of the figure with one finger of g shifted (``finger_curvature`` of the table, ns/V², one matrix a group over ``index_1`` × ``index_2``), read bilinearly at the figure's slew and load
   * - m2_g
     - the variance of one finger's shift at the corner, ``sigma_mv`` squared from the corner's shift table

Pairs of fingers add nothing, because their shifts are independent. The sum is taken finger by finger, which gives k_g · F_g · m2_g where the fingers of a group share one row of shifts.

A shift is the increase ΔV of the threshold magnitude in the shift tables, in the sensitivity model and in these decks, and a positive ΔV slows either polarity. The gate source is v = −ΔV on an nMOS and +ΔV on a pMOS in the characteriser's decks (Method, Gate sources) as in these. The model agrees: the median slope of the cell_rise of clkinvkapwr_8 to its pMOS group is +0.40 ns/V, and that of its cell_fall to its nMOS group +0.39 ns/V. The term is even in ΔV, so its sign is that of F_g under either convention, and a delay that bends upward has a Monte Carlo mean above its value at the mean shift.

Every point also runs once with every finger of every instance at its mean shift μ from the corner's shift table. That run gives D(μ) with the Monte Carlo's own measurement, and so splits the bias into the part that the spread causes and the part by which the Liberty mean differs from D(μ). The finding gates nothing and leaves the written mean as it is. Its columns in ``montecarlo.csv`` are filled for cell_rise and cell_fall only.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - column
     - value (ps)
   * - ``mean_bias_ps``
     - Monte Carlo mean less Liberty mean
   * - ``mean_standard_error_ps``
     - Monte Carlo sigma over the square root of the number of samples
   * - ``mean_shift_run_ps``
     - D(μ), the run at the mean shift
   * - ``spread_bias_ps``
     - Monte Carlo mean less D(μ)
   * - ``explained_bias_ps``
     - ½ · Σ_g k_g · F_g · m2_g
   * - ``explained_share``
     - ``explained_bias_ps`` over ``mean_bias_ps`` (a ratio, not ps)

The run of ``/usr/bin/python3 reference/montecarlo.py reference/montecarlo.toml --build build --jobs 3`` on the same libraries checks 24 delays. Every one has its Monte Carlo mean above the Liberty mean, by 0.58 to 5.31 ps with a standard error of 0.10 to 1.89 ps, and 17 of them lie more than two standard errors from zero. The explained term lies between −0.26 and +0.58 ps, which is −11% to 83% of the bias. Most of the bias is D(μ) less the Liberty mean, 0.10 to 2.57 ps (median 1.82 ps). These decks with every shift at zero lie 0.3 to 2.8 ps above the fresh library at the off-grid and largest-slew points of the three arcs (a script run once and not kept), so most of that part is a difference between these decks and the characteriser's, not an effect of the ageing. The Monte Carlo mean less D(μ) lies within two standard errors of the explained term at 23 of the 24 delays, so 200 samples can neither confirm nor reject a term of this size.

Slope check
-----------

The written sigma rests on the slope of every figure to the shift of every group at the aged mean. The Monte Carlo keeps the shifts that every sample drew, so a least-squares fit of each figure on the group sums of those shifts gives a second estimate of each slope, which is compared with the slope that ``derive`` used at every checked point. The comparison is a finding. It gates nothing and never changes the verdict line of ``montecarlo.txt``.

The draws are written before any simulation to ``build/montecarlo/samples/CORNER/CELL.csv``, one file for every corner and cell. The header names the devices of the kit subcircuit in netlist order. Each further row holds the shift of every finger in one sample (V, 17 significant digits, so the fit reads back exactly what was drawn), one row for each configured sample in sample order. The fit reads the file back, and a missing file, a header that does not name the devices, a wrong number of rows or a value that is not a finite number stops it.

For every checked figure (ps) the fit solves for an intercept and one coefficient a group of the sensitivity model, on the sum of the shifts of the group's devices. The coefficient is the slope to the shift of one finger, and k_g times it is the slope of the whole group. Its standard error is taken from the residuals with n − 1 − G degrees of freedom, for n samples and G groups. The slope that ``derive`` used is

  S_g(λ) + H_g(λ) · ( μ_g − λ ) + Σ_h C_gh · ( μ_h − λ ),   with S_g(λ) = ( 1 − λ/μ_max ) · S_g(0) + λ/μ_max · S_g(μ_max)

and H_g(λ) read the same way, where λ is the mean of the group means.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - term
     - source
   * - S_g(0), H_g(0)
     - ``slope`` and ``curvature`` of the table in ``terms``, about zero shift, ns/V and ns/V²
   * - S_g(μ_max), H_g(μ_max)
     - ``slope`` and ``curvature`` of the table in ``stressed_terms``, every group at ``mu_max_v``
   * - C_gh
     - the ``curvature`` of a ``cross`` entry in ``terms`` that names g and h, ns/V². A pair adds C_gh · ( μ_h − λ ) to the slope of g and C_gh · ( μ_g − λ ) to that of h.
   * - μ_g
     - the mean shift ``mu_mv`` of the devices of g in the corner's shift table, which must agree within a group

Every term is read bilinearly on ``term_index_1`` × ``term_index_2`` at the figure's slew and load, and the terms are then combined. A group whose μ exceeds the model's ``mu_max_v`` is named in the report, because the terms were judged up to that shift only.

The fit gives the mean slope over the spread of the draws, not the slope at the mean. For a figure that is quadratic in the finger shifts, the expected fitted slope is the slope above plus ½ · k_g · F_g · κ3/κ2, where κ3/κ2 of one finger's shift is 6·N_c·η³ over 2·N_c·η² + σ0², which is at most 3η. A difference of a few standard errors at a strongly curved point therefore need not mean that ``derive`` is in error.

``build/report/montecarlo_slopes.csv`` holds one row for every checked figure and group. The text report states the rule and gives for each corner the number of group slopes within 3 standard errors of the slope that ``derive`` used and the largest difference.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - column
     - value
   * - ``corner``, ``cell``, ``arc``, ``table``, ``slew_ns``, ``load_pf``
     - the checked figure
   * - ``group``, ``fingers``
     - the group name of the sensitivity model and k_g
   * - ``derive_slope_ns_per_v``
     - S_g + H_g · μ_g + Σ_h C_gh · μ_h
   * - ``fitted_slope_ns_per_v``
     - k_g times the fitted coefficient of the group sum
   * - ``fitted_standard_error_ns_per_v``
     - its standard error
   * - ``difference_in_standard_errors``
     - fitted less ``derive`` slope, over the standard error

When the finding cannot be made, for example because a sample file is missing or garbled, the gate's reports are still written with their verdict line, the slope section of ``montecarlo.txt`` says that the finding was not run and why, no ``montecarlo_slopes.csv`` is left, and the check exits with 2.

Command and outputs
-------------------

::

    /usr/bin/python3 reference/montecarlo.py reference/montecarlo.toml --build build --jobs N

The configuration ``reference/montecarlo.toml`` gives the samples, the seeds, the folder of the sensitivity models, the bootstrap, the gate, the transient settings, the corners (name, workload, corner file, Liberty path, and the shift-table folder of an aged corner) and one off-grid point per arc. Paths that start with ``{build}`` are taken from ``--build``. With ``--step-study N`` the first N samples are run again at half the step and the change of every figure's sigma is printed. That run exits with 1 when the figure with the least sigma moves by 2% or more.

A configuration can also name single figures in ``[[listed]]`` tables (corner, cell, related pin, table, slew and load). Each is checked at its own point with the reason ``listed`` beside the figures of the list rule and counts in m. A listed figure of an arc that its corner leaves out is named in the output and not checked. ``reference/montecarlo.toml`` lists four fresh transition figures of clkinvkapwr_8 at which its written sigma missed the Monte Carlo (Results, Sigma against the Monte Carlo), and they are checked whenever a fresh library writes that arc. ``reference/montecarlo_review.toml`` is the project configuration with the seeds of the review's Monte Carlo (samples 20261221, bootstrap 20261222) and the three figures that it found outside their intervals. It is run by hand and not by ``make check``::

    /usr/bin/python3 reference/montecarlo.py reference/montecarlo_review.toml --build build --jobs N

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - path
     - contents
   * - ``build/report/montecarlo.csv``
     - one row a figure: corner, cell, arc, edge, table, reason, slew, load, Liberty mean, Monte Carlo mean, written sigma, Monte Carlo sigma, their ratio, the simultaneous and the 95% interval, the verdicts, and for a delay the columns of the mean bias
   * - ``build/report/montecarlo.txt``
     - m, samples, seeds, workloads, interval half-widths, the counts and sigma ratios of each corner, the mean-bias table, every failing figure and the verdict line
   * - ``build/report/montecarlo_sigma_ratio.png``
     - histogram of written sigma over Monte Carlo sigma
   * - ``build/report/montecarlo_mean_error.png``
     - histogram of the relative error of the Liberty mean against the Monte Carlo mean

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - exit status
     - meaning
   * - 0
     - every figure passes both gates
   * - 1
     - a figure misses a gate
   * - 2
     - an input (configuration, corner file, Liberty file, shift table, sensitivity model, netlist) is missing or garbled, or a simulation failed

The tests run with ``/usr/bin/python3 -m pytest -q tests/reference``. Only the fresh-deck test starts ngspice.
