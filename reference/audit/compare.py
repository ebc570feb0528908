import math
from dataclasses import dataclass

from .occupancy import mean_occupancy
from .written import WrittenError, read_netlist, read_shift_table


@dataclass
class Row:
    corner: str
    cell: str
    device: str
    quantity: str
    written_mv: float
    reference_mv: float
    bound_mv: float

    @property
    def difference_mv(self):
        return self.written_mv - self.reference_mv

    @property
    def ratio(self):
        return abs(self.difference_mv) / self.bound_mv

    @property
    def passed(self):
        return abs(self.difference_mv) <= self.bound_mv


def device_figures(corner, subckt, gate_low):
    """duty factor, occupancy, N_c, eta, mean and sigma of every device, in mV"""
    occupancy = {}
    figures = {}
    for device in subckt.devices:
        polarity = "pmos" if device.pmos else "nmos"
        # NBTI stresses a pMOS with its gate low, PBTI an nMOS with its gate high
        duty = gate_low[device.gate] if device.pmos else 1 - gate_low[device.gate]
        duty = min(max(duty, 0.0), 1.0)
        if duty not in occupancy:
            occupancy[duty] = mean_occupancy(corner.traps, duty, corner.time_s)
        defects = corner.defects[polarity]
        area = device.width_um * device.length_um
        occupied = defects.n_ot_per_um2 * area * occupancy[duty]
        eta = defects.eta0_mv_um2 / area
        figures[device.name] = {"polarity": polarity, "duty": duty, "occupancy": occupancy[duty],
                                "n_c": occupied, "eta_mv": eta, "mu_mv": occupied * eta,
                                "sigma_mv": math.sqrt(2 * occupied * eta * eta + defects.sigma0_mv ** 2)}
    return figures


def compare_cell(corner, subckt, figures, netlist_path, table_path):
    rows = []
    table = read_shift_table(table_path)
    ports, devices, sources = read_netlist(netlist_path, subckt.name)
    if ports != subckt.ports:
        raise WrittenError(f"{netlist_path}: ports {ports} differ from the kit's {subckt.ports}")

    kit_names = [device.name for device in subckt.devices]
    extra = sorted(set(table) - set(kit_names))
    if extra:
        raise WrittenError(f"{table_path}: devices {extra} are not in the kit netlist of {subckt.name}")
    extra = sorted(set(devices) - set(kit_names))
    if extra:
        raise WrittenError(f"{netlist_path}: devices {extra} are not in the kit netlist of {subckt.name}")
    wanted = {f"Vbti_{name}" for name in kit_names}
    extra = sorted(set(sources) - wanted)
    if extra:
        raise WrittenError(f"{netlist_path}: sources {extra} belong to no device")

    for device in subckt.devices:
        expected = figures[device.name]
        bound = corner.bound_mv(expected["polarity"])

        # shift table
        if device.name not in table:
            raise WrittenError(f"{table_path}: no row for device {device.name}")
        entry = table[device.name]
        if entry["polarity"] != expected["polarity"] \
                or not math.isclose(entry["w_um"], device.width_um, rel_tol=1e-5) \
                or not math.isclose(entry["l_um"], device.length_um, rel_tol=1e-5):
            raise WrittenError(f"{table_path}: device {device.name} differs from the kit netlist in polarity, W or L")
        for quantity in ("mu_mv", "sigma_mv"):
            rows.append(Row(corner.name, subckt.name, device.name, quantity.removesuffix("_mv"), entry[quantity],
                            expected[quantity], bound))

        # the Monte Carlo draws from N_c and eta, so they and the duty factor and
        # occupancy behind them are held to the same bound, each as the mean
        # shift that it gives
        defects = corner.defects[expected["polarity"]]
        per_occupancy = defects.n_ot_per_um2 * defects.eta0_mv_um2
        if not 0 <= entry["duty"] <= 1:
            raise WrittenError(f"{table_path}: duty factor {entry['duty']} of {device.name} is outside [0, 1]")
        rows.append(Row(corner.name, subckt.name, device.name, "duty",
                        per_occupancy * mean_occupancy(corner.traps, entry["duty"], corner.time_s),
                        per_occupancy * expected["occupancy"], bound))
        rows.append(Row(corner.name, subckt.name, device.name, "occupancy", per_occupancy * entry["occupancy"],
                        per_occupancy * expected["occupancy"], bound))
        rows.append(Row(corner.name, subckt.name, device.name, "n_c", entry["n_c"] * expected["eta_mv"],
                        expected["mu_mv"], bound))
        rows.append(Row(corner.name, subckt.name, device.name, "eta", entry["eta_mv"] * expected["n_c"],
                        expected["mu_mv"], bound))

        # netlist: the device's gate moved to bti_NAME, fed from the kit gate net
        if device.name not in devices:
            raise WrittenError(f"{netlist_path}: device {device.name} is missing")
        node = f"bti_{device.name}"
        written = devices[device.name]
        kit_line = [device.drain, node, device.source, device.bulk, device.model] + device.rest.split()
        if written != kit_line:
            raise WrittenError(f"{netlist_path}: device {device.name} is not the kit's device with its gate on {node}")
        source = sources.get(f"Vbti_{device.name}")
        if source is None:
            raise WrittenError(f"{netlist_path}: device {device.name} has no gate source")
        if (source.positive, source.negative) != (node, device.gate):
            raise WrittenError(f"{netlist_path}: source {source.name} runs from {source.positive} to "
                               f"{source.negative}, not from {node} to {device.gate}")
        # a positive shift raises the threshold magnitude of either polarity
        sign = 1 if device.pmos else -1
        rows.append(Row(corner.name, subckt.name, device.name, "source", source.value_v * 1e3,
                        sign * expected["mu_mv"], bound))
    return rows


def worst(rows):
    if not rows:
        raise WrittenError("no figure was compared")
    return max(rows, key=lambda row: row.ratio)
