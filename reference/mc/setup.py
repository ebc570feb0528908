import itertools
import math
import os
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import liberty
from .bias import ModelError, check_groups, read_model
from .decks import SPICEINIT, measuring_digest
from .liberty import LibertyError
from .netlist import NetlistError, Shift, read_shifts, read_subckt


class InputError(Exception):
    pass


# a configured off-grid point must sit this far inside its grid interval, as a
# fraction of the interval, on both axes
OFF_GRID = 0.2


@dataclass
class Environment:
    models: str
    section: str
    temperature: float
    voltage: float
    thresholds: dict
    slew_derate: float
    identity: str


@dataclass
class Corner:
    name: str
    kit_corner: str
    sigma0_v: dict
    library: liberty.Library
    workload: str = ""
    eta0_v_um2: dict = field(default_factory=dict)


@dataclass
class Workload:
    name: str
    corners: list  # corner numbers in the order of their names

    @property
    def label(self):
        return self.name or "default"


@dataclass
class Arc:
    cell: str
    related_pin: str
    pin: str
    sense: str
    side_levels: dict
    liberty: list
    slew_ns: float
    load_pf: float


@dataclass
class Cell:
    name: str
    subckt: object
    inputs: list
    outputs: list
    pg_levels: dict
    defects: dict  # workload name: (N_c, eta in V) per device
    sigma0_v: np.ndarray
    mean_v: np.ndarray  # one row a corner, mu from its shift table
    variance_v2: np.ndarray  # one row a corner, sigma squared from its shift table
    model: object
    arcs: list


@dataclass
class Config:
    path: Path
    samples: int
    seed: int
    resamples: int
    bootstrap_seed: int
    alpha: float
    mean_relative: float
    mean_absolute_ps: float
    transient: dict
    corners: list
    arcs: list
    sensitivities: Path
    listed: list = field(default_factory=list)


def table_keys(table, where, required, optional=()):
    if not isinstance(table, dict):
        raise InputError(f"{where} is not a table")
    unknown = set(table) - set(required) - set(optional)
    if unknown:
        raise InputError(f"{where}: unknown keys {sorted(unknown)}")
    missing = [key for key in required if key not in table]
    if missing:
        raise InputError(f"{where}: missing keys {missing}")


def positive(value, where, integer=False):
    kinds = (int,) if integer else (int, float)
    if isinstance(value, bool) or not isinstance(value, kinds) or not math.isfinite(value) or value <= 0:
        raise InputError(f"{where} must be a positive {'integer' if integer else 'number'}, not {value!r}")
    return value


def not_negative(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise InputError(f"{where} must be a number >= 0, not {value!r}")
    return value


def resolve(text, build, where):
    if not isinstance(text, str) or not text:
        raise InputError(f"{where} must be a path")
    return Path(text.replace("{build}", str(build)))


def read_toml(path, what):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise InputError(f"cannot read {what} {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{what} {path}: {error}") from None


def load_config(path, build):
    data = read_toml(path, "configuration")
    table_keys(data, str(path), ["samples", "seed", "bootstrap", "gate", "transient", "sensitivities", "corner",
                                 "arc"], ["listed"])
    samples = positive(data["samples"], "samples", integer=True)
    if samples < 3:
        raise InputError("samples must be 3 or more")
    seed = data["seed"]
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 0:
        raise InputError("seed must be a non-negative integer")

    bootstrap = data["bootstrap"]
    table_keys(bootstrap, "bootstrap", ["resamples", "seed"])
    resamples = positive(bootstrap["resamples"], "bootstrap.resamples", integer=True)
    if isinstance(bootstrap["seed"], bool) or not isinstance(bootstrap["seed"], int) or bootstrap["seed"] < 0:
        raise InputError("bootstrap.seed must be a non-negative integer")

    gate = data["gate"]
    table_keys(gate, "gate", ["alpha", "mean_relative", "mean_absolute_ps"])
    alpha = positive(gate["alpha"], "gate.alpha")
    if alpha >= 1:
        raise InputError("gate.alpha must lie below 1")

    transient = data["transient"]
    table_keys(transient, "transient", ["start_ps", "margin", "floor_ps", "edge_fraction", "fine_edge_fraction"])
    for key in transient:
        positive(transient[key], f"transient.{key}")
    if transient["fine_edge_fraction"] > transient["edge_fraction"]:
        raise InputError("transient.fine_edge_fraction must not exceed transient.edge_fraction")

    corners = data["corner"]
    if not isinstance(corners, list) or not corners:
        raise InputError("the configuration needs [[corner]] tables")
    corner_entries = []
    for number, corner in enumerate(corners):
        where = f"corner {number + 1}"
        table_keys(corner, where, ["name", "corner_file", "liberty"], ["workload", "shifts"])
        for key in ("name", "workload"):
            if key in corner and (not isinstance(corner[key], str) or not corner[key]):
                raise InputError(f"{where} {key} must be a name")
        # a fresh corner has no shift tables, its shifts are sigma0 alone
        shifts = resolve(corner["shifts"], build, where + " shifts") if "shifts" in corner else None
        corner_entries.append({"name": corner["name"], "workload": corner.get("workload", ""),
                               "corner_file": resolve(corner["corner_file"], build, where + " corner_file"),
                               "liberty": resolve(corner["liberty"], build, where + " liberty"),
                               "shifts": shifts})
    names = [entry["name"] for entry in corner_entries]
    if len(set(names)) != len(names):
        raise InputError("the corners must have different names")

    arcs = data["arc"]
    if not isinstance(arcs, list) or not arcs:
        raise InputError("the configuration needs [[arc]] tables")
    arc_entries = []
    for number, arc in enumerate(arcs):
        where = f"arc {number + 1}"
        table_keys(arc, where, ["cell", "related_pin", "slew_ns", "load_pf"])
        arc_entries.append({"cell": arc["cell"], "related_pin": arc["related_pin"],
                            "slew_ns": positive(arc["slew_ns"], where + " slew_ns"),
                            "load_pf": positive(arc["load_pf"], where + " load_pf")})
    pairs = [(arc["cell"], arc["related_pin"]) for arc in arc_entries]
    if len(set(pairs)) != len(pairs):
        raise InputError("an arc is configured twice")

    # figures named one by one, checked as they stand beside those of the list rule
    listed = data.get("listed", [])
    if not isinstance(listed, list):
        raise InputError("listed must be an array of tables")
    listed_entries = []
    for number, entry in enumerate(listed):
        where = f"listed {number + 1}"
        table_keys(entry, where, ["corner", "cell", "related_pin", "table", "slew_ns", "load_pf"])
        if entry["corner"] not in names:
            raise InputError(f"{where}: corner {entry['corner']} is not configured")
        if (entry["cell"], entry["related_pin"]) not in pairs:
            raise InputError(f"{where}: {entry['cell']} {entry['related_pin']} is not a configured arc")
        if entry["table"] not in liberty.TABLES:
            raise InputError(f"{where}: table {entry['table']} is not a delay or transition table")
        listed_entries.append({"corner": entry["corner"], "cell": entry["cell"], "related_pin": entry["related_pin"],
                               "table": entry["table"], "slew_ns": positive(entry["slew_ns"], where + " slew_ns"),
                               "load_pf": positive(entry["load_pf"], where + " load_pf")})

    return Config(Path(path), samples, seed, resamples, bootstrap["seed"], alpha, positive(gate["mean_relative"],
                  "gate.mean_relative"), positive(gate["mean_absolute_ps"], "gate.mean_absolute_ps"),
                  transient, corner_entries, arc_entries, resolve(data["sensitivities"], build, "sensitivities"),
                  listed_entries)


@dataclass
class CornerFile:
    kit_corner: str
    sigma0_v: dict
    eta0_v_um2: dict
    aged: bool


def read_corner_file(path):
    data = read_toml(path, "corner file")
    try:
        kit_corner = data["kit_corner"]
        sigma0 = {polarity: data["defects"][polarity]["sigma0_mv"] for polarity in ("nmos", "pmos")}
        eta0 = {polarity: data["defects"][polarity]["eta0_mv_um2"] for polarity in ("nmos", "pmos")}
        stress_time = data["stress"]["time_s"] if "stress" in data else 0
    except (KeyError, TypeError):
        raise InputError(f"corner file {path}: needs kit_corner, [defects.nmos] and [defects.pmos] with "
                         "sigma0_mv and eta0_mv_um2, and stress.time_s where it has a [stress] table") from None
    if not isinstance(kit_corner, str) or "_" not in kit_corner:
        raise InputError(f"corner file {path}: kit_corner '{kit_corner}' is not a kit corner name")
    for polarity in ("nmos", "pmos"):
        not_negative(sigma0[polarity], f"corner file {path}: defects.{polarity}.sigma0_mv")
        positive(eta0[polarity], f"corner file {path}: defects.{polarity}.eta0_mv_um2")
    not_negative(stress_time, f"corner file {path}: stress.time_s")
    return CornerFile(kit_corner, {polarity: value * 1e-3 for polarity, value in sigma0.items()},
                      {polarity: value * 1e-3 for polarity, value in eta0.items()}, stress_time > 0)


def kit_root():
    root = os.environ.get("PDK_ROOT") or "/opt/pdk"
    return Path(root) / "sky130A"


# everything besides the deck text that every cache key covers
def run_identity(version, models, measuring):
    return f"{version}\nmodels {models}\nspiceinit {SPICEINIT}\nmeasuring {measuring}"


def ngspice_identity():
    try:
        done = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise InputError(f"ngspice cannot be run: {error}") from None
    lines = [line.strip() for line in done.stdout.splitlines() if "ngspice-" in line]
    if done.returncode != 0 or not lines:
        raise InputError("ngspice --version gave no version line")
    return lines[0]


# fraction of the way through its grid interval, None outside the axis
def position(axis, value):
    if not (axis[0] < value < axis[-1]):
        return None
    k = int(np.searchsorted(axis, value, side="right")) - 1
    return (value - axis[k]) / (axis[k + 1] - axis[k])


# The configured value names an interval of the index values of every
# corner's mean tables, and the geometric middle of that interval is checked.
# The sigma tables are left out, because their grids are split far finer and
# would leave no interval of the mean tables wide enough; they are read at the
# point wherever it falls in them.
def interval_middle(axes, value, what):
    union = sorted({float(x) for axis in axes for x in axis})
    if len(union) < 2 or not (union[0] < value < union[-1]):
        raise InputError(f"{what} {value} is not inside the index values of the written tables")
    k = int(np.searchsorted(union, value, side="right")) - 1
    if union[k] == value:
        raise InputError(f"{what} {value} is an index value of a written table, not off the grid")
    return math.sqrt(union[k] * union[k + 1])


def off_grid_point(entry, liberty_arcs):
    tables = [arc.tables[kind] for arc in liberty_arcs for kind in liberty.TABLES]
    what = f"{entry['cell']} {entry['related_pin']}: the off-grid"
    point = dict(entry)
    point["slew_ns"] = interval_middle([table.index1 for table in tables], entry["slew_ns"], f"{what} slew")
    point["load_pf"] = interval_middle([table.index2 for table in tables], entry["load_pf"], f"{what} load")
    return point


def check_off_grid(arc, corner_name, liberty_arc):
    for kind in liberty.TABLES:
        for table in (liberty_arc.tables[kind],):
            for axis, value, name in ((table.index1, arc["slew_ns"], "slew"), (table.index2, arc["load_pf"], "load")):
                where = position(axis, value)
                if where is None or not (OFF_GRID <= where <= 1 - OFF_GRID):
                    raise InputError(f"{arc['cell']} {arc['related_pin']}: the {name} {value} of the off-grid "
                                     f"point is not inside a grid interval of {kind} at {corner_name}, "
                                     f"{OFF_GRID:g} of the interval away from its ends")


def same(first, second):
    return all(math.isclose(first[key], second[key], rel_tol=1e-12, abs_tol=1e-15) for key in first)


def prepare(config, identity=None):
    corners = []
    kit_corners = set()
    corner_files = [read_corner_file(entry["corner_file"]) for entry in config.corners]
    for entry, corner_file in zip(config.corners, corner_files):
        if corner_file.aged != (entry["shifts"] is not None):
            raise InputError(f"{entry['name']}: an aged corner needs its shift tables and a fresh corner takes "
                             "none, but corner file " + str(entry["corner_file"]) +
                             (" has a stress time" if corner_file.aged else " has none"))
    for entry, corner_file in zip(config.corners, corner_files):
        kit_corners.add(corner_file.kit_corner)
        try:
            library = liberty.read_library(entry["liberty"])
        except LibertyError as error:
            raise InputError(str(error)) from None
        corners.append(Corner(entry["name"], corner_file.kit_corner, corner_file.sigma0_v, library,
                              entry["workload"], corner_file.eta0_v_um2))
    if len(kit_corners) != 1:
        raise InputError("every corner must use one kit corner, because the decks share the models")
    first = corners[0].library
    header = {"nom_voltage": first.voltage, "nom_temperature": first.temperature,
              "slew_derate": first.slew_derate, **first.thresholds}
    for corner in corners[1:]:
        other = corner.library
        if not same(header, {"nom_voltage": other.voltage, "nom_temperature": other.temperature,
                             "slew_derate": other.slew_derate, **other.thresholds}):
            raise InputError(f"the Liberty files of {corners[0].name} and {corner.name} differ in voltage, "
                             "temperature, thresholds or slew derate")
    if not (first.voltage > 0 and first.slew_derate > 0):
        raise InputError("nom_voltage and slew_derate_from_library must be positive")
    for edge in ("rise", "fall"):
        if not (first.thresholds[f"slew_upper_threshold_pct_{edge}"] > first.thresholds[f"slew_lower_threshold_pct_{edge}"]):
            raise InputError(f"slew thresholds of the {edge} edge are not in order")

    root = kit_root()
    models = root / "libs.tech" / "combined" / "sky130.lib.spice"
    if not models.is_file():
        raise InputError(f"no model library at {models}")
    kit_corner = kit_corners.pop()
    environment = Environment(str(models), kit_corner.split("_")[0], first.temperature, first.voltage,
                              first.thresholds, first.slew_derate, "")
    if identity is None:
        identity = ngspice_identity()
    environment.identity = run_identity(identity, models, measuring_digest())

    configured = {(arc["cell"], arc["related_pin"]): arc for arc in config.arcs}
    check_written_arcs(corners, configured)

    netlist_path = root / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    subckts, tables = {}, {}
    for name in dict.fromkeys(arc["cell"] for arc in config.arcs):
        if any(name in corner.library.cells for corner in corners):
            try:
                subckts[name] = read_subckt(netlist_path, name)
            except NetlistError as error:
                raise InputError(str(error)) from None
            tables[name] = read_corner_shifts(corners, config.corners, subckts[name])
    workloads = group_workloads(corners, tables)
    cells = [prepare_cell(name, subckts[name], tables[name], corners, workloads, config, configured, kit_corner)
             for name in subckts]
    return environment, corners, workloads, cells


# at a fresh corner no defect is occupied, so every shift is sigma0 alone
def fresh_shifts(corner, subckt):
    shifts = []
    for device in subckt.devices:
        polarity = "pmos" if device.pmos else "nmos"
        eta_v = corner.eta0_v_um2[polarity] / (device.width_um * device.length_um)
        shifts.append(Shift(device.name, device.pmos, device.width_um, device.length_um, 0.0, eta_v, 0.0,
                            corner.sigma0_v[polarity]))
    return shifts


def read_corner_shifts(corners, entries, subckt):
    tables = []
    for corner, entry in zip(corners, entries, strict=True):
        if entry["shifts"] is None:
            tables.append(fresh_shifts(corner, subckt))
            continue
        try:
            tables.append(read_shifts(entry["shifts"] / f"{subckt.name}.shifts.csv", subckt))
        except NetlistError as error:
            raise InputError(f"{corner.name}: {error}") from None
    return tables


def same_defects(first, second):
    return np.allclose([shift.n_c for shift in first], [shift.n_c for shift in second], rtol=1e-9, atol=0) \
        and np.allclose([shift.eta_v for shift in first], [shift.eta_v for shift in second], rtol=1e-9, atol=0)


def group_workloads(corners, tables):
    """Corners named to one workload must have equal N_c and eta on every
    device of every cell, and two workloads must differ somewhere."""
    workloads = []
    for name in sorted({corner.workload for corner in corners}):
        members = sorted((number for number, corner in enumerate(corners) if corner.workload == name),
                         key=lambda number: corners[number].name)
        workloads.append(Workload(name, members))
    for cell, per_corner in tables.items():
        for workload in workloads:
            first = workload.corners[0]
            for other in workload.corners[1:]:
                if not same_defects(per_corner[first], per_corner[other]):
                    raise InputError(f"{cell}: N_c or eta differ between {corners[first].name} and "
                                     f"{corners[other].name}, so they cannot share the draws of workload "
                                     f"{workload.label}")
    for one, other in itertools.combinations(workloads, 2):
        if all(same_defects(per_corner[one.corners[0]], per_corner[other.corners[0]])
               for per_corner in tables.values()):
            raise InputError(f"workloads {one.label} and {other.label} have equal N_c and eta on every device, "
                             "so their corners must share one workload and its draws")
    return workloads


def check_written_arcs(corners, configured):
    """A configured arc, or a whole cell, may be missing from a corner only
    where the library names the arc as left out."""
    for corner in corners:
        present = {(cell.name, arc.related_pin) for cell in corner.library.cells.values() for arc in cell.arcs}
        missing = set(configured) - present
        if present - set(configured) or missing - corner.library.left_out:
            raise InputError(f"{corner.name}: the Liberty arcs {sorted(present)} differ from the configured arcs "
                             f"{sorted(configured)}, and the difference is not listed as left out")


def prepare_cell(name, subckt, tables, corners, workloads, config, configured, kit_corner):
    described = [corner.library.cells[name] for corner in corners if name in corner.library.cells]
    reference = described[0]
    for other in described[1:]:
        if (other.pg_pins, other.inputs, other.functions) != (reference.pg_pins, reference.inputs, reference.functions):
            raise InputError(f"{name}: pins differ between the Liberty files")
    pins = set(reference.pg_pins) | set(reference.inputs) | set(reference.functions)
    if pins != set(subckt.ports):
        raise InputError(f"{name}: Liberty pins {sorted(pins)} differ from the netlist ports {sorted(subckt.ports)}")

    defects = {}
    for workload in workloads:
        shifts = tables[workload.corners[0]]
        defects[workload.name] = (np.array([shift.n_c for shift in shifts]),
                                  np.array([shift.eta_v for shift in shifts]))
    sigma0_v = np.array([[corner.sigma0_v["pmos" if device.pmos else "nmos"] for device in subckt.devices]
                         for corner in corners])
    mean_v = np.array([[shift.mu_v for shift in shifts] for shifts in tables])
    variance_v2 = np.array([[shift.sigma_v ** 2 for shift in shifts] for shifts in tables])
    try:
        model = read_model(config.sensitivities / f"{name}.json", name, kit_corner)
        check_groups(model, [device.name for device in subckt.devices])
    except ModelError as error:
        raise InputError(str(error)) from None
    try:
        pg_levels = {pin: liberty.supply_level(kind, corners[0].library.voltage)
                     for pin, kind in reference.pg_pins.items()}
    except LibertyError as error:
        raise InputError(f"{name}: {error}") from None

    arcs = []
    for key, entry in configured.items():
        if key[0] != name:
            continue
        per_corner = []
        for corner in corners:
            cell = corner.library.cells.get(name)
            matches = [arc for arc in cell.arcs if arc.related_pin == key[1]] if cell else []
            if len(matches) > 1:
                raise InputError(f"{name} {key[1]}: more than one arc in {corner.name}")
            per_corner.append(matches[0] if matches else None)
        written = [arc for arc in per_corner if arc is not None]
        if not written:
            continue
        entry = off_grid_point(entry, written)
        for corner, arc in zip(corners, per_corner):
            if arc is not None:
                check_off_grid(entry, corner.name, arc)
        liberty_arc = written[0]
        if any(arc.pin != liberty_arc.pin or arc.timing_sense != liberty_arc.timing_sense for arc in written):
            raise InputError(f"{name} {key[1]}: the arc differs between the Liberty files")
        if (liberty_arc.related_pin, liberty_arc.pin) not in model.arcs:
            raise InputError(f"{name} {liberty_arc.related_pin}->{liberty_arc.pin}: no such arc in the "
                             f"sensitivity model {model.path}")
        try:
            levels = liberty.side_levels(reference.functions[liberty_arc.pin], reference.inputs,
                                         liberty_arc.related_pin, liberty_arc.timing_sense)
        except LibertyError as error:
            raise InputError(f"{name}: {error}") from None
        arcs.append(Arc(name, liberty_arc.related_pin, liberty_arc.pin, liberty_arc.timing_sense, levels,
                        per_corner, entry["slew_ns"], entry["load_pf"]))
    return Cell(name, subckt, reference.inputs, list(reference.functions), pg_levels, defects, sigma0_v, mean_v,
                variance_v2, model, arcs)
