import numpy as np
import pytest

from mc.liberty import LibertyError, Table, evaluate, parse, read_library, side_levels

INDEX_1 = [0.1, 0.3, 0.7]
INDEX_2 = [0.01, 0.02, 0.05]
# every corner of every grid cell differs
VALUES = np.array([[1.0, 2.0, 4.5],
                   [1.5, 3.1, 6.0],
                   [2.2, 4.0, 9.7]])


def plane(x, y, i, j):
    """Bilinear value inside grid cell (i, j), written out by hand."""
    x0, x1, y0, y1 = INDEX_1[i], INDEX_1[i + 1], INDEX_2[j], INDEX_2[j + 1]
    a, b, c, d = VALUES[i, j], VALUES[i + 1, j], VALUES[i, j + 1], VALUES[i + 1, j + 1]
    return (a * (x1 - x) * (y1 - y) + b * (x - x0) * (y1 - y) + c * (x1 - x) * (y - y0)
            + d * (x - x0) * (y - y0)) / ((x1 - x0) * (y1 - y0))


def table():
    return Table(np.array(INDEX_1), np.array(INDEX_2), VALUES)


def test_bilinear_off_grid_in_both_axes():
    assert table().interpolate(0.2, 0.013) == pytest.approx(plane(0.2, 0.013, 0, 0))
    assert table().interpolate(0.45, 0.031) == pytest.approx(plane(0.45, 0.031, 1, 1))


def test_bilinear_in_the_last_interval_and_beyond_it():
    assert table().interpolate(0.6, 0.04) == pytest.approx(plane(0.6, 0.04, 1, 1))
    assert table().interpolate(0.9, 0.07) == pytest.approx(plane(0.9, 0.07, 1, 1))
    assert table().interpolate(0.05, 0.005) == pytest.approx(plane(0.05, 0.005, 0, 0))
    assert table().interpolate(0.7, 0.05) == pytest.approx(9.7)
    assert table().interpolate(0.3, 0.02) == pytest.approx(3.1)


def table_text(name, values, sigma_type=False):
    rows = ", \\\n".join('"' + ", ".join(f"{value:g}" for value in row) + '"' for row in values)
    kind = '                sigma_type : "early_and_late";\n' if sigma_type else ""
    return (f"            {name} (\"t\") {{\n{kind}"
            f"                index_1(\"{', '.join(map(str, INDEX_1))}\");\n"
            f"                index_2(\"{', '.join(map(str, INDEX_2))}\");\n"
            f"                values({rows});\n            }}\n")


def library_text(sigma_rows=None):
    tables = ""
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        tables += table_text(kind, VALUES)
        tables += table_text("ocv_sigma_" + kind, sigma_rows if sigma_rows is not None else VALUES / 100, True)
    header = "".join(f"    {name} : {value};\n" for name, value in (
        ("nom_voltage", 1.8), ("nom_temperature", 25), ("slew_derate_from_library", 1.0),
        ("input_threshold_pct_rise", 50), ("input_threshold_pct_fall", 50), ("output_threshold_pct_rise", 50),
        ("output_threshold_pct_fall", 50), ("slew_lower_threshold_pct_rise", 20),
        ("slew_upper_threshold_pct_rise", 80), ("slew_lower_threshold_pct_fall", 20),
        ("slew_upper_threshold_pct_fall", 80)))
    return ("/* test library */\nlibrary (\"test\") {\n" + header +
            "    cell (\"inv\") {\n"
            "        pg_pin (\"VPWR\") { pg_type : \"primary_power\"; }\n"
            "        pg_pin (\"VGND\") { pg_type : \"primary_ground\"; }\n"
            "        pin (\"A\") { direction : \"input\"; }\n"
            "        pin (\"Y\") {\n            direction : \"output\";\n            function : \"!A\";\n"
            "        timing () {\n            related_pin : \"A\";\n            timing_sense : \"negative_unate\";\n"
            + tables + "        }\n        }\n    }\n}\n")


def write(tmp_path, text):
    path = tmp_path / "test.lib"
    path.write_text(text)
    return path


def test_reads_a_written_library(tmp_path):
    library = read_library(write(tmp_path, library_text()))
    assert library.voltage == 1.8 and library.thresholds["slew_upper_threshold_pct_rise"] == 0.8
    cell = library.cells["inv"]
    assert cell.pg_pins == {"VPWR": "primary_power", "VGND": "primary_ground"}
    arc = cell.arcs[0]
    assert (arc.related_pin, arc.pin, arc.timing_sense) == ("A", "Y", "negative_unate")
    assert np.array_equal(arc.tables["cell_fall"].values, VALUES)
    assert arc.sigma["rise_transition"].interpolate(0.3, 0.02) == pytest.approx(0.031)


def test_missing_library_fails(tmp_path):
    with pytest.raises(LibertyError):
        read_library(tmp_path / "absent.lib")


@pytest.mark.parametrize("garble", [
    lambda text: text[:-3],                                              # group not closed
    lambda text: text.replace("nom_voltage : 1.8;", "nom_voltage : 1.8"),  # no semicolon
    lambda text: text.replace("nom_voltage : 1.8;", "nom_voltage : volts;"),
    lambda text: text.replace('"1, 2, 4.5"', '"1, 2"', 1),                # short row
    lambda text: text.replace('"1, 2, 4.5"', '"1, x, 4.5"', 1),            # not a number
    lambda text: text.replace("0.1, 0.3, 0.7", "0.1, 0.7, 0.3", 1),       # index out of order
    lambda text: text.replace("/* test library */", "/* test library"),
    lambda text: text.replace("ocv_sigma_fall_transition", "ocv_sigma_fall_trans"),
    lambda text: text.replace('sigma_type : "early_and_late";', 'sigma_type : "early";', 1),
    lambda text: text.replace("timing_sense : \"negative_unate\";", ""),
    lambda text: text + "stray",
    lambda text: "",
])
def test_garbled_library_fails(tmp_path, garble):
    with pytest.raises(LibertyError):
        read_library(write(tmp_path, garble(library_text())))


def test_negative_sigma_fails(tmp_path):
    with pytest.raises(LibertyError):
        read_library(write(tmp_path, library_text(sigma_rows=-VALUES)))


def test_parser_keeps_groups_and_attributes():
    library = parse('library (x) { a : 1; b (2, "3"); g (h) { c : "d e"; } }')
    assert library.attributes == {"a": "1"}
    assert library.complex == {"b": [["2", "3"]]}
    assert library.groups[0].attributes == {"c": "d e"}


@pytest.mark.parametrize("function, levels, expected", [
    ("!A", {"A": True}, False),
    ("SLEEP_B&A", {"A": True, "SLEEP_B": False}, False),
    ("SLEEP_B&A", {"A": True, "SLEEP_B": True}, True),
    ("A B", {"A": True, "B": True}, True),
    ("A' | B", {"A": True, "B": False}, False),
    ("(A+B)*!C", {"A": False, "B": True, "C": False}, True),
    ("A^B", {"A": True, "B": True}, False),
])
def test_functions(function, levels, expected):
    assert evaluate(function, levels) == expected


def test_side_levels_sensitise_the_related_pin():
    assert side_levels("SLEEP_B&A", ["A", "SLEEP_B"], "A", "positive_unate") == {"SLEEP_B": True}
    assert side_levels("!(A|B)", ["A", "B"], "B", "negative_unate") == {"A": False}
    with pytest.raises(LibertyError):
        side_levels("SLEEP_B&A", ["A", "SLEEP_B"], "A", "negative_unate")
    with pytest.raises(LibertyError):
        evaluate("A&", {"A": True})
    with pytest.raises(LibertyError):
        evaluate("A&Q", {"A": True})


def test_left_out_arcs_are_read_from_the_header(tmp_path):
    text = library_text().replace("/* test library */\n", "/* test library */\n"
                                  "/* Left out: inv B->Y sigma misses the Monte Carlo: 23% high */\n")
    library = read_library(write(tmp_path, text))
    assert library.left_out == {("inv", "B")}
    assert read_library(write(tmp_path, library_text())).left_out == set()


def without_cell(text):
    return text[:text.index('    cell ("inv")')] + "}\n"


def test_library_of_left_out_cells_reads_with_no_cell(tmp_path):
    text = without_cell(library_text()).replace(
        "/* test library */\n", "/* test library */\n/* Left out: inv A->Y sigma misses the Monte Carlo */\n"
        "/* Left out: cell inv, as an arc of it is. */\n")
    library = read_library(write(tmp_path, text))
    assert library.cells == {} and library.left_out == {("inv", "A")}


def test_library_with_no_cell_and_nothing_left_out_fails(tmp_path):
    with pytest.raises(LibertyError, match="no cell"):
        read_library(write(tmp_path, without_cell(library_text())))
