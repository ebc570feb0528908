#!/usr/bin/python3
import argparse
import sys
from pathlib import Path

from plots import histograms
from plots.inputs import ReportError, audit_differences, kit_errors, midpoint_errors, read_corner, signoff_errors
from plots.summary import report_text

ROOT = Path(__file__).resolve().parents[1]
CORNERS = [ROOT / "corners" / f"{name}.toml" for name in ("tt_025C_1v80", "tt_025C_1v80_aged",
                                                           "tt_025C_1v80_aged_df90")]
SIGNOFF = Path("signoff") / "opwear"
SIGNOFF_PANEL = "signoff arcs items"
MIDPOINT_PANEL = "midpoint check"


def read_figures(build, corners):
    fresh = [corner.name for corner in corners if not corner.aged]
    aged = [corner.name for corner in corners if corner.aged]
    if not fresh:
        raise ReportError("no fresh corner (a corner file without [stress]) among the corner files")
    if not aged:
        raise ReportError("no aged corner (a corner file with [stress]) among the corner files")

    kit = []
    for corner in fresh:
        kit += kit_errors(build / SIGNOFF / "models" / f"reference.{corner}.csv", corner)
    direct = signoff_errors(build / SIGNOFF / "report.json", aged, SIGNOFF_PANEL)
    for corner in aged:
        direct += midpoint_errors(build / "report" / f"{corner}.midpoint_errors.csv", corner, MIDPOINT_PANEL)
    audit = audit_differences(build / "report" / "audit.csv", aged)
    return kit, direct, audit


def main(argv=None):
    parser = argparse.ArgumentParser(description="error histograms of the written corners")
    parser.add_argument("--build", default="build")
    parser.add_argument("--corner", action="append", metavar="FILE",
                        help="corner file, repeated for every corner (default: the three corners of make lib)")
    options = parser.parse_args(argv)
    build = Path(options.build)

    try:
        corners = [read_corner(path) for path in options.corner or CORNERS]
        kit, direct, audit = read_figures(build, corners)
        text = report_text(kit, direct, audit, corners)
    except ReportError as error:
        print(f"report: {error}", file=sys.stderr)
        return 1

    folder = build / "report"
    folder.mkdir(parents=True, exist_ok=True)
    histograms.histogram(folder / "fresh_vs_kit.png", "Fresh corner against the kit's tables",
                         "(table - kit) / |kit|, %", kit)
    histograms.histogram(folder / "aged_vs_direct.png", "Aged tables against direct ngspice runs",
                         "(table - ngspice) / |ngspice|, %", direct)
    histograms.histogram(folder / "audit_differences.png", "Shift audit",
                         "(written - reference) / bound", audit)
    (folder / "report.txt").write_text(text, encoding="utf-8")
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
