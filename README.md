# Opwear

Opwear writes aged, workload-aware Liberty corners with LVF sigma for the sky130_fd_sc_hd lpflow cells. It follows the charge-trapping method of "Understanding the Impact of Transistor-Level BTI Variability". Each transistor's threshold shift gets a mean and a variance from its own stress duty factor, and the shift enters the kit's transistor netlist as a DC source in series with the gate.

Each cell is characterised once per kit corner in a libngspice session. The fresh delay and transition tables are stored on a mean grid, the kit's grid refined where a midpoint shows the fresh table is not bilinear. Every sensitivity term (the slope S and curvature H of each device group about zero shift and with every group at μ_max, the curvature of one finger alone and the cross curvature of two groups of one stage) is stored on a term grid of its own, the kit's grid split where the terms read bilinearly at a grid-cell midpoint give a sigma that differs from the sigma of the terms simulated there. An aged corner is then derived from that stored model with no simulation of its sigma. Its mean tables follow from the fresh tables and the terms read at the mean grid. The slope at the aged mean reads S and H between their two levels at the mean of the corner's group means, and each `ocv_sigma_*` table gets a grid of its own, the term grid split again wherever the sigma computed at the centre or an edge of a cell is not bilinear. Its only runs are on the corner's mean-shifted netlists at every grid-cell midpoint of the mean grid, which check the derived mean tables. The `ocv_sigma_*` tables carry the spread that the shift variance gives, including the terms of second order in the per-finger shifts. The method and its conventions are described in the reference manual under `doc/`.

## Commands

| command | does |
| --- | --- |
| `make lib` | installs missing packages, builds `opwear`, characterises `corners/tt_025C_1v80.toml` and derives the two aged corners |
| `make check` | `make lib`, then the unit tests, OpenSTA reading the kit's library beside each written one, a path through every arc of every cell timed in OpenSTA with each written library, the DF 0.9 corner derived again with one and three workers and compared byte for byte, the reference tests, the Monte Carlo sigma check, the shift audit, `signoff run signoff/opwear.toml` with its planted faults, the report and the check of left-out arcs against `signoff/pending` |

`JOBS` sets the number of ngspice workers and compile jobs (default: the number of cores). Every stage prints its wall time as `stage NAME: N s`. Results of the ngspice runs are cached in `build/cache/results.sqlite`. The key covers the deck text, the simulator, the kit models and a digest of the sources that measure a run, so a second `make lib` with unchanged decks and measuring code runs no simulation.

The `opwear` binary can also be called directly:

    build/cmake/opwear characterise corners/tt_025C_1v80.toml [--jobs N] [--build build] [--mu-max MV] [--pending signoff/pending]
    build/cmake/opwear derive build/models/tt_025C_1v80 corners/tt_025C_1v80_aged.toml [--jobs N] [--build build] [--pending signoff/pending]
    build/cmake/opwear shifts build/models/tt_025C_1v80 corners/tt_025C_1v80_aged.toml [--build build]

`--mu-max` sets μ_max, the upper level at which the terms are also simulated and the largest group mean shift that the model serves (50 mV by default). `derive` refuses a corner whose mean shift of any group exceeds the model's μ_max, and names the cell and group. With `--pending`, either command leaves out of its corner an arc that stands on the list as `sigma:CORNER:CELL:PIN`, because its sigma misses the Monte Carlo check. `shifts` writes only the mean-shifted netlists and shift tables of an aged corner, with no simulation.

The cost of a transient is measured by a benchmark, run from the repository root after `make lib`:

    cmake --build build/cmake --target opwear_bench_transient
    build/cmake/opwear_bench_transient [--reference] [--detail] [--processes N]

It simulates the runs of fifteen points of each arc of both cells as the characteriser made them before, with the whole window at the fine step and every finger and cross term at every point, and as it makes them now, and prints the cost of each and their ratio. Nine points are the first, middle and last slew and load of the kit's grid, and six lie where refinement would add a slew. `--reference` adds a run at a fifth of the fine step over the whole window at every point and compares the slopes and curvatures of both settings with it, `--detail` lists every term more than 1% off, and `--processes` sets how many decks it also runs as separate batch ngspice processes.

## Corner file

A corner file is TOML. A fresh corner has no `[stress]` table. See `corners/tt_025C_1v80_aged.toml` for the default aged corner.

| key | unit | meaning |
| --- | --- | --- |
| `kit_corner` | | kit Liberty corner (`tt_025C_1v80`). Process, supply, temperature, thresholds, units and index grids are read from its header |
| `cells` | | full cell names to characterise |
| `[stress] time_s` | s | stress time |
| `[stress] temperature_c` | °C | stress temperature. Values outside −40 to 125 °C are reported as model extrapolation |
| `[stress.duty.CELL] PIN = DF` | | fraction of the stress time during which the pin is held low, for every input pin of the cell |
| `[defects.nmos]`, `[defects.pmos]` `n_ot_per_um2` | µm⁻² | areal defect density N_ot |
| `eta0_mv_um2` | mV·µm² | η0, the mean impact of one occupied defect is η0 / (W·L) |
| `sigma0_mv` | mV | σ0, the spread of the threshold that every finger carries besides BTI |
| `[traps] emission_relax_decades` | log10 s | bounds of the log-uniform τ_e,relax |
| `capture_relax_decades` | log10 s | bounds of the log-uniform τ_c,relax |
| `capture_stress_ratio` | | ratio r of τ_c,stress to τ_e,relax (0.1) |
| `emission_stress_ratio` | | ratio r of τ_e,stress to τ_e,relax (100) |
| `half_width_decades` | decades | half-width w of the uniform scatter of the two stress constants about their means |

σ0 is a stated assumption of the project, one value a polarity for every finger, not the kit's mismatch model, so the `ocv_sigma` tables do not hold the kit's process mismatch.

N_ot and η0 are stated assumptions of the project, not sky130 data, as σ0 is. Every written Liberty file says so of all three in its header comment, which also states the corner's whole workload. The libraries are named `opwear_sky130_fd_sc_hd__CORNER`, apart from the kit's, so a design can read both, and the cells keep the kit's names. The default corners use N_ot = 200 µm⁻² and η0 = 0.25 mV·µm² for both polarities, with σ0 = 10 mV.

## Outputs

| path | contents |
| --- | --- |
| `build/lib/opwear_sky130_fd_sc_hd__CORNER.lib` | Liberty library of the corner, named apart from the kit's, with NLDM tables and `ocv_sigma_*` tables |
| `build/models/tt_025C_1v80/CELL.json` | sensitivity model: the fresh tables on the mean grid, every term on the term grid, group sizes and μ_max |
| `build/models/CORNER/CELL.shifts.csv` | every device's polarity, W, L, stress duty factor, mean occupancy, N_c, η, μ and σ at an aged corner |
| `build/netlists/CORNER/CELL.sp` | the kit's cell netlist, with a gate source at the mean shift in series with every gate at an aged corner |
| `build/report/CORNER.left_out.txt` | arcs left out of the library because a midpoint misses the specification's 5% or 2 ps, one a line with its error (empty when none) |
| `build/report/CORNER.sigma_midpoints.csv` | every midpoint that the written sigma grid of an aged corner tested, with its level, the sigma computed there, the bilinear reading of the sigma at its cell's corners, the error and the excess over the rule that splits the cell |
| `build/report/CORNER.midpoints.txt` | the worst grid-cell midpoint of every arc of an aged corner against a direct run on its mean-shifted netlist |
| `build/report/montecarlo.txt`, `montecarlo.csv` | the Monte Carlo sigma check: every checked figure with its written and Monte Carlo sigma and mean, both intervals and the verdict, and the mean-bias finding of every checked delay |
| `build/report/montecarlo_slopes.csv` | the slope check: every group's slope at every checked figure, as `derive` used it and as the fit on the drawn shifts gives it with its standard error |
| `build/report/montecarlo_sigma_ratio.png`, `montecarlo_mean_error.png` | histograms of written over Monte Carlo sigma and of the mean error over the checked figures |
| `build/report/CORNER.midpoint_errors.csv` | every grid-cell midpoint of an aged corner with its direct run, table value and error |
| `build/report/audit.txt`, `audit.csv` | the shift audit: the worst difference of every kind of item, every item past the bound, and the verdict; every compared item |
| `build/report/report.txt`, `fresh_vs_kit.png`, `aged_vs_direct.png`, `audit_differences.png` | error histograms of the fresh corner against the kit's tables, of the aged tables against signoff's direct runs and the midpoint check, and of the shift audit, with their medians and worst cases (`reference/report.py`) |
| `build/cases/` | netlists and shift tables of the shift audit's own case, `tests/cases/corners/clkinvkapwr_8_df90.toml` |
| `build/montecarlo/` | the σ0 = 1 mV corner of the Monte Carlo (library, netlists, shift tables) and the Monte Carlo's decks, run folders and result cache |
| `build/sta/CORNER.v` | structural netlist of one path through every arc of the corner's cells, written by `tests/sta/cell_path.py` for the path check of `make check` |
| `build/cmake/` | CMake tree with `opwear` and `opwear_tests` |
| `build/signoff/opwear/` | the sign-off report (`report.json`) and each tool's log |

## Monte Carlo sigma check

`reference/montecarlo.py reference/montecarlo.toml` draws 200 samples of the exact per-finger shifts (a Poisson count of exponential impacts plus the σ0 term) at every written corner: the default aged corner, the same workload at σ0 = 1 mV (`tests/cases/corners/tt_025C_1v80_aged_sigma1mv.toml`), which shares its draws, the DF 0.9 corner, which draws its own, and the fresh corner, whose shifts are the σ0 term alone. It simulates them in batch ngspice and compares the spread with the written `ocv_sigma_*` tables. Every checked figure must lie inside its simultaneous 95% bootstrap interval, and every Monte Carlo mean within 5% or 2 ps of the Liberty mean. For every checked delay the report also gives the Monte Carlo mean less the Liberty mean and the part of it that half the finger curvature times the variance of each finger's shift explains, as a finding that gates nothing. Every sample's drawn shifts are kept (`build/montecarlo/samples/CORNER/CELL.csv`), and each checked figure is fitted by least squares on the group sums of those shifts, which gives a second estimate of every group's slope at the aged mean. The report sets it beside the slope that `derive` used, as a finding. It is written in Python with numpy and shares no code with the characteriser. The method is described in `doc/montecarlo.rst`.

## Shift audit

`reference/shift_audit.py reference/audit.toml` recomputes the duty factor, mean occupancy, N_c, η, μ and σ of every device of every aged corner from the corner file and the kit netlist alone, with its own scipy quadrature and its own ngspice operating points. Every gate source in the written netlists and every μ and σ in the shift tables must agree within N_ot · η0 · 1e-3 (50 µV at the defaults). Three planted faults, patches in `tests/faults/`, must each turn the audit or the Monte Carlo check from pass to fail in `signoff run`. Both are described in `doc/audit.rst`.

## Sign-off

The project needs the `signoff` command, which is installed on the machine. `signoff run signoff/opwear.toml` reads every written library in OpenSTA and Yosys, compares the fresh corner with the kit's tables and simulates delay and slew against the written netlists at every corner. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending`, which lists every part not built or not met yet with its reason. An arc that is left out of a library must stand on that list by name, and `make check` fails otherwise. A cell with any arc left out goes out of that library whole, so that the kit's model stands in for all of it rather than leaving the missing arc untimed, and stands on the list under its present row.

A design reads the kit's library first and a written library after it. OpenSTA then times every cell with the written library's model, except a cell or arc that the written library leaves out, which keeps the kit's model with a sigma of zero, so the path check of `make check` fails on such a library.

## Dependencies

`scripts/deps` installs the Debian packages that are missing: cmake, ninja-build, g++, libeigen3-dev, libgtest-dev, libtomlplusplus-dev (toml++), libcli11-dev (CLI11), libsqlite3-dev, libssl-dev (SHA-256 of the cache keys), nlohmann-json3-dev (the sensitivity model files), ccache, rsync, and python3-numpy, python3-scipy, python3-matplotlib and python3-pytest for the Python references, which run under `/usr/bin/python3`. libngspice 45 is taken from `/usr/local`, and ngspice, OpenSTA (`sta`), Yosys and `signoff` must be on the PATH. The script stops with a message when any of these is missing, because none of them comes from a package.
