import math
import re
from dataclasses import dataclass, field

import numpy as np


class LibertyError(Exception):
    pass


@dataclass
class Group:
    kind: str
    args: list
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)
    line: int = 0

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]


TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+')


def tokenize(text, source):
    text = re.sub(r"\\\r?\n", "\n", text)
    tokens = []
    line = 1
    at = 0
    while at < len(text):
        char = text[at]
        if char == "\n":
            line += 1
            at += 1
            continue
        if char.isspace():
            at += 1
            continue
        if text.startswith("/*", at):
            end = text.find("*/", at + 2)
            if end < 0:
                raise LibertyError(f"{source}:{line}: comment is not closed")
            line += text.count("\n", at, end)
            at = end + 2
            continue
        match = TOKEN.match(text, at)
        if not match:
            raise LibertyError(f"{source}:{line}: unreadable text")
        tokens.append((match.group(0), line))
        line += match.group(0).count("\n")
        at = match.end()
    return tokens


def unquote(token):
    if len(token) >= 2 and token[0] == '"' and token[-1] == '"':
        return token[1:-1]
    return token


class Parser:
    def __init__(self, tokens, source):
        self.tokens = tokens
        self.at = 0
        self.source = source

    def peek(self):
        return self.tokens[self.at][0] if self.at < len(self.tokens) else None

    def take(self, expected=None):
        if self.at >= len(self.tokens):
            raise LibertyError(f"{self.source}: unexpected end of file")
        token, line = self.tokens[self.at]
        if expected is not None and token != expected:
            raise LibertyError(f"{self.source}:{line}: expected '{expected}', found '{token}'")
        self.at += 1
        return token

    def line(self):
        if self.at < len(self.tokens):
            return self.tokens[self.at][1]
        return self.tokens[-1][1] if self.tokens else 0

    def arguments(self):
        self.take("(")
        values = []
        while self.peek() != ")":
            token = self.take()
            if token in "(){}:;":
                raise LibertyError(f"{self.source}:{self.line()}: unexpected '{token}' in arguments")
            values.append(unquote(token))
            if self.peek() == ",":
                self.take(",")
        self.take(")")
        return values

    def statement(self, into):
        line = self.line()
        name = self.take()
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_.]*", name):
            raise LibertyError(f"{self.source}:{line}: '{name}' is not an attribute or group name")
        if self.peek() == ":":
            self.take(":")
            words = []
            while self.peek() != ";":
                token = self.take()
                if token in "(){}:":
                    raise LibertyError(f"{self.source}:{line}: attribute {name} is not closed by ';'")
                words.append(unquote(token))
            self.take(";")
            if not words:
                raise LibertyError(f"{self.source}:{line}: attribute {name} has no value")
            into.attributes[name] = " ".join(words)
            return
        if self.peek() != "(":
            raise LibertyError(f"{self.source}:{line}: '{name}' is followed by '{self.peek()}'")
        args = self.arguments()
        if self.peek() == "{":
            self.take("{")
            group = Group(name, args, line=line)
            while self.peek() != "}":
                if self.peek() is None:
                    raise LibertyError(f"{self.source}:{line}: group {name} is not closed")
                self.statement(group)
            self.take("}")
            into.groups.append(group)
            return
        self.take(";")
        into.complex.setdefault(name, []).append(args)


def parse(text, source="liberty"):
    tokens = tokenize(text, source)
    parser = Parser(tokens, source)
    root = Group("file", [])
    parser.statement(root)
    if parser.peek() is not None:
        raise LibertyError(f"{source}:{parser.line()}: text after the library group")
    if len(root.groups) != 1 or root.groups[0].kind != "library":
        raise LibertyError(f"{source}: the file holds no library group")
    return root.groups[0]


# tables

@dataclass
class Table:
    index1: np.ndarray
    index2: np.ndarray
    values: np.ndarray

    def interpolate(self, x, y):
        return bilinear(self.index1, self.index2, self.values, x, y)


def interval(axis, value):
    # beyond either end the last interval is extended linearly
    position = int(np.searchsorted(axis, value, side="right")) - 1
    return min(max(position, 0), len(axis) - 2)


def bilinear(index1, index2, values, x, y):
    i = interval(index1, x)
    j = interval(index2, y)
    u = (x - index1[i]) / (index1[i + 1] - index1[i])
    v = (y - index2[j]) / (index2[j + 1] - index2[j])
    return float((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
                 + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


def numbers(text, what):
    items = [item.strip() for item in text.split(",")]
    try:
        result = [float(item) for item in items]
    except ValueError:
        raise LibertyError(f"{what}: '{text}' is not a list of numbers") from None
    if not all(math.isfinite(value) for value in result):
        raise LibertyError(f"{what}: non-finite number in '{text}'")
    return result


def read_table(group, what):
    parts = {}
    for key in ("index_1", "index_2", "values"):
        entries = group.complex.get(key)
        if not entries or len(entries) != 1:
            raise LibertyError(f"{what}: needs exactly one {key}")
        parts[key] = entries[0]
    index1 = np.array(numbers(",".join(parts["index_1"]), what + " index_1"))
    index2 = np.array(numbers(",".join(parts["index_2"]), what + " index_2"))
    for name, axis in (("index_1", index1), ("index_2", index2)):
        if len(axis) < 2 or np.any(np.diff(axis) <= 0):
            raise LibertyError(f"{what}: {name} must hold two or more increasing values")
    rows = [numbers(row, what + " values") for row in parts["values"]]
    if len(rows) != len(index1) or any(len(row) != len(index2) for row in rows):
        raise LibertyError(f"{what}: values are not {len(index1)} x {len(index2)}")
    return Table(index1, index2, np.array(rows))


# library contents

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SIGMA = {name: "ocv_sigma_" + name for name in TABLES}


@dataclass
class Arc:
    cell: str
    pin: str
    related_pin: str
    timing_sense: str
    tables: dict
    sigma: dict


@dataclass
class Cell:
    name: str
    pg_pins: dict
    inputs: list
    functions: dict
    arcs: list


@dataclass
class Library:
    name: str
    voltage: float
    temperature: float
    thresholds: dict
    slew_derate: float
    cells: dict
    left_out: set = None  # (cell, related pin) named by a "Left out:" header comment


HEADER = ("input_threshold_pct_rise", "input_threshold_pct_fall",
          "output_threshold_pct_rise", "output_threshold_pct_fall",
          "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
          "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall")


def number(group, name, what):
    if name not in group.attributes:
        raise LibertyError(f"{what}: no {name}")
    try:
        value = float(group.attributes[name])
    except ValueError:
        raise LibertyError(f"{what}: {name} '{group.attributes[name]}' is not a number") from None
    if not math.isfinite(value):
        raise LibertyError(f"{what}: {name} is not finite")
    return value


def read_arc(cell_name, pin_name, timing, what):
    related = timing.attributes.get("related_pin")
    sense = timing.attributes.get("timing_sense")
    if not related or sense not in ("positive_unate", "negative_unate"):
        raise LibertyError(f"{what}: a timing group needs related_pin and a unate timing_sense")
    tables, sigma = {}, {}
    for kind in TABLES:
        found = timing.children(kind)
        found_sigma = timing.children(SIGMA[kind])
        if len(found) != 1 or len(found_sigma) != 1:
            raise LibertyError(f"{what} {related}->{pin_name}: needs one {kind} and one {SIGMA[kind]}")
        tables[kind] = read_table(found[0], f"{what} {related}->{pin_name} {kind}")
        sigma_group = found_sigma[0]
        if sigma_group.attributes.get("sigma_type") != "early_and_late":
            raise LibertyError(f"{what} {related}->{pin_name}: {SIGMA[kind]} is not early_and_late")
        sigma[kind] = read_table(sigma_group, f"{what} {related}->{pin_name} {SIGMA[kind]}")
        if np.any(sigma[kind].values < 0):
            raise LibertyError(f"{what} {related}->{pin_name}: negative {SIGMA[kind]}")
    return Arc(cell_name, pin_name, related, sense, tables, sigma)


LEFT_OUT = re.compile(r"/\*\s*Left out: (\S+) (\S+)->(\S+) ")


def read_library(path):
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise LibertyError(f"cannot read Liberty file {path}: {error.strerror}") from None
    library = parse(text, str(path))
    what = str(path)
    thresholds = {name: number(library, name, what) / 100 for name in HEADER}
    cells = {}
    for group in library.children("cell"):
        if len(group.args) != 1:
            raise LibertyError(f"{what}:{group.line}: a cell group needs one name")
        name = group.args[0]
        pg_pins = {}
        for pg in group.children("pg_pin"):
            if "pg_type" not in pg.attributes:
                raise LibertyError(f"{what} {name}: pg_pin {pg.args} has no pg_type")
            pg_pins[pg.args[0]] = pg.attributes["pg_type"]
        inputs, functions, arcs = [], {}, []
        for pin in group.children("pin"):
            direction = pin.attributes.get("direction")
            if direction == "input":
                inputs.append(pin.args[0])
            elif direction == "output":
                if "function" not in pin.attributes:
                    raise LibertyError(f"{what} {name}: output {pin.args[0]} has no function")
                functions[pin.args[0]] = pin.attributes["function"]
                for timing in pin.children("timing"):
                    arcs.append(read_arc(name, pin.args[0], timing, f"{what} {name}"))
            else:
                raise LibertyError(f"{what} {name}: pin {pin.args[0]} has direction {direction}")
        cells[name] = Cell(name, pg_pins, inputs, functions, arcs)
    left_out = {(match.group(1), match.group(2)) for match in LEFT_OUT.finditer(text)}
    # a corner whose every cell is left out is named so in its header
    if not cells and not left_out:
        raise LibertyError(f"{what}: no cell")
    return Library(library.args[0] if library.args else "", number(library, "nom_voltage", what),
                   number(library, "nom_temperature", what), thresholds,
                   number(library, "slew_derate_from_library", what), cells, left_out)


POWER_TYPES = ("primary_power", "backup_power", "internal_power", "nwell")
GROUND_TYPES = ("primary_ground", "backup_ground", "internal_ground", "pwell")


def supply_level(pg_type, voltage):
    if pg_type in POWER_TYPES:
        return voltage
    if pg_type in GROUND_TYPES:
        return 0.0
    raise LibertyError(f"pg_type {pg_type} is neither a power nor a ground type")


# pin functions

FUNCTION_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*)|([01])|([!'&*|+^()]))")


def function_tokens(text):
    tokens = []
    at = 0
    text = text.strip()
    while at < len(text):
        match = FUNCTION_TOKEN.match(text, at)
        if not match or match.end() == at:
            raise LibertyError(f"function '{text}': unreadable at '{text[at:]}'")
        if match.group(1):
            tokens.append(("name", match.group(1)))
        elif match.group(2):
            tokens.append(("const", match.group(2) == "1"))
        else:
            tokens.append(("op", match.group(3)))
        at = match.end()
        while at < len(text) and text[at].isspace():
            at += 1
    return tokens


def evaluate(text, levels):
    tokens = function_tokens(text)
    position = [0]

    def peek():
        return tokens[position[0]] if position[0] < len(tokens) else (None, None)

    def advance():
        position[0] += 1

    def primary():
        kind, value = peek()
        if kind == "op" and value == "!":
            advance()
            result = not primary()
        elif kind == "op" and value == "(":
            advance()
            result = either()
            if peek() != ("op", ")"):
                raise LibertyError(f"function '{text}': ')' missing")
            advance()
        elif kind == "name":
            if value not in levels:
                raise LibertyError(f"function '{text}': unknown pin {value}")
            advance()
            result = levels[value]
        elif kind == "const":
            advance()
            result = value
        else:
            raise LibertyError(f"function '{text}': unexpected {value}")
        while peek() == ("op", "'"):
            advance()
            result = not result
        return result

    def both():
        result = primary()
        while True:
            kind, value = peek()
            if kind == "op" and value in "&*":
                advance()
                result = primary() and result
            elif kind in ("name", "const") or (kind == "op" and value in "!("):
                result = primary() and result
            else:
                return result

    def exclusive():
        result = both()
        while peek() == ("op", "^"):
            advance()
            result = both() != result
        return result

    def either():
        result = exclusive()
        while peek() in (("op", "|"), ("op", "+")):
            advance()
            result = exclusive() or result
        return result

    result = either()
    if position[0] != len(tokens):
        raise LibertyError(f"function '{text}': text left after the expression")
    return bool(result)


def side_levels(function, inputs, related, sense):
    # the first assignment, counting up from all side pins low, that makes the
    # output follow the related pin with the arc's sense
    sides = [pin for pin in inputs if pin != related]
    for code in range(2 ** len(sides)):
        levels = {pin: bool(code >> k & 1) for k, pin in enumerate(sides)}
        high = evaluate(function, {**levels, related: True})
        low = evaluate(function, {**levels, related: False})
        if high != low and high == (sense == "positive_unate"):
            return levels
    raise LibertyError(f"function '{function}': no side levels make the output follow {related} "
                       f"as {sense}")
