import shutil
from pathlib import Path

import pytest

import report
from plots.inputs import Figure, kit_errors, read_corner, signoff_errors
from plots.summary import ASSUMPTION, summarise, temperature_line

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "report"
KIT = "signoff/opwear/models/reference.tt_025C_1v80.csv"
SIGNOFF = "signoff/opwear/report.json"
MIDPOINTS = "report/tt_025C_1v80_aged.midpoint_errors.csv"
AUDIT = "report/audit.csv"
HISTOGRAMS = ["fresh_vs_kit.png", "aged_vs_direct.png", "audit_differences.png"]


@pytest.fixture
def build(tmp_path):
    shutil.copytree(CASES / "outputs", tmp_path / "build")
    return tmp_path / "build"


def test_report_writes_histograms_and_text(build):
    assert report.main(["--build", str(build)]) == 0
    for name in HISTOGRAMS:
        assert (build / "report" / name).stat().st_size > 0
    text = (build / "report" / "report.txt").read_text()
    assert ASSUMPTION in text
    assert "all: 3 figures, median 10%, worst -12% (-6 ps) at tt_025C_1v80 " in text
    assert "midpoint check, tt_025C_1v80_aged: 2 figures, median 3.25%, worst 5.5% (+1.86 ps)" in text
    assert "all: 10 figures, median 0.007 of the bound, worst 0.2 of the bound" in text
    assert text.count("lie inside -40 to 125 C") == 2


def test_signoff_error_matches_a_hand_calculation(build):
    figures = signoff_errors(build / SIGNOFF, ["tt_025C_1v80_aged"], "signoff")
    first = next(figure for figure in figures if "delay/A-Y/fall" in figure.where)
    assert first.error == pytest.approx(100 * (30.5 - 29.0) / 29.0)
    assert first.where.endswith("delay/A-Y/fall at 650.7 ps and 0.5 fF")
    ranged = next(figure for figure in figures if figure.where.endswith("/between"))
    assert ranged.error == pytest.approx(100 * (43.5 - 44.0) / 44.0)
    assert len(figures) == 3


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_largest_magnitude_in_either_order(order):
    figures = [Figure("", "a", -3.0, "negative"), Figure("", "a", 2.0, "positive")][::order]
    summary = summarise(figures, "case")
    assert summary.worst.where == "negative"
    assert summary.median == pytest.approx(2.5)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_kit_entry_in_either_order(build, order):
    path = build / KIT
    header, *rows = path.read_text().splitlines()
    path.write_text("\n".join([header] + rows[::order]) + "\n")
    worst = summarise(kit_errors(path, "tt_025C_1v80"), "case").worst
    assert worst.where == "tt_025C_1v80 sky130_fd_sc_hd__lpflow_clkinvkapwr_8 A-Y cell_fall index 0 1"
    assert worst.error == pytest.approx(100 * (44 - 50) / 50)


@pytest.mark.parametrize("name, edit", [
    (KIT, None),
    (SIGNOFF, None),
    (MIDPOINTS, None),
    (AUDIT, None),
    (KIT, lambda text: text.replace("kit_ps", "kit")),
    (KIT, lambda text: text.replace(",110,", ",110 ps,")),
    (KIT, lambda text: text.replace(",44,50", ",44,50,1")),
    (KIT, lambda text: text.splitlines()[0] + "\n"),
    (KIT, lambda text: text.replace("cell_rise", "rise_power")),
    (SIGNOFF, lambda text: text.replace('"arcs"', '"timing"')),
    (SIGNOFF, lambda text: text.replace("/tt_025C_1v80_aged_df90/", "/tt_025C_1v80/")),
    (SIGNOFF, lambda text: text.replace("[61.0, 61.0]", "[]")),
    (SIGNOFF, lambda text: text[:-5]),
    (MIDPOINTS, lambda text: text.replace("5.50296", "11.0059")),
    (MIDPOINTS, lambda text: text.replace("5.50296", "-5.50296")),
    (MIDPOINTS, lambda text: text.replace("0.0338", "nan")),
    (MIDPOINTS, lambda text: text.replace("table_ns", "tabled_ns")),
    (AUDIT, lambda text: text.replace("0.0004", "-0.0004")),
    (AUDIT, lambda text: text.replace(",sigma,", ",spread,")),
    (AUDIT, lambda text: text.replace(",0.05\n", ",0\n", 1)),
    (AUDIT, lambda text: text.splitlines()[0] + "\n"),
])
def test_bad_input_fails_naming_the_file(build, capsys, name, edit):
    path = build / name
    if edit:
        path.write_text(edit(path.read_text()))
    else:
        path.unlink()
    assert report.main(["--build", str(build)]) == 1
    assert str(path) in capsys.readouterr().err
    assert not (build / "report" / "report.txt").exists()


@pytest.mark.parametrize("kit_corner, stress, inside", [
    ("tt_025C_1v80", None, True),
    ("ff_n40C_1v95", 125, True),
    ("ff_n45C_1v95", None, False),
    ("tt_025C_1v80", 125.5, False),
    ("ss_130C_1v60", 25, False),
])
def test_temperature_outside_the_model_range_is_extrapolation(tmp_path, kit_corner, stress, inside):
    path = tmp_path / "corner.toml"
    path.write_text(f'kit_corner = "{kit_corner}"\n' + (f"[stress]\ntemperature_c = {stress}\n" if stress else ""))
    line = temperature_line(read_corner(path))
    assert ("MODEL EXTRAPOLATION" not in line) == inside
    assert ("lie inside" in line or "lies inside" in line) == inside


@pytest.mark.parametrize("text", ['kit_corner = "typical"\n', 'kit_corner = "tt_025C_1v80"\n[stress]\ntime_s = 1.0\n'])
def test_corner_without_temperature_fails(build, tmp_path, capsys, text):
    path = tmp_path / "corner.toml"
    path.write_text(text)
    assert report.main(["--build", str(build), "--corner", str(path)]) == 1
    assert str(path) in capsys.readouterr().err
