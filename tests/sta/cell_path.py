#!/usr/bin/python3
import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = Path(__file__).with_name("cell_path.tcl")
TOP = "cell_path"
START = "start"
FINISH = "finish"
EDGES = ("rise", "fall")
UNITS = ("time", "capacitance", "resistance", "voltage", "current", "power", "distance")

NUMBER = r"-?\d+\.\d+"
PORT_DELAY = re.compile(rf"^\s*{NUMBER}\s+{NUMBER}\s+[v^]\s+input external delay$")
PIN = re.compile(rf"^\s*{NUMBER}\s+{NUMBER}\s+([v^])\s+(\S+) \((\S+)\)$")
SIGMA = re.compile(rf"^\s*({NUMBER})\s+sigma$")
ARRIVAL = re.compile(rf"^\s*{NUMBER}\s+data arrival time$")
HEADER = re.compile(r"^\s*Delay\s+Variation\s+Time\s+Description$")
UNIT = re.compile(rf"^ ({'|'.join(UNITS)}) (\S+)$")
TIME_UNIT = re.compile(r"1([a-z]+)")
MODEL = re.compile(r"^model (\S+) (\S+) (\S+)((?: \S+->\S+)*)$")
PATH_LINES = ("Path Group: unconstrained", "Path Type: max", "(Path is unconstrained)", "")


class PathError(Exception):
    pass


@dataclass(frozen=True)
class Stage:
    instance: str
    cell: str
    related_pin: str
    pin: str
    sides: tuple

    @property
    def arc(self):
        return f"{self.related_pin}->{self.pin}"


@dataclass(frozen=True)
class Arc:
    instance: str
    cell: str
    related_pin: str
    pin: str
    edge: str
    sigma: str

    @property
    def name(self):
        return f"{self.related_pin}->{self.pin}"


@dataclass
class TimedPath:
    start: str = ""
    finish: str = ""
    found: bool = True
    arcs: list = field(default_factory=list)


@dataclass
class Report:
    pocv: str = ""
    time_unit: str = ""
    libraries: tuple = ()
    models: dict = field(default_factory=dict)
    paths: dict = field(default_factory=dict)
    messages: list = field(default_factory=list)
    done: bool = False


def read_toml(path):
    try:
        with open(path, "rb") as file:
            return tomllib.load(file)
    except OSError as error:
        raise PathError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise PathError(f"{path}: {error}") from None


def corner_cells(path):
    corner = read_toml(path)
    kit_corner = corner.get("kit_corner")
    cells = corner.get("cells")
    if not isinstance(kit_corner, str) or not kit_corner:
        raise PathError(f"{path} names no kit_corner")
    if not isinstance(cells, list) or not cells or not all(isinstance(cell, str) for cell in cells):
        raise PathError(f"{path} lists no cells")
    if len(set(cells)) != len(cells):
        raise PathError(f"{path} lists a cell twice")
    return kit_corner, cells


def cell_stages(folder, cells):
    stages = []
    for cell in cells:
        path = Path(folder) / f"{cell}.toml"
        description = read_toml(path)
        if description.get("name") != cell:
            raise PathError(f"{path} describes '{description.get('name')}', not {cell}")
        pins = {pin.get("name"): pin.get("direction") for pin in description.get("pin", [])}
        for name, direction in pins.items():
            if direction not in ("input", "output"):
                raise PathError(f"{cell} pin {name} has direction '{direction}', which the path cannot place")
        arcs = description.get("arc", [])
        if not arcs:
            raise PathError(f"{cell} has no arc to place on the path")
        for arc in arcs:
            related_pin, pin = arc.get("related_pin"), arc.get("pin")
            timing_type = arc.get("timing_type", "combinational")
            if timing_type != "combinational":
                raise PathError(f"{cell} {related_pin}->{pin} is {timing_type}; only combinational arcs are chained")
            if pins.get(related_pin) != "input" or pins.get(pin) != "output":
                raise PathError(f"{cell} arc {related_pin}->{pin} does not run from an input to an output pin")
            sides = tuple(name for name, direction in pins.items() if direction == "input" and name != related_pin)
            stages.append(Stage(f"stage_{len(stages) + 1}", cell, related_pin, pin, sides))
    return stages


def side_port(stage, pin):
    return f"{stage.instance}_{pin}"


def netlist_text(stages, source):
    sides = [side_port(stage, pin) for stage in stages for pin in stage.sides]
    lines = [f"// written by tests/sta/cell_path.py from {source}",
             f"module {TOP} ({', '.join([START] + sides + [FINISH])});"]
    lines += [f"  input {name};" for name in [START] + sides]
    lines.append(f"  output {FINISH};")
    lines += [f"  wire link_{index};" for index in range(1, len(stages))]

    for index, stage in enumerate(stages):
        into = START if index == 0 else f"link_{index}"
        out = FINISH if index == len(stages) - 1 else f"link_{index + 1}"
        connections = [f".{stage.related_pin}({into})"]
        connections += [f".{pin}({side_port(stage, pin)})" for pin in stage.sides]
        connections.append(f".{stage.pin}({out})")
        lines.append(f"  {stage.cell} {stage.instance} ({', '.join(connections)});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def kit_library(kit_corner):
    root = os.environ.get("PDK_ROOT") or "/opt/pdk"
    return Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / f"sky130_fd_sc_hd__{kit_corner}.lib"


def run_sta(kit, library, netlist):
    sta = shutil.which("sta")
    if sta is None:
        raise PathError("sta is not on PATH")
    for path in (kit, library, netlist):
        if not Path(path).is_file():
            raise PathError(f"{path} is missing")
    environment = dict(os.environ, KIT_LIBRARY=str(kit), WRITTEN_LIBRARY=str(library), PATH_NETLIST=str(netlist),
                       PATH_TOP=TOP, PATH_START=START, PATH_FINISH=FINISH)
    result = subprocess.run([sta, "-no_init", "-no_splash", "-threads", "1", "-exit", str(SCRIPT)],
                            env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        tail = "\n".join("  " + line for line in result.stdout.splitlines()[-5:])
        raise PathError(f"sta exited with status {result.returncode}:\n{tail}")
    return result.stdout


def parse_output(text):
    report = Report()
    path = None
    entry = None
    sigma = None

    for number, line in enumerate(text.splitlines(), 1):
        def fail(reason):
            raise PathError(f"sta output line {number}, {reason}: {line!r}")

        if line.startswith(("Warning", "Error")):
            report.messages.append(line)
            continue
        if report.done:
            fail("a line after done")

        if path is not None and (line == "done" or re.fullmatch(r"path (rise|fall)", line)):
            if entry:
                fail("the path ends inside an arc")
            path = None

        # script lines
        if path is None:
            if match := re.fullmatch(r"pocv (\S+)", line):
                report.pocv = match[1]
            elif match := UNIT.fullmatch(line):
                if match[1] == "time":
                    if not (scale := TIME_UNIT.fullmatch(match[2])):
                        fail("a time unit other than 1 of a unit")
                    report.time_unit = scale[1]
            elif match := re.fullmatch(r"libraries (\S+) (\S+)", line):
                report.libraries = (match[1], match[2])
            elif match := MODEL.fullmatch(line):
                if match[1] in report.models:
                    fail("a second model line for the instance")
                report.models[match[1]] = (match[2], match[3], set(match[4].split()))
            elif match := re.fullmatch(r"path (rise|fall)", line):
                if match[1] in report.paths:
                    fail("a second path of that edge")
                path = report.paths[match[1]] = TimedPath()
            elif line == "done":
                report.done = True
            else:
                fail("unparsed line")
            continue

        # path report lines
        if match := re.fullmatch(r"Startpoint: (\S+) \(.*\)", line):
            if path.start:
                fail("a second startpoint")
            path.start = match[1]
        elif match := re.fullmatch(r"Endpoint: (\S+) \(.*\)", line):
            path.finish = match[1]
        elif line == "No paths found.":
            path.found = False
        elif line in PATH_LINES or HEADER.fullmatch(line) or re.fullmatch(r"-+", line) \
                or PORT_DELAY.fullmatch(line) or ARRIVAL.fullmatch(line):
            pass
        elif match := SIGMA.fullmatch(line):
            if not entry or sigma is not None:
                fail("a sigma outside a cell arc")
            sigma = match[1]
        elif match := PIN.fullmatch(line):
            edge, name, cell = match[1], match[2], match[3]
            if cell in ("in", "out"):
                if entry:
                    fail("a port inside a cell arc")
                continue
            instance, _, pin = name.rpartition("/")
            if not instance:
                fail("a cell pin without an instance")
            if not entry:
                entry = (instance, cell, pin)
                continue
            if sigma is None:
                fail(f"{entry[0]}/{entry[2]} is followed by no sigma")
            if instance != entry[0]:
                fail(f"the arc from {entry[0]}/{entry[2]} ends on another instance")
            path.arcs.append(Arc(instance, cell, entry[2], pin, "rise" if edge == "^" else "fall", sigma))
            entry = None
            sigma = None
        else:
            fail("unparsed line")

    if entry:
        raise PathError("sta output ends inside an arc")
    return report


def problems(stages, report):
    found = [f"sta: {message}" for message in report.messages]
    if not report.done:
        found.append("sta output ends before the end of the script")
    if report.pocv != "normal":
        found.append(f"statistical timing is '{report.pocv or 'not reported'}', not normal")
    if not report.time_unit:
        found.append("sta reported no time unit")
    if len(report.libraries) != 2:
        found.append("sta named no libraries")
        return found
    kit, written = report.libraries

    expected = {stage.instance: stage for stage in stages}
    for instance in sorted(set(report.models) - set(expected)):
        found.append(f"{instance} is not a stage of the path")
    for stage in stages:
        model = report.models.get(stage.instance)
        if model is None:
            found.append(f"{stage.instance} ({stage.cell}): sta listed no model")
            continue
        cell, library, arcs = model
        if cell != stage.cell:
            found.append(f"{stage.instance} is timed as {cell}, not {stage.cell}")
        if library != written:
            found.append(f"{stage.instance} ({stage.cell}) is timed with {library}, not {written}; "
                         f"the written library leaves the cell out")
        elif stage.arc not in arcs:
            found.append(f"{stage.instance} ({stage.cell}) {stage.arc}: the written cell has no such timing group")

    sequence = [(stage.instance, stage.cell, stage.arc) for stage in stages]
    for edge in EDGES:
        path = report.paths.get(edge)
        if path is None:
            found.append(f"sta reported no {edge} path")
            continue
        if not path.found:
            found.append(f"sta found no {edge} path from {START} to {FINISH}")
            continue
        if (path.start, path.finish) != (START, FINISH):
            found.append(f"the {edge} path runs from '{path.start}' to '{path.finish}', not {START} to {FINISH}")
        timed = [(arc.instance, arc.cell, arc.name) for arc in path.arcs]
        for item in sequence:
            if item not in timed:
                found.append(f"the {edge} path misses {item[0]} ({item[1]}) {item[2]}")
        for item in timed:
            if item not in sequence:
                found.append(f"the {edge} path runs through {item[0]} ({item[1]}) {item[2]}, which is no stage")
        if timed != sequence and all(item in timed for item in sequence) and all(item in sequence for item in timed):
            found.append(f"the {edge} path runs through the stages out of order")
        for arc in path.arcs:
            if float(arc.sigma) <= 0.0:
                found.append(f"{arc.instance} ({arc.cell}) {arc.name}, {arc.pin} {arc.edge}: sigma {arc.sigma}, "
                             f"as a model without ocv_sigma tables, such as the kit's, gives")
    return found


def sigma_lines(report):
    lines = []
    for edge in EDGES:
        path = report.paths.get(edge)
        for arc in path.arcs if path else []:
            lines.append(f"  {edge} path: {arc.instance} {arc.cell} {arc.name}, {arc.pin} {arc.edge}, "
                         f"sigma {arc.sigma} {report.time_unit}")
    return lines


def listed_left_out(pending, corner):
    # cells and arcs that the list of unmet figures leaves out of this corner
    cells, arcs = set(), set()
    try:
        lines = Path(pending).read_text().splitlines()
    except OSError as error:
        raise PathError(f"cannot read {pending}: {error.strerror}") from None
    for line in lines:
        words = line.split(maxsplit=1)
        if not words or words[0].startswith("#"):
            continue
        key = words[0]
        if key.startswith("sigma:"):
            fields = key.split(":")
            if len(fields) != 4 or not all(fields[1:]) or len(words) < 2:
                raise PathError(f"{pending}: garbled sigma row: {line}")
            if fields[1] == corner:
                arcs.add((fields[2], fields[3]))
        elif key.startswith("opwear:liberty:") and key.endswith("/present"):
            parts = key[len("opwear:liberty:"):].split("/")
            if len(parts) == 3 and parts[1] == corner:
                cells.add(parts[0])
    return cells, arcs


def check(corner, library, netlist, cells=ROOT / "cells", kit=None, pending=None):
    kit_corner, names = corner_cells(corner)
    stages = cell_stages(cells, names)
    if pending:
        listed_cells, listed_arcs = listed_left_out(pending, Path(corner).stem)
        for stage in stages:
            if stage.cell in listed_cells or (stage.cell, stage.related_pin) in listed_arcs:
                print(f"cell path: {stage.cell} {stage.arc} is listed as left out of {Path(corner).stem}, "
                      "so it is not on the path")
        stages = [stage for stage in stages
                  if stage.cell not in listed_cells and (stage.cell, stage.related_pin) not in listed_arcs]
        if not stages:
            raise PathError(f"every arc of {Path(corner).stem} is listed as left out, so no path is left")
        stages = [Stage(f"stage_{number}", stage.cell, stage.related_pin, stage.pin, stage.sides)
                  for number, stage in enumerate(stages, 1)]
    Path(netlist).parent.mkdir(parents=True, exist_ok=True)
    Path(netlist).write_text(netlist_text(stages, f"{Path(corner).name} and {Path(cells).name}/*.toml"))
    output = run_sta(kit or kit_library(kit_corner), library, netlist)
    report = parse_output(output)
    return problems(stages, report), report


def main(argv=None):
    parser = argparse.ArgumentParser(description="time a path through every cell of a written library beside the kit's")
    parser.add_argument("--corner", required=True, help="corner file whose cells list names the built cells")
    parser.add_argument("--library", required=True, help="written library")
    parser.add_argument("--netlist", required=True, help="where the path netlist is written")
    parser.add_argument("--cells", default=str(ROOT / "cells"), help="folder of cell descriptions")
    parser.add_argument("--kit", help="kit library (default: the corner's kit_corner under PDK_ROOT)")
    parser.add_argument("--pending", help="list of unmet figures; a cell or arc it leaves out of the corner is not "
                        "placed on the path")
    options = parser.parse_args(argv)

    try:
        found, report = check(options.corner, options.library, options.netlist, options.cells, options.kit,
                              options.pending)
    except PathError as error:
        print(f"cell path: {options.library} FAIL: {error}", file=sys.stderr)
        return 1
    if found:
        print(f"cell path: {options.library} FAIL", file=sys.stderr)
        for problem in found:
            print(f"  {problem}", file=sys.stderr)
        return 1
    print(f"cell path: {options.library} PASS")
    print("\n".join(sigma_lines(report)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
