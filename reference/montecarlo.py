#!/usr/bin/python3
import argparse
import sys
import time
from pathlib import Path

import numpy as np

from mc import gate, report
from mc.bias import DELAYS, explained_bias_ns
from mc.decks import MEAN_SHIFT, SETTLE, DeckError, Run, canonical_deck, deck_key, run_timing
from mc.draws import corner_shifts, draw_parts, generator
from mc.figures import LEAST_SIGMA, LISTED, FigureError, assign_points, checked_figures
from mc.liberty import TABLES
from mc.runner import Cache, SimulationError, describe, simulate
from mc.setup import InputError, load_config, prepare
from mc.slopes import SlopeError, sample_path, slope_rows, write_samples

STEP_LIMIT = 0.02


# corners of one workload share the Poisson counts, the impacts and the normals
def draw_shifts(config, cell, workloads):
    shifts = {}
    for workload in workloads:
        n_c, eta_v = cell.defects[workload.name]
        bti, normal = draw_parts(generator(config.seed, cell.name, workload.name), n_c, eta_v, config.samples)
        for corner in workload.corners:
            shifts[corner] = corner_shifts(bti, normal, cell.sigma0_v[corner])
    return shifts


# the deck of a point holds one instance for every corner with a figure there
def point_corners(figures, cell, number):
    named = {figure.corner: figure.corner_name for figure in figures
             if figure.cell == cell and figure.point == number}
    return sorted(named, key=named.get)


# Step noise weighs most against the small sigma of a sigma minimum, so its point
# takes the fine step, and so does the point of a listed figure.
def fine_point(figures, cell, number):
    return any(figure.reason in (LEAST_SIGMA, LISTED) for figure in figures
               if figure.cell == cell and figure.point == number)


def save_draws(folder, corners, cells, draws):
    for cell in cells:
        devices = [device.name for device in cell.subckt.devices]
        for corner, shifts in draws[cell.name].items():
            write_samples(sample_path(folder, corners[corner].name, cell.name), devices, shifts)


def make_runs(config, environment, cells, figures, points, draws, samples, step_scale, deck_folder):
    runs = []
    for cell in cells:
        shifts = draws[cell.name]
        for number, (arc, slew, load) in enumerate(points[cell.name]):
            corners = point_corners(figures, cell.name, number)
            means = [{table: arc.liberty[corner].tables[table].interpolate(slew, load) for table in TABLES}
                     for corner in corners]
            timing = run_timing(environment, config.transient, slew, means, fine_point(figures, cell.name, number),
                                step_scale)
            folder = deck_folder / cell.name / f"point{number:02d}"
            folder.mkdir(parents=True, exist_ok=True)
            for sample in [MEAN_SHIFT] + list(range(samples)):
                if sample == MEAN_SHIFT:
                    values, name = [cell.mean_v[corner] for corner in corners], "mean_shift.sp"
                else:
                    values, name = [shifts[corner][sample] for corner in corners], f"sample{sample:03d}.sp"
                run = Run(cell, arc, number, sample, slew, load, values, timing, corners)
                text = canonical_deck(run, environment)
                run.key = deck_key(text, environment.identity)
                (folder / name).write_text(text)
                runs.append(run)
    return runs


def check_levels(runs, results, voltage):
    for run in runs:
        values = results[run.key]
        low_first = run.arc.sense == "positive_unate"
        expected = {"level_start": 0.0 if low_first else voltage, "level_half": voltage if low_first else 0.0,
                    "level_end": 0.0 if low_first else voltage}
        for instance in range(len(run.shifts)):
            for name, level in expected.items():
                value = values[f"c{instance}_{name}"]
                if abs(value - level) > SETTLE * voltage:
                    raise SimulationError(f"{describe(run)}: the output of instance {instance} is at {value:.4g} V "
                                          f"at {name.replace('level_', '')}, not settled at {level:g} V")
            for edge in ("rise", "fall"):
                if not values[f"c{instance}_{edge}_span"] > 0:
                    raise SimulationError(f"{describe(run)}: {edge} transition of instance {instance} is not "
                                          "positive")


# one row a sample and a last row at the mean shift, ps
def figure_samples(figures, runs, results, samples, derate):
    by_corner = {}
    for run in runs:
        for instance, corner in enumerate(run.corners):
            by_corner[(run.cell.name, run.point, run.sample, corner)] = (results[run.key], f"c{instance}_")
    matrix = np.empty((samples + 1, len(figures)))
    for column, figure in enumerate(figures):
        if figure.table.startswith("cell_"):
            name, scale = figure.table, 1e12
        else:
            name, scale = f"{figure.edge}_span", 1e12 / derate
        for row, sample in enumerate(list(range(samples)) + [MEAN_SHIFT]):
            values, tag = by_corner[(figure.cell, figure.point, sample, figure.corner)]
            matrix[row, column] = values[tag + name] * scale
    return matrix[:samples], matrix[samples]


def explained_ps(figure, cells):
    if figure.table not in DELAYS:
        return None
    cell = cells[figure.cell]
    variance = {device.name: cell.variance_v2[figure.corner][number]
                for number, device in enumerate(cell.subckt.devices)}
    return 1e3 * explained_bias_ns(cell.model, (figure.related_pin, figure.pin), figure.table, figure.slew_ns,
                                   figure.load_pf, variance)


def judge(config, figures, matrix, mean_shift, cells):
    m = len(figures)
    sigmas = gate.bootstrap_sigmas(matrix, config.resamples, config.bootstrap_seed)
    simultaneous = gate.percentile_interval(sigmas, gate.simultaneous_level(config.alpha, m))
    single = gate.percentile_interval(sigmas, 1 - config.alpha)
    by_name = {cell.name: cell for cell in cells}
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
                     "sigma": sigma, "ratio": written_sigma / sigma, "mean_error": sigma / len(values) ** 0.5,
                     "mean_shift": float(mean_shift[column]),
                     "explained": explained_ps(figure, by_name),
                     "simultaneous": (low, high),
                     "interval95": (float(single[0][column]), float(single[1][column])),
                     "sigma_pass": sigma_pass, "mean_pass": mean_pass, "pass": sigma_pass and mean_pass})
    return rows


def print_figures(figures, stream):
    print(f"checked figures (m = {len(figures)}):", file=stream)
    for figure in figures:
        print(f"  {figure.corner_name} {figure.cell} {figure.arc_name} {figure.table} {figure.reason} "
              f"slew {figure.slew_ns:.6g} ns load {figure.load_pf:.6g} pF (point {figure.point})", file=stream)


def step_study(config, environment, workloads, cells, figures, points, build, jobs, samples, cache):
    draws = {cell.name: draw_shifts(config, cell, workloads) for cell in cells}
    sigma = {}
    for scale in (1.0, 0.5):
        runs = make_runs(config, environment, cells, figures, points, draws, samples, scale,
                         build / "montecarlo" / ("decks" if scale == 1.0 else "decks-half-step"))
        results, _ = simulate(runs, environment, build, jobs, cache)
        check_levels(runs, results, environment.voltage)
        matrix, _ = figure_samples(figures, runs, results, samples, environment.slew_derate)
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
    sample_folder = build / "montecarlo" / "samples"
    try:
        config = load_config(options.config, build)
        environment, corners, workloads, cells = prepare(config)
        figures = checked_figures(corners, cells, config.listed)
        points = assign_points(figures, cells)
        print_figures(figures, sys.stdout)
        cache = Cache(build / "montecarlo" / "cache.sqlite")
        if options.step_study:
            if not 3 <= options.step_study <= config.samples:
                raise InputError(f"--step-study needs 3 to {config.samples} samples")
            return step_study(config, environment, workloads, cells, figures, points, build, options.jobs,
                              options.step_study, cache)
        draws = {cell.name: draw_shifts(config, cell, workloads) for cell in cells}
        save_draws(sample_folder, corners, cells, draws)
        runs = make_runs(config, environment, cells, figures, points, draws, config.samples, 1.0,
                         build / "montecarlo" / "decks")
        results, simulated = simulate(runs, environment, build, options.jobs, cache)
        check_levels(runs, results, environment.voltage)
        matrix, mean_shift = figure_samples(figures, runs, results, config.samples, environment.slew_derate)
        rows = judge(config, figures, matrix, mean_shift, cells)
    except (InputError, FigureError, DeckError, SimulationError, OSError) as error:
        print(f"montecarlo: {error}", file=sys.stderr)
        return 2

    # the slope finding gates nothing, but one that cannot be made fails the run
    try:
        slopes, slope_error = slope_rows(figures, matrix, cells, sample_folder, config.samples), None
    except SlopeError as error:
        slopes, slope_error = None, str(error)
        print(f"montecarlo: slope check: {error}", file=sys.stderr)

    folder = build / "report"
    folder.mkdir(parents=True, exist_ok=True)
    summary = {"corners": [corner.name for corner in corners],
               "workloads": [(workload.label, [corners[number].name for number in workload.corners])
                             for workload in workloads],
               "samples": config.samples, "seed": config.seed,
               "resamples": config.resamples, "bootstrap_seed": config.bootstrap_seed, "alpha": config.alpha,
               "mean_relative": config.mean_relative, "mean_absolute_ps": config.mean_absolute_ps,
               "transients": len(runs), "simulated": simulated,
               "left_out": [(corner.name, arc["cell"], arc["related_pin"]) for corner in corners
                            for arc in config.arcs if (arc["cell"], arc["related_pin"]) in corner.library.left_out]}
    report.write_csv(folder / "montecarlo.csv", rows)
    report.write_slopes(folder / "montecarlo_slopes.csv", slopes)
    verdict = report.write_text(folder / "montecarlo.txt", rows, summary, slopes, slope_error)
    report.write_plots(folder, rows)
    print(f"montecarlo: {verdict} ({time.monotonic() - started:.0f} s)")
    if slope_error:
        return 2
    return 0 if all(row["pass"] for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
