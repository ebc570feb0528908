import math
import tomllib
from dataclasses import dataclass


class CornerError(Exception):
    pass


POLARITIES = ("nmos", "pmos")


@dataclass
class Defects:
    n_ot_per_um2: float
    eta0_mv_um2: float
    sigma0_mv: float


@dataclass
class Corner:
    path: str
    name: str
    kit_corner: str
    cells: list
    time_s: float
    temperature_c: float
    duty: dict
    defects: dict
    traps: dict

    def bound_mv(self, polarity):
        defects = self.defects[polarity]
        return defects.n_ot_per_um2 * defects.eta0_mv_um2 * 1e-3


def number(value, where, least=None, above=None):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CornerError(f"{where} must be a finite number, not {value!r}")
    if least is not None and value < least:
        raise CornerError(f"{where} must be {least} or more, not {value}")
    if above is not None and value <= above:
        raise CornerError(f"{where} must be above {above}, not {value}")
    return float(value)


def keys(table, where, required):
    if not isinstance(table, dict):
        raise CornerError(f"{where} is not a table")
    missing = [key for key in required if key not in table]
    unknown = sorted(set(table) - set(required))
    if missing or unknown:
        raise CornerError(f"{where}: missing keys {missing}, unknown keys {unknown}")


def decade_range(value, where):
    if not isinstance(value, list) or len(value) != 2:
        raise CornerError(f"{where} must be a list of two decades")
    low, high = (number(entry, where) for entry in value)
    if not low < high:
        raise CornerError(f"{where} must hold its low end first")
    return low, high


def read_toml(path, what, error_type=CornerError):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise error_type(f"cannot read {what} {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise error_type(f"{what} {path}: {error}") from None


def read_corner(path):
    data = read_toml(path, "corner file")
    where = f"corner file {path}"
    if "stress" not in data:
        raise CornerError(f"{where} is a fresh corner, which has no threshold shifts to audit")
    keys(data, where, ["kit_corner", "cells", "stress", "defects", "traps"])

    kit_corner, cells = data["kit_corner"], data["cells"]
    if not isinstance(kit_corner, str) or not kit_corner:
        raise CornerError(f"{where}: kit_corner must be a name")
    if not isinstance(cells, list) or not cells or not all(isinstance(cell, str) for cell in cells) \
            or len(set(cells)) != len(cells):
        raise CornerError(f"{where}: cells must be a list of distinct cell names")

    stress = data["stress"]
    keys(stress, f"{where} [stress]", ["time_s", "temperature_c", "duty"])
    time_s = number(stress["time_s"], f"{where} stress.time_s", least=0)
    temperature = number(stress["temperature_c"], f"{where} stress.temperature_c")
    duty_tables = stress["duty"]
    keys(duty_tables, f"{where} [stress.duty]", cells)
    duty = {}
    for cell in cells:
        pins = duty_tables[cell]
        if not isinstance(pins, dict) or not pins:
            raise CornerError(f"{where}: stress.duty.{cell} must give a duty factor for each input pin")
        duty[cell] = {}
        for pin, value in pins.items():
            value = number(value, f"{where} stress.duty.{cell}.{pin}", least=0)
            if value > 1:
                raise CornerError(f"{where} stress.duty.{cell}.{pin} must lie in [0, 1], not {value}")
            duty[cell][pin] = value

    keys(data["defects"], f"{where} [defects]", list(POLARITIES))
    defects = {}
    for polarity in POLARITIES:
        table = data["defects"][polarity]
        keys(table, f"{where} [defects.{polarity}]", ["n_ot_per_um2", "eta0_mv_um2", "sigma0_mv"])
        defects[polarity] = Defects(number(table["n_ot_per_um2"], f"{where} n_ot_per_um2", above=0),
                                    number(table["eta0_mv_um2"], f"{where} eta0_mv_um2", above=0),
                                    number(table["sigma0_mv"], f"{where} sigma0_mv", least=0))

    traps = data["traps"]
    keys(traps, f"{where} [traps]", ["emission_relax_decades", "capture_relax_decades", "capture_stress_ratio",
                                     "emission_stress_ratio", "half_width_decades"])
    trap_figures = {"emission_relax": decade_range(traps["emission_relax_decades"], f"{where} emission_relax_decades"),
                    "capture_relax": decade_range(traps["capture_relax_decades"], f"{where} capture_relax_decades"),
                    "capture_stress_ratio": number(traps["capture_stress_ratio"], f"{where} capture_stress_ratio",
                                                   above=0),
                    "emission_stress_ratio": number(traps["emission_stress_ratio"], f"{where} emission_stress_ratio",
                                                    above=0),
                    "half_width": number(traps["half_width_decades"], f"{where} half_width_decades", least=0)}

    name = str(path).rsplit("/", 1)[-1].removesuffix(".toml")
    return Corner(str(path), name, kit_corner, cells, time_s, temperature, duty, defects, trap_figures)

