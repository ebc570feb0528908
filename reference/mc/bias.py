import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .liberty import TABLES, bilinear

DELAYS = ("cell_rise", "cell_fall")


class ModelError(Exception):
    pass


@dataclass
class Terms:
    fresh: np.ndarray
    slope: list  # one matrix a group, ns/V
    curvature: list  # whole group, ns/V^2
    finger_curvature: list  # one finger alone, ns/V^2
    cross: list  # (group, other group, matrix in ns/V^2)


@dataclass
class ModelArc:
    index1: np.ndarray
    index2: np.ndarray
    fresh: dict  # table: matrix on the mean grid, ns
    term_index1: np.ndarray
    term_index2: np.ndarray
    terms: dict  # table: Terms on the term grid, about zero shift
    stressed: dict  # table: (slope, curvature) per group on the term grid, every group at mu_max


@dataclass
class Model:
    path: Path
    groups: list  # device names of each group
    names: list
    mu_max_v: float
    arcs: dict  # (related pin, pin): ModelArc


def axis(values, what):
    if not isinstance(values, list) or len(values) < 2:
        raise ModelError(f"{what} must hold two or more values")
    array = matrix([values], what)[0]
    if np.any(np.diff(array) <= 0):
        raise ModelError(f"{what} must increase")
    return array


def matrix(rows, what, shape=None):
    if not isinstance(rows, list) or not all(isinstance(row, list) for row in rows):
        raise ModelError(f"{what} is not a matrix")
    if any(isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)
           for row in rows for value in row):
        raise ModelError(f"{what} holds a value that is not a finite number")
    if len({len(row) for row in rows}) > 1 or (shape and (len(rows), len(rows[0])) != shape):
        raise ModelError(f"{what} is not {shape[0]} x {shape[1]}" if shape else f"{what} has ragged rows")
    return np.array(rows, dtype=float)


def per_group(entry, name, where, count, shape):
    listed = entry[name]
    if not isinstance(listed, list) or len(listed) != count:
        raise ModelError(f"{where}: needs one {name} matrix a group")
    return [matrix(values, f"{where} {name}", shape) for values in listed]


def read_terms(entry, where, count, shape):
    cross = []
    for term in entry["cross"]:
        pair = term["groups"]
        if not isinstance(pair, list) or len(pair) != 2 or any(
                isinstance(group, bool) or not isinstance(group, int) or not 0 <= group < count for group in pair) \
                or pair[0] == pair[1]:
            raise ModelError(f"{where}: cross term of groups {pair} does not name two groups of the model")
        cross.append((pair[0], pair[1], matrix(term["curvature"], f"{where} cross curvature", shape)))
    return Terms(matrix(entry["fresh"], f"{where} fresh", shape), per_group(entry, "slope", where, count, shape),
                 per_group(entry, "curvature", where, count, shape),
                 per_group(entry, "finger_curvature", where, count, shape), cross)


def read_model(path, cell, kit_corner):
    try:
        with open(path, encoding="utf-8") as handle:
            data = json.load(handle)
    except OSError as error:
        raise ModelError(f"cannot read sensitivity model {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ModelError(f"sensitivity model {path}: {error}") from None
    try:
        if data["cell"] != cell or data["kit_corner"] != kit_corner:
            raise ModelError(f"sensitivity model {path} is of {data['cell']} at {data['kit_corner']}, "
                             f"not of {cell} at {kit_corner}")
        mu_max_v = data["mu_max_v"]
        if isinstance(mu_max_v, bool) or not isinstance(mu_max_v, (int, float)) or not math.isfinite(mu_max_v) \
                or mu_max_v <= 0:
            raise ModelError(f"sensitivity model {path}: mu_max_v must be a positive number")
        groups, names = [], []
        for number, group in enumerate(data["groups"]):
            devices = group["devices"]
            if not isinstance(devices, list) or not devices or not all(isinstance(name, str) for name in devices):
                raise ModelError(f"sensitivity model {path}: group {number} needs a list of devices")
            if not isinstance(group["name"], str) or not group["name"]:
                raise ModelError(f"sensitivity model {path}: group {number} needs a name")
            groups.append(list(devices))
            names.append(group["name"])
        arcs = {}
        for entry in data["arcs"]:
            where = f"sensitivity model {path} {entry['related_pin']}->{entry['pin']}"
            index1 = axis(entry["index_1"], where + " index_1")
            index2 = axis(entry["index_2"], where + " index_2")
            term_index1 = axis(entry["term_index_1"], where + " term_index_1")
            term_index2 = axis(entry["term_index_2"], where + " term_index_2")
            fresh, terms, stressed = {}, {}, {}
            shape = (len(term_index1), len(term_index2))
            for table in TABLES:
                fresh[table] = matrix(entry["fresh"][table], f"{where} fresh {table}", (len(index1), len(index2)))
                terms[table] = read_terms(entry["terms"][table], f"{where} {table}", len(groups), shape)
                upper = entry["stressed_terms"][table]
                stressed[table] = (per_group(upper, "slope", f"{where} stressed {table}", len(groups), shape),
                                   per_group(upper, "curvature", f"{where} stressed {table}", len(groups), shape))
            key = (entry["related_pin"], entry["pin"])
            if key in arcs:
                raise ModelError(f"{where}: arc repeated")
            arcs[key] = ModelArc(index1, index2, fresh, term_index1, term_index2, terms, stressed)
    except (KeyError, TypeError, IndexError) as error:
        raise ModelError(f"sensitivity model {path}: missing or malformed entry {error}") from None
    return Model(Path(path), groups, names, float(mu_max_v), arcs)


def check_groups(model, devices):
    listed = [name for group in model.groups for name in group]
    if sorted(listed) != sorted(devices):
        raise ModelError(f"sensitivity model {model.path}: the groups hold {sorted(listed)}, "
                         f"not every device of the netlist once {sorted(devices)}")


def finger_curvature(model, arc, table, group, slew_ns, load_pf):
    entry = model.arcs[arc]
    return term_value(entry, entry.terms[table].finger_curvature[group], slew_ns, load_pf)


def term_value(entry, values, slew_ns, load_pf):
    return bilinear(entry.term_index1, entry.term_index2, values, slew_ns, load_pf)


# the mean of a quadratic in independent finger shifts differs from its value
# at the mean shift by half of each finger's curvature times its variance
def explained_bias_ns(model, arc, table, slew_ns, load_pf, variance_v2):
    total = 0.0
    for number, devices in enumerate(model.groups):
        curvature = finger_curvature(model, arc, table, number, slew_ns, load_pf)
        total += curvature * sum(variance_v2[name] for name in devices)
    return 0.5 * total
