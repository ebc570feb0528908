import itertools
import os
import subprocess
from pathlib import Path


class LevelError(Exception):
    pass


GROUNDS = {"VGND", "VNB"}
SUPPLIES = {"VPWR", "VPB", "KAPWR"}
SPICEINIT = "* opwear shift audit: no user settings\nset num_threads=1\n"

# a net between these fractions of the supply at an operating point has no level
LOW_LIMIT = 0.1
HIGH_LIMIT = 0.9


# supply and temperature from a kit corner name such as tt_025C_1v80
def kit_conditions(kit_corner):
    parts = kit_corner.split("_")
    try:
        if len(parts) != 3 or not parts[1].endswith("C") or "v" not in parts[2]:
            raise ValueError
        temperature = float(parts[1][:-1].replace("n", "-"))
        volts, hundredths = parts[2].split("v")
        voltage = float(f"{volts}.{hundredths}")
    except ValueError:
        raise LevelError(f"kit corner '{kit_corner}' is not of the form tt_025C_1v80") from None
    return parts[0], temperature, voltage


def pin_roles(subckt, inputs):
    driven = set()
    gates = set()
    for device in subckt.devices:
        driven.update((device.drain, device.source))
        gates.add(device.gate)
    unknown = set(inputs) - set(subckt.ports)
    if unknown:
        raise LevelError(f"{subckt.name}: duty factors for {sorted(unknown)}, which are not its ports")
    outputs = []
    for port in subckt.ports:
        if port in GROUNDS or port in SUPPLIES or port in inputs:
            continue
        if port in gates and port not in driven:
            raise LevelError(f"{subckt.name}: input {port} has no duty factor")
        outputs.append(port)
    if not outputs:
        raise LevelError(f"{subckt.name}: no output port")
    return outputs


def vectors(inputs):
    # entry k of a vector is True where inputs[k] is high
    return list(itertools.product((False, True), repeat=len(inputs)))


def instance(cell_index, vector_index):
    return f"xc{cell_index}v{vector_index}"


def deck_text(cells, models, section, temperature, voltage):
    lines = ["* opwear shift audit: operating point of every cell at every input vector",
             f'.lib "{models}" {section}',
             ".option scale=1e-6",
             f".temp {temperature:g}",
             f"Vsupply vdd 0 DC {voltage:g}"]
    for index, (subckt, inputs) in enumerate(cells):
        name = f"audit{index}"
        lines.append(f".subckt {name} {' '.join(subckt.ports)}")
        for device in subckt.devices:
            lines.append(f"{device.name} {device.drain} {device.gate} {device.source} {device.bulk} "
                         f"{device.model} {device.rest}")
        lines.append(".ends")
        for number, vector in enumerate(vectors(inputs)):
            label = instance(index, number)
            nodes = []
            for port in subckt.ports:
                if port in GROUNDS:
                    nodes.append("0")
                elif port in SUPPLIES:
                    nodes.append("vdd")
                elif port in inputs:
                    node = f"in_{label}_{port}"
                    level = voltage if vector[inputs.index(port)] else 0.0
                    lines.append(f"V{node} {node} 0 DC {level:g}")
                    nodes.append(node)
                else:
                    nodes.append(f"out_{label}_{port}")
            lines.append(f"{label} {' '.join(nodes)} {name}")
    lines += [".control", "set filetype=ascii", "op", "write levels.raw all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_raw(path):
    try:
        text = Path(path).read_text(encoding="utf-8", errors="replace")
    except OSError as error:
        raise LevelError(f"cannot read {path}: {error.strerror}") from None
    lines = text.splitlines()
    try:
        start = lines.index("Variables:")
        values_at = lines.index("Values:")
    except ValueError:
        raise LevelError(f"{path}: no Variables or Values section") from None
    names = []
    for line in lines[start + 1:values_at]:
        fields = line.split()
        if len(fields) != 3:
            raise LevelError(f"{path}: unparsed variable line '{line}'")
        name = fields[1].lower()
        names.append(name[2:-1] if name.startswith("v(") and name.endswith(")") else name)
    numbers = []
    for line in lines[values_at + 1:]:
        fields = line.split()
        if not fields:
            continue
        try:
            numbers.append(float(fields[-1]))
        except ValueError:
            raise LevelError(f"{path}: unparsed value line '{line}'") from None
    if len(numbers) != len(names):
        raise LevelError(f"{path}: {len(names)} variables but {len(numbers)} values")
    return dict(zip(names, numbers))


def simulate(cells, models, section, temperature, voltage, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "levels.sp").write_text(deck_text(cells, models, section, temperature, voltage))
    raw = folder / "levels.raw"
    if raw.exists():
        raw.unlink()
    try:
        done = subprocess.run(["ngspice", "-b", "levels.sp"], cwd=folder, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL, env=dict(os.environ, OMP_NUM_THREADS="1"))
    except OSError as error:
        raise LevelError(f"ngspice cannot be run: {error}") from None
    (folder / "levels.log").write_text(done.stdout + done.stderr)
    errors = [line for line in (done.stdout + done.stderr).splitlines() if line.lower().startswith("error")]
    if done.returncode != 0 or errors:
        raise LevelError(f"ngspice failed on the operating points (log {folder / 'levels.log'}): "
                         f"{errors[0] if errors else 'exit status ' + str(done.returncode)}")
    return read_raw(raw)


def level(voltages, node, voltage, where):
    if node not in voltages:
        raise LevelError(f"{where}: net {node} is not in the operating point")
    value = voltages[node] / voltage
    if LOW_LIMIT < value < HIGH_LIMIT:
        raise LevelError(f"{where}: net {node} sits at {voltages[node]:.3f} V, between the rails")
    return value >= HIGH_LIMIT


def low_probability(subckt, inputs, duty, voltages, cell_index, voltage):
    """probability that each gate net of the cell is low, with the inputs independent
    and each input low for its duty factor"""
    gates = dict.fromkeys(device.gate for device in subckt.devices)
    probability = {}
    for gate in gates:
        if gate in inputs:
            probability[gate] = duty[gate]
        else:
            probability[gate] = 1.0 if gate in GROUNDS else 0.0
    for number, vector in enumerate(vectors(inputs)):
        weight = 1.0
        for pin, high in zip(inputs, vector):
            weight *= (1 - duty[pin]) if high else duty[pin]
        label = instance(cell_index, number)
        for gate in gates:
            if gate in inputs or gate in GROUNDS or gate in SUPPLIES:
                continue
            node = (f"out_{label}_{gate}" if gate in subckt.ports else f"{label}.{gate}").lower()
            if not level(voltages, node, voltage, f"{subckt.name} vector {number}"):
                probability[gate] += weight
    return probability
