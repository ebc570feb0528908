import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tests" / "sta"))
import cell_path
import trim_library
from cell_path import PathError, Stage, cell_stages, netlist_text, parse_output, problems

CASE = ROOT / "tests" / "cases" / "liberty" / "inputiso0n_1_aged.lib"
INVERTER = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"
ISOLATION = "sky130_fd_sc_hd__lpflow_inputiso0n_1"
KIT = "sky130_fd_sc_hd__tt_025C_1v80"
WRITTEN = "opwear_sky130_fd_sc_hd__tt_025C_1v80_aged"
STAGES = [Stage("stage_1", INVERTER, "A", "Y", ()),
          Stage("stage_2", ISOLATION, "A", "X", ("SLEEP_B",)),
          Stage("stage_3", ISOLATION, "SLEEP_B", "X", ("A",))]
ARCS = {INVERTER: "A->Y", ISOLATION: "A->X SLEEP_B->X"}
RULE = "-" * 85


def pin_line(delay, time, edge, pin, cell):
    return f"{delay:>14}{'':19}{time:>13} {edge} {pin} ({cell})"


def output_text(stages=STAGES, sigmas=None, library=WRITTEN, pocv="normal", done=True):
    sigmas = sigmas or ["0.000490233"] * len(stages)
    lines = [f"pocv {pocv}", " time 1ns", " capacitance 1pF", f"libraries {KIT} {WRITTEN}"]
    lines += [f"model {stage.instance} {stage.cell} {library} {ARCS[stage.cell]}" for stage in STAGES]
    for edge, mark in (("rise", "^"), ("fall", "v")):
        lines += [f"path {edge}", "Startpoint: start (input port)", "Endpoint: finish (output port)",
                  "Path Group: unconstrained", "Path Type: max", "",
                  "         Delay      Variation           Time   Description", RULE,
                  f"   0.000000000                   0.000000000 {mark} input external delay",
                  pin_line("0.000000000", "0.000000000", mark, "start", "in")]
        for stage, sigma in zip(stages, sigmas):
            lines += [pin_line("0.000000000", "0.010000000", mark, f"{stage.instance}/{stage.related_pin}", stage.cell),
                      f"{'':18}{sigma}                  sigma",
                      pin_line("0.050000000", "0.060000000", mark, f"{stage.instance}/{stage.pin}", stage.cell)]
        lines += [pin_line("0.000000000", "0.060000000", mark, "finish", "out"),
                  "                                 0.060000000   data arrival time", RULE,
                  "(Path is unconstrained)", "", ""]
    if done:
        lines.append("done")
    return "\n".join(lines) + "\n"


def found(text, stages=STAGES):
    return problems(stages, parse_output(text))


def write_corner(folder, cells):
    path = folder / "corner.toml"
    path.write_text('kit_corner = "tt_025C_1v80"\ncells = [' + ", ".join(f'"{cell}"' for cell in cells) + "]\n")
    return path


def run(tmp_path, cells, library, capsys, pending=None):
    extra = ["--pending", str(pending)] if pending else []
    code = cell_path.main(["--corner", str(write_corner(tmp_path, cells)), "--library", str(library),
                           "--netlist", str(tmp_path / "path.v")] + extra)
    output = capsys.readouterr()
    return code, output.out + output.err


def test_report_of_every_stage_with_sigma_has_no_problem():
    report = parse_output(output_text())
    assert problems(STAGES, report) == []
    assert report.time_unit == "ns"
    assert [arc.name for arc in report.paths["fall"].arcs] == ["A->Y", "A->X", "SLEEP_B->X"]


@pytest.mark.parametrize("sigma, passes", [("0.000000001", True), ("0.000000000", False), ("-0.000000001", False)])
def test_sigma_must_be_above_zero(sigma, passes):
    result = found(output_text(sigmas=["0.000490233", sigma, "0.000490233"]))
    assert (result == []) == passes
    if not passes:
        assert len(result) == 2 and all(f"stage_2 ({ISOLATION}) A->X" in line for line in result)


def test_model_from_the_kit_library_fails():
    result = found(output_text(library=KIT))
    assert sum(f"is timed with {KIT}, not {WRITTEN}" in line for line in result) == 3


def test_model_without_the_timing_group_fails():
    text = output_text().replace("A->X SLEEP_B->X", "A->X")
    assert found(text) == [f"stage_3 ({ISOLATION}) SLEEP_B->X: the written cell has no such timing group"]


def test_scalar_timing_fails():
    assert found(output_text(pocv="scalar")) == ["statistical timing is 'scalar', not normal"]


def test_path_that_misses_a_stage_fails():
    result = found(output_text(stages=STAGES[:2], sigmas=["0.1", "0.1"]))
    assert result == [f"the {edge} path misses stage_3 ({ISOLATION}) SLEEP_B->X" for edge in ("rise", "fall")]


def test_path_through_a_stage_not_listed_fails():
    result = found(output_text(), stages=STAGES[:2])
    assert "stage_3 is not a stage of the path" in result
    assert f"the rise path runs through stage_3 ({ISOLATION}) SLEEP_B->X, which is no stage" in result


@pytest.mark.parametrize("order", [[1, 0, 2], [0, 2, 1]])
def test_stages_out_of_order_fail(order):
    result = found(output_text(stages=[STAGES[index] for index in order]))
    assert result == [f"the {edge} path runs through the stages out of order" for edge in ("rise", "fall")]


def test_no_path_found_fails():
    text = re.sub(r"(path rise\n).*?(?=path fall)", r"\1No paths found.\n", output_text(), flags=re.S)
    assert found(text) == ["sta found no rise path from start to finish"]


def test_warning_is_a_problem():
    text = output_text().replace("path rise\n", "Warning 1111: cell timing group not found.\npath rise\n")
    assert found(text) == ["sta: Warning 1111: cell timing group not found."]


def test_output_that_stops_before_done_fails():
    assert found(output_text(done=False)) == ["sta output ends before the end of the script"]


def test_output_that_stops_inside_an_arc_fails():
    text = output_text()
    cut = text.index("stage_3/SLEEP_B", text.index("path fall"))
    with pytest.raises(PathError, match="ends inside an arc"):
        parse_output(text[:text.index("\n", cut) + 1])


def test_arc_without_sigma_fails():
    text = output_text(sigmas=["0.1", "0.2", "0.3"]).replace("                  0.2                  sigma\n", "", 1)
    with pytest.raises(PathError, match="stage_2/A is followed by no sigma"):
        parse_output(text)


@pytest.mark.parametrize("line", ["   0.000000000   garbled", "Startpoint start", "                  sigma"])
def test_unparsed_line_fails(line):
    text = output_text().replace("Path Type: max\n", f"Path Type: max\n{line}\n", 1)
    with pytest.raises(PathError, match="unparsed line"):
        parse_output(text)


def test_time_unit_other_than_one_unit_fails():
    with pytest.raises(PathError, match="time unit"):
        parse_output(output_text().replace(" time 1ns", " time 10ps"))


def test_stages_cover_every_arc_of_every_cell():
    stages = cell_stages(ROOT / "cells", [INVERTER, ISOLATION])
    assert stages == STAGES
    text = netlist_text(stages, "test")
    assert f"  {INVERTER} stage_1 (.A(start), .Y(link_1));" in text
    assert f"  {ISOLATION} stage_2 (.A(link_1), .SLEEP_B(stage_2_SLEEP_B), .X(link_2));" in text
    assert f"  {ISOLATION} stage_3 (.SLEEP_B(link_2), .A(stage_3_A), .X(finish));" in text


def cell_file(folder, name, arcs):
    text = f'name = "{name}"\n[[pin]]\nname = "A"\ndirection = "input"\n[[pin]]\nname = "Y"\ndirection = "output"\n'
    for timing_type in arcs:
        text += f'[[arc]]\npin = "Y"\nrelated_pin = "A"\ntiming_type = "{timing_type}"\n'
    (folder / f"{name}.toml").write_text(text)


@pytest.mark.parametrize("arcs, message", [([], "has no arc"), (["rising_edge"], "only combinational")])
def test_cell_that_cannot_be_chained_fails(tmp_path, arcs, message):
    cell_file(tmp_path, "nokit_cell", arcs)
    with pytest.raises(PathError, match=message):
        cell_stages(tmp_path, ["nokit_cell"])


def test_cell_file_of_another_cell_fails(tmp_path):
    cell_file(tmp_path, "nokit_cell", ["combinational"])
    (tmp_path / "nokit_other.toml").write_text((tmp_path / "nokit_cell.toml").read_text())
    with pytest.raises(PathError, match="describes 'nokit_cell', not nokit_other"):
        cell_stages(tmp_path, ["nokit_other"])


@pytest.mark.parametrize("text, message", [('kit_corner = "tt_025C_1v80"\ncells = []\n', "lists no cells"),
                                           ('kit_corner = "tt_025C_1v80"\ncells = ["a", "a"]\n', "twice"),
                                           ('cells = ["a"]\n', "names no kit_corner"),
                                           ('cells = ["a"\n', "corner.toml")])
def test_garbled_corner_fails(tmp_path, text, message):
    (tmp_path / "corner.toml").write_text(text)
    with pytest.raises(PathError, match=message):
        cell_path.corner_cells(tmp_path / "corner.toml")


def test_library_that_leaves_a_cell_out_fails(tmp_path, capsys):
    code, output = run(tmp_path, [INVERTER, ISOLATION], CASE, capsys)
    assert code == 1
    assert f"stage_1 ({INVERTER}) is timed with {KIT}, not {WRITTEN}" in output
    assert f"stage_1 ({INVERTER}) A->Y, Y rise: sigma 0.000000000" in output
    assert f"stage_1 ({INVERTER}) A->Y, Y fall: sigma 0.000000000" in output
    assert "stage_2" not in output and "stage_3" not in output


@pytest.mark.parametrize("row", [f"opwear:liberty:{INVERTER}/corner/present  left out whole",
                                 f"sigma:corner:{INVERTER}:A  left out, its sigma misses"])
def test_cell_listed_as_left_out_is_not_on_the_path(tmp_path, capsys, row):
    pending = tmp_path / "pending"
    pending.write_text(row + "\n")
    code, output = run(tmp_path, [INVERTER, ISOLATION], CASE, capsys, pending)
    assert code == 0, output
    assert f"{INVERTER} A->Y is listed as left out of corner" in output


@pytest.mark.parametrize("row", [f"opwear:liberty:{INVERTER}/other/present  left out of another corner",
                                 f"sigma:other:{INVERTER}:A  left out of another corner",
                                 f"sigma:corner:{INVERTER}:Y  another pin"])
def test_row_of_another_corner_or_pin_leaves_nothing_out(tmp_path, capsys, row):
    pending = tmp_path / "pending"
    pending.write_text(row + "\n")
    code, output = run(tmp_path, [INVERTER, ISOLATION], CASE, capsys, pending)
    assert code == 1
    assert f"stage_1 ({INVERTER}) is timed with {KIT}, not {WRITTEN}" in output


@pytest.mark.parametrize("text", [f"sigma:corner:{INVERTER}  no pin\n", f"sigma:corner:{INVERTER}:A\n"])
def test_garbled_pending_row_fails(tmp_path, capsys, text):
    pending = tmp_path / "pending"
    pending.write_text(text)
    code, output = run(tmp_path, [INVERTER, ISOLATION], CASE, capsys, pending)
    assert code == 1
    assert "garbled sigma row" in output


def test_missing_pending_list_fails(tmp_path, capsys):
    code, output = run(tmp_path, [INVERTER, ISOLATION], CASE, capsys, tmp_path / "missing")
    assert code == 1
    assert "cannot read" in output


def test_every_arc_listed_leaves_no_path(tmp_path, capsys):
    pending = tmp_path / "pending"
    pending.write_text(f"opwear:liberty:{ISOLATION}/corner/present  left out whole\n")
    code, output = run(tmp_path, [ISOLATION], CASE, capsys, pending)
    assert code == 1
    assert "no path is left" in output


def test_library_with_every_listed_cell_passes(tmp_path, capsys):
    code, output = run(tmp_path, [ISOLATION], CASE, capsys)
    assert code == 0
    assert f"cell path: {CASE} PASS" in output
    assert len(re.findall(r"path: stage_\d \S+ \S+, X (rise|fall), sigma 0\.\d{9} ns", output)) == 4


def test_library_without_a_timing_group_fails(tmp_path, capsys):
    text = CASE.read_text()
    start = text.index('            timing () {\n                related_pin : "SLEEP_B"')
    end = text.index("\n            }\n", start) + len("\n            }\n")
    library = tmp_path / "case.lib"
    library.write_text(text[:start] + text[end:])
    code, output = run(tmp_path, [ISOLATION], library, capsys)
    assert code == 1
    assert "sta: Warning" in output and "SLEEP_B -> X timing group combinational not found" in output
    assert f"stage_2 ({ISOLATION}) SLEEP_B->X: the written cell has no such timing group" in output
    assert f"stage_2 ({ISOLATION}) SLEEP_B->X, X rise: sigma 0.000000000" in output


def test_library_without_sigma_tables_fails(tmp_path, capsys):
    library = tmp_path / "case.lib"
    library.write_text(re.sub(r'\n\s*ocv_sigma_\w+ \("del_1_9_9"\) \{.*?\n\s*\}', "", CASE.read_text(), flags=re.S))
    code, output = run(tmp_path, [ISOLATION], library, capsys)
    assert code == 1
    assert output.count("sigma 0.000000000") == 4


def test_missing_library_fails(tmp_path, capsys):
    code, output = run(tmp_path, [ISOLATION], tmp_path / "none.lib", capsys)
    assert code == 1 and "none.lib is missing" in output


def test_garbled_library_fails(tmp_path, capsys):
    library = tmp_path / "case.lib"
    library.write_text(CASE.read_text().replace("    cell (", "    cell (((", 1))
    code, output = run(tmp_path, [ISOLATION], library, capsys)
    assert code == 1 and "sta exited with status 1" in output


def test_missing_sta_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    code, output = run(tmp_path, [ISOLATION], CASE, capsys)
    assert code == 1 and "sta is not on PATH" in output


def test_trim_keeps_the_first_points_of_every_table():
    text = trim_library.trim("/* Written by opwear derive case */\n" + CASE.read_text(), [ISOLATION], 2, "case",
                             "trim case")
    assert text.startswith("/* Made by trim case; do not edit. */\n")
    for entries in re.findall(r'index_\d\("([^"]*)"\)', text):
        assert len(entries.split(",")) == 2
    for body in re.findall(r"values\((.*?)\);", text, flags=re.S):
        rows = re.findall(r'"([^"]*)"', body)
        assert len(rows) == 2 and all(len(row.split(",")) == 2 for row in rows)
    assert 'values("0.05639900622, 0.05986998728", \\\n' in text


@pytest.mark.parametrize("head, cells, points, message", [
    ("/* test library */\n", [ISOLATION], 2, "does not begin"),
    ("/* Written by opwear derive case */\n", ["nokit_cell"], 2, "holds no cell nokit_cell"),
    ("/* Written by opwear derive case */\n", [ISOLATION], 1, "2 points or more, not 1")])
def test_trim_refuses_a_library_it_cannot_cut(head, cells, points, message):
    with pytest.raises(trim_library.TrimError, match=message):
        trim_library.trim(head + CASE.read_text(), cells, points, "case", "trim case")
