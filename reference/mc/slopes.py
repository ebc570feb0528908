import csv
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .bias import term_value

WITHIN = 3.0


class SlopeError(Exception):
    pass


@dataclass
class Slope:
    figure: object
    group: str
    fingers: int
    mean_v: float
    derive: float  # whole group, ns/V
    fitted: float
    error: float
    beyond: bool  # mean shift beyond the model's mu_max_v

    @property
    def difference(self):
        return (self.fitted - self.derive) / self.error


def sample_path(folder, corner, cell):
    return Path(folder) / corner / f"{cell}.csv"


# values are written with 17 digits, so the fit reads back exactly what was drawn
def write_samples(path, devices, shifts):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="", encoding="utf-8") as handle:
        writer = csv.writer(handle)
        writer.writerow(devices)
        for row in shifts:
            writer.writerow([f"{value:.17g}" for value in row])


def read_samples(path, devices, samples):
    try:
        with open(path, newline="", encoding="utf-8") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise SlopeError(f"cannot read sample file {path}: {error.strerror}") from None
    if not rows or rows[0] != list(devices):
        raise SlopeError(f"sample file {path}: the header {rows[0] if rows else []} does not name the devices "
                         f"{list(devices)}")
    if len(rows) - 1 != samples:
        raise SlopeError(f"sample file {path}: {len(rows) - 1} sample rows, not {samples}")
    values = np.empty((samples, len(devices)))
    for number, row in enumerate(rows[1:]):
        if len(row) != len(devices):
            raise SlopeError(f"sample file {path}: sample {number} has {len(row)} values, not {len(devices)}")
        try:
            values[number] = [float(value) for value in row]
        except ValueError:
            raise SlopeError(f"sample file {path}: sample {number} holds a value that is not a number") from None
        if not np.all(np.isfinite(values[number])):
            raise SlopeError(f"sample file {path}: sample {number} holds a value that is not finite")
    return values


def group_columns(groups, devices):
    position = {name: number for number, name in enumerate(devices)}
    return [[position[name] for name in group] for group in groups]


# the coefficient of a group sum is the slope of one finger, so that of the
# whole group is k times it
def fit_slopes(values, shifts, columns):
    values = np.asarray(values, dtype=float)
    sums = np.column_stack([shifts[:, group].sum(axis=1) for group in columns])
    design = np.column_stack([np.ones(len(values)), sums])
    count, terms = design.shape
    if count <= terms:
        raise SlopeError(f"{count} samples cannot fit an intercept and {terms - 1} group slopes")
    q, r = np.linalg.qr(design)
    diagonal = np.abs(np.diag(r))
    if diagonal.min() <= 1e-12 * diagonal.max():
        raise SlopeError("the group sums of the drawn shifts are not independent, so no slope can be fitted")
    coefficients = np.linalg.solve(r, q.T @ values)
    residual = values - design @ coefficients
    inverse = np.linalg.inv(r)
    variance = float(residual @ residual) / (count - terms) * np.sum(inverse ** 2, axis=1)
    fingers = np.array([len(group) for group in columns])
    return fingers * coefficients[1:], fingers * np.sqrt(variance[1:])


# a group's mean is that of each of its devices
def group_means(model, devices, mean_v):
    means = []
    for name, columns in zip(model.names, group_columns(model.groups, devices)):
        values = [float(mean_v[column]) for column in columns]
        if not all(math.isclose(value, values[0], rel_tol=1e-9, abs_tol=1e-15) for value in values):
            raise SlopeError(f"{model.path}: the devices of group {name} differ in mean shift {values}")
        means.append(values[0])
    return means


# Slope of the whole group at the aged mean, ns/V, every term read on its own.
# S and H are read between zero shift and mu_max at lambda, the mean of the
# group means, and the group's own and the cross terms carry the rest.
def derive_slopes(model, arc, table, slew_ns, load_pf, means):
    entry = model.arcs[arc]
    terms = entry.terms[table]
    upper_slope, upper_curvature = entry.stressed[table]

    def read(values):
        return term_value(entry, values, slew_ns, load_pf)

    level = sum(means) / len(means)
    share = level / model.mu_max_v
    slopes = []
    for group in range(len(model.groups)):
        slope = (1 - share) * read(terms.slope[group]) + share * read(upper_slope[group])
        curvature = (1 - share) * read(terms.curvature[group]) + share * read(upper_curvature[group])
        slopes.append(slope + curvature * (means[group] - level))
    for group, other, values in terms.cross:
        mixed = read(values)
        slopes[group] += mixed * (means[other] - level)
        slopes[other] += mixed * (means[group] - level)
    return slopes


def slope_rows(figures, matrix, cells, folder, samples):
    by_name = {cell.name: cell for cell in cells}
    drawn = {}
    rows = []
    for column, figure in enumerate(figures):
        cell = by_name[figure.cell]
        devices = [device.name for device in cell.subckt.devices]
        key = (figure.corner_name, figure.cell)
        if key not in drawn:
            drawn[key] = read_samples(sample_path(folder, *key), devices, samples)
        model = cell.model
        arc = (figure.related_pin, figure.pin)
        means = group_means(model, devices, cell.mean_v[figure.corner])
        derive = derive_slopes(model, arc, figure.table, figure.slew_ns, figure.load_pf, means)
        fitted, errors = fit_slopes(matrix[:, column], drawn[key], group_columns(model.groups, devices))
        for number, name in enumerate(model.names):
            if not errors[number] > 0:
                raise SlopeError(f"{figure.cell} {figure.arc_name} {figure.table} at {figure.corner_name}: "
                                 f"the fit of group {name} has no standard error")
            rows.append(Slope(figure, name, len(model.groups[number]), means[number], derive[number],
                              1e-3 * fitted[number], 1e-3 * errors[number], abs(means[number]) > model.mu_max_v))
    return rows
