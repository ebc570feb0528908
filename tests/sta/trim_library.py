#!/usr/bin/python3
import argparse
import re
import sys
from pathlib import Path

INDEX = re.compile(r'^(\s*index_\d\()"([^"]*)"(\);)$')
CELL = re.compile(r'^    cell \("([^"]+)"\) \{$')


class TrimError(Exception):
    pass


def cut(entries, points):
    return ", ".join(entry.strip() for entry in entries.split(",")[:points])


def trim_values(lines, points):
    text = " ".join(line.strip().rstrip("\\").strip() for line in lines)
    match = re.fullmatch(r'(values\()(.*)(\);)', text)
    if not match:
        raise TrimError(f"unreadable values group: {text[:60]}")
    rows = re.findall(r'"([^"]*)"', match[2])[:points]
    indent = lines[0][:len(lines[0]) - len(lines[0].lstrip())]
    body = f', \\\n{indent}    '.join(f'"{cut(row, points)}"' for row in rows)
    return [f"{indent}values({body});"]


def trim(text, cells, points, source, command):
    if points < 2:
        raise TrimError(f"a table needs 2 points or more, not {points}")
    lines = text.splitlines()
    if not lines or not lines[0].startswith("/* Written by opwear "):
        raise TrimError(f"{source} does not begin as a library that opwear wrote")
    output = [f"/* Made by {command}; do not edit. */",
              f"/* {', '.join(cells)} of {source}, with the first {points} points of every index and table. */"]
    kept = set()
    skipping = 0
    values = []
    index = 0
    while index < len(lines) and lines[index].startswith("/*"):
        index += 1

    for line in lines[index:]:
        if skipping:
            skipping += line.count("{") - line.count("}")
            continue
        if match := CELL.match(line):
            if match[1] not in cells:
                skipping = 1
                continue
            kept.add(match[1])
        if values or line.lstrip().startswith("values("):
            values.append(line)
            if line.rstrip().endswith(");"):
                output += trim_values(values, points)
                values = []
            continue
        if match := INDEX.match(line):
            line = f'{match[1]}"{cut(match[2], points)}"{match[3]}'
        output.append(line)

    missing = sorted(set(cells) - kept)
    if missing:
        raise TrimError(f"{source} holds no cell {', '.join(missing)}")
    if values or skipping:
        raise TrimError(f"{source} ends inside a group")
    return "\n".join(output) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="keep some cells of a written library with short tables")
    parser.add_argument("library")
    parser.add_argument("output")
    parser.add_argument("--cell", action="append", required=True)
    parser.add_argument("--points", type=int, default=3)
    options = parser.parse_args(argv)
    try:
        command = " ".join(["tests/sta/trim_library.py"] + (sys.argv[1:] if argv is None else list(argv)))
        text = trim(Path(options.library).read_text(), options.cell, options.points, Path(options.library).name, command)
    except (OSError, TrimError) as error:
        print(f"trim library: {error}", file=sys.stderr)
        return 1
    Path(options.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
