import subprocess

import numpy as np

from mc.decks import SPICEINIT, Run, canonical_deck, deck_key, parse_output, result_names, run_timing
from mc.netlist import read_subckt
from mc.runner import Pool
from mc.setup import Arc, Cell, Environment, kit_root

CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"
THRESHOLDS = {"input_threshold_pct_rise": 0.5, "input_threshold_pct_fall": 0.5, "output_threshold_pct_rise": 0.5,
              "output_threshold_pct_fall": 0.5, "slew_lower_threshold_pct_rise": 0.2,
              "slew_upper_threshold_pct_rise": 0.8, "slew_lower_threshold_pct_fall": 0.2,
              "slew_upper_threshold_pct_fall": 0.8}
TRANSIENT = {"start_ps": 20.0, "margin": 4.0, "floor_ps": 50.0, "edge_fraction": 0.01, "fine_edge_fraction": 0.01}


def setup():
    root = kit_root()
    subckt = read_subckt(root / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice", CELL)
    environment = Environment(str(root / "libs.tech/combined/sky130.lib.spice"), "tt", 25.0, 1.8, THRESHOLDS, 1.0,
                              "test")
    count = len(subckt.devices)
    supplies = {"KAPWR": 1.8, "VGND": 0.0, "VNB": 0.0, "VPB": 1.8, "VPWR": 1.8}
    cell = Cell(CELL, subckt, ["A"], ["Y"], supplies, {"": (np.zeros(count), np.ones(count))}, np.zeros((2, count)),
                np.zeros((2, count)), np.zeros((2, count)), None, [])
    arc = Arc(CELL, "A", "Y", "negative_unate", {}, [], 0.05, 0.01)
    return environment, cell, arc


def make_run(environment, cell, arc, sample, slew_ns, load_pf, seed):
    means = {"cell_rise": 0.03, "cell_fall": 0.03, "rise_transition": 0.04, "fall_transition": 0.03}
    timing = run_timing(environment, TRANSIENT, slew_ns, [means])
    shifts = np.random.default_rng(seed).normal(0.03, 0.02, size=(2, len(cell.subckt.devices)))
    run = Run(cell, arc, 0, sample, slew_ns, load_pf, list(shifts), timing)
    run.key = deck_key(canonical_deck(run, environment), environment.identity)
    return run


def test_fresh_batch_deck_gives_the_altered_result(tmp_path):
    environment, cell, arc = setup()
    # the second run differs from the first in every altered value
    first = make_run(environment, cell, arc, 0, 0.05, 0.01, seed=1)
    second = make_run(environment, cell, arc, 1, 0.08, 0.014, seed=2)
    names = result_names(2)
    altered = Pool(tmp_path / "run", environment, 1).simulate(0, [first, second])

    folder = tmp_path / "fresh"
    folder.mkdir()
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(canonical_deck(second, environment))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0
    fresh = parse_output(done.stdout + done.stderr, names)[""]

    assert altered[first.key]["c0_cell_fall"] != altered[second.key]["c0_cell_fall"]
    for name in names:
        if name.endswith(("_cell_rise", "_cell_fall", "_span")):
            assert abs(fresh[name] - altered[second.key][name]) < 1e-16, name
