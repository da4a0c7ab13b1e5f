from pathlib import Path

import pytest

from umkeep import prs

CASES = Path(__file__).parent / "cases"


def case(name):
    return str(CASES / f"{name}.prs")


@pytest.mark.parametrize("name", ["width_042", "length_015"])
def test_minimum_sizes_pass(name):
    cell = prs.read(case(name))
    assert cell.name == name
    assert cell.nodes == ["_O", "Y"]


def test_reads_every_part():
    cell = prs.read(case("width_042"))
    assert cell.inputs == ["A", "B"]
    assert cell.outputs == ["Y"]
    assert cell.behaviour["Y"]["set"] == ("and", (("var", "A"), ("var", "B")))
    assert cell.rule("_O", "-").line == 10
    assert cell.staticizers == {"_O": ("weak", 14)}
    assert cell.sizes[("_O", "-")].width == 0.42
    assert cell.feedback("_O") == "Y"


# name, line, words the message must hold
FAULTS = [
    ("width_041", 17, "width 0.41 um is below the minimum of 0.42 um"),
    ("length_014", 20, "length 0.14 um is below the minimum of 0.15 um"),
    ("width_off_grid", 19, "size 0.551 um is off the 0.005 um manufacturing grid"),
    ("undriven_node", 10, "'_N' is never driven"),
    ("no_staticizer", 11, "'_O' is state-holding and has no staticizer"),
    ("fight", 11, "'Y+' and 'Y-' both conduct at A=1 B=0"),
    ("missing_behaviour", 18, "missing section 'behaviour'"),
    ("missing_rules", 15, "missing section 'rules'"),
    ("missing_sizes", 15, "missing section 'sizes'"),
    ("missing_outputs", 21, "missing header line 'outputs'"),
    ("garbled_header", 3, "cannot read 'ports A B Y'"),
    ("garbled_behaviour", 6, "cannot read behaviour line 'Y when  A & B'"),
    ("garbled_rule", 10, "cannot read rule 'A & B => _O-'"),
    ("garbled_size", 19, "cannot read size line 'Y   -      0.52'"),
]


@pytest.mark.parametrize("name, line, words", FAULTS)
def test_fault_names_file_line_and_rule(name, line, words):
    with pytest.raises(prs.PrsError) as caught:
        prs.read(case(name))
    assert str(caught.value).startswith(f"{case(name)}:{line}: ")
    assert words in str(caught.value)
    assert caught.value.line == line


def test_missing_file():
    with pytest.raises(FileNotFoundError, match="no_such_cell.prs"):
        prs.read(case("no_such_cell"))


def test_nan_width_fails():
    with pytest.raises(prs.PrsError, match=":17: "):
        prs.read(case("width_nan"))


def test_supply_name_as_internal_node_fails():
    with pytest.raises(prs.PrsError, match="supply name"):
        prs.read(case("supply_node"))
