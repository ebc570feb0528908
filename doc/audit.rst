Shift audit and planted faults
==============================

The shift audit recomputes every threshold shift of an aged corner from the corner file and the kit netlist alone, and compares it with what the characteriser wrote. It is written in Python with numpy and scipy and shares no code with the characteriser. Its occupancy quadrature, its duty factors and its device figures are its own. It reads the kit's transistor lines with the netlist reader of the Monte Carlo check, which is not part of the C++ either.

Figures
-------

For every device of every cell of the corner the audit computes, in this order:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - figure
     - computed from
   * - gate duty factor
     - the probability that the gate net is low, for a pMOS, and one less that probability for an nMOS
   * - P̄c
     - the corner's four time-constant distributions, duty factor and stress time
   * - N_c, η
     - N_ot · W · L · P̄c and η0 / (W · L), with W and L from the kit netlist
   * - μ, σ
     - N_c · η and √(2 · N_c · η² + σ0²)

P̄c is integrated over the logarithms of the three inner time constants (τ_c,relax and the two stress offsets) by an 8-point Gauss-Legendre rule on each decade, and over log τ_e,relax by scipy's adaptive ``quad`` with breaks at whole decades and a tolerance of 1e-8. A stress time of 0 gives 0. Doubling the rule's order and tightening the tolerance to 1e-11 moved no value by more than 4e-12 over DF 0 to 1 and t = 1e2 to 1e9 s.

The probability that a gate net is low comes from batch ngspice operating points. One deck per kit corner holds every cell of the audited corners once for every input vector, with the kit models at the section, supply and temperature that the kit corner's name gives. A net above 90% of the supply is high and one below 10% is low. A net in between fails the audit, because it has no level. Each vector is weighted by the product of the input duty factors, with the inputs taken as independent, and an input pin's own probability is its duty factor. A port that drives gates, is driven by no device and has no duty factor in the corner file fails the audit.

Comparison
----------

The audit reads the shift table ``CELL.shifts.csv`` and the written netlist ``CELL.sp`` of every cell and compares:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - item
     - must hold
   * - every μ and σ of the shift table
     - within the bound of the device's polarity
   * - every duty factor, P̄c, N_c and η of the shift table
     - the mean shift that each gives (N_ot · η0 · P̄c at the written duty factor, N_ot · η0 · P̄c, N_c · η and η · N_c with the audit's other factor) within the bound
   * - every gate source of the netlist
     - ``Vbti_X`` runs from ``bti_X`` to the kit gate net of device ``X``, and its value is +μ on a pMOS and −μ on an nMOS, within the bound
   * - every device line of the netlist
     - equal to the kit's line with the gate on ``bti_X``

The Monte Carlo check draws its shifts from N_c and η of the shift table, so those and the figures behind them are audited as well as μ and σ. The bound is N_ot · η0 · 1e-3 of each polarity, 50 µV at the defaults. It is the bound of 1e-3 on P̄c that the occupancy table will be held to, times the mean shift per unit of occupancy. The characteriser integrates P̄c directly until that table is built, and agrees with the audit far inside the bound (see Results), so an error that moves a shift by less than 50 µV passes the audit. A missing or garbled netlist, shift table or corner file, a device with no source, a source that belongs to no device, a device or row that is not in the kit netlist, or a polarity, W or L that differs from it fails the audit with a message.

The audited corners are listed in ``reference/audit.toml``:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - corner
     - written by
   * - tt_025C_1v80_aged
     - ``make lib``
   * - tt_025C_1v80_aged_df90
     - ``make lib``
   * - tt_025C_1v80_aged_sigma1mv
     - ``make monte-carlo`` into ``build/montecarlo``
   * - clkinvkapwr_8_df90 (clkinvkapwr_8 alone, A held at DF 0.9)
     - ``opwear shifts`` into ``build/cases``, the case of the planted duty-factor fault

``build/report/audit.txt`` states that N_ot and η0 are stated assumptions, not sky130 data, and that a stacked device is taken as stressed whenever its gate is at the stressing level. It flags a stress temperature or kit corner temperature outside −40 to 125 °C as model extrapolation, gives the worst difference of each kind of item with its corner, cell and device, and lists every item past the bound. ``build/report/audit.csv`` holds every compared item.

Planted faults
--------------

Each fault is a patch in ``tests/faults/`` whose first lines say that it is a deliberate test bug, and a ``[[fault]]`` entry of ``signoff/opwear.toml``. ``signoff run`` applies the patch to a copy of the project and its build, runs the build step there, and runs the command, which must fail and print the entry's ``says`` text.

.. list-table::
   :header-rows: 1
   :widths: 20 25 25 30

   * - fault
     - patch
     - case regenerated
     - caught by
   * - duty factor applied as 1 − DF on the pMOS devices
     - ``duty_factor_on_pmos.patch``
     - clkinvkapwr_8_df90, by ``opwear shifts``
     - the shift audit, at μ of the pMOS devices
   * - factor 2 dropped from 2·N_c·η²
     - ``factor_two.patch``
     - the DF 0.9 corner, by ``opwear derive``
     - the Monte Carlo sigma check, where 9 of the 20 figures of inputiso0n_1 at DF 0.9 fell outside their intervals in a trial run of the patched derive
   * - the same patch
     - ``factor_two.patch``
     - the σ0 = 1 mV corner, by ``opwear shifts``
     - the shift audit, at σ of every device of that corner
   * - sign of one transistor's shift inverted
     - ``sign_of_one_shift.patch``
     - the default aged corner, by ``opwear shifts``
     - the shift audit, at the gate source of X0 of clkinvkapwr_8

A CMake tree copied with the project still compiles the sources it was configured from, so the build step ``tests/faults/rebuild`` configures a fresh tree at ``build/fault`` inside the copy and builds only ``opwear``. Both trees lie two levels below the project's root, and ``CCACHE_BASEDIR`` and ``CCACHE_NOHASHDIR`` are set for both, so ccache serves every object that the patch does not touch. The build step deletes any ``build/fault`` that came with the copy, because a tree configured elsewhere stops CMake. ``opwear shifts`` writes the mean-shifted netlists and shift tables of a corner with no simulation, which is all that the audit reads. The factor-2 patch is planted twice because the sigma check at σ0 = 1 mV gates only the arcs that are not left out there. The derived σ0 = 1 mV corner shares its mean-shifted netlist with the default corner, because that does not depend on σ, so its midpoint check needs no new transient, and ``derive`` runs nothing else. The Monte Carlo finds its samples in its cache by deck hash unless a changed sigma table moves a least-sigma point.
