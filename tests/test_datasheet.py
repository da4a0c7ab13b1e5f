import json
import re
from pathlib import Path

import gdstk
import pytest

from umkeep import datasheet, lef, liberty, prs
from umkeep.characterize import grid

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"
VDD = 1.8


def flat(value):
    return [[value] * len(grid.LOADS) for _ in grid.SLEWS]


def arc(pin, delay, energy=0.03, output="Y"):
    return {"pin": pin, "output": output,
            "rise": {"delay": flat(delay), "slew": flat(delay / 2), "energy": flat(energy)},
            "fall": {"delay": flat(delay + 0.1), "slew": flat(0.05), "energy": flat(energy)}}


def result(first, second):
    return {
        "cell": "umkeep__test",
        "arcs": [arc("A", first), arc("B", second)],
        "capacitance": {"A": {"both": 0.002}, "B": {"both": 0.003}},
        "leakage": [{"power": 0.01}, {"power": 0.03}],
    }


# slowest input, in both orders

@pytest.mark.parametrize("first, second", [(0.2, 0.3), (0.3, 0.2)])
def test_summary_takes_the_slower_input(first, second):
    figures = datasheet.summary(result(first, second), VDD, "Y")
    assert figures["delay"]["rise"] == pytest.approx(300.0)
    assert figures["delay"]["fall"] == pytest.approx(400.0)
    assert figures["slew"]["rise"] == pytest.approx(150.0)


def test_load_charge_counts_on_the_rising_edge_only():
    figures = datasheet.summary(result(0.2, 0.3), VDD, "Y")
    load = grid.LOADS[grid.MIDDLE[1]]
    assert figures["drawn"]["rise"] == pytest.approx((0.03 + load * VDD * VDD) * 1e3)
    assert figures["drawn"]["fall"] == pytest.approx(0.03 * 1e3)


def test_leakage_and_capacitance_figures():
    figures = datasheet.summary(result(0.2, 0.3), VDD, "Y")
    assert figures["leakage_mean"] == pytest.approx(20.0)
    assert figures["leakage_range"] == pytest.approx((10.0, 30.0))
    assert figures["capacitance"] == pytest.approx(3.0)


def test_input_without_an_arc_fails():
    broken = result(0.2, 0.3)
    broken["arcs"] = broken["arcs"][:1]
    with pytest.raises(datasheet.DatasheetError, match="no arc from B"):
        datasheet.summary(broken, VDD, "Y")


# function and missing inputs

def test_c2_1_function_table():
    cell = prs.read(ROOT / "cells" / "c2_1.prs")
    assert datasheet.function_table(cell)[2:] == ["| 0 | 0 | 0 |", "| 0 | 1 | holds |", "| 1 | 0 | holds |", "| 1 | 1 | 1 |"]


def test_cell_without_a_nearest_kit_cell_fails(tmp_path):
    text = (ROOT / "cells" / "c2_1.prs").read_text().replace("nearest maj3_1\n", "")
    cell = prs.parse(text, "c2_1.prs")
    with pytest.raises(datasheet.DatasheetError, match="no 'nearest' line"):
        datasheet.write(cell, tmp_path, tmp_path / "a.lef", tmp_path / "a.gds", tmp_path)


def test_missing_tables_fail(tmp_path):
    cell = prs.read(ROOT / "cells" / "c2_1.prs")
    with pytest.raises(datasheet.DatasheetError, match="umkeep__c2_1.json"):
        datasheet.write(cell, tmp_path, tmp_path / "a.lef", tmp_path / "a.gds", tmp_path)


def test_lef_without_the_macro_fails():
    with pytest.raises(lef.LefError, match="no SIZE for umkeep__nothing"):
        lef.size(ROOT / "lef" / "umkeep__c2_1.lef", "umkeep__nothing")


def test_lef_size_of_c2_1():
    assert lef.size(ROOT / "lef" / "umkeep__c2_1.lef", "umkeep__c2_1") == pytest.approx((8.74, 2.72))


def test_picture_is_the_same_on_every_run(tmp_path, layout):
    gds = tmp_path / "cell.gds"
    layout.write(gds)
    datasheet.picture(gds, tmp_path / "first.svg")

    # the same shapes written in the reverse order
    library = gdstk.read_gds(str(gds))
    top = library.top_level()[0]
    shapes = list(top.polygons)
    top.remove(*shapes)
    top.add(*reversed(shapes))
    library.write_gds(str(tmp_path / "reversed.gds"))
    datasheet.picture(tmp_path / "reversed.gds", tmp_path / "second.svg")
    assert (tmp_path / "first.svg").read_text() == (tmp_path / "second.svg").read_text()


def test_picture_holds_the_drawing_layers_only(tmp_path, layout):
    gds = tmp_path / "cell.gds"
    layout.write(gds)
    datasheet.picture(gds, tmp_path / "cell.svg")
    classes = set(re.findall(r'class="(l\d+d\d+)"', (tmp_path / "cell.svg").read_text()))
    assert classes == {f"l{layer}d{datatype}" for (layer, datatype), _, _ in datasheet.PICTURE}


# the committed datasheet against the committed typical Liberty

def test_committed_datasheet_delays_are_the_liberty_middle():
    text = (ROOT / "lib" / "umkeep__tt_025C_1v80.lib").read_text()
    sheet = (ROOT / "doc" / "datasheets" / "c2_1.md").read_text()
    found = liberty.delays(text, "umkeep__c2_1")
    for edge, name in (("rise", "cell_rise"), ("fall", "cell_fall")):
        slowest = max(tables[name][2][grid.MIDDLE[0]][grid.MIDDLE[1]] for tables in found.values())
        shown = float(re.search(rf"\| Delay, output {edge} \(ps\) \| ([\d.]+) \|", sheet).group(1))
        assert shown == pytest.approx(slowest * 1e3, abs=0.05)


def test_whole_datasheet_from_tables(tmp_path, layout):
    ours = dict(result(0.2, 0.3), cell="umkeep__c2_1", corner={"vdd": VDD})
    kit = dict(result(0.25, 0.35), cell="sky130_fd_sc_hd__maj3_1", corner={"vdd": VDD})
    kit["arcs"].append(arc("C", 0.1))
    kit["capacitance"]["C"] = {"both": 0.001}
    folder = tmp_path / "results" / datasheet.CORNER
    folder.mkdir(parents=True)
    for name, tables in (("umkeep__c2_1", ours), ("sky130_fd_sc_hd__maj3_1", kit)):
        (folder / f"{name}.json").write_text(json.dumps(tables))
    gds = tmp_path / "umkeep__c2_1.gds"
    layout.write(gds)

    cell = prs.read(ROOT / "cells" / "c2_1.prs")
    datasheet.write(cell, tmp_path / "results", ROOT / "lef" / "umkeep__c2_1.lef", gds, tmp_path / "sheets", REPORT, CASES)
    sheet = (tmp_path / "sheets" / "c2_1.md").read_text()
    assert "| Area (um2) | 23.773 | 10.010 |" in sheet
    assert "It takes 2.38 times the area of maj3_1." in sheet
    assert "| Transistors | 12 | 4 |" in sheet
    assert "| Delay, output rise (ps) | 300.0 | 350.0 |" in sheet
    assert "| Energy from VPWR, full output cycle (fJ) |" in sheet
    assert "| Least charge on the storage node that flips Y (fC) | 9.2 | 8.7 |" in sheet
    assert (tmp_path / "sheets" / "c2_1.svg").is_file()
    assert "## Beside kit cells" not in sheet and "kit's SPICE netlist" not in sheet
    assert "can pulse high" not in sheet and "opposite senses" not in sheet


# strike figures

REPORT = ROOT / "tests" / "cases" / "strike" / "reports" / "typical.txt"
INVERTER = """# an inverter, which stores nothing
cell inv_1
kit sky130_fd_sc_hd
inputs A
outputs Y

behaviour
  Y set   ~A
  Y reset A
"""


def test_storage_cell_without_a_strike_report_fails():
    with pytest.raises(datasheet.DatasheetError, match="no strike report"):
        datasheet.strike_rows(prs.read(ROOT / "cells" / "c2_1.prs"), None)


def test_strike_report_without_the_cell_fails():
    with pytest.raises(datasheet.DatasheetError, match="ac2p_1_qcrit_fc"):
        datasheet.strike_rows(prs.read(ROOT / "cells" / "ac2p_1.prs"), {"dlxtp_1_qcrit_fc": 8.7})


def test_strike_report_without_the_kit_latch_fails():
    with pytest.raises(datasheet.DatasheetError, match="dlxtp_1_qcrit_fc"):
        datasheet.strike_rows(prs.read(ROOT / "cells" / "c2_1.prs"), {"c2_1_qcrit_fc": 9.2})


def test_cell_that_stores_nothing_has_no_strike_rows():
    assert datasheet.strike_rows(prs.parse(INVERTER, function_only=True), None) is None


@pytest.mark.parametrize("held, shown", [(100, "over 100, the sweep's limit"), (50, "over 50")])
def test_hardened_cell_rows(held, shown):
    figures = {"dlxtp_1_qcrit_fc": 8.672, "dicelat_1_single_hold_fc": held, "dicelat_1_pair_flip_fc": 14.45,
               "dicelat_1_q_excursion_pct": 102.2}
    rows = datasheet.strike_rows(prs.read(ROOT / "cells" / "dicelat_1.prs"), figures)
    assert rows[0] == f"| Least charge on one node that flips Q (fC) | {shown} | 8.7 |"
    assert "| 14.4 |" in rows[1] and "| 102 |" in rows[2]


# latch figures

def latch_result():
    grid3 = lambda value: [[value + 0.1 * row + 0.01 * column for column in range(3)] for row in range(3)]
    found = result(0.2, 0.3)
    found["arcs"] = [arc("D", 0.2, 0.02, "Q"), arc("GATE", 0.3, 0.04, "Q")]
    found["hidden"] = [{"pin": "GATE", "edge": "rise", "energy": [0.001] * len(grid.SLEWS)},
                       {"pin": "GATE", "edge": "fall", "energy": [0.005] * len(grid.SLEWS)}]
    found["constraints"] = {"output": "Q", "enable": "GATE", "data": "D", "slews": [0.01, 0.5, 1.5],
                            "setup": {"rise": grid3(0.3), "fall": grid3(0.5)},
                            "hold": {"rise": grid3(-0.2), "fall": grid3(-0.4)},
                            "pulse": {"high": [0.2, 0.4, 1.2]}}
    return found


def test_latch_figures_take_the_middle_of_the_constraint_tables():
    figures = datasheet.latch_figures(latch_result(), VDD)
    assert figures["setup_rise"] == pytest.approx(410.0)
    assert figures["setup_fall"] == pytest.approx(610.0)
    assert figures["hold_rise"] == pytest.approx(-90.0)
    assert figures["hold_fall"] == pytest.approx(-290.0)
    assert figures["pulse"] == pytest.approx(400.0)
    assert figures["slew"] == pytest.approx(500.0)


def test_write_energy_by_hand():
    # GATE rising: 40 fJ on each edge, plus the load's charge on the rising one, halved; GATE falling: 5 fJ
    load = grid.LOADS[grid.MIDDLE[1]]
    expected = ((0.04 + load * VDD * VDD) + 0.04) / 2 + 0.005
    assert datasheet.latch_figures(latch_result(), VDD)["write"] == pytest.approx(expected * 1e3)


def test_cell_without_constraints_has_no_latch_figures():
    assert datasheet.latch_figures(result(0.2, 0.3), VDD) is None


@pytest.mark.parametrize("broken", ["no_gate_fall", "two_gate_falls", "one_edge"])
def test_latch_figures_with_a_missing_part_fail(broken):
    found = latch_result()
    if broken == "no_gate_fall":
        found["hidden"] = found["hidden"][:1]
    elif broken == "two_gate_falls":
        found["hidden"].append(dict(found["hidden"][1]))
    else:
        del found["arcs"][1]["fall"]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.latch_figures(found, VDD)


# cells with several outputs

def voter_result(first, second):
    """Arcs of vote3e_1 with Y's delay `first` and E's `second`, listed Y first for the faster output and E first otherwise."""
    arcs = []
    for pin in ("A", "B", "C"):
        pair = [arc(pin, first, 0.03, "Y"), arc(pin, second, 0.05, "E")]
        arcs += pair if first < second else pair[::-1]
    return {
        "cell": "umkeep__vote3e_1",
        "corner": {"vdd": VDD},
        "arcs": arcs,
        "capacitance": {pin: {"both": 0.002} for pin in ("A", "B", "C")},
        "leakage": [{"power": 0.01}, {"power": 0.03}],
    }


@pytest.mark.parametrize("first, second", [(0.2, 0.4), (0.4, 0.2)])
def test_outputs_are_not_mixed(first, second):
    found = voter_result(first, second)
    for output, delay, energy in (("Y", first, 0.03), ("E", second, 0.05)):
        figures = datasheet.summary(found, VDD, output)
        assert figures["delay"]["rise"] == pytest.approx(delay * 1e3)
        assert figures["delay"]["fall"] == pytest.approx((delay + 0.1) * 1e3)
        assert figures["slew"]["rise"] == pytest.approx(delay / 2 * 1e3)
        assert figures["drawn"]["fall"] == pytest.approx(energy * 1e3)


@pytest.mark.parametrize("output", ["Y", "E"])
def test_missing_arc_of_one_output_fails(output):
    found = voter_result(0.2, 0.4)
    found["arcs"] = [entry for entry in found["arcs"] if (entry["pin"], entry["output"]) != ("B", output)]
    with pytest.raises(datasheet.DatasheetError, match=f"no arc from B to {output}"):
        datasheet.summary(found, VDD, output)
    other = "E" if output == "Y" else "Y"
    assert datasheet.summary(found, VDD, other)["delay"]["rise"] > 0


def test_output_without_a_falling_arc_fails():
    found = voter_result(0.2, 0.4)
    for entry in found["arcs"]:
        if entry["output"] == "E":
            del entry["fall"]
    with pytest.raises(datasheet.DatasheetError, match="E has no fall arc"):
        datasheet.summary(found, VDD, "E")


def test_two_arcs_for_one_pin_and_output_fail():
    found = voter_result(0.2, 0.4)
    found["arcs"].append(arc("A", 0.3, 0.03, "Y"))
    with pytest.raises(datasheet.DatasheetError, match="2 arcs from A to Y"):
        datasheet.summary(found, VDD, "Y")


def test_only_output_of_a_kit_cell():
    assert datasheet.only_output(result(0.2, 0.3)) == "Y"
    with pytest.raises(datasheet.DatasheetError, match=r"found \['E', 'Y'\]"):
        datasheet.only_output(voter_result(0.2, 0.4))


def test_output_reads_only_its_own_inputs():
    text = INVERTER.replace("inputs A", "inputs A B").replace("outputs Y", "outputs Y Z") + "  Z set   B\n  Z reset ~B\n"
    cell = prs.parse(text, function_only=True)
    assert datasheet.read_inputs(cell, "Y") == ["A"]
    assert datasheet.read_inputs(cell, "Z") == ["B"]


def test_combinational_function_sentences():
    cell = prs.read(ROOT / "cells" / "vote3e_1.prs")
    assert datasheet.function_text(cell, "Y") == "Y is high when `A & B | A & C | B & C`, and low otherwise."
    assert datasheet.function_text(cell, "E") == "E is high when `A & ~B | B & ~C | C & ~A`, and low otherwise."


def test_holding_function_sentence():
    # one vector short of combinational: at A != B neither the set nor the reset holds
    cell = prs.read(ROOT / "cells" / "c2_1.prs")
    assert datasheet.function_text(cell, "Y") == ("Y is set by `A & B` and reset by `~A & ~B`. "
                                                  "Between the two it holds its value, and it powers up in either state.")


def test_whole_datasheet_of_two_outputs(tmp_path, layout):
    kit = dict(result(0.25, 0.35), cell="sky130_fd_sc_hd__maj3_1", corner={"vdd": VDD})
    kit["arcs"].append(arc("C", 0.1))
    kit["capacitance"]["C"] = {"both": 0.001}
    for entry in kit["arcs"]:
        entry["output"] = "X"
    folder = tmp_path / "results" / datasheet.CORNER
    folder.mkdir(parents=True)
    for name, tables in (("umkeep__vote3e_1", voter_result(0.2, 0.4)), ("sky130_fd_sc_hd__maj3_1", kit)):
        (folder / f"{name}.json").write_text(json.dumps(tables))
    gds = tmp_path / "umkeep__vote3e_1.gds"
    layout.write(gds)

    cell = prs.read(ROOT / "cells" / "vote3e_1.prs")
    datasheet.write(cell, tmp_path / "results", CASES / "umkeep__vote3e_1.lef", gds, tmp_path / "sheets", REPORT, CASES)
    sheet = (tmp_path / "sheets" / "vote3e_1.md").read_text()
    assert "Majority voter with a disagree flag (`umkeep__vote3e_1`)." in sheet
    assert "Y is high when `A & B | A & C | B & C`, and low otherwise." in sheet
    assert "holds its value" not in sheet
    assert "E can pulse high while A, B and C rise together." in sheet
    assert "It takes 3.75 times the area of maj3_1." in sheet
    assert "| Transistors | 30 | 4 |" in sheet
    assert "| Delay, Y rise (ps) | 200.0 | 350.0 |" in sheet
    assert "| Delay, E rise (ps) | 400.0 | |" in sheet
    assert "| Output slew, E fall (ps) | 50.0 | |" in sheet
    assert "| Energy from VPWR, E fall (fJ) | 50.00 | |" in sheet
    assert "| Energy from VPWR, full E cycle (fJ) |" in sheet and "full output cycle" not in sheet
    assert "Delay, output" not in sheet and "## Strike" not in sheet

    # the kit group from the kit's LEF and netlist: 37.536 um2 against (3.68 + 1.84 + 2.30) x 2.72 = 21.270 um2,
    # and 14 + 6 + 8 transistors
    assert "| Figure | vote3e_1 | maj3_1, nor3_1 and a31oi_1 |" in sheet
    assert "| Area (um2) | 37.536 | 21.270 |" in sheet
    assert "| Width (sites) | 30 | 17 |" in sheet
    assert "| Transistors | 30 | 28 |" in sheet
    assert "vote3e_1 takes 1.76 times the area of maj3_1, nor3_1 and a31oi_1 together." in sheet


# transistors of the kit cell

def test_kit_transistors_counted():
    assert datasheet.kit_transistors(CASES / "sky130_fd_sc_hd__maj3_1.spice", "sky130_fd_sc_hd__maj3_1") == 4


@pytest.mark.parametrize("case, message", [
    ("not_a_transistor", "not a transistor"),
    ("diode", "unexpected line"),
    ("no_ends", "has no .ends"),
    ("other_cell", "no .subckt sky130_fd_sc_hd__maj3_1"),
    ("empty", "holds no transistor"),
    ("missing", "No such file"),
])
def test_garbled_kit_netlist_fails(case, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.kit_transistors(CASES / f"{case}.spice", "sky130_fd_sc_hd__maj3_1")


# the kit group beside vote3e_1

GROUP = ("maj3_1", "nor3_1", "a31oi_1")


def test_group_figures_add_up():
    # 3.68, 1.84 and 2.30 um wide, 2.72 um high; 4, 3 and 2 transistors
    figures = datasheet.group_figures(GROUP, CASES / "kit_group.lef", CASES / "kit_group.spice")
    assert figures["area"] == pytest.approx(10.0096 + 5.0048 + 6.256)
    assert figures["sites"] == 17
    assert figures["transistors"] == 9


def test_group_of_the_kit_itself():
    # kit netlist by hand: maj3_1 14, nor3_1 6 and a31oi_1 8 transistors
    figures = datasheet.group_figures(GROUP, datasheet.kit_lef(), datasheet.kit_spice_file())
    assert figures["sites"] == 17
    assert figures["transistors"] == 28
    assert figures["area"] == pytest.approx(7.82 * 2.72)


@pytest.mark.parametrize("lef_name, spice_name, message", [
    ("kit_group_no_a31oi.lef", "kit_group.spice", "no SIZE for sky130_fd_sc_hd__a31oi_1"),
    ("kit_group.lef", "kit_group_no_nor3.spice", "no .subckt sky130_fd_sc_hd__nor3_1"),
    ("absent.lef", "kit_group.spice", "No such file"),
    ("kit_group.lef", "absent.spice", "No such file"),
])
def test_group_with_a_missing_cell_or_file_fails(lef_name, spice_name, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.group_figures(GROUP, CASES / lef_name, CASES / spice_name)


def test_group_with_a_garbled_device_fails(tmp_path):
    garbled = (CASES / "kit_group.spice").read_text().replace("X1 VGND B Y VNB sky130_fd_pr__nfet_01v8", "X1 VGND B Y VNB nfet")
    (tmp_path / "garbled.spice").write_text(garbled)
    with pytest.raises(datasheet.DatasheetError, match="not a transistor"):
        datasheet.group_figures(GROUP, CASES / "kit_group.lef", tmp_path / "garbled.spice")


DUAL = """# a C-element with both output senses
cell c2_1
kit sky130_fd_sc_hd
inputs A B
outputs Y YN

behaviour
  Y set    A & B
  Y reset  ~A & ~B
  YN set   ~A & ~B
  YN reset A & B
"""


def test_strike_rows_name_the_output_the_bench_reads():
    cell = prs.parse(DUAL, function_only=True)
    rows = datasheet.strike_rows(cell, {"dlxtp_1_qcrit_fc": 8.7, "c2_1_qcrit_fc": 9.2})
    assert rows == ["| Least charge on the storage node that flips Y (fC) | 9.2 | 8.7 |"]
