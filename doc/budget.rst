Budget
======

CI must end within 60 minutes on a 2-core machine. Every stage of ``make check``
prints its wall time as ``stage NAME: N s``, so the table below is checked
against every run. The budget column is the plan for all six cells. The
measured columns are clean-clone runs of ``taskset -c 0,1 bash .ci/run`` with an
empty HOME for the two cells built so far, before the step control of Method
(commit 54d18e7), with it (commit 393a45e), with the central slopes, the sigma
refinement and the Monte Carlo at every aged corner (commit 751e466), and with
the sigma grid of its own (commit 4855adc, clkinvkapwr_8 left out of every aged
corner), and with the term grid, the terms at two levels and ``derive`` from the
model alone (commit aaae501, clkinvkapwr_8 left out of every aged corner), and
with the Monte Carlo of the fresh corner (commit 99a7edf, clkinvkapwr_8 left out
of every corner). The last column projects the six cells from the cost of each cell, as set out below.

.. list-table::
   :header-rows: 1

   * - stage
     - budget on 2 cores
     - two cells, 54d18e7
     - two cells, 393a45e
     - two cells, 751e466
     - two cells, 4855adc
     - two cells, aaae501
     - two cells, 99a7edf
     - six cells, projected
   * - packages and build
     - 3 min
     - 218 s
     - 328 s, 145 s in the 2-core run of commit ecf3e1f
     - 208 s
     - 195 s
     - 166 s
     - 217 s
     - the same
   * - unit and reference tests
     - 1 min
     - 117 s and 50 s
     - 90 s and 40 s
     - 103 s and 49 s
     - 142 s and 53 s
     - 102 s and 41 s
     - 113 s and 48 s
     - about the same
   * - fresh characterisation and sensitivities
     - 25 min
     - 2,036 s
     - 739 s, 435 s alone
     - 547 s
     - 511 s
     - 1,412 s, 18,961 runs with the term grid at two levels
     - 1,823 s, the same 18,961 runs
     - 25 to 32 min (below)
   * - latch constraints, three corners
     - 4 min
     - not built
     - not built
     - not built
     - not built
     - not built
     - not built
     - not projected
   * - derived corners with their midpoint, slope and sigma grid runs
     - 2 min
     - 486 s and 504 s
     - 188 s and 192 s
     - 500 s and 511 s (4,625 runs each), 4 s at σ0 = 1 mV
     - 449 s and 432 s (4,483 runs each), 2 s at σ0 = 1 mV
     - 21 s and 22 s (228 midpoint runs each, no other run), 1 s at σ0 = 1 mV
     - 31 s and 28 s (228 midpoint runs each), 2 s at σ0 = 1 mV
     - about 80 min
   * - Monte Carlo, 200 samples
     - 13 min
     - 852 s
     - 620 s
     - 590 s for the 20 figures of clkinvkapwr_8 (1,206 transients)
     - 1,038 s for the 60 figures of inputiso0n_1 (2,010 transients)
     - 524 s for the 60 figures of inputiso0n_1 (1,608 transients)
     - 842 s for the 80 figures of inputiso0n_1 at four corners (1,809 transients)
     - about 95 min
   * - ring references and STA
     - 3 min
     - not built
     - not built
     - not built
     - not built
     - not built
     - not built
     - not projected
   * - signoff with its faults, audit, report and the rest
     - 8 min
     - 110 s
     - 85 s
     - 115 s
     - 155 s
     - 185 s
     - 251 s
     - about the same
   * - whole ``make check``
     - 59 min
     - 4,378 s (73 min)
     - 2,282 s (38 min)
     - 2,626 s (44 min)
     - 2,977 s (50 min)
     - 2,466 s (41 min)
     - 3,353 s (56 min)
     - far over 60 min

The run of commit 751e466 checks in its Monte Carlo only the arcs that are
written, which are those of clkinvkapwr_8 at the default and the DF 0.9 corner,
because inputiso0n_1 is left out of both. With every arc written the same check
holds m = 90 figures over three corners and 3,417 transients (the cold build of
the same commit at 7 workers), which at the rate of this run is about 1,670 s on
2 cores and brings the two-cell CI to about 62 minutes.

The run of commit 4855adc checks the other cell: clkinvkapwr_8 is left out of
both written aged corners and of the σ0 = 1 mV corner, and the Monte Carlo gates
the 60 figures of inputiso0n_1 in 2,010 transients. Its derived corners take
4,483 runs each against 4,625. With clkinvkapwr_8 written the check would add
its decks, 1,206 transients that took 590 s with two instances in the run of
commit 751e466 and would hold three, about 800 s more, so the two-cell CI with
both cells written would take about 63 minutes on 2 cores. Three more cores of
the shared machine were busy with other runs during this run. The Monte Carlo
step rule of commit 2238a82, which came after this run, took 23% less CPU time
than the earlier one in a 3-worker run of the check (Monte Carlo check, Decks).

The run of commit aaae501 writes inputiso0n_1 at every aged corner and leaves
clkinvkapwr_8 out (design review rows 87 and 89). ``derive`` runs only the
midpoint check of its mean tables, 228 runs a corner against 4,483, and took 21 s
and 22 s against 449 s and 432 s. Characterisation took 2.8 times as long as at
commit 4855adc, because every arc now has a 13 × 13 term grid with every term
at both levels: 18,961 runs against 4,123. The planted faults took 148 s of the
signoff stage against 44 s in the run of commit e2b569e, which had the same
stages with 7 × 7 term grids for inputiso0n_1 (9,121 runs, characterisation 656 s,
whole ``make check`` 1,692 s). The Monte Carlo held 1,608 transients against
2,010, because more of its least-sigma figures now share a point. No other run
shared cores 0 and 1 with either run.

The run of commit 99a7edf adds the fresh corner to the Monte Carlo, 20 figures
of inputiso0n_1 that take 201 transients more, since most of them share the
decks of the aged corners. It ran on a slower machine than the run of commit
aaae501: the same 18,961 characterisation runs took 1,823 s against 1,412 s, and
1,286 s in the final CI of commit 0d8ed2c, which wrote the same model. The
whole ``make check`` took 3,353 s, 4 minutes inside the limit.

With clkinvkapwr_8 written at the aged corners the Monte Carlo would hold 90 figures, about 2,600
transients, roughly 850 s at this run's rate, and the two-cell CI about
47 minutes. A term grid of 19 points an axis, with which the Monte Carlo put
clkinvkapwr_8 inside at all 90 figures with seed 130, takes about 30,700 runs
against 18,961, roughly another 15 minutes on 2 cores, and would leave no margin.

Projection
----------

The characterisation of each built cell was measured alone with ``opwear
characterise`` held to 2 cores at commit 393a45e, each run beside one other such
run and the Monte Carlo stage of a CI run: clkinvkapwr_8 took 137 s (its one arc
keeps one worker busy) and inputiso0n_1 187 s for its two arcs. A cell to come
is scaled from one inputiso0n_1 arc by its runs at a kit grid point (r, every
group active, pairs held off by a side input left out), its runs at a point that
refinement adds (s, the slope and curvature runs), and the cost of one transient,
which the benchmark measured at 0.116 s for inputiso0n_1 (6 devices) and 0.159 s
for clkinvkapwr_8 (20 devices) and is taken as linear in the device count. The
kit's points make 71% of the runs of an inputiso0n_1 arc.

.. list-table::
   :header-rows: 1

   * - cell
     - devices
     - arcs
     - r and s of each arc
     - inputiso0n_1 arcs
     - projected on 2 cores
   * - lpflow_clkinvkapwr_8
     - 20
     - 1
     - 11 and 5
     - measured
     - 137 s
   * - lpflow_inputiso0n_1
     - 6
     - 2
     - 21 and 13
     - measured
     - 187 s
   * - lpflow_inputiso1p_1
     - 6
     - 2
     - 21 and 13
     - 2.0
     - 187 s
   * - lpflow_isobufsrc_2
     - 10
     - 2
     - 29 and 13, 33 and 13
     - 2.96
     - 277 s
   * - lpflow_clkbufkapwr_4
     - 10
     - 1
     - 17 and 9
     - 0.86
     - 161 s on one busy worker
   * - lpflow_inputisolatch_1, every group active
     - 16
     - 2
     - 97 and 33
     - 10.16
     - 950 s
   * - lpflow_inputisolatch_1, half its pairs active
     - 16
     - 2
     - 49 and 33
     - 6.05
     - 566 s

The six cells come to 1,899 s (32 min) with every group of the latch active and
1,515 s (25 min) if the active-group rule leaves out about half of its pairs, as
the static keeper and clock devices of its transparent arc suggest. Neither is
measured. The projection sums cells characterised one at a time. The two built
cells characterised together on 2 cores took 435 s against the 324 s of their
sum, because every pass waits for its last job and reloads the models in every
worker, and at that rate the six cells would take more than 40 minutes.

The counts r and s come from the kit netlists through the project's own grouping
and pairing (``prepare_cell`` and ``point_runs``), with cell descriptions written
for the count only, and the latch's from its groups and channel stages, since its
description is not written. The latch constraints and the ring are not
projected. The derived corners are scaled from the 4,625 runs of a two-cell
corner, whose central slopes and sigma refinement cost 2.7 times the runs of the
forward step, by the groups and grid points of each cell, and the Monte Carlo by
the number of arcs at three corners. Neither fits, so the six-cell CI does not
fit 60 minutes on 2 cores as the stages stand (design review row 50).

The term grid of commit aaae501 changes the projection above: an arc of
inputiso0n_1 now takes about 8,000 of the 18,961 runs, so the six-cell
characterisation alone would take well over an hour on 2 cores,
while each derived corner costs only its midpoint runs (about 3 minutes for six
cells at today's rate).

Levers still open, largest first: the midpoint slope runs of the sigma
refinement (1,680 of the 4,625 runs of a corner), the Monte Carlo's fixed step
over the whole window, the finger and cross runs of the latch, passes that keep
their workers and models, and a fiftieth of a slow output edge as the fine step
(design review row 47).
