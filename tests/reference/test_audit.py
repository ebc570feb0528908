import math
import shutil
from pathlib import Path

import pytest

from audit import levels
from audit.compare import Row, compare_cell, device_figures, worst
from audit.corner import CornerError, read_corner
from audit.levels import LevelError
from audit.occupancy import OccupancyError, mean_occupancy
from audit.written import WrittenError
from mc.netlist import read_subckt

ROOT = Path(__file__).resolve().parents[2]
CORNERS = ROOT / "tests" / "cases" / "corners"
HAND = ROOT / "tests" / "cases" / "netlist" / "hand.spice"
AND2 = ROOT / "tests" / "cases" / "netlist" / "and2.spice"
DEFAULT = read_corner(ROOT / "corners" / "tt_025C_1v80_aged.toml")
TEN_YEARS = 315576000.0


def traps(**changes):
    value = dict(DEFAULT.traps)
    value.update(changes)
    return value


# occupancy

def test_occupancy_is_zero_at_time_zero():
    assert mean_occupancy(DEFAULT.traps, 0.5, 0.0) == 0.0


def test_occupancy_at_df0_symmetric_ranges_is_one_half():
    # with DF 0 only the relaxed constants act; over equal ranges tau_c / tau_e
    # is symmetric in log, so the settled occupancy averages to exactly 1/2
    assert mean_occupancy(traps(emission_relax=(1.0, 2.0), capture_relax=(1.0, 2.0)), 0.0, 1e6) \
        == pytest.approx(0.5, abs=1e-9)


def test_occupancy_at_df1_is_the_ratio_of_the_stress_rates():
    # at DF 1 with no scatter, capture 1/(0.1 tau) against emission 1/(100 tau)
    assert mean_occupancy(traps(half_width=0.0), 1.0, 1e15) == pytest.approx(10 / 10.01, abs=1e-9)


def test_occupancy_at_df0_short_time_is_the_capture_rate_times_time():
    corner = traps(emission_relax=(3.0, 10.0))
    expected = 1.0 * (1e-9 - 1e-15) / (6 * math.log(10))
    assert mean_occupancy(corner, 0.0, 1.0) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("duty, expected", [(0.0, 0.004), (0.01, 0.134), (0.05, 0.351)])
def test_occupancy_near_df0_at_ten_years(duty, expected):
    assert mean_occupancy(DEFAULT.traps, duty, TEN_YEARS) == pytest.approx(expected, abs=1e-3)


def test_occupancy_rises_with_duty_and_time():
    assert mean_occupancy(DEFAULT.traps, 0.6, TEN_YEARS) > mean_occupancy(DEFAULT.traps, 0.5, TEN_YEARS)
    assert mean_occupancy(DEFAULT.traps, 0.5, 2 * TEN_YEARS) > mean_occupancy(DEFAULT.traps, 0.5, TEN_YEARS)


@pytest.mark.parametrize("duty, time_s", [(1.01, 1.0), (-0.01, 1.0), (0.5, -1.0), (0.5, math.inf)])
def test_occupancy_refuses_bad_duty_or_time(duty, time_s):
    with pytest.raises(OccupancyError):
        mean_occupancy(DEFAULT.traps, duty, time_s)


def test_occupancy_refuses_a_reversed_range():
    with pytest.raises(OccupancyError):
        mean_occupancy(traps(capture_relax=(15.0, 9.0)), 0.5, 1.0)


# corner files

@pytest.mark.parametrize("name", ["garbled", "missing_key", "duty_above_one", "duty_not_number", "eta0_negative",
                                  "n_ot_zero", "negative_time", "sigma0_negative", "trap_range", "unknown_key",
                                  "duty_unknown_cell"])
def test_corner_refuses_a_garbled_file(name):
    with pytest.raises(CornerError):
        read_corner(CORNERS / f"{name}.toml")


def test_corner_refuses_a_missing_file(tmp_path):
    with pytest.raises(CornerError):
        read_corner(tmp_path / "absent.toml")


def test_corner_refuses_a_fresh_corner():
    with pytest.raises(CornerError, match="fresh"):
        read_corner(ROOT / "corners" / "tt_025C_1v80.toml")


def test_bound_is_n_ot_eta0_over_a_thousand():
    assert DEFAULT.bound_mv("pmos") == pytest.approx(0.05)


# levels

def test_kit_conditions():
    assert levels.kit_conditions("tt_025C_1v80") == ("tt", 25.0, 1.8)
    assert levels.kit_conditions("ss_n40C_1v60") == ("ss", -40.0, 1.6)
    with pytest.raises(LevelError):
        levels.kit_conditions("nokit")


def and_voltages():
    # hand_and2 at each vector: nd low only with A and B high
    voltages = {}
    for number, (a, b) in enumerate(levels.vectors(["A", "B"])):
        voltages[f"xc0v{number}.nd"] = 0.0 if (a and b) else 1.8
        voltages[f"out_xc0v{number}_x"] = 1.8 if (a and b) else 0.0
    return voltages


def test_low_probability_of_an_internal_net():
    cell = read_subckt(AND2, "hand_and2")
    low = levels.low_probability(cell, ["A", "B"], {"A": 0.9, "B": 0.5}, and_voltages(), 0, 1.8)
    assert low["nd"] == pytest.approx(0.1 * 0.5)
    assert low["A"] == 0.9 and low["B"] == 0.5


def test_a_gate_net_between_the_rails_fails():
    voltages = and_voltages()
    voltages["xc0v1.nd"] = 0.9
    cell = read_subckt(AND2, "hand_and2")
    with pytest.raises(LevelError, match="between the rails"):
        levels.low_probability(cell, ["A", "B"], {"A": 0.5, "B": 0.5}, voltages, 0, 1.8)


def test_a_missing_net_fails():
    cell = read_subckt(AND2, "hand_and2")
    voltages = and_voltages()
    del voltages["xc0v3.nd"]
    with pytest.raises(LevelError, match="not in the operating point"):
        levels.low_probability(cell, ["A", "B"], {"A": 0.5, "B": 0.5}, voltages, 0, 1.8)


def test_an_input_without_duty_factor_fails():
    nand = read_subckt(HAND, "hand_nand2")
    with pytest.raises(LevelError, match="no duty factor"):
        levels.pin_roles(nand, ["A"])


def test_raw_file_garbled_or_missing(tmp_path):
    with pytest.raises(LevelError):
        levels.read_raw(tmp_path / "absent.raw")
    (tmp_path / "bad.raw").write_text("Title: x\nVariables:\n\t0\tv(a)\tvoltage\nValues:\n 0\tnot-a-number\n")
    with pytest.raises(LevelError):
        levels.read_raw(tmp_path / "bad.raw")
    (tmp_path / "good.raw").write_text("Title: x\nVariables:\n\t0\tv(a)\tvoltage\n\t1\tv(x1.b#)\tvoltage\n"
                                       "Values:\n 0\t1.8\n\t0.0\n")
    assert levels.read_raw(tmp_path / "good.raw") == {"a": 1.8, "x1.b#": 0.0}


def test_operating_point_of_inputiso0n_1(tmp_path):
    from shift_audit import kit_paths
    models, netlist = kit_paths()
    cell = read_subckt(netlist, "sky130_fd_sc_hd__lpflow_inputiso0n_1")
    voltages = levels.simulate([(cell, ["A", "SLEEP_B"])], models, "tt", 25.0, 1.8, tmp_path)
    low = levels.low_probability(cell, ["A", "SLEEP_B"], {"A": 0.9, "SLEEP_B": 0.5}, voltages, 0, 1.8)
    # the internal net is A nand SLEEP_B
    assert low["a_59_75#"] == pytest.approx(0.1 * 0.5)


# comparison

def write_case(folder, corner, subckt, figures, change=None):
    change = change or {}
    lines = ["device,polarity,w_um,l_um,duty,occupancy,n_c,eta_mv,mu_mv,sigma_mv"]
    netlist = [f".subckt {subckt.name} {' '.join(subckt.ports)}"]
    for device in subckt.devices:
        entry = dict(figures[device.name])
        for (name, quantity), value in change.items():
            if name == device.name and quantity in entry:
                entry[quantity] += value
        lines.append(f"{device.name},{entry['polarity']},{device.width_um},{device.length_um},{entry['duty']},"
                     f"{entry['occupancy']},{entry['n_c']},{entry['eta_mv']},{entry['mu_mv']!r},"
                     f"{entry['sigma_mv']!r}")
        netlist.append(f"{device.name} {device.drain} bti_{device.name} {device.source} {device.bulk} "
                       f"{device.model} {device.rest}")
    for device in subckt.devices:
        value = figures[device.name]["mu_mv"] * (1 if device.pmos else -1) + change.get((device.name, "source"), 0)
        netlist.append(f"Vbti_{device.name} bti_{device.name} {device.gate} DC {value * 1e-3!r}")
    netlist.append(".ends")
    (folder / f"{subckt.name}.shifts.csv").write_text("\n".join(lines) + "\n")
    (folder / f"{subckt.name}.sp").write_text("\n".join(netlist) + "\n")
    return folder / f"{subckt.name}.sp", folder / f"{subckt.name}.shifts.csv"


@pytest.fixture
def nand_case():
    nand = read_subckt(HAND, "hand_nand2")
    low = {"A": 0.5, "B": 0.5, "Y": 0.25, "mid": 0.5}
    return nand, device_figures(DEFAULT, nand, low)


def test_device_figures_by_hand(nand_case):
    nand, figures = nand_case
    occupancy = mean_occupancy(DEFAULT.traps, 0.5, TEN_YEARS)
    # X0 is a 1 x 0.15 um pMOS with its gate on A
    n_c = 200 * 0.15 * occupancy
    eta = 0.25 / 0.15
    assert figures["X0"]["mu_mv"] == pytest.approx(n_c * eta)
    assert figures["X0"]["sigma_mv"] == pytest.approx(math.sqrt(2 * n_c * eta ** 2 + 100))
    # the mean shift is N_ot eta0 P_c whatever the area
    assert figures["X2"]["mu_mv"] == pytest.approx(200 * 0.25 * occupancy)


def test_pmos_and_nmos_duty_factors(nand_case):
    nand = nand_case[0]
    figures = device_figures(DEFAULT, nand, {"A": 0.9, "B": 0.2, "Y": 0.25, "mid": 0.5})
    assert figures["X0"]["duty"] == 0.9
    assert figures["X2"]["duty"] == pytest.approx(0.1)
    assert figures["X3"]["duty"] == pytest.approx(0.8)


def test_a_clean_case_passes(tmp_path, nand_case):
    nand, figures = nand_case
    rows = compare_cell(DEFAULT, nand, figures, *write_case(tmp_path, DEFAULT, nand, figures))
    assert len(rows) == 4 * 7 and all(row.passed for row in rows)
    assert max(row.ratio for row in rows) < 1e-6


@pytest.mark.parametrize("quantity", ["mu_mv", "sigma_mv", "source", "n_c", "eta_mv", "occupancy"])
@pytest.mark.parametrize("fraction, passed", [(0.99, True), (1.01, False), (-0.99, True), (-1.01, False)])
def test_bound_on_each_side(tmp_path, nand_case, quantity, fraction, passed):
    nand, figures = nand_case
    # each change moves the mean shift that the item gives by the fraction of 50 uV
    per_mv = {"n_c": 1 / figures["X1"]["eta_mv"], "eta_mv": 1 / figures["X1"]["n_c"], "occupancy": 1 / 50.0}
    change = fraction * 0.05 * per_mv.get(quantity, 1.0)
    paths = write_case(tmp_path, DEFAULT, nand, figures, {("X1", quantity): change})
    rows = compare_cell(DEFAULT, nand, figures, *paths)
    name = quantity.removesuffix("_mv")
    (row,) = [row for row in rows if row.device == "X1" and row.quantity == name]
    assert row.passed is passed
    assert row.difference_mv == pytest.approx(fraction * 0.05, rel=1e-6)


@pytest.mark.parametrize("change, passed", [(1e-7, True), (-1e-7, True), (0.01, False), (-0.01, False)])
def test_duty_factor_as_the_mean_shift_it_gives(tmp_path, nand_case, change, passed):
    nand, figures = nand_case
    paths = write_case(tmp_path, DEFAULT, nand, figures, {("X1", "duty"): change})
    rows = compare_cell(DEFAULT, nand, figures, *paths)
    (row,) = [row for row in rows if row.device == "X1" and row.quantity == "duty"]
    duty = figures["X1"]["duty"]
    expected = 50 * (mean_occupancy(DEFAULT.traps, duty + change, TEN_YEARS)
                     - mean_occupancy(DEFAULT.traps, duty, TEN_YEARS))
    assert row.difference_mv == pytest.approx(expected, rel=1e-6)
    assert row.passed is passed


def test_an_inverted_sign_is_past_the_bound(tmp_path, nand_case):
    nand, figures = nand_case
    paths = write_case(tmp_path, DEFAULT, nand, figures, {("X0", "source"): -2 * figures["X0"]["mu_mv"]})
    rows = compare_cell(DEFAULT, nand, figures, *paths)
    assert worst(rows).device == "X0" and worst(rows).quantity == "source"
    assert worst(rows).difference_mv == pytest.approx(-2 * figures["X0"]["mu_mv"])


def test_worst_in_both_orders():
    small = Row("c", "cell", "X0", "mu", 1.01, 1.0, 0.05)
    large = Row("c", "cell", "X1", "mu", 0.9, 1.0, 0.05)
    assert worst([small, large]) is large
    assert worst([large, small]) is large
    with pytest.raises(WrittenError):
        worst([])


def test_a_device_without_source_fails(tmp_path, nand_case):
    nand, figures = nand_case
    netlist, table = write_case(tmp_path, DEFAULT, nand, figures)
    netlist.write_text("\n".join(line for line in netlist.read_text().splitlines()
                                 if not line.startswith("Vbti_X3")) + "\n")
    with pytest.raises(WrittenError, match="X3 has no gate source"):
        compare_cell(DEFAULT, nand, figures, netlist, table)


def test_a_source_on_the_wrong_net_fails(tmp_path, nand_case):
    nand, figures = nand_case
    netlist, table = write_case(tmp_path, DEFAULT, nand, figures)
    netlist.write_text(netlist.read_text().replace("Vbti_X3 bti_X3 B", "Vbti_X3 bti_X3 A"))
    with pytest.raises(WrittenError, match="not from bti_X3 to B"):
        compare_cell(DEFAULT, nand, figures, netlist, table)


@pytest.mark.parametrize("damage", ["missing", "header", "number", "row"])
def test_a_missing_or_garbled_shift_table_fails(tmp_path, nand_case, damage):
    nand, figures = nand_case
    netlist, table = write_case(tmp_path, DEFAULT, nand, figures)
    lines = table.read_text().splitlines()
    if damage == "missing":
        table.unlink()
    elif damage == "header":
        table.write_text("\n".join(["device,polarity"] + lines[1:]) + "\n")
    elif damage == "number":
        table.write_text("\n".join(lines[:2] + [lines[2].replace(",pmos,1.0,", ",pmos,wide,")] + lines[3:]) + "\n")
    else:
        table.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(WrittenError):
        compare_cell(DEFAULT, nand, figures, netlist, table)


@pytest.mark.parametrize("damage", ["missing", "value", "ends", "stranger"])
def test_a_missing_or_garbled_netlist_fails(tmp_path, nand_case, damage):
    nand, figures = nand_case
    netlist, table = write_case(tmp_path, DEFAULT, nand, figures)
    text = netlist.read_text()
    if damage == "missing":
        netlist.unlink()
    elif damage == "value":
        netlist.write_text(text.replace("Vbti_X0 bti_X0 A DC ", "Vbti_X0 bti_X0 A DC x"))
    elif damage == "ends":
        netlist.write_text(text.replace(".ends", ""))
    else:
        netlist.write_text(text.replace(".ends", "R1 Y VGND 1k\n.ends"))
    with pytest.raises(WrittenError):
        compare_cell(DEFAULT, nand, figures, netlist, table)


def test_audit_configuration_refuses_garbage(tmp_path):
    from shift_audit import ConfigError, load_config
    (tmp_path / "bad.toml").write_text("[[corner]]\nfile = 'x'\n")
    with pytest.raises(ConfigError):
        load_config(tmp_path / "bad.toml", "build")
    with pytest.raises(ConfigError):
        load_config(tmp_path / "absent.toml", "build")
    assert load_config(ROOT / "reference" / "audit.toml", "here")[0]["netlists"] == \
        Path("here/netlists/tt_025C_1v80_aged")
