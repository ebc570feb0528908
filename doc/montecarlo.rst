Monte Carlo check
=================

The written ``ocv_sigma_*`` tables rest on sensitivities and a first-order variance. The Monte Carlo check simulates the per-finger model itself and compares its spread with what the Liberty files say. It is written in Python with numpy and shares no code with the characteriser. The Liberty reader, the netlist reader, the gate sources and the measurements are its own.

Two corners are checked together: the default aged corner (σ0 = 10 mV) and the same workload with σ0 = 1 mV, where BTI dominates the spread. N_ot and η0 are stated assumptions of the project, not sky130 data, and every report of the check says so.

Draws
-----

Every transistor line of the kit subcircuit is one finger and draws its own shift. For a finger with N_c occupied defects and mean impact η from the corner's shift table, the BTI part is the sum of a Poisson(N_c) count of exponential impacts of mean η, drawn as a gamma variate of integer shape. A standard normal per finger is scaled by the σ0 of each corner and added. Both corners of one sample therefore share the Poisson counts, the impacts and the normals, and differ only in σ0. The draws of a cell come from a generator seeded with the configured seed and the cell name, so they do not depend on the order of the cells.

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

The off-grid point must lie inside a grid interval of every table of the arc on both axes, at least a fifth of the interval from either end. The third row looks for the points where the first-order slope of a transition vanishes. With three arcs and none left out this gives m = 60 figures over both corners.

An arc that a library leaves out is named there in a ``Left out:`` comment of the header, and has no figures at that corner. It is still simulated when the other corner holds it, because both share the deck. A configured arc that is missing from a library without such a comment stops the check, and so does a list with no figure left.

Decks
-----

One deck per sample and simulated point holds one instance of the cell for each corner, with its own gate sources and its own load capacitor, and both are driven by one ideal source. The gate of device ``X3`` is moved to node ``bti_X3`` and ``Vbti_X3 bti_X3 g DC v`` is added, with v = −ΔV on an nMOS and +ΔV on a pMOS. The models are ``libs.tech/combined/sky130.lib.spice`` at the section of the kit corner, with ``.option scale=1e-6`` and ``.temp`` from the Liberty ``nom_temperature``. Supplies follow the ``pg_type`` of each pg_pin, and side inputs sit at the first levels that make the output follow the related pin with the arc's sense.

The related pin rises and then falls in one transient. Each ramp takes slew · slew_derate / (upper − lower slew threshold). Delay runs from the input threshold crossing to the output threshold crossing, and transition is the time between the slew thresholds over the slew derate, both from ``meas tran``. The output must be within 5% of the supply from its rail before the first ramp, before the second ramp and at the end, or the check fails.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - setting
     - value
   * - half window
     - ramp + 2 · (delay + transition) + 50 ps, with the largest Liberty mean of either corner at the point
   * - maximum step
     - the smaller of 1 ps and 0.01 of the faster output transition at the point

``--step-study N`` runs the first N samples again at half the step and prints the change of every figure's sigma. A halving study cannot see step noise that both steps share. At the fall_transition minimum of clkinvkapwr_8 (0.023 ns, 0.5 fF, a 6.1 ps edge) a step of 1 ps gave a Monte Carlo sigma of 0.0195 ps, while 50 samples at a 0.02 ps step gave 0.0075 ps, so the step is now the smaller of 1 ps and a hundredth of the edge.

Workers and cache
-----------------

Each deck text, with its values, transient and measurements in place, is written to ``build/montecarlo/decks/CELL/pointNN/sampleNNN.sp``. Its cache key is the SHA-256 of the text together with the ngspice version line, the models path, the fixed ``.spiceinit`` and a digest of ``mc/decks.py`` and ``mc/runner.py``, the modules that write the control block, run ngspice and read its results. An edited measurement or parser therefore misses the cache. Results are kept in ``build/montecarlo/cache.sqlite``, so a second run simulates nothing.

``--jobs N`` runs N batch ngspice processes (``ngspice -b``), each in its own folder ``build/montecarlo/run/worker-K`` with a fixed ``.spiceinit`` and ``num_threads=1``. A process loads the models and the cell once. Its control block then alters the gate sources, the input waveforms and the loads for each (point, sample), runs ``tran``, measures, prints the tagged results and destroys the plot. A chunk holds consecutive samples of one cell and at least 60 runs where the cell has that many, because every chunk loads the models again. Results do not depend on the number of workers.

An error or warning line from ngspice, a failed or missing measurement, a non-finite value, a missing tag or a non-zero exit stops the check. The message names the cell, the point, the sample and the deck hash. ngspice runs under ``stdbuf`` so that its error lines stay in order with the run tags. A test runs one sample's deck text as a fresh batch deck and compares it with the altered run within 1e-4 ps.

Gate
----

The Monte Carlo sigma of every figure (ddof 1) gets a percentile bootstrap interval at level 1 − 0.05/m, from 100,000 resamples of the samples with a fixed seed. Every resample draws the same samples for all figures. The written sigma is read from the ``ocv_sigma_*`` table as a timing tool reads it, bilinear in the index values and extended linearly beyond the last interval, and must lie inside the interval. The Monte Carlo mean must lie within 5% or 2 ps, whichever is larger, of the mean table read the same way. A 95% interval for each figure alone is reported as a finding and not gated.

Command and outputs
-------------------

::

    /usr/bin/python3 reference/montecarlo.py reference/montecarlo.toml --build build --jobs N

The configuration ``reference/montecarlo.toml`` gives the samples, the seeds, the bootstrap, the gate, the transient settings, the two corners (name, corner file, Liberty path, shift-table folder) and one off-grid point per arc. Paths that start with ``{build}`` are taken from ``--build``. With ``--step-study N`` the first N samples are run again at half the step and the change of every figure's sigma is printed. That run exits with 1 when the figure with the least sigma moves by 2% or more.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - path
     - contents
   * - ``build/report/montecarlo.csv``
     - one row a figure: corner, cell, arc, edge, table, reason, slew, load, Liberty mean, Monte Carlo mean, written sigma, Monte Carlo sigma, their ratio, the simultaneous and the 95% interval, and the verdicts
   * - ``build/report/montecarlo.txt``
     - m, samples, seeds, interval half-widths, every failing figure and the verdict line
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
     - an input is missing or garbled, or a simulation failed

The tests run with ``/usr/bin/python3 -m pytest -q tests/reference``. Only the fresh-deck test starts ngspice.
