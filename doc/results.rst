Results
=======

The figures below come from ``make lib`` and ``signoff run signoff/opwear.toml``
at commit 708a00b on 2026-12-19 (8 cores), read from
``build/signoff/opwear/report.json``, ``build/report/*.midpoints.txt`` and the
sensitivity models. The clean-clone ``bash .ci/run`` of commit c66c786 (empty HOME,
empty cache) gave the same figures, and its ``rebuilt`` check held the libraries
equal to ``doc/samples``. The corners are the fresh tt_025C_1v80 corner
and the two aged corners of ten years with every input at DF 0.5 and at DF 0.9.
N_ot and η0 are stated assumptions of the project, not sky130 data.

Accuracy
--------

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - limit
   * - median error of delays and slews against the kit's tables, fresh corner (1,132 entries)
     - 14.8%
     - 25% (plain netlists)
   * - worst delay or slew of ``signoff`` against a direct run, tt_025C_1v80 (24 items)
     - 1.8% (6.7 ps), clkinvkapwr_8 fall slew between grid points
     - 5% or 2 ps
   * - the same, tt_025C_1v80_aged (24 items)
     - 1.6% (5.9 ps), clkinvkapwr_8 fall slew between grid points
     - 5% or 2 ps
   * - the same, tt_025C_1v80_aged_df90 (24 items)
     - 1.8% (1.3 ps), clkinvkapwr_8 rise slew between grid points
     - 5% or 2 ps
   * - worst of all grid-cell midpoints of the aged tables against direct runs on the mean-shifted netlists, tt_025C_1v80_aged (912 figures)
     - 1.86 ps (5.5%), clkinvkapwr_8 cell_fall at 1.35 ns and 3.7 fF
     - 5% or 2 ps
   * - the same, tt_025C_1v80_aged_df90 (912 figures)
     - 1.73 ps (10.6%), clkinvkapwr_8 cell_fall at 1.35 ns and 3.7 fF
     - 5% or 2 ps
   * - driver delay with lumped pin capacitance against the pin of clkinvkapwr_8 (Capacitance.DriverSeesTheWrittenCapacitance)
     - 0.4% falling, 3.0% rising
     - 5%, own bound

The worst ``signoff`` errors are taken from the ``table_ps`` and ``ngspice_ps``
fields of its arcs items. The midpoint figures are the project's own check in
``derive``, and both of their worst cases sit at the smallest loads and a slow
input edge, where the delay is short and the 2 ps floor applies.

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

No arc is left out at any corner. Twelve refinement midpoints of the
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

At the DF 0.9 corner the output pMOS of inputiso0n_1 has a stress duty factor
of 0.01 (its gate is the internal NAND node), P̄c = 0.1345 and μ = 6.72 mV. The
pMOS fingers of clkinvkapwr_8 have DF 0.9 and μ = 46.1 mV, its nMOS fingers DF
0.1 and μ = 23.8 mV (``build/models/tt_025C_1v80_aged_df90/*.shifts.csv``).

Run time
--------

Stage times of clean-clone ``bash .ci/run`` runs with an empty HOME and an
empty cache, on 8 cores (commit c66c786) and held to 2 cores with
``taskset -c 0,1`` (commit 99ad87d, the same code):

.. list-table::
   :header-rows: 1

   * - stage
     - 8 cores
     - 2 cores
   * - deps and configure
     - 1 s
     - 1 s
   * - build
     - 33 s
     - 82 s
   * - characterise, both cells
     - 468 s
     - 916 s
   * - derive with its midpoint check, DF 0.5 corner
     - 24 s
     - 33 s
   * - derive with its midpoint check, DF 0.9 corner
     - 21 s
     - 35 s
   * - unit tests (120)
     - 48 s
     - 36 s
   * - signoff
     - 3 s
     - 4 s
   * - whole ``make check``
     - 598 s
     - 1,107 s

Each ``derive`` from a warm cache takes under a second.

The memory bench (``opwear_bench_memory``, 1,000 transients of clkinvkapwr_8 in
one session, commit abf0da5) held the resident size at 112,636 KiB from the
tenth run to the last.
