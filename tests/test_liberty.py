import re
from pathlib import Path

import pytest

from umkeep import liberty, prs, verilog
from umkeep.characterize import grid

ROOT = Path(__file__).parent.parent
CORNER = {"name": "tt_025C_1v80", "process": "tt", "vdd": 1.8, "temp": 25.0}

MAJORITY = """
cell maj
inputs A B C
outputs Y
behaviour
  Y set   A & B | A & C | B & C
  Y reset ~A & ~B | ~A & ~C | ~B & ~C
rules
  A & B | A & C | B & C -> _O-
  ~A & ~B | ~A & ~C | ~B & ~C -> _O+
  _O -> Y-
  ~_O -> Y+
sizes
  _O - 0.42 0.15
  _O + 0.42 0.15
  Y - 0.42 0.15
  Y + 0.42 0.15
"""


def table(value):
    return [[value + 0.01 * slew + 0.001 * load for load in range(len(grid.LOADS))] for slew in range(len(grid.SLEWS))]


def result(cell, name=None):
    arcs = []
    for pin in cell.inputs:
        for output in cell.outputs:
            arcs.append({"pin": pin, "output": output, "sense": "positive_unate",
                         "rise": {"delay": table(0.2), "slew": table(0.1), "energy": table(0.03)},
                         "fall": {"delay": table(0.3), "slew": table(0.08), "energy": table(0.04)}})
    return {
        "cell": name or cell.full_name,
        "corner": CORNER,
        "arcs": arcs,
        "hidden": [{"pin": pin, "edge": "rise", "energy": [0.001] * len(grid.SLEWS)} for pin in cell.inputs],
        "capacitance": {pin: {"rise": 0.002, "fall": 0.0021, "both": 0.00205} for pin in cell.inputs},
        "leakage": [{"when": "!A&!B&!Y", "power": 0.01}, {"when": "A&B&Y", "power": 0.03}],
    }


@pytest.fixture(scope="module")
def c2_1():
    return prs.read(ROOT / "cells" / "c2_1.prs")


@pytest.fixture(scope="module")
def text(c2_1):
    return liberty.write("umkeep__tt_025C_1v80", CORNER, [(c2_1, result(c2_1), 12.512)])


# state-holding outputs

def test_c2_1_statetable(c2_1):
    lines = liberty.statetable(c2_1, "Y")
    assert lines[0].strip() == 'statetable ("A B", "IQ") {'
    assert lines[1].strip() == 'table : "L L : - : L, L H : - : N, H L : - : N, H H : - : H";'


def test_statetable_output_names_its_node_by_state_function(text):
    output = text[text.find('pin ("Y")'):]
    assert 'state_function : "IQ";' in output
    assert not re.search(r"^\s*function :", output, re.M)
    assert 'pin ("IQ") {\n            direction : "internal";\n            internal_node : "IQ";' in text


def test_combinational_output_gets_a_function():
    cell = prs.parse(MAJORITY)
    assert liberty.combinational(cell, "Y")
    text = liberty.write("lib", CORNER, [(cell, result(cell), 10.0)])
    assert 'function : "A&B | A&C | B&C";' in text
    assert "statetable" not in text and "state_function" not in text




# header and cells

def test_units_and_thresholds_are_the_kits(text):
    for line in ('time_unit : "1ns";', 'leakage_power_unit : "1nW";', 'capacitive_load_unit(1.0000000000, "pf");',
                 "slew_lower_threshold_pct_rise : 20.0000000000;", "slew_upper_threshold_pct_fall : 80.0000000000;",
                 "input_threshold_pct_rise : 50.0000000000;", "output_threshold_pct_fall : 50.0000000000;"):
        assert line in text


def test_driver_waveform_is_the_straight_ramp(text):
    first = re.search(r'normalized_driver_waveform.*?values\("([^"]*)"', text, re.S).group(1)
    assert [float(value) for value in first.split(",")] == pytest.approx([0.0, grid.SLEWS[0] / 1.2, grid.SLEWS[0] / 0.6])


def test_results_of_another_cell_are_refused(c2_1):
    with pytest.raises(liberty.LibertyError, match="given for umkeep__c2_1"):
        liberty.write("lib", CORNER, [(c2_1, result(c2_1, "umkeep__other"), 1.0)])


def test_results_of_another_corner_are_refused(c2_1):
    other = dict(result(c2_1), corner=dict(CORNER, name="ss_100C_1v60"))
    with pytest.raises(liberty.LibertyError, match="at ss_100C_1v60"):
        liberty.write("lib", CORNER, [(c2_1, other, 1.0)])


def test_mean_leakage(text):
    assert "cell_leakage_power : 0.0200000000;" in text


# delay reader and the Verilog delays

def test_reader_gives_back_the_written_tables(text):
    found = liberty.delays(text, "umkeep__c2_1")
    assert set(found) == {("A", "Y"), ("B", "Y")}
    slews, loads, rows = found[("A", "Y")]["cell_fall"]
    assert slews == pytest.approx(list(grid.SLEWS)) and loads == pytest.approx(list(grid.LOADS))
    assert sum(rows, []) == pytest.approx(sum(table(0.3), []))


def test_reader_refuses_a_short_table(text):
    broken = text.replace("0.3000000000, 0.3010000000", "0.3000000000", 1)
    with pytest.raises(liberty.LibertyError, match="holds 24 values"):
        liberty.delays(broken, "umkeep__c2_1")


def test_reader_refuses_a_garbled_number(text):
    broken = text.replace("0.3000000000", "0.3OOO", 1)
    with pytest.raises(liberty.LibertyError, match="cannot read"):
        liberty.delays(broken, "umkeep__c2_1")


def test_reader_refuses_a_missing_cell(text):
    with pytest.raises(liberty.LibertyError, match="no cell"):
        liberty.delays(text, "umkeep__nothing")


def test_specify_takes_the_middle_entry(c2_1, text):
    lines = verilog.timing(c2_1, text)
    middle_rise = table(0.2)[grid.MIDDLE[0]][grid.MIDDLE[1]]
    middle_fall = table(0.3)[grid.MIDDLE[0]][grid.MIDDLE[1]]
    assert f"        (A => Y) = ({middle_rise:.3f}, {middle_fall:.3f});" in lines
    assert lines[-1].strip() == "endspecify"


def test_specify_refuses_a_table_too_small_for_a_middle(c2_1, text):
    tables = {"cell_rise": ([0.01, 0.02], [0.001, 0.002], [[0.1, 0.2], [0.3, 0.4]])}
    with pytest.raises(liberty.LibertyError, match="too few"):
        verilog.middle(tables, "cell_rise")


def test_one_edged_arc_gives_its_delay_to_both(c2_1, text):
    only_rise = re.sub(r"cell_fall \(.*?\n                \}\n", "", text, flags=re.S)
    lines = verilog.timing(c2_1, only_rise)
    middle_rise = table(0.2)[grid.MIDDLE[0]][grid.MIDDLE[1]]
    assert f"        (A => Y) = ({middle_rise:.3f}, {middle_rise:.3f});" in lines


def test_committed_verilog_delays_lie_inside_the_committed_tables():
    text = (ROOT / "lib" / "umkeep__tt_025C_1v80.lib").read_text()
    model = (ROOT / "verilog" / "umkeep__c2_1.v").read_text()
    found = liberty.delays(text, "umkeep__c2_1")
    paths = re.findall(r"\((\w+) => (\w+)\) = \(([\d.]+), ([\d.]+)\);", model)
    assert len(paths) == 2 * len(found)
    for pin, output, rise, fall in paths:
        for value, name in ((float(rise), "cell_rise"), (float(fall), "cell_fall")):
            rows = found[(pin, output)][name][2]
            assert min(map(min, rows)) <= value <= max(map(max, rows))
            assert value == pytest.approx(rows[grid.MIDDLE[0]][grid.MIDDLE[1]], abs=0.0005)


# latch

def constraint_table(base):
    return [[base + 0.1 * gate + 0.01 * data for data in range(3)] for gate in range(3)]


def latch_result(cell):
    found = result(cell)
    found["leakage"] = [{"when": "!D&GATE&!Q", "power": 0.01}]
    found["arcs"][1]["sense"] = "non_unate"
    found["constraints"] = {
        "output": "Q", "enable": "GATE", "data": "D", "slews": list(grid.CONSTRAINT_SLEWS),
        "setup": {"rise": constraint_table(0.1), "fall": constraint_table(0.2)},
        "hold": {"rise": constraint_table(-0.1), "fall": constraint_table(-0.2)},
        "pulse": {"high": [0.08, 0.55, 1.62]},
    }
    return found


@pytest.fixture(scope="module")
def dicelat_1():
    return prs.read(ROOT / "cells" / "dicelat_1.prs")


@pytest.fixture(scope="module")
def latch_text(dicelat_1):
    return liberty.write("umkeep__tt_025C_1v80", CORNER, [(dicelat_1, latch_result(dicelat_1), 36.0)])


def group(text, start, name):
    """The text of the first group called `name` after `start`."""
    begin = text.index(name, text.index(start))
    depth, index = 0, text.index("{", begin)
    while True:
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        if depth == 0:
            return text[begin:index + 1]
        index += 1


def constraint_values(text):
    rows = re.search(r'values\(([^;]*)\);', text).group(1)
    return [[float(value) for value in line.split(",")] for line in re.findall(r'"([^"]*)"', rows)]


def test_latch_group_replaces_the_statetable(latch_text):
    assert 'latch ("IQ", "IQN") {\n            data_in : "D";\n            enable : "GATE";\n        }' in latch_text
    output = group(latch_text, 'cell ("umkeep__dicelat_1")', 'pin ("Q")')
    assert 'function : "IQ";' in output
    assert "statetable" not in latch_text and "state_function" not in latch_text
    assert 'pin ("IQ")' not in latch_text


def test_latch_arcs_are_combinational_from_d_and_rising_edge_from_gate(latch_text):
    output = group(latch_text, 'cell ("umkeep__dicelat_1")', 'pin ("Q")')
    timings = re.findall(r'related_pin : "(\w+)";\s*timing_sense : "(\w+)";\s*timing_type : "(\w+)";', output)
    assert timings == [("D", "positive_unate", "combinational"), ("GATE", "non_unate", "rising_edge")]


@pytest.mark.parametrize("kind, offset", [("setup", 0.1), ("hold", -0.1)])
def test_setup_and_hold_against_gate_falling(latch_text, kind, offset):
    data = group(latch_text, 'cell ("umkeep__dicelat_1")', 'pin ("D")')
    timing = next(part for part in data.split("timing () {")[1:] if f'timing_type : "{kind}_falling";' in part)
    assert 'related_pin : "GATE";' in timing
    for edge, base in (("rise", offset), ("fall", 2 * offset)):
        found = group(timing, "", f"{edge}_constraint")
        assert '("constraint_3x3")' in found
        assert sum(constraint_values(found), []) == pytest.approx(sum(constraint_table(base), []))
        assert re.search(r"index_1\(([^)]*)\)", found).group(1) == liberty.row(grid.CONSTRAINT_SLEWS)


def test_pulse_width_of_gate_high(latch_text):
    gate = group(latch_text, 'cell ("umkeep__dicelat_1")', 'pin ("GATE")')
    assert 'clock : "true";' in gate
    timing = group(gate, "", "timing ()")
    assert 'related_output_pin : "Q";' in timing and 'timing_type : "min_pulse_width";' in timing
    found = group(timing, "", "rise_constraint")
    assert '("constraint_3")' in found
    assert constraint_values(found) == [pytest.approx([0.08, 0.55, 1.62])]
    assert "index_2" not in found


def test_constraint_templates_only_with_a_latch(text, latch_text):
    for name in ("constraint_3", "constraint_3x3"):
        assert f'lu_table_template ("{name}")' in latch_text
        assert f'lu_table_template ("{name}")' not in text
    assert 'variable_2 : "constrained_pin_transition";' in latch_text


def test_latch_without_constraints_is_refused(dicelat_1):
    found = latch_result(dicelat_1)
    del found["constraints"]
    with pytest.raises(liberty.LibertyError, match="no setup, hold or pulse width"):
        liberty.write("lib", CORNER, [(dicelat_1, found, 36.0)])


def test_reader_and_specify_take_the_latch_arcs(dicelat_1, latch_text):
    assert set(liberty.delays(latch_text, "umkeep__dicelat_1")) == {("D", "Q"), ("GATE", "Q")}
    lines = verilog.timing(dicelat_1, latch_text)
    assert any(line.strip().startswith("(GATE => Q)") for line in lines)
