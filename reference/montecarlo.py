#!/usr/bin/python3
import argparse
import sys
import time
from pathlib import Path

import numpy as np

from mc import gate, report
from mc.decks import SETTLE, DeckError, Run, canonical_deck, deck_key, result_names, run_timing
from mc.draws import corner_shifts, draw_parts, generator
from mc.figures import FigureError, assign_points, checked_figures
from mc.liberty import TABLES
from mc.runner import Cache, SimulationError, describe, simulate
from mc.setup import InputError, load_config, prepare

CORNERS = 2
STEP_LIMIT = 0.02


def sample_shifts(config, cell):
    bti, normal = draw_parts(generator(config.seed, cell.name), cell.n_c, cell.eta_v, config.samples)
    return [corner_shifts(bti, normal, cell.sigma0_v[corner]) for corner in range(CORNERS)]


def make_runs(config, environment, cells, points, samples, step_scale, deck_folder):
    runs = []
    for cell in cells:
        shifts = sample_shifts(config, cell)
        for number, (arc, slew, load) in enumerate(points[cell.name]):
            # a corner whose library left the arc out is still simulated in the
            # shared deck, and its window follows the other corner's tables
            written = [liberty or next(other for other in arc.liberty if other) for liberty in arc.liberty]
            means = [{table: written[corner].tables[table].interpolate(slew, load) for table in TABLES}
                     for corner in range(CORNERS)]
            timing = run_timing(environment, config.transient, slew, means, step_scale)
            for sample in range(samples):
                run = Run(cell, arc, number, sample, slew, load, [shifts[corner][sample] for corner in range(CORNERS)],
                          timing)
                text = canonical_deck(run, environment)
                run.key = deck_key(text, environment.identity)
                path = deck_folder / cell.name / f"point{number:02d}" / f"sample{sample:03d}.sp"
                path.parent.mkdir(parents=True, exist_ok=True)
                path.write_text(text)
                runs.append(run)
    return runs


def check_levels(runs, results, voltage):
    for run in runs:
        values = results[run.key]
        low_first = run.arc.sense == "positive_unate"
        expected = {"level_start": 0.0 if low_first else voltage, "level_half": voltage if low_first else 0.0,
                    "level_end": 0.0 if low_first else voltage}
        for corner in range(CORNERS):
            for name, level in expected.items():
                value = values[f"c{corner}_{name}"]
                if abs(value - level) > SETTLE * voltage:
                    raise SimulationError(f"{describe(run)}: the output of corner {corner} is at {value:.4g} V "
                                          f"at {name.replace('level_', '')}, not settled at {level:g} V")
            for edge in ("rise", "fall"):
                if not values[f"c{corner}_{edge}_span"] > 0:
                    raise SimulationError(f"{describe(run)}: {edge} transition of corner {corner} is not positive")


def figure_samples(figures, runs, results, samples, derate):
    by_point = {}
    for run in runs:
        by_point[(run.cell.name, run.point, run.sample)] = results[run.key]
    matrix = np.empty((samples, len(figures)))
    for column, figure in enumerate(figures):
        if figure.table.startswith("cell_"):
            name, scale = f"c{figure.corner}_{figure.table}", 1e12
        else:
            name, scale = f"c{figure.corner}_{figure.edge}_span", 1e12 / derate
        for sample in range(samples):
            matrix[sample, column] = by_point[(figure.cell, figure.point, sample)][name] * scale
    return matrix


def judge(config, figures, matrix):
    m = len(figures)
    sigmas = gate.bootstrap_sigmas(matrix, config.resamples, config.bootstrap_seed)
    simultaneous = gate.percentile_interval(sigmas, 1 - config.alpha / m)
    single = gate.percentile_interval(sigmas, 1 - config.alpha)
    rows = []
    for column, figure in enumerate(figures):
        written = figure.arc.liberty[figure.corner]
        liberty_mean = 1e3 * written.tables[figure.table].interpolate(figure.slew_ns, figure.load_pf)
        written_sigma = 1e3 * written.sigma[figure.table].interpolate(figure.slew_ns, figure.load_pf)
        values = matrix[:, column]
        mean = float(values.mean())
        sigma = float(values.std(ddof=1))
        if not sigma > 0:
            raise SimulationError(f"{figure.cell} {figure.arc_name} {figure.table} at {figure.corner_name}: "
                                  "the Monte Carlo sigma is zero")
        low, high = float(simultaneous[0][column]), float(simultaneous[1][column])
        sigma_pass = gate.inside(written_sigma, low, high)
        mean_pass = gate.mean_within(liberty_mean, mean, config.mean_relative, config.mean_absolute_ps)
        rows.append({"figure": figure, "liberty_mean": liberty_mean, "mean": mean, "written_sigma": written_sigma,
                     "sigma": sigma, "ratio": written_sigma / sigma, "simultaneous": (low, high),
                     "interval95": (float(single[0][column]), float(single[1][column])),
                     "sigma_pass": sigma_pass, "mean_pass": mean_pass, "pass": sigma_pass and mean_pass})
    return rows


def print_figures(figures, stream):
    print(f"checked figures (m = {len(figures)}):", file=stream)
    for figure in figures:
        print(f"  {figure.corner_name} {figure.cell} {figure.arc_name} {figure.table} {figure.reason} "
              f"slew {figure.slew_ns:.6g} ns load {figure.load_pf:.6g} pF (point {figure.point})", file=stream)


def step_study(config, environment, cells, figures, points, build, jobs, samples, cache):
    sigma = {}
    for scale in (1.0, 0.5):
        runs = make_runs(config, environment, cells, points, samples, scale,
                         build / "montecarlo" / ("decks" if scale == 1.0 else "decks-half-step"))
        results, _ = simulate(runs, environment, result_names(CORNERS), build, jobs, cache)
        check_levels(runs, results, environment.voltage)
        matrix = figure_samples(figures, runs, results, samples, environment.slew_derate)
        sigma[scale] = matrix.std(axis=0, ddof=1)
    change = np.abs(sigma[0.5] / sigma[1.0] - 1)
    least = int(np.argmin(sigma[1.0]))
    print(f"step study on {samples} samples: Monte Carlo sigma at the halved step against the configured step")
    for column, figure in enumerate(figures):
        mark = "  <- least sigma" if column == least else ""
        print(f"  {figure.corner_name} {figure.cell} {figure.arc_name} {figure.table} {figure.reason}: "
              f"{sigma[1.0][column]:.5f} ps, {sigma[0.5][column]:.5f} ps, change {100 * change[column]:.2f}%{mark}")
    print(f"greatest change {100 * change.max():.2f}%, at the least sigma {100 * change[least]:.2f}% "
          f"(limit {100 * STEP_LIMIT:g}%)")
    return 0 if change[least] < STEP_LIMIT else 1


def main(argv=None):
    parser = argparse.ArgumentParser(description="Monte Carlo check of the written LVF sigma")
    parser.add_argument("config")
    parser.add_argument("--build", default="build")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--step-study", type=int, metavar="SAMPLES",
                        help="compare the sigma at the configured and the halved step on the first SAMPLES samples")
    options = parser.parse_args(argv)
    if options.jobs < 1:
        parser.error("--jobs must be 1 or more")
    started = time.monotonic()
    build = Path(options.build)
    try:
        config = load_config(options.config, build)
        environment, corners, cells = prepare(config)
        figures = checked_figures(corners, cells)
        points = assign_points(figures, cells)
        print_figures(figures, sys.stdout)
        cache = Cache(build / "montecarlo" / "cache.sqlite")
        if options.step_study:
            if not 3 <= options.step_study <= config.samples:
                raise InputError(f"--step-study needs 3 to {config.samples} samples")
            return step_study(config, environment, cells, figures, points, build, options.jobs,
                              options.step_study, cache)
        runs = make_runs(config, environment, cells, points, config.samples, 1.0, build / "montecarlo" / "decks")
        results, simulated = simulate(runs, environment, result_names(CORNERS), build, options.jobs, cache)
        check_levels(runs, results, environment.voltage)
        matrix = figure_samples(figures, runs, results, config.samples, environment.slew_derate)
        rows = judge(config, figures, matrix)
    except (InputError, FigureError, DeckError, SimulationError, OSError) as error:
        print(f"montecarlo: {error}", file=sys.stderr)
        return 2

    folder = build / "report"
    folder.mkdir(parents=True, exist_ok=True)
    summary = {"corners": [corner.name for corner in corners], "samples": config.samples, "seed": config.seed,
               "resamples": config.resamples, "bootstrap_seed": config.bootstrap_seed, "alpha": config.alpha,
               "mean_relative": config.mean_relative, "mean_absolute_ps": config.mean_absolute_ps,
               "transients": len(runs), "simulated": simulated,
               "left_out": [(corner.name, arc["cell"], arc["related_pin"]) for corner in corners
                            for arc in config.arcs if (arc["cell"], arc["related_pin"]) in corner.library.left_out]}
    report.write_csv(folder / "montecarlo.csv", rows)
    verdict = report.write_text(folder / "montecarlo.txt", rows, summary)
    report.write_plots(folder, rows)
    print(f"montecarlo: {verdict} ({time.monotonic() - started:.0f} s)")
    return 0 if all(row["pass"] for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
