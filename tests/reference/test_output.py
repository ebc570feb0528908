import pytest

from mc.decks import OutputError, parse_output

NAMES = ["c0_cell_rise", "c0_rise_span"]

GOOD = """
Note: No compatibility mode selected!
Circuit: * opwear monte carlo inv point 0 sample 0
@@run aaa
No. of Data Rows : 2020
c0_cell_rise        =  5.330296e-11 targ=  9.330296e-11 trig=  4.000000e-11
@@begin
c0_cell_rise = 5.330296000000000e-11
c0_rise_span = 7.100000000000000e-11
@@end
@@run bbb
@@begin
c0_cell_rise = 5.4e-11
c0_rise_span = 7.2e-11
@@end
ngspice-45 done
"""


def test_reads_tagged_results():
    results = parse_output(GOOD, NAMES, ["aaa", "bbb"])
    assert results["aaa"]["c0_cell_rise"] == pytest.approx(5.330296e-11)
    assert results["bbb"]["c0_rise_span"] == pytest.approx(7.2e-11)


def test_reads_a_single_canonical_deck():
    text = GOOD.split("@@run bbb")[0].replace("@@run aaa\n", "")
    assert parse_output(text, NAMES)[""]["c0_rise_span"] == pytest.approx(7.1e-11)


@pytest.mark.parametrize("garble, key", [
    (lambda text: text.replace("No. of Data Rows : 2020",
                               "Error: measure  c0_cell_rise  trig(TRIG) : out of interval"), "aaa"),
    (lambda text: text.replace("No. of Data Rows : 2020", " meas tran c0_cell_rise failed!"), "aaa"),
    (lambda text: text.replace("Note: No compatibility mode selected!",
                               "Error: no such device or model name v.xc0.vbti_x9"), None),
    (lambda text: text.replace("c0_rise_span = 7.2e-11\n", ""), "bbb"),
    (lambda text: text.replace("7.2e-11", "nan"), "bbb"),
    (lambda text: text.replace("7.2e-11", "seven"), "bbb"),
    (lambda text: text.replace("c0_rise_span = 7.2e-11", "c0_rise_span is 7.2e-11"), "bbb"),
    (lambda text: text.replace("@@run bbb\n", ""), "aaa"),
    (lambda text: text.split("@@run bbb")[0], "bbb"),
    (lambda text: text.replace("@@end\nngspice", "ngspice"), "bbb"),
    (lambda text: text.replace("@@run bbb", "@@run ccc"), "ccc"),
    (lambda text: "", "aaa"),
])
def test_garbled_output_fails_and_names_the_run(garble, key):
    with pytest.raises(OutputError) as failure:
        parse_output(garble(GOOD), NAMES, ["aaa", "bbb"])
    assert failure.value.key == key
