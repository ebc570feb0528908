import hashlib
import math
import re
from dataclasses import dataclass
from pathlib import Path

from .netlist import number_text, shifted_text, source_name, source_value


class DeckError(Exception):
    pass


SPICEINIT = "* opwear monte carlo worker: no user settings\nset num_threads=1\n"
SETTLE = 0.05
# the sample number of the run with every finger at its mean shift
MEAN_SHIFT = -1


@dataclass
class Timing:
    start: float
    ramp_rise: float
    ramp_fall: float
    half: float
    step: float

    @property
    def falls_at(self):
        return self.start + self.half

    @property
    def stop(self):
        return self.start + 2 * self.half


@dataclass
class Run:
    cell: object
    arc: object
    point: int
    sample: int
    slew_ns: float
    load_pf: float
    shifts: list  # one row a cell instance
    timing: Timing
    corners: list = None  # corner number of each instance
    key: str = ""


# the Liberty means (ns) of every corner at the point size its window and step
def run_timing(environment, transient, slew_ns, means_ns, fine=False, step_scale=1.0):
    thresholds = environment.thresholds
    slew = slew_ns * 1e-9 * environment.slew_derate
    ramp_rise = slew / (thresholds["slew_upper_threshold_pct_rise"] - thresholds["slew_lower_threshold_pct_rise"])
    ramp_fall = slew / (thresholds["slew_upper_threshold_pct_fall"] - thresholds["slew_lower_threshold_pct_fall"])
    delay = max(max(abs(mean["cell_rise"]), abs(mean["cell_fall"])) for mean in means_ns) * 1e-9
    transition = max(max(mean["rise_transition"], mean["fall_transition"]) for mean in means_ns) * 1e-9
    fastest = min(min(mean["rise_transition"], mean["fall_transition"]) for mean in means_ns) * 1e-9
    if not (transition > 0 and fastest > 0):
        raise DeckError("a Liberty transition at the point is not positive")
    half = max(ramp_rise, ramp_fall) + transient["margin"] * (delay + transition) + transient["floor_ps"] * 1e-12
    fraction = transient["fine_edge_fraction" if fine else "edge_fraction"]
    step = fraction * fastest * step_scale
    return Timing(transient["start_ps"] * 1e-12, ramp_rise, ramp_fall, half, step)


def waveform(timing, level_from, level_to):
    times = [0.0, timing.start, timing.start + timing.ramp_rise, timing.falls_at,
             timing.falls_at + timing.ramp_fall]
    levels = [level_from, level_from, level_to, level_to, level_from]
    return [value for pair in zip(times, levels) for value in pair]


def input_waves(run, environment):
    voltage = environment.voltage
    waves = {}
    for pin in run.cell.inputs:
        if pin == run.arc.related_pin:
            waves[pin] = waveform(run.timing, 0.0, voltage)
        else:
            level = voltage if run.arc.side_levels[pin] else 0.0
            waves[pin] = waveform(run.timing, level, level)
    return waves


def instance_name(corner):
    return f"Xc{corner}"


def output_node(pin, corner):
    return f"{pin}_c{corner}"


def load_name(corner):
    return f"Cload_c{corner}"


def subckt_name(cell, corner):
    return f"{cell}__c{corner}"


def netlist_text(run, environment):
    cell = run.cell
    title = f"* opwear monte carlo {cell.name} point {run.point} "
    title += "mean shift" if run.sample == MEAN_SHIFT else f"sample {run.sample}"
    lines = [title,
             f'.lib "{environment.models}" {environment.section}',
             ".option scale=1e-6",
             ".option noinit",
             f".temp {number_text(environment.temperature)}",
             ""]
    for corner, shifts in enumerate(run.shifts):
        lines.append(shifted_text(cell.subckt, subckt_name(cell.name, corner), shifts))
    for pin, level in cell.pg_levels.items():
        lines.append(f"Vsup_{pin} {pin} 0 DC {number_text(level)}")
    for pin, points in input_waves(run, environment).items():
        lines.append(f"Vin_{pin} {pin} 0 PWL({' '.join(number_text(value) for value in points)})")
    for corner in range(len(run.shifts)):
        ports = [output_node(port, corner) if port in cell.outputs else port for port in cell.subckt.ports]
        lines.append(f"{instance_name(corner)} {' '.join(ports)} {subckt_name(cell.name, corner)}")
        lines.append(f"{load_name(corner)} {output_node(run.arc.pin, corner)} 0 {number_text(run.load_pf * 1e-12)}")
    # every input is saved, because one worker runs every arc of the cell
    saved = [f"v({pin})" for pin in cell.inputs]
    saved += [f"v({output_node(run.arc.pin, corner)})" for corner in range(len(run.shifts))]
    lines.append(".save " + " ".join(saved))
    return "\n".join(lines) + "\n"


def result_names(corners):
    names = []
    for corner in range(corners):
        for figure in ("cell_rise", "cell_fall", "rise_span", "fall_span",
                       "level_start", "level_half", "level_end"):
            names.append(f"c{corner}_{figure}")
    return names


def measurements(run, environment):
    thresholds = environment.thresholds
    voltage = environment.voltage
    timing = run.timing
    source = f"v({run.arc.related_pin})"
    follows = run.arc.sense == "positive_unate"
    first, second = ("rise", "fall") if follows else ("fall", "rise")
    later = f"td={number_text(timing.falls_at)} "
    lines = []

    def level(name):
        return number_text(thresholds[name] * voltage)

    for corner in range(len(run.shifts)):
        out = f"v({output_node(run.arc.pin, corner)})"
        tag = f"c{corner}_"
        # input rises in the first half, falls in the second
        for edge, when, input_edge, input_level in ((first, "", "rise", "input_threshold_pct_rise"),
                                                    (second, later, "fall", "input_threshold_pct_fall")):
            lines.append(f"meas tran {tag}cell_{edge} trig {source} val={level(input_level)} {when}"
                         f"{input_edge}=1 targ {out} val={level('output_threshold_pct_' + edge)} {when}{edge}=1")
            start, end = ("slew_lower_threshold_pct_", "slew_upper_threshold_pct_")
            if edge == "fall":
                start, end = end, start
            lines.append(f"meas tran {tag}{edge}_span trig {out} val={level(start + edge)} {when}{edge}=1 "
                         f"targ {out} val={level(end + edge)} {when}{edge}=1")
        for name, at in (("level_start", timing.start), ("level_half", timing.falls_at),
                         ("level_end", timing.stop - timing.step)):
            lines.append(f"meas tran {tag}{name} find {out} at={number_text(at)}")
    return lines


def run_block(run, environment):
    lines = [f"tran {number_text(run.timing.step)} {number_text(run.timing.stop)} 0 {number_text(run.timing.step)}"]
    lines += measurements(run, environment)
    lines.append("echo @@begin")
    lines.append("print " + " ".join(result_names(len(run.shifts))))
    lines.append("echo @@end")
    return lines


CONTROL_START = ["set num_threads=1", "set numdgt=15"]


def canonical_deck(run, environment):
    lines = [netlist_text(run, environment).rstrip("\n"), ".control"]
    lines += CONTROL_START + run_block(run, environment) + ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def alterations(run, environment):
    lines = []
    for corner, shifts in enumerate(run.shifts):
        for device, shift in zip(run.cell.subckt.devices, shifts, strict=True):
            path = f"v.{instance_name(corner)}.{source_name(device)}".lower()
            lines.append(f"alter {path} dc={number_text(source_value(device, shift))}")
        lines.append(f"alter {load_name(corner).lower()} = {number_text(run.load_pf * 1e-12)}")
    for pin, points in input_waves(run, environment).items():
        lines.append(f"alter @vin_{pin.lower()}[pwl] = [ {' '.join(number_text(value) for value in points)} ]")
    return lines


# the models and the cell load once, then every run alters its values
def worker_deck(runs, environment):
    lines = [netlist_text(runs[0], environment).rstrip("\n"), ".control"] + CONTROL_START
    for run in runs:
        lines += alterations(run, environment)
        lines.append(f"echo @@run {run.key}")
        lines += run_block(run, environment)
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def deck_key(text, identity):
    return hashlib.sha256((text + "\n" + identity).encode()).hexdigest()


# The run identity holds a digest of the modules that write the control block,
# run ngspice and read its results back, because their effect on a result is
# not in the deck text. What they put into a deck is in its text already.
MEASURING_MODULES = ("decks.py", "runner.py")


def measuring_digest(folder=Path(__file__).parent):
    joined = ""
    for name in MEASURING_MODULES:
        try:
            text = (Path(folder) / name).read_bytes()
        except OSError as error:
            raise DeckError(f"measuring module {Path(folder) / name}: {error.strerror}") from None
        joined += f"{name} {hashlib.sha256(text).hexdigest()}\n"
    return hashlib.sha256(joined.encode()).hexdigest()


# output

TROUBLE = re.compile(r"error|fail|warning|abort|cannot|can't|not available|no such|singular|too small"
                     r"|not found|unknown|fatal", re.I)
VALUE = re.compile(r"^([a-z0-9_]+)\s*=\s*(\S+)\s*$")


class OutputError(Exception):
    def __init__(self, message, key=None):
        super().__init__(message)
        self.key = key


# without keys the text is the output of one canonical deck
def parse_output(text, names, keys=None):
    results = {}
    current = None if keys is not None else ""
    inside = False
    values = {}
    for line in text.splitlines():
        stripped = line.strip()
        if TROUBLE.search(stripped):
            raise OutputError(f"ngspice: {stripped}", current)
        if keys is not None and stripped.startswith("@@run "):
            current = stripped.split()[1]
            if current not in keys:
                raise OutputError(f"unknown run tag {current}", current)
            continue
        if stripped == "@@begin":
            if current is None or inside:
                raise OutputError("result block out of order", current)
            inside = True
            values = {}
            continue
        if stripped == "@@end":
            if not inside:
                raise OutputError("result block out of order", current)
            inside = False
            missing = [name for name in names if name not in values]
            if missing:
                raise OutputError(f"missing results {missing}", current)
            if current in results:
                raise OutputError("run reported twice", current)
            results[current] = values
            continue
        if inside:
            match = VALUE.match(stripped)
            if not match:
                raise OutputError(f"unparsed result line '{stripped}'", current)
            try:
                value = float(match.group(2))
            except ValueError:
                raise OutputError(f"result '{stripped}' is not a number", current) from None
            if not math.isfinite(value):
                raise OutputError(f"result '{stripped}' is not finite", current)
            values[match.group(1)] = value
    if inside:
        raise OutputError("output ends inside a result block", current)
    expected = set(keys) if keys is not None else {""}
    absent = [key for key in (keys or [""]) if key not in results]
    if absent:
        raise OutputError(f"no results for {len(absent)} run(s)", absent[0])
    if set(results) != expected:
        raise OutputError("results for runs that were not asked for", current)
    return results
