import argparse
import csv
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from audit import levels  # noqa: E402
from audit.compare import compare_cell, device_figures, worst  # noqa: E402
from audit.corner import CornerError, read_corner, read_toml  # noqa: E402
from audit.levels import LevelError  # noqa: E402
from audit.occupancy import OccupancyError  # noqa: E402
from audit.written import WrittenError  # noqa: E402
from mc.netlist import NetlistError, read_subckt  # noqa: E402

ASSUMPTION = "N_ot and eta0 are stated assumptions of the project, not sky130 data."
STACKED = "A stacked device is taken as stressed whenever its gate is at the stressing level."
MODEL_LOW_C, MODEL_HIGH_C = -40.0, 125.0
QUANTITIES = ("source", "mu", "sigma", "duty", "occupancy", "n_c", "eta")
CSV_COLUMNS = ["corner", "cell", "device", "quantity", "written_mv", "reference_mv", "difference_mv", "bound_mv"]


class ConfigError(Exception):
    pass


def load_config(path, build):
    data = read_toml(path, "configuration", ConfigError)
    if set(data) != {"corner"} or not isinstance(data["corner"], list) or not data["corner"]:
        raise ConfigError(f"configuration {path}: needs [[corner]] tables and nothing else")
    entries = []
    for number, entry in enumerate(data["corner"], start=1):
        if not isinstance(entry, dict) or set(entry) != {"file", "netlists", "shifts"} \
                or not all(isinstance(value, str) and value for value in entry.values()):
            raise ConfigError(f"configuration {path}: corner {number} needs the paths file, netlists and shifts")
        entries.append({key: Path(value.replace("{build}", str(build))) for key, value in entry.items()})
    return entries


def kit_paths():
    root = Path(os.environ.get("PDK_ROOT") or "/opt/pdk") / "sky130A"
    models = root / "libs.tech" / "combined" / "sky130.lib.spice"
    netlist = root / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    for path in (models, netlist):
        if not path.is_file():
            raise ConfigError(f"no kit file at {path}")
    return models, netlist


def temperature_lines(corners):
    lines = []
    for corner in corners:
        for what, value in (("stress temperature", corner.temperature_c),
                            ("kit corner temperature", levels.kit_conditions(corner.kit_corner)[1])):
            inside = MODEL_LOW_C <= value <= MODEL_HIGH_C
            lines.append(f"{corner.name}: {what} {value:g} C "
                         + ("lies inside -40 to 125 C" if inside else
                            "lies outside -40 to 125 C, so its shifts are model extrapolation"))
    return lines


def audit(entries, build):
    models, kit_netlist = kit_paths()
    corners = [read_corner(entry["file"]) for entry in entries]
    names = [corner.name for corner in corners]
    if len(set(names)) != len(names):
        raise ConfigError(f"a corner is configured twice: {names}")

    # one operating-point deck for each kit corner holds every cell at every vector
    subckts = {}
    gate_low = {}
    for kit_corner in dict.fromkeys(corner.kit_corner for corner in corners):
        section, temperature, voltage = levels.kit_conditions(kit_corner)
        cells = {}
        for corner in corners:
            if corner.kit_corner != kit_corner:
                continue
            for cell in corner.cells:
                if cell not in subckts:
                    subckts[cell] = read_subckt(kit_netlist, cell)
                inputs = list(corner.duty[cell])
                known = cells.setdefault(cell, inputs)
                if sorted(known) != sorted(inputs):
                    raise ConfigError(f"{cell}: the corners give duty factors for different pins")
        for cell, inputs in cells.items():
            levels.pin_roles(subckts[cell], inputs)
        order = list(cells)
        voltages = levels.simulate([(subckts[cell], cells[cell]) for cell in order], models, section, temperature,
                                   voltage, Path(build) / "audit" / kit_corner)
        for corner in corners:
            if corner.kit_corner != kit_corner:
                continue
            for cell in corner.cells:
                gate_low[corner.name, cell] = levels.low_probability(subckts[cell], cells[cell], corner.duty[cell],
                                                                     voltages, order.index(cell), voltage)

    rows = []
    for corner, entry in zip(corners, entries):
        for cell in corner.cells:
            figures = device_figures(corner, subckts[cell], gate_low[corner.name, cell])
            rows += compare_cell(corner, subckts[cell], figures, entry["netlists"] / f"{cell}.sp",
                                 entry["shifts"] / f"{cell}.shifts.csv")
    return corners, rows


def write_reports(folder, corners, rows):
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "audit.csv", "w", newline="", encoding="utf-8") as handle:
        writer = csv.writer(handle)
        writer.writerow(CSV_COLUMNS)
        for row in rows:
            writer.writerow([row.corner, row.cell, row.device, row.quantity, f"{row.written_mv:.6f}",
                             f"{row.reference_mv:.6f}", f"{row.difference_mv:.6f}", f"{row.bound_mv:.6f}"])

    failing = [row for row in rows if not row.passed]
    lines = ["Shift audit of the written netlists and shift tables", "", ASSUMPTION, STACKED, ""]
    lines += temperature_lines(corners)
    lines.append("")
    for corner in corners:
        devices = sum(1 for row in rows if row.corner == corner.name and row.quantity == "source")
        cells = f"{len(corner.cells)} cell" + ("s" if len(corner.cells) != 1 else "")
        lines.append(f"{corner.name} ({corner.path}): {devices} devices in {cells}, bound "
                     f"{corner.bound_mv('nmos'):g} mV (nMOS) and {corner.bound_mv('pmos'):g} mV (pMOS)")
    lines.append("")
    for quantity in QUANTITIES:
        chosen = [row for row in rows if row.quantity == quantity]
        top = worst(chosen)
        lines.append(f"worst {quantity}: {top.corner} {top.cell} {top.device} written {top.written_mv:.6f} mV, "
                     f"audit {top.reference_mv:.6f} mV, difference {top.difference_mv * 1e3:.3f} uV "
                     f"({100 * top.ratio:.2f}% of the bound)")
    lines.append("")
    for row in failing:
        lines.append(f"past the bound: {row.corner} {row.cell} {row.device} {row.quantity} written "
                     f"{row.written_mv:.6f} mV, audit {row.reference_mv:.6f} mV, differs by "
                     f"{row.difference_mv:.6f} mV against {row.bound_mv:g} mV")
    verdict = (f"AUDIT FAIL: {len(failing)} of {len(rows)} figures past the bound" if failing
               else f"AUDIT PASS: {len(rows)} of {len(rows)} figures within the bound")
    lines.append(verdict)
    (folder / "audit.txt").write_text("\n".join(lines) + "\n", encoding="utf-8")
    return lines, failing


def main(argv=None):
    parser = argparse.ArgumentParser(description="independent audit of the threshold shifts of the aged corners")
    parser.add_argument("config")
    parser.add_argument("--build", default="build")
    options = parser.parse_args(argv)
    started = time.monotonic()
    try:
        entries = load_config(options.config, options.build)
        corners, rows = audit(entries, options.build)
        lines, failing = write_reports(Path(options.build) / "report", corners, rows)
    except (ConfigError, CornerError, LevelError, OccupancyError, WrittenError, NetlistError, OSError) as error:
        print(f"audit: {error}", file=sys.stderr)
        print("AUDIT FAIL: the audit could not run", file=sys.stderr)
        return 2
    for line in lines:
        if line.startswith(("worst", "past the bound", "AUDIT")):
            print(f"audit: {line}" if not line.startswith("AUDIT") else line)
    print(f"audit: {len(rows)} figures in {time.monotonic() - started:.0f} s")
    return 1 if failing else 0


if __name__ == "__main__":
    sys.exit(main())
