import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .liberty import bilinear

DELAYS = ("cell_rise", "cell_fall")


class ModelError(Exception):
    pass


@dataclass
class ModelArc:
    index1: np.ndarray
    index2: np.ndarray
    finger_curvature: dict  # table: one matrix a group, ns/V^2


@dataclass
class Model:
    path: Path
    groups: list  # device names of each group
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
        groups = []
        for number, group in enumerate(data["groups"]):
            devices = group["devices"]
            if not isinstance(devices, list) or not devices or not all(isinstance(name, str) for name in devices):
                raise ModelError(f"sensitivity model {path}: group {number} needs a list of devices")
            groups.append(list(devices))
        arcs = {}
        for entry in data["arcs"]:
            where = f"sensitivity model {path} {entry['related_pin']}->{entry['pin']}"
            index1 = axis(entry["index_1"], where + " index_1")
            index2 = axis(entry["index_2"], where + " index_2")
            curvature = {}
            for table in DELAYS:
                terms = entry["tables"][table]["finger_curvature"]
                if not isinstance(terms, list) or len(terms) != len(groups):
                    raise ModelError(f"{where} {table}: needs one finger_curvature matrix a group")
                curvature[table] = [matrix(term, f"{where} {table} finger_curvature",
                                           (len(index1), len(index2))) for term in terms]
            key = (entry["related_pin"], entry["pin"])
            if key in arcs:
                raise ModelError(f"{where}: arc repeated")
            arcs[key] = ModelArc(index1, index2, curvature)
    except (KeyError, TypeError, IndexError) as error:
        raise ModelError(f"sensitivity model {path}: missing or malformed entry {error}") from None
    return Model(Path(path), groups, arcs)


def check_groups(model, devices):
    listed = [name for group in model.groups for name in group]
    if sorted(listed) != sorted(devices):
        raise ModelError(f"sensitivity model {model.path}: the groups hold {sorted(listed)}, "
                         f"not every device of the netlist once {sorted(devices)}")


def finger_curvature(model, arc, table, group, slew_ns, load_pf):
    terms = model.arcs[arc]
    return bilinear(terms.index1, terms.index2, terms.finger_curvature[table][group], slew_ns, load_pf)


# the mean of a quadratic in independent finger shifts differs from its value
# at the mean shift by half of each finger's curvature times its variance
def explained_bias_ns(model, arc, table, slew_ns, load_pf, variance_v2):
    total = 0.0
    for number, devices in enumerate(model.groups):
        curvature = finger_curvature(model, arc, table, number, slew_ns, load_pf)
        total += curvature * sum(variance_v2[name] for name in devices)
    return 0.5 * total
