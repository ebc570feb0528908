from dataclasses import dataclass

import numpy as np

from plots.inputs import MODEL_RANGE_C, ReportError

ASSUMPTION = "N_ot and eta0 are stated assumptions of the project, not sky130 data."


@dataclass
class Summary:
    count: int
    median: float
    worst: object


def summarise(figures, what):
    if not figures:
        raise ReportError(f"{what}: no figures")
    magnitudes = np.abs([figure.error for figure in figures])
    return Summary(len(figures), float(np.median(magnitudes)), figures[int(np.argmax(magnitudes))])


def percent(value):
    return f"{value:.3g}%"


def share_of_bound(value):
    return f"{value:.3g} of the bound"


def summary_line(label, summary, show):
    worst = summary.worst
    note = f" ({worst.note})" if worst.note else ""
    counted = f"{summary.count} figure" + "s" * (summary.count != 1)
    return (f"  {label}: {counted}, median {show(summary.median)}, "
            f"worst {show(worst.error)}{note} at {worst.where}")


def section(title, figures, show, label):
    lines = [title, summary_line("all", summarise(figures, title), show)]
    labels = list(dict.fromkeys(map(label, figures)))
    if len(labels) > 1:
        for name in labels:
            chosen = [figure for figure in figures if label(figure) == name]
            lines.append(summary_line(name, summarise(chosen, f"{title}, {name}"), show))
    return lines + [""]


def temperature_line(corner):
    low, high = MODEL_RANGE_C
    temperatures = [("kit corner temperature", corner.kit_c)]
    if corner.aged:
        temperatures.insert(0, ("stress temperature", corner.stress_c))
    outside = [f"{name} of {value:g} C" for name, value in temperatures if not low <= value <= high]
    if outside:
        verb = "lies" if len(outside) == 1 else "lie"
        return (f"{corner.name}: MODEL EXTRAPOLATION, the {' and the '.join(outside)} {verb} outside "
                f"{low:g} to {high:g} C")
    stated = " and the ".join(f"{name} of {value:g} C" for name, value in temperatures)
    verb = "lies" if len(temperatures) == 1 else "lie"
    return f"{corner.name}: the {stated} {verb} inside {low:g} to {high:g} C, the model is not extrapolated"


def report_text(kit, aged, audit, corners):
    lines = ["Error histograms of the written corners", "", ASSUMPTION, ""]
    lines += section("fresh corner against the kit's tables (fresh_vs_kit.png), error in % of the kit",
                     kit, percent, lambda figure: figure.group)
    lines += section("aged tables against direct runs (aged_vs_direct.png), error in % of ngspice",
                     aged, percent, lambda figure: f"{figure.panel}, {figure.group}")
    lines += section("shift audit (audit_differences.png), written - reference over the bound",
                     audit, share_of_bound, lambda figure: figure.panel)
    lines.append("temperature against the model's range:")
    lines += [f"  {temperature_line(corner)} ({corner.path})" for corner in corners]
    return "\n".join(lines) + "\n"
