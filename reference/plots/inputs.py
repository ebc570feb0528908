import csv
import json
import math
import re
import tomllib
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from pathlib import Path

DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
QUANTITIES = ("source", "mu", "sigma", "duty", "occupancy", "n_c", "eta")
MODEL_RANGE_C = (-40.0, 125.0)

# kit corner names carry the temperature before the C, with n for a minus
# sign and p for a decimal point (ff_n40C_1v95)
KIT_TEMPERATURE = re.compile(r"(?:^|_)(n?)(\d+(?:p\d+)?)C(?:_|$)")

SIGNOFF_POINT = re.compile(r"at slew ([-+0-9.eE]+) ps\b.*?, load ([-+0-9.eE]+) fF")


class ReportError(Exception):
    pass


@dataclass
class Figure:
    panel: str
    group: str
    error: float
    where: str
    note: str = ""


@dataclass
class Corner:
    name: str
    path: Path
    kit_corner: str
    kit_c: float
    stress_c: float | None

    @property
    def aged(self):
        return self.stress_c is not None


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def read_rows(path, columns):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    with open(path, newline="", encoding="utf-8") as handle:
        lines = handle.read().splitlines()

    # leading comment lines
    first = 0
    while first < len(lines) and lines[first].startswith("#"):
        first += 1
    if first == len(lines):
        raise ReportError(f"{path}: no header line")

    reader = csv.reader(lines[first:])
    header = next(reader)
    for column in columns:
        if column not in header:
            raise ReportError(f"{path}: no column {column}")
    rows = []
    for offset, fields in enumerate(reader, start=first + 2):
        if len(fields) != len(header):
            raise ReportError(f"{path}, line {offset}: {len(fields)} fields where the header has {len(header)}")
        rows.append((offset, dict(zip(header, fields))))
    if not rows:
        raise ReportError(f"{path}: no figures")
    return rows


def number(row, column, path, line):
    text = row[column].strip()
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise ReportError(f"{path}, line {line}: {column} is '{text}', not a number")
    return value


def resolution(text):
    try:
        return 0.5 * 10.0 ** Decimal(text.strip()).as_tuple().exponent
    except (InvalidOperation, TypeError):
        return 0.0


def read_corner(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise ReportError(f"{path}: {error}") from None

    kit_corner = data.get("kit_corner")
    if not isinstance(kit_corner, str):
        raise ReportError(f"{path}: no kit_corner")
    match = KIT_TEMPERATURE.search(kit_corner)
    if not match:
        raise ReportError(f"{path}: kit_corner '{kit_corner}' names no temperature")
    kit_c = float(match.group(2).replace("p", ".")) * (-1 if match.group(1) else 1)

    stress_c = None
    if "stress" in data:
        stress = data["stress"]
        if not isinstance(stress, dict) or not is_number(stress.get("temperature_c")):
            raise ReportError(f"{path}: [stress] has no temperature_c number")
        stress_c = float(stress["temperature_c"])
    return Corner(path.stem, path, kit_corner, kit_c, stress_c)


def kit_errors(path, corner):
    figures = []
    for line, row in read_rows(path, ["cell", "arc", "table", "index", "own_ps", "kit_ps"]):
        table = row["table"]

        # constraints are left out, as in the sign-off's own median, because
        # the kit defines them differently
        if table in CONSTRAINT_TABLES:
            continue
        if table not in DELAY_TABLES:
            raise ReportError(f"{path}, line {line}: unknown table '{table}'")
        own = number(row, "own_ps", path, line)
        kit = number(row, "kit_ps", path, line)
        if kit == 0:
            raise ReportError(f"{path}, line {line}: kit_ps is zero")
        figures.append(Figure("", corner, 100 * (own - kit) / abs(kit),
                              f"{corner} {row['cell']} {row['arc']} {table} index {row['index']}",
                              f"{own - kit:+.3g} ps"))
    if not figures:
        raise ReportError(f"{path}: no delay or slew entry")
    return figures


def signoff_errors(path, corners, panel):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    try:
        report = json.loads(path.read_text(encoding="utf-8"))
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ReportError(f"{path}: not JSON ({error})") from None
    checks = report.get("checks") if isinstance(report, dict) else None
    arcs = checks.get("arcs") if isinstance(checks, dict) else None
    items = arcs.get("items") if isinstance(arcs, dict) else None
    if not isinstance(items, list):
        raise ReportError(f"{path}: no items of the arcs check")

    figures = []
    for item in items:
        if not isinstance(item, dict):
            raise ReportError(f"{path}: arcs item {item!r} is not an object")
        if "table_ps" not in item and "ngspice_ps" not in item:
            continue
        name = item.get("name")
        parts = name.split("/") if isinstance(name, str) else []
        if len(parts) < 3:
            raise ReportError(f"{path}: arcs item {name!r} is not named CELL/CORNER/...")
        cell, corner, rest = parts[0], parts[1], "/".join(parts[2:])
        if corner not in corners:
            continue
        table, ngspice = item.get("table_ps"), item.get("ngspice_ps")
        if not is_number(table) or not isinstance(ngspice, list) or not 1 <= len(ngspice) <= 2 \
                or not all(is_number(value) and value != 0 for value in ngspice):
            raise ReportError(f"{path}: arcs item {name} has table_ps {table!r} and ngspice_ps {ngspice!r}")

        # with several side states ngspice_ps is the range of their runs, and
        # the table is compared with the end that it lies nearer to
        nearest = min(ngspice, key=lambda value: abs(table - value))
        where = f"{corner} {cell} {rest}"
        point = SIGNOFF_POINT.search(str(item.get("text", "")))
        if point:
            where += f" at {point.group(1)} ps and {point.group(2)} fF"
        figures.append(Figure(panel, corner, 100 * (table - nearest) / abs(nearest), where,
                              f"{table - nearest:+.3g} ps"))

    for corner in corners:
        if not any(figure.group == corner for figure in figures):
            raise ReportError(f"{path}: no arcs item with table_ps and ngspice_ps at {corner}")
    return figures


def midpoint_errors(path, corner, panel):
    figures = []
    columns = ["cell", "arc", "table", "slew_ns", "load_pf", "ngspice_ns", "table_ns", "error_pct"]
    for line, row in read_rows(path, columns):
        slew, load, simulated, tabled, written = (number(row, column, path, line) for column in columns[3:])
        if simulated == 0:
            raise ReportError(f"{path}, line {line}: ngspice_ns is zero")
        error = 100 * (tabled - simulated) / abs(simulated)

        # the columns are rounded, so the recomputed error is held to error_pct
        # only within the rounding of the three
        allowed = (100 * resolution(row["table_ns"]) / abs(simulated)
                   + 100 * abs(tabled) * resolution(row["ngspice_ns"]) / simulated ** 2
                   + resolution(row["error_pct"])) * 1.001 + 1e-9
        if abs(written - error) > allowed:
            raise ReportError(f"{path}, line {line}: error_pct {written:g} does not match {error:.6g} "
                              "from table_ns and ngspice_ns")
        figures.append(Figure(panel, corner, error,
                              f"{corner} {row['cell']} {row['arc']} {row['table']} at {slew:.3g} ns and "
                              f"{1e3 * load:.3g} fF",
                              f"{1e3 * (tabled - simulated):+.3g} ps"))
    return figures


def audit_differences(path, corners):
    figures = []
    for line, row in read_rows(path, ["corner", "cell", "device", "quantity", "written_mv", "reference_mv",
                                      "difference_mv", "bound_mv"]):
        quantity = row["quantity"]
        if quantity not in QUANTITIES:
            raise ReportError(f"{path}, line {line}: quantity '{quantity}' is not one of {', '.join(QUANTITIES)}")
        written, reference, difference, bound = (number(row, column, path, line) for column in
                                                 ("written_mv", "reference_mv", "difference_mv", "bound_mv"))
        if bound <= 0:
            raise ReportError(f"{path}, line {line}: bound_mv {bound:g} is not positive")

        # written - reference within rounding
        allowed = (resolution(row["written_mv"]) + resolution(row["reference_mv"])
                   + resolution(row["difference_mv"])) * 1.001 + 1e-12
        if abs(difference - (written - reference)) > allowed:
            raise ReportError(f"{path}, line {line}: difference_mv {difference:g} is not written_mv - reference_mv")
        figures.append(Figure(quantity, row["corner"], difference / bound,
                              f"{row['corner']} {row['cell']} {row['device']} {quantity}", f"{difference:+.3g} mV"))

    for quantity in QUANTITIES:
        if not any(figure.panel == quantity for figure in figures):
            raise ReportError(f"{path}: no {quantity} figure")
    figures.sort(key=lambda figure: QUANTITIES.index(figure.panel))
    for corner in corners:
        if not any(figure.group == corner for figure in figures):
            raise ReportError(f"{path}: no figure at {corner}")
    return figures
