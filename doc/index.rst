Opwear
======

Opwear writes aged, workload-aware Liberty corners with LVF sigma for the sky130_fd_sc_hd lpflow cells. The commands, the corner file and the outputs are described in the README at the top of the repository. The manual has these pages:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - page
     - contents
   * - Method
     - duty factors, threshold shifts, gate sources, device groups, sensitivities, aged tables, mean occupancy, transient runs, cache key and grid refinement
   * - Design review
     - cases that failed the plan, their fixes and the tests or runs that cover them
   * - Results
     - measured accuracy, grids, capacitances, the cost of a transient and run times, each with the run that made it
   * - Budget
     - the time of each CI stage on 2 cores against its budget, and the six cells projected from the cost of each cell
   * - Monte Carlo check
     - draws, checked figures, decks, workers, gate and outputs of the independent check of the written sigma
   * - Shift audit and planted faults
     - the independent recomputation of every threshold shift, and the deliberate bugs that it and the Monte Carlo check must catch
