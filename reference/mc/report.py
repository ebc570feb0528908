import csv
from pathlib import Path

import numpy as np

from .slopes import WITHIN

ASSUMPTION = "N_ot and eta0 are stated assumptions of the project, not sky130 data."

COLUMNS = ["corner", "cell", "arc", "edge", "table", "why_chosen", "slew_ns", "load_pf", "liberty_mean_ps",
           "monte_carlo_mean_ps", "written_sigma_ps", "monte_carlo_sigma_ps", "ratio", "simultaneous_low_ps",
           "simultaneous_high_ps", "interval95_low_ps", "interval95_high_ps", "sigma_pass", "mean_pass", "pass",
           "mean_bias_ps", "mean_standard_error_ps", "mean_shift_run_ps", "spread_bias_ps", "explained_bias_ps",
           "explained_share"]

SLOPE_COLUMNS = ["corner", "cell", "arc", "table", "slew_ns", "load_pf", "group", "fingers",
                 "derive_slope_ns_per_v", "fitted_slope_ns_per_v", "fitted_standard_error_ns_per_v",
                 "difference_in_standard_errors"]


def bias(row):
    return row["mean"] - row["liberty_mean"]


def share(row):
    return row["explained"] / bias(row) if bias(row) != 0 else float("nan")


def row_values(row):
    figure = row["figure"]
    return [figure.corner_name, figure.cell, figure.arc_name, figure.edge, figure.table, figure.reason,
            f"{figure.slew_ns:.6g}", f"{figure.load_pf:.6g}", f"{row['liberty_mean']:.4f}",
            f"{row['mean']:.4f}", f"{row['written_sigma']:.5f}", f"{row['sigma']:.5f}", f"{row['ratio']:.4f}",
            f"{row['simultaneous'][0]:.5f}", f"{row['simultaneous'][1]:.5f}", f"{row['interval95'][0]:.5f}",
            f"{row['interval95'][1]:.5f}", "yes" if row["sigma_pass"] else "no",
            "yes" if row["mean_pass"] else "no", "yes" if row["pass"] else "no"] + bias_values(row)


# the bias is reported for delays only
def bias_values(row):
    if row.get("explained") is None:
        return [""] * 6
    return [f"{bias(row):.4f}", f"{row['mean_error']:.4f}", f"{row['mean_shift']:.4f}",
            f"{row['mean'] - row['mean_shift']:.4f}", f"{row['explained']:.4f}", f"{share(row):.4f}"]


def write_csv(path, rows):
    with open(path, "w", newline="", encoding="utf-8") as handle:
        handle.write(f"# {ASSUMPTION}\n")
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow(row_values(row))


# a run without slopes leaves no earlier file behind
def write_slopes(path, slopes):
    path = Path(path)
    if slopes is None:
        path.unlink(missing_ok=True)
        return
    with open(path, "w", newline="", encoding="utf-8") as handle:
        handle.write(f"# {ASSUMPTION}\n")
        writer = csv.writer(handle)
        writer.writerow(SLOPE_COLUMNS)
        for slope in slopes:
            figure = slope.figure
            writer.writerow([figure.corner_name, figure.cell, figure.arc_name, figure.table, f"{figure.slew_ns:.6g}",
                             f"{figure.load_pf:.6g}", slope.group, slope.fingers, f"{slope.derive:.6g}",
                             f"{slope.fitted:.6g}", f"{slope.error:.4g}", f"{slope.difference:.3f}"])


def slope_lines(slopes, error):
    lines = ["group slopes against derive (finding, not gated): a least-squares fit of every figure on the group",
             "sums of the drawn shifts, against the slope derive used at the aged mean, S(lambda) + H(lambda) *",
             "(mu - lambda) + sum of C * (mu of the other group - lambda), whole group, ns/V"]
    if slopes is None:
        return lines + [f"  not run: {error or 'no slopes were fitted'}", ""]
    lines.append(f"per corner: group slopes within {WITHIN:g} standard errors of derive's, and the largest difference")
    for corner in dict.fromkeys(slope.figure.corner_name for slope in slopes):
        chosen = [slope for slope in slopes if slope.figure.corner_name == corner]
        within = sum(abs(slope.difference) <= WITHIN for slope in chosen)
        worst = max(chosen, key=lambda slope: abs(slope.difference))
        figure = worst.figure
        lines.append(f"  {corner}: {within} of {len(chosen)}, {worst.difference:+.2f} standard errors "
                     f"({figure.cell} {figure.arc_name} {figure.table} group {worst.group} at "
                     f"{figure.slew_ns:.6g} ns, {figure.load_pf:.6g} pF: derive {worst.derive:.4g}, "
                     f"fit {worst.fitted:.4g} ± {worst.error:.2g} ns/V)")
        beyond = sorted({(slope.figure.cell, slope.group, slope.mean_v) for slope in chosen if slope.beyond})
        for cell, group, mean in beyond:
            lines.append(f"  {corner}: {cell} group {group} has a mean shift of {1e3 * mean:.1f} mV, beyond the "
                         "mu_max_v of its sensitivity model")
    return lines + [""]


def spread(values):
    values = np.asarray(values)
    return f"median {np.median(values):.1f}%, least {values.min():.1f}%, greatest {values.max():.1f}%"


def write_text(path, rows, summary, slopes=None, slope_error=None):
    failing = [row for row in rows if not row["pass"]]
    simultaneous = [100 * (row["simultaneous"][1] - row["simultaneous"][0]) / 2 / row["sigma"] for row in rows]
    single = [100 * (row["interval95"][1] - row["interval95"][0]) / 2 / row["sigma"] for row in rows]
    lines = ["Monte Carlo check of the written sigma",
             "",
             ASSUMPTION,
             "",
             f"corners: {', '.join(summary['corners'])}"]
    for label, names in summary.get("workloads", []):
        lines.append(f"draws of workload {label}: {', '.join(names)}")
    lines += [f"figures gated (m): {len(rows)}",
             f"samples: {summary['samples']}, seed {summary['seed']}",
             f"bootstrap: {summary['resamples']} percentile resamples, seed {summary['bootstrap_seed']}",
             f"simultaneous level: 1 - {summary['alpha']:g}/m = {1 - summary['alpha'] / len(rows):.6f}",
             f"half-width of the simultaneous interval, as % of the Monte Carlo sigma: {spread(simultaneous)}",
             f"half-width of the per-figure 95% interval, as % of the Monte Carlo sigma: {spread(single)}",
             f"mean gate: within {100 * summary['mean_relative']:g}% or {summary['mean_absolute_ps']:g} ps, "
             "whichever is larger",
             f"transients: {summary['transients']} in the check, {summary['simulated']} simulated in this run",
             f"sigma inside the simultaneous interval: {sum(row['sigma_pass'] for row in rows)} of {len(rows)}",
             f"sigma inside the per-figure 95% interval (finding, not gated): "
             f"{sum(row['interval95'][0] <= row['written_sigma'] <= row['interval95'][1] for row in rows)} "
             f"of {len(rows)}",
             f"mean within the bound: {sum(row['mean_pass'] for row in rows)} of {len(rows)}",
             ""]
    lines += corner_counts(rows)
    lines += bias_lines(rows)
    lines += slope_lines(slopes, slope_error)
    for corner, cell, related_pin in summary.get("left_out", []):
        lines.append(f"left out of {corner} by its library, not checked: {cell} {related_pin}")
    if summary.get("left_out"):
        lines.append("")
    if failing:
        lines.append("failing figures (ps):")
        lines.append("corner | cell | arc | table | why chosen | slew ns | load pF | written sigma | Monte Carlo "
                     "sigma [simultaneous] | Liberty mean | Monte Carlo mean | misses")
        for row in failing:
            figure = row["figure"]
            misses = [name for name, ok in (("sigma", row["sigma_pass"]), ("mean", row["mean_pass"])) if not ok]
            lines.append(f"{figure.corner_name} | {figure.cell} | {figure.arc_name} | {figure.table} | "
                         f"{figure.reason} | {figure.slew_ns:.6g} | {figure.load_pf:.6g} | "
                         f"{row['written_sigma']:.4f} | {row['sigma']:.4f} [{row['simultaneous'][0]:.4f}, "
                         f"{row['simultaneous'][1]:.4f}] | {row['liberty_mean']:.3f} | {row['mean']:.3f} | "
                         f"{' and '.join(misses)}")
        lines.append("")
        lines.append(f"MONTECARLO FAIL: {len(failing)} of {len(rows)} figures miss")
    else:
        lines.append(f"MONTECARLO PASS: {len(rows)} of {len(rows)} figures")
    Path(path).write_text("\n".join(lines) + "\n", encoding="utf-8")
    return lines[-1]


def corner_counts(rows):
    lines = ["per corner: simultaneous, per-figure 95%, least and greatest written over Monte Carlo sigma"]
    for corner in dict.fromkeys(row["figure"].corner_name for row in rows):
        chosen = [row for row in rows if row["figure"].corner_name == corner]
        inside = sum(row["sigma_pass"] for row in chosen)
        single = sum(row["interval95"][0] <= row["written_sigma"] <= row["interval95"][1] for row in chosen)
        ratios = [row["ratio"] for row in chosen]
        lines.append(f"  {corner}: {inside} of {len(chosen)}, {single} of {len(chosen)}, "
                     f"{min(ratios):.3f}, {max(ratios):.3f}")
    return lines + [""]


def bias_lines(rows):
    delays = [row for row in rows if row.get("explained") is not None]
    if not delays:
        return []
    lines = ["mean bias of the delays (finding, not gated), ps: the Monte Carlo mean less the Liberty mean with the",
             "standard error of the Monte Carlo mean, the Monte Carlo mean less the run with every finger at its",
             "mean shift, the part 0.5 * sum over groups of k * F * m2 that the finger curvature explains, and",
             "that part as a share of the bias",
             "corner | cell | arc | table | why chosen | slew ns | load pF | bias | less the mean-shift run | "
             "explained | share"]
    for row in delays:
        figure = row["figure"]
        lines.append(f"{figure.corner_name} | {figure.cell} | {figure.arc_name} | {figure.table} | "
                     f"{figure.reason} | {figure.slew_ns:.6g} | {figure.load_pf:.6g} | "
                     f"{bias(row):+.3f} ± {row['mean_error']:.3f} | {row['mean'] - row['mean_shift']:+.3f} | "
                     f"{row['explained']:+.3f} | {100 * share(row):.0f}%")
    return lines + [""]


def write_plots(folder, rows):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    corners = list(dict.fromkeys(row["figure"].corner_name for row in rows))
    for name, title, value, label in (
            ("montecarlo_sigma_ratio.png", "Written sigma over Monte Carlo sigma",
             lambda row: row["ratio"], "written sigma / Monte Carlo sigma"),
            ("montecarlo_mean_error.png", "Liberty mean against Monte Carlo mean",
             lambda row: 100 * (row["liberty_mean"] - row["mean"]) / abs(row["mean"]),
             "(Liberty mean - Monte Carlo mean) / |Monte Carlo mean|, %")):
        figure, axes = plt.subplots(figsize=(7, 4.5))
        data = [[value(row) for row in rows if row["figure"].corner_name == corner] for corner in corners]
        axes.hist(data, bins=30, stacked=True, label=corners)
        axes.set_xlabel(label)
        axes.set_ylabel("figures")
        axes.set_title(f"{title} ({len(rows)} figures)")
        axes.legend(fontsize="small")
        figure.text(0.01, 0.01, ASSUMPTION, fontsize="x-small")
        figure.tight_layout(rect=(0, 0.04, 1, 1))
        figure.savefig(Path(folder) / name, dpi=120)
        plt.close(figure)
