import csv
import math
from dataclasses import dataclass

from mc.netlist import NetlistError, logical_lines, spice_number


class WrittenError(Exception):
    pass


@dataclass
class Source:
    name: str
    positive: str
    negative: str
    value_v: float


# device lines and gate sources of a written aged netlist
def read_netlist(path, cell):
    try:
        with open(path, encoding="utf-8") as handle:
            lines = logical_lines(handle.read())
    except OSError as error:
        raise WrittenError(f"cannot read netlist {path}: {error.strerror}") from None
    except NetlistError as error:
        raise WrittenError(f"{path}: {error}") from None

    starts = [k for k, line in enumerate(lines) if line.split()[0].lower() == ".subckt"]
    if len(starts) != 1 or len(lines[starts[0]].split()) < 2 or lines[starts[0]].split()[1] != cell:
        raise WrittenError(f"{path}: does not hold exactly one subcircuit, {cell}")
    ports = lines[starts[0]].split()[2:]
    devices, sources = {}, {}
    for line in lines[starts[0] + 1:]:
        words = line.split()
        kind = words[0][0].upper()
        if words[0].lower() == ".ends":
            break
        if kind == "X" and len(words) >= 8:
            if words[0] in devices:
                raise WrittenError(f"{path}: device {words[0]} repeated")
            devices[words[0]] = words[1:]
        elif kind == "V" and len(words) == 5 and words[3].upper() == "DC":
            try:
                value = spice_number(words[4])
            except NetlistError as error:
                raise WrittenError(f"{path}: source {words[0]}: {error}") from None
            if words[0] in sources:
                raise WrittenError(f"{path}: source {words[0]} repeated")
            sources[words[0]] = Source(words[0], words[1], words[2], value)
        else:
            raise WrittenError(f"{path}: '{line}' is neither a transistor nor a DC gate source")
    else:
        raise WrittenError(f"{path}: no .ends")
    return ports, devices, sources


SHIFT_COLUMNS = ["device", "polarity", "w_um", "l_um", "duty", "occupancy", "n_c", "eta_mv", "mu_mv", "sigma_mv"]


def read_shift_table(path):
    try:
        with open(path, encoding="utf-8", newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise WrittenError(f"cannot read shift table {path}: {error.strerror}") from None
    if not rows or rows[0] != SHIFT_COLUMNS:
        raise WrittenError(f"{path}: header is not {','.join(SHIFT_COLUMNS)}")
    table = {}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(SHIFT_COLUMNS):
            raise WrittenError(f"{path}:{number}: {len(row)} fields, {len(SHIFT_COLUMNS)} expected")
        entry = dict(zip(SHIFT_COLUMNS, row))
        if entry["polarity"] not in ("nmos", "pmos"):
            raise WrittenError(f"{path}:{number}: polarity '{entry['polarity']}' is neither nmos nor pmos")
        try:
            for key in SHIFT_COLUMNS[2:]:
                entry[key] = float(entry[key])
        except ValueError:
            raise WrittenError(f"{path}:{number}: a field is not a number") from None
        if not all(math.isfinite(entry[key]) for key in SHIFT_COLUMNS[2:]):
            raise WrittenError(f"{path}:{number}: a field is not finite")
        if entry["device"] in table:
            raise WrittenError(f"{path}:{number}: device {entry['device']} repeated")
        table[entry["device"]] = entry
    if not table:
        raise WrittenError(f"{path}: no device rows")
    return table
