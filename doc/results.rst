Results
=======

The figures below come from the clean-clone run of ``bash .ci/run`` on commit
439ce97 and its successors on 2026-12-19 (8 cores, empty HOME), read from
``build/signoff/opwear/report.json`` and the CI log. The corners are the fresh
tt_025C_1v80 corner and the two aged corners of ten years at every input DF 0.5
and DF 0.9. N_ot and η0 are stated assumptions of the project, not sky130 data.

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
   * - worst delay or slew against a direct ngspice run, tt_025C_1v80 (24 items)
     - 1.8% (6.7 ps), clkinvkapwr_8 fall slew between grid points
     - 5% or 2 ps
   * - worst, tt_025C_1v80_aged (24 items)
     - 1.6% (7.4 ps), clkinvkapwr_8 fall delay between grid points
     - 5% or 2 ps
   * - worst, tt_025C_1v80_aged_df90 (24 items)
     - 2.4% (4.4 ps), clkinvkapwr_8 fall delay between grid points
     - 5% or 2 ps

The worst errors are taken from the ``table_ps`` and ``ngspice_ps`` fields of
the arcs items of ``signoff``. Input capacitance is compared by ``signoff`` only
within a factor of 1.35, and no tighter check of it is built yet.

Characterisation
----------------

.. list-table::
   :header-rows: 1

   * - cell
     - arc
     - grid after refinement
     - device groups
   * - lpflow_clkinvkapwr_8
     - A to Y
     - 11 × 11
     - 2 (12 pMOS, 8 nMOS fingers)
   * - lpflow_inputiso0n_1
     - A to X, SLEEP_B to X
     - 9 × 9 each
     - 6 single devices

Every refinement midpoint lies within 5% or 2 ps of its direct run, so no arc
is left out. Twelve midpoints of the clkinvkapwr_8 arc stay above the half
tolerance that refinement aims at after four added points per axis.

At the DF 0.9 corner the output pMOS of inputiso0n_1 has a stress duty factor
of 0.01 (its gate is the internal NAND node), P̄c = 0.1345 and μ = 6.72 mV. The
pMOS fingers of clkinvkapwr_8 have DF 0.9 and μ = 46.1 mV, its nMOS fingers DF
0.1 and μ = 23.8 mV (``build/models/tt_025C_1v80_aged_df90/*.shifts.csv``).

Run time
--------

.. list-table::
   :header-rows: 1

   * - stage
     - wall time (8 cores)
   * - build
     - 40 s
   * - characterise, both cells from an empty cache
     - 654 s
   * - derive, each aged corner
     - under 1 s
   * - unit tests (115)
     - 15 s
   * - signoff
     - 4 s

The memory bench (``opwear_bench_memory``, 1,000 transients of clkinvkapwr_8 in
one session) held the resident size at 112,636 KiB from the tenth run to the
last.
