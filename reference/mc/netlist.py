import csv
import math
import re
from dataclasses import dataclass


class NetlistError(Exception):
    pass


SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf]?)", text.lower())
    if not match:
        raise NetlistError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIX[match.group(2)]


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    rest: str
    width_um: float
    length_um: float
    pmos: bool


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_subckt(text, cell, source="netlist"):
    lines = logical_lines(text)
    start = [k for k, line in enumerate(lines)
             if line.split()[0].lower() == ".subckt" and len(line.split()) > 1 and line.split()[1] == cell]
    if len(start) != 1:
        raise NetlistError(f"{source}: {len(start)} definitions of subcircuit {cell}")
    header = lines[start[0]].split()
    ports = header[2:]
    devices = []
    for line in lines[start[0] + 1:]:
        words = line.split()
        if words[0].lower() == ".ends":
            break
        if words[0].lower().startswith("."):
            raise NetlistError(f"{source} {cell}: unexpected '{words[0]}' inside the subcircuit")
        if not words[0].upper().startswith("X") or len(words) < 8:
            raise NetlistError(f"{source} {cell}: '{line}' is not a transistor line")
        name, drain, gate, source_net, bulk, model = words[:6]
        parameters = {}
        for word in words[6:]:
            key, equals, value = word.partition("=")
            if not equals:
                raise NetlistError(f"{source} {cell} {name}: parameter '{word}' has no value")
            parameters[key.lower()] = value
        if "w" not in parameters or "l" not in parameters:
            raise NetlistError(f"{source} {cell} {name}: no w or l")
        if "pfet" in model:
            pmos = True
        elif "nfet" in model:
            pmos = False
        else:
            raise NetlistError(f"{source} {cell} {name}: model {model} is neither pfet nor nfet")
        # with .option scale=1e-6 a width of 1e+06u is 1 um
        width, length = spice_number(parameters["w"]), spice_number(parameters["l"])
        if not (width > 0 and length > 0):
            raise NetlistError(f"{source} {cell} {name}: width and length must be positive")
        devices.append(Device(name, drain, gate, source_net, bulk, model, " ".join(words[6:]),
                              width, length, pmos))
    else:
        raise NetlistError(f"{source} {cell}: no .ends")
    if not devices:
        raise NetlistError(f"{source} {cell}: no transistor")
    names = [device.name for device in devices]
    if len(set(names)) != len(names):
        raise NetlistError(f"{source} {cell}: repeated device name")
    return Subckt(cell, ports, devices)


def read_subckt(path, cell):
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read netlist {path}: {error.strerror}") from None
    return parse_subckt(text, cell, str(path))


def source_name(device):
    return "Vbti_" + device.name


def gate_node(device):
    return "bti_" + device.name


def source_value(device, shift_v):
    # a positive shift raises the threshold magnitude of either polarity
    return shift_v if device.pmos else -shift_v


def number_text(value):
    return f"{value:.12g}"


def shifted_text(subckt, name, shift_v):
    lines = [f".subckt {name} {' '.join(subckt.ports)}"]
    for device, shift in zip(subckt.devices, shift_v, strict=True):
        lines.append(f"{device.name} {device.drain} {gate_node(device)} {device.source} {device.bulk} "
                     f"{device.model} {device.rest}")
        lines.append(f"{source_name(device)} {gate_node(device)} {device.gate} DC "
                     f"{number_text(source_value(device, shift))}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


# shift tables

@dataclass
class Shift:
    device: str
    pmos: bool
    width_um: float
    length_um: float
    n_c: float
    eta_v: float
    mu_v: float
    sigma_v: float


COLUMNS = ["device", "polarity", "w_um", "l_um", "duty", "occupancy", "n_c", "eta_mv", "mu_mv", "sigma_mv"]


def read_shifts(path, subckt):
    try:
        with open(path, encoding="utf-8", newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise NetlistError(f"cannot read shift table {path}: {error.strerror}") from None
    if not rows or rows[0] != COLUMNS:
        raise NetlistError(f"{path}: header is not {','.join(COLUMNS)}")
    shifts = {}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(COLUMNS):
            raise NetlistError(f"{path}:{number}: {len(row)} fields, {len(COLUMNS)} expected")
        entry = dict(zip(COLUMNS, row))
        if entry["polarity"] not in ("nmos", "pmos"):
            raise NetlistError(f"{path}:{number}: polarity '{entry['polarity']}'")
        try:
            values = {key: float(entry[key]) for key in ("w_um", "l_um", "n_c", "eta_mv", "mu_mv", "sigma_mv")}
        except ValueError:
            raise NetlistError(f"{path}:{number}: a field is not a number") from None
        if not all(math.isfinite(value) for value in values.values()) or values["n_c"] < 0 \
                or values["eta_mv"] <= 0 or values["mu_mv"] < 0 or values["sigma_mv"] < 0:
            raise NetlistError(f"{path}:{number}: n_c, mu_mv and sigma_mv must be finite and >= 0, eta_mv > 0")
        if entry["device"] in shifts:
            raise NetlistError(f"{path}:{number}: device {entry['device']} repeated")
        shifts[entry["device"]] = Shift(entry["device"], entry["polarity"] == "pmos", values["w_um"],
                                        values["l_um"], values["n_c"], values["eta_mv"] * 1e-3,
                                        values["mu_mv"] * 1e-3, values["sigma_mv"] * 1e-3)
    ordered = []
    for device in subckt.devices:
        if device.name not in shifts:
            raise NetlistError(f"{path}: no row for device {device.name} of {subckt.name}")
        shift = shifts.pop(device.name)
        if shift.pmos != device.pmos or not math.isclose(shift.width_um, device.width_um, rel_tol=1e-6) \
                or not math.isclose(shift.length_um, device.length_um, rel_tol=1e-6):
            raise NetlistError(f"{path}: device {device.name} differs from the netlist in polarity, W or L")
        ordered.append(shift)
    if shifts:
        raise NetlistError(f"{path}: devices {sorted(shifts)} are not in {subckt.name}")
    return ordered
