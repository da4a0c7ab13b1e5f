import re
from pathlib import Path

import pytest

from umkeep import prs

CASES = Path(__file__).parent / "cases"
CELLS = Path(__file__).parent.parent / "cells"


def case(name):
    return str(CASES / f"{name}.prs")


@pytest.mark.parametrize("name", ["width_042", "width_041", "length_015"])
def test_minimum_sizes_pass(name):
    cell = prs.read(case(name))
    assert cell.name == name
    assert cell.nodes == ["_O", "Y"]


def test_split_keeper_reads_its_tie_rows():
    cell = prs.read(case("split_keeper"))
    assert cell.staticizers == {"_O": ("split", 14)}
    assert (cell.sizes[("_O", "tie-")].width, cell.sizes[("_O", "tie-")].length) == (0.42, 2.0)
    assert (cell.sizes[("_O", "tie+")].width, cell.sizes[("_O", "tie+")].length) == (0.42, 1.0)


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
    ("split_no_tie", 14, "no size for '_O tie+'"),
    ("weak_with_tie", 23, "size for '_O tie-', which no rule or staticizer has"),
    ("weak_both", 14, "'X0+' and 'X0-' are both weak and both conduct at GATE=0 X1=1 X3=0 _D=0, so neither wins"),
    ("weak_none", 14, "'X0+' and 'X0-' both conduct at GATE=0 X1=1 X3=0 _D=0"),
    ("weak_open", 14, "cannot read the mark in '[weak ~X3 -> X0+'"),
    ("weak_misspelt", 14, "unknown mark '[wek]'"),
    ("weak_inverter", 23, "weak mark on 'Q+', but 'Q+' and 'Q-' never both conduct"),
    ("dice_floating", 14, "'X0' is state-holding and has no staticizer line: it floats in the reachable state D=0 GATE=0 _D=1 X0=0"),
    ("dice_keeper", 24, "weak staticizer on 'X0', which is driven in every reachable state"),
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


# kit cells known by their behaviour, and the nearest kit cell

KIT_CELL = """
cell maj3_1
kit sky130_fd_sc_hd
inputs A B C
outputs X
behaviour
  X set   A & B | A & C | B & C
  X reset ~A & ~B | ~A & ~C | ~B & ~C
"""


def test_kit_cell_by_its_behaviour():
    cell = prs.parse(KIT_CELL, "maj3_1.prs", function_only=True)
    assert cell.full_name == "sky130_fd_sc_hd__maj3_1"
    assert not cell.rules and not cell.sizes


def test_kit_cell_without_its_kit_fails():
    with pytest.raises(prs.PrsError, match="missing header line 'kit'"):
        prs.parse(KIT_CELL.replace("kit sky130_fd_sc_hd\n", ""), "maj3_1.prs", function_only=True)


def test_kit_line_in_a_library_cell_fails():
    text = (CELLS / "c2_1.prs").read_text().replace("nearest maj3_1", "kit nokit")
    with pytest.raises(prs.PrsError, match="cannot read 'kit nokit'"):
        prs.parse(text, "c2_1.prs")


def test_nearest_takes_one_name():
    text = (CELLS / "c2_1.prs").read_text().replace("nearest maj3_1", "nearest maj3_1 maj3_2")
    with pytest.raises(prs.PrsError, match="'nearest' takes one name"):
        prs.parse(text, "c2_1.prs")


# next value from the behaviour

@pytest.mark.parametrize("values, expected", [
    ({"A": 1, "B": 1, "Y": 0}, 1),
    ({"A": 0, "B": 0, "Y": 1}, 0),
    ({"A": 1, "B": 0, "Y": 0}, 0),
    ({"A": 1, "B": 0, "Y": 1}, 1),
])
def test_next_value_sets_resets_and_holds(values, expected):
    cell = prs.read(CELLS / "c2_1.prs")
    assert prs.next_value(cell.behaviour, "Y", values) == expected


def test_next_value_where_set_and_reset_meet():
    behaviour = {"Y": {"set": ("var", "A"), "reset": ("var", "B")}}
    assert prs.next_value(behaviour, "Y", {"A": 1, "B": 1, "Y": 0}) is None


# device limits and fingers, on width_042 with one size changed

def resized(tmp_path, node, edge, width, length):
    text = Path(case("width_042")).read_text()
    pattern = re.compile(rf"^  {re.escape(node)} +{re.escape(edge)} +\S+ +\S+$", re.M)
    text, count = pattern.subn(f"  {node}  {edge}  {width}  {length}", text)
    assert count == 1
    path = tmp_path / "resized.prs"
    path.write_text(text)
    return str(path)


# (node, edge, width, length, fingers)
FITS = [
    ("Y", "-", "0.36", "0.15", 1),     # narrowest nfet, at the longest L that special_nfet_01v8 models
    ("Y", "-", "0.36", "0.18", 1),
    ("Y", "-", "0.65", "0.15", 1),     # widest single nfet finger
    ("Y", "-", "0.72", "0.15", 2),     # first nfet width that folds: two fingers of 0.36
    ("Y", "-", "1.30", "1.50", 2),     # long fingers of 0.65
    ("Y", "-", "1.305", "0.15", 3),
    ("Y", "+", "0.42", "0.15", 1),
    ("Y", "+", "1.00", "0.15", 1),     # widest single pfet finger
    ("Y", "+", "1.01", "0.15", 2),     # first pfet width that folds on the grid
    ("_O", "+", "2.00", "0.15", 2),
    ("_O", "keep-", "0.84", "1.50", 2),
    ("_O", "keep+", "3.00", "1.00", 3),
]


@pytest.mark.parametrize("node, edge, width, length, fingers", FITS)
def test_device_fits_in_fingers(tmp_path, node, edge, width, length, fingers):
    size = prs.read(resized(tmp_path, node, edge, width, length)).sizes[(node, edge)]
    assert size.fingers == fingers
    assert size.finger_width * fingers == pytest.approx(float(width), abs=1e-9)


# (node, edge, width, length, words of the message)
REFUSED = [
    ("Y", "-", "0.355", "0.15", "nfet of 0.355 um: under the least nfet width of 0.36 um"),
    ("Y", "-", "0.36", "0.185", "nfet of 0.36 um: under 0.42 um an nfet must have L of at most 0.18 um"),
    ("_O", "keep-", "0.41", "1.50", "nfet of 0.41 um: under 0.42 um an nfet must have L of at most 0.18 um"),
    ("Y", "+", "0.415", "0.15", "pfet of 0.415 um: under the least pfet width of 0.42 um"),
    ("_O", "keep+", "0.36", "0.15", "pfet of 0.36 um: under the least pfet width of 0.42 um"),
    # in the gap: one finger is over the n row, two are under 0.36
    ("Y", "-", "0.655", "0.15", "nfet of 0.655 um in 2 fingers of 0.3275 um, because the n row holds at most 0.65 um: under the least"),
    ("Y", "-", "0.70", "0.15", "nfet of 0.7 um in 2 fingers of 0.35 um, because the n row holds at most 0.65 um: under the least"),
    ("Y", "-", "0.715", "0.15", "in 2 fingers of 0.3575 um"),
    # long narrow fingers
    ("_O", "keep-", "0.80", "1.50", "nfet of 0.8 um in 2 fingers of 0.4 um, because the n row holds at most 0.65 um: under 0.42 um an nfet must have L"),
    # splits off the grid
    ("Y", "+", "1.005", "0.15", "pfet of 1.005 um in 2 fingers of 0.5025 um, because the p row holds at most 1 um: the fingers are off the 0.005 um"),
    ("_O", "+", "2.005", "0.15", "in 3 fingers of 0.6683 um"),
    ("Y", "-", "1.31", "0.15", "nfet of 1.31 um in 3 fingers of 0.4367 um"),
]


@pytest.mark.parametrize("node, edge, width, length, words", REFUSED)
def test_device_refused_with_its_reason(tmp_path, node, edge, width, length, words):
    path = resized(tmp_path, node, edge, width, length)
    line = 1 + Path(path).read_text().splitlines().index(f"  {node}  {edge}  {width}  {length}")
    with pytest.raises(prs.PrsError) as caught:
        prs.read(path)
    assert str(caught.value).startswith(f"{path}:{line}: ")
    assert words in str(caught.value)


def test_dice_write_is_weak_only_on_its_pull_ups():
    cell = prs.read(CELLS / "dicelat_1.prs")
    assert [rule.node + rule.edge for rule in cell.rules if rule.weak] == ["X0+", "X1+", "X2+", "X3+"]
    assert cell.staticizers == {}


def test_c2_1_still_needs_its_staticizer():
    text = (CELLS / "c2_1.prs").read_text()
    kept = "\n".join(line for line in text.splitlines() if not line.strip().startswith("staticizer")
                     and not line.split()[1:2] in (["keep-"], ["keep+"], ["tie-"], ["tie+"]))
    with pytest.raises(prs.PrsError, match="'_O' is state-holding and has no staticizer line: it floats in the reachable state"):
        prs.parse(kept, "c2_1 without staticizer")
