import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from umkeep import prs
from umkeep.analysis import strike
from umkeep.analysis.strike import Bracket, Case, Outcome, StrikeError
from umkeep.characterize import measure

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "strike"
FIXTURES = Path(__file__).parent / "fixtures" / "strike"
NETLIST = CASES / "cells.spice"
SCHEMATIC = FIXTURES / "sky130_fd_sc_hd__dlxtp_1.spice"
DICELAT = ROOT / "cells" / "dicelat_1.prs"
C2 = ROOT / "cells" / "c2_1.prs"
DLXTP = ROOT / "cells" / "kit" / "dlxtp_1.prs"

VDD = 1.8
BAND = strike.LEVEL * VDD
C2_PORTS = ["A", "B", "Y", "VGND", "VNB", "VPB", "VPWR"]
DICELAT_PORTS = ["D", "GATE", "Q", "VGND", "VNB", "VPB", "VPWR"]


def c2_case(stored_level):
    return Case("c2_1", "umkeep__c2_1", "node", {"A": 0, "B": 1}, "Y", {"o": stored_level}, ("o",))


def dicelat_case(kind, struck):
    stored = {"x0": 1, "x1": 0, "x2": 1, "x3": 0}
    return Case("dicelat_1", "umkeep__dicelat_1", kind, {"D": 0, "GATE": 0}, "Q", stored, struck)


def sweep(threshold):
    return {charge: charge >= threshold for charge in strike.CHARGES}


# flip judgement

def waves_of(case, output_end, node_level=None, charge=0.0):
    """Case 0's waveforms in 1 ps steps: the output leaves its rail at 300 ps and stands at
    `output_end` from 500 ps, and the struck node's current carries `charge` fC."""
    picoseconds = numpy.arange(0.0, strike.STOP + 1.0)
    output_start = (1 - case.stored["o"]) * VDD
    ramp = numpy.clip((picoseconds - 300.0) / 200.0, 0.0, 1.0)
    level = case.stored["o"] * VDD if node_level is None else node_level
    current = [1e-3 * charge * strike.shape(time - strike.START) for time in picoseconds]
    return {"time": picoseconds * 1e-12,
            "v(out0)": output_start + ramp * (output_end - output_start),
            "v(x0.o)": numpy.full(picoseconds.size, level),
            "i(vsense0_0)": numpy.array(current)}


@pytest.mark.parametrize("stored_level", (0, 1))
def test_output_just_inside_the_far_band_is_a_flip(stored_level):
    case = c2_case(stored_level)
    far = stored_level * VDD
    final = far + math.copysign(BAND - 0.001, VDD / 2 - far)
    outcome = strike.judge(waves_of(case, final), 0, case, 0.0, VDD)
    assert outcome.flipped and outcome.settled


@pytest.mark.parametrize("stored_level", (0, 1))
def test_output_just_inside_the_near_band_is_a_hold(stored_level):
    case = c2_case(stored_level)
    near = (1 - stored_level) * VDD
    final = near + math.copysign(BAND - 0.001, VDD / 2 - near)
    outcome = strike.judge(waves_of(case, final), 0, case, 0.0, VDD)
    assert not outcome.flipped and outcome.settled
    assert outcome.excursion == pytest.approx((BAND - 0.001) / VDD * 100)


@pytest.mark.parametrize("final, flipped", ((BAND + 0.001, False), (VDD - BAND - 0.001, True)))
def test_output_between_the_rails_is_unsettled(final, flipped):
    case = c2_case(1)
    outcome = strike.judge(waves_of(case, final), 0, case, 0.0, VDD)
    assert not outcome.settled
    assert outcome.flipped == flipped


@pytest.mark.parametrize("node_level, message", ((0.0, "holds 0 before the strike, not 1"),
                                                 (VDD / 2, "not within 10% of a rail")))
def test_storage_node_off_its_stored_rail_raises(node_level, message):
    case = c2_case(1)
    with pytest.raises(StrikeError, match=message):
        strike.judge(waves_of(case, 0.0, node_level=node_level), 0, case, 0.0, VDD)


# sweep

@pytest.mark.parametrize("threshold, bracket", ((10.1, (10.0, 20.0)), (9.9, (5.0, 10.0)),
                                                (0.5, (0.0, 1.0)), (150.0, None)))
def test_first_flip(threshold, bracket):
    assert strike.first_flip(sweep(threshold)) == bracket


@pytest.mark.parametrize("threshold, held", ((10.1, 10), (9.9, 5), (0.5, 0), (150.0, 100)))
def test_hold_figure(threshold, held):
    assert strike.hold_figure([sweep(threshold)]) == held


@pytest.mark.parametrize("thresholds", ((2.5, 60.0), (60.0, 2.5)))
def test_hold_figure_takes_the_weakest_sweep(thresholds):
    assert strike.hold_figure([sweep(threshold) for threshold in thresholds]) == 2


# least and figures

@pytest.mark.parametrize("values", ({"x0_x2": 30.0, "x1_x3": 40.0}, {"x1_x3": 40.0, "x0_x2": 30.0}))
def test_least(values):
    assert strike.least(values) == ("x0_x2", 30.0)


def test_least_of_none():
    assert strike.least({}) is None


def figure_inputs(pair_charges=(30.0, 40.0), node_charges=(5.0, 7.0), delivered=(10.0, 10.0),
                  excursions=(20.0, 20.0), sense_first=(False, True)):
    """A hardened cell with one single and two pairs and a plain cell with two nodes."""
    cases = [dicelat_case("single", ("x0",)), dicelat_case("pair", ("x0", "x2")), dicelat_case("pair", ("x1", "x3")),
             c2_case(1), c2_case(0)]
    sweeps = {index: sweep(150.0) for index in range(len(cases))}
    critical = {1: pair_charges[0], 2: pair_charges[1], 3: node_charges[0], 4: node_charges[1]}
    sense = {index: {0.9: False, 1.1: True} for index in critical}
    sense[1] = dict(zip(strike.SENSE, sense_first))
    records = [(0, 10.0, Outcome(False, excursion, [10.0])) for excursion in excursions]
    records += [(0, 100.0, Outcome(True, 95.0, [100.0]))]
    records += [(3, 10.0, Outcome(False, 5.0, [charge])) for charge in delivered]
    return cases, sweeps, critical, sense, records


@pytest.mark.parametrize("pair_charges, node_charges", (((30.0, 40.0), (5.0, 7.0)), ((40.0, 30.0), (7.0, 5.0))))
def test_figures_take_the_least_pair_and_node(pair_charges, node_charges):
    found = strike.figures(*figure_inputs(pair_charges, node_charges))
    assert found["dicelat_1_pair_flip_fc"] == 30.0
    assert found["c2_1_qcrit_fc"] == 5.0
    assert found["dicelat_1_single_hold_fc"] == 100


@pytest.mark.parametrize("delivered", ((10.1, 10.3), (10.3, 10.1)))
def test_figures_take_the_largest_charge_error(delivered):
    found = strike.figures(*figure_inputs(delivered=delivered))
    assert found["charge_error_pct"] == pytest.approx(3.0)


@pytest.mark.parametrize("excursions", ((12.0, 25.0), (25.0, 12.0)))
def test_figures_take_the_largest_held_excursion(excursions):
    found = strike.figures(*figure_inputs(excursions=excursions))
    assert found["dicelat_1_q_excursion_pct"] == 25.0


@pytest.mark.parametrize("sense_first, ok", (((False, True), 1), ((True, True), 0), ((False, False), 0)))
def test_sense_figure(sense_first, ok):
    assert strike.figures(*figure_inputs(sense_first=sense_first))["sense_ok"] == ok


def test_figures_without_a_delivered_charge_raise():
    cases, sweeps, critical, sense, _ = figure_inputs()
    with pytest.raises(StrikeError, match="no strike delivered"):
        strike.figures(cases, sweeps, critical, sense, [])


# bisection

def by_threshold(thresholds, calls):
    def simulate(charges):
        calls.append(dict(charges))
        return {index: Outcome(charge >= thresholds[index], 0.0) for index, charge in charges.items()}
    return simulate


@pytest.mark.parametrize("threshold", (10.01, 13.7, 19.99))
def test_bisect_closes_within_one_percent(threshold):
    brackets = {0: Bracket(10.0, 20.0)}
    calls = []
    found = strike.bisect(by_threshold({0: threshold}, calls), brackets)
    assert brackets[0].holds < threshold <= found[0]
    assert found[0] - brackets[0].holds <= strike.RESOLUTION * found[0]
    assert len(calls) <= strike.STEPS


def test_bisect_that_never_closes_raises():
    calls = []

    # the threshold moves below every trial charge, so the bracket from 0 shrinks but never closes
    def simulate(charges):
        calls.append(dict(charges))
        return {index: Outcome(True, 0.0) for index in charges}

    with pytest.raises(StrikeError, match=f"after {strike.STEPS} steps"):
        strike.bisect(simulate, {0: Bracket(0.0, 1.0)})
    assert len(calls) == strike.STEPS


def test_bisect_runs_brackets_in_lockstep():
    thresholds = {0: 3.3, 1: 99.0}
    starts = {0: (2.0, 5.0), 1: (50.0, 100.0)}
    alone = {}
    for index in thresholds:
        calls = []
        alone[index] = (strike.bisect(by_threshold(thresholds, calls), {index: Bracket(*starts[index])})[index], len(calls))

    calls = []
    found = strike.bisect(by_threshold(thresholds, calls), {index: Bracket(*starts[index]) for index in starts})
    assert found == {index: charge for index, (charge, _) in alone.items()}
    rounds = sorted(count for _, count in alone.values())
    assert rounds[0] < rounds[1]
    assert len(calls) == rounds[1]
    assert all(set(call) == {0, 1} for call in calls[:rounds[0]])
    assert all(len(call) == 1 for call in calls[rounds[0]:])


# search

SEARCHED = [c2_case(1), dicelat_case("pair", ("x0", "x2")), dicelat_case("single", ("x1",))]
THRESHOLDS = {0: 13.7, 1: 60.0, 2: 30.0}


def searched(calls, unsettled=lambda index, charge: False):
    def simulate(charges):
        calls.append(dict(charges))
        return {index: Outcome(charge >= THRESHOLDS[index], 10.0, [charge], not unsettled(index, charge))
                for index, charge in charges.items()}
    return simulate


def test_search_bisects_and_senses():
    calls = []
    sweeps, critical, sense, records = strike.search(searched(calls), SEARCHED)
    assert sweeps == {index: sweep(threshold) for index, threshold in THRESHOLDS.items()}
    assert set(critical) == {0, 1}
    assert sense == {index: {0.9: False, 1.1: True} for index in critical}
    assert calls[-2:] == [{index: charge * factor for index, charge in critical.items()} for factor in strike.SENSE]
    assert len(records) == sum(len(call) for call in calls)


def test_search_raises_on_an_unsettled_sweep():
    with pytest.raises(StrikeError, match="between the rails"):
        strike.search(searched([], lambda index, charge: index == 0 and charge == 20.0), SEARCHED)


def test_search_raises_on_an_unsettled_sense_strike():
    def at_lower_sense(index, charge):
        return index == 0 and abs(charge / THRESHOLDS[0] - strike.SENSE[0]) < 0.01

    with pytest.raises(StrikeError, match="between the rails"):
        strike.search(searched([], at_lower_sense), SEARCHED)


def test_search_allows_an_unsettled_bisection():
    def near_threshold(index, charge):
        return abs(charge - THRESHOLDS[index]) < 0.02 * THRESHOLDS[index]

    _, critical, _, records = strike.search(searched([], near_threshold), SEARCHED)
    assert set(critical) == {0, 1}
    assert any(not outcome.settled for _, _, outcome in records)


# current and its integral

def sampled_charge():
    points = numpy.array(strike.shape_points())
    return measure.integral(points[:, 0], points[:, 1], 0.0, points[-1, 0])


def peak_time():
    times = numpy.arange(0.0, 100.0, 0.01)
    return float(times[numpy.argmax([strike.shape(time) for time in times])])


def current_faults():
    faults = []
    if abs(sampled_charge() - 1.0) > 1e-3:
        faults.append(f"carries {sampled_charge():.4f} fC")
    if abs(peak_time() - math.log(10) * 250 / 45) > 1.0:
        faults.append(f"peaks at {peak_time():.2f} ps")
    return faults


def test_current_carries_one_femtocoulomb_and_peaks_on_time():
    # The integral of (exp(-t/50) - exp(-t/5))/45 over 0 to infinity is (50 - 5)/45, exactly 1 fC,
    # and its peak is at ln(10)*250/45 = 12.79 ps.
    assert current_faults() == []


@pytest.mark.parametrize("time", (1.0, 12.79, 100.0, 450.0))
def test_shape_is_the_hand_formula(time):
    assert strike.shape(time) == pytest.approx((math.exp(-time / 50) - math.exp(-time / 5)) / 45, rel=1e-12)


@pytest.mark.parametrize("fault", ("twice the charge", "terms swapped", "fall of 500 ps"))
def test_current_faults_are_caught(monkeypatch, fault):
    right = strike.shape
    if fault == "twice the charge":
        monkeypatch.setattr(strike, "shape", lambda time: 2 * right(time))
    elif fault == "terms swapped":
        monkeypatch.setattr(strike, "shape", lambda time: -right(time))
    else:
        monkeypatch.setattr(strike, "FALL", 500.0)
    assert current_faults()


def test_swapped_time_constants_give_the_same_current(monkeypatch):
    # a double exponential is symmetric in its two time constants, so this swap is no fault
    right = strike.shape_points()
    rise, fall = strike.RISE, strike.FALL
    monkeypatch.setattr(strike, "RISE", fall)
    monkeypatch.setattr(strike, "FALL", rise)
    assert numpy.allclose(strike.shape_points(), right, rtol=1e-12, atol=0.0)


def joined(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+ "):
            lines[-1] += " " + line[2:]
        else:
            lines.append(line)
    return lines


def test_deck_delivers_the_charge_a_round_claims():
    lines = joined(strike.deck([c2_case(1)], "header.spice", NETLIST, VDD))
    shape = next(line for line in lines if line.startswith("vshape "))
    pairs = re.fullmatch(r"vshape shape 0 pwl\((.*)\)", shape).group(1).split()
    times = numpy.array([float(word.removesuffix("p")) for word in pairs[0::2]])
    values = numpy.array([float(word) for word in pairs[1::2]])
    source = next(line for line in lines if line.startswith("bstrike0_0 "))
    scale = float(re.fullmatch(r"i=(\S+)\*v\(amp0\)\*v\(shape\)", source.split()[3]).group(1))
    claim = strike.round_commands([c2_case(1)], {0: 7.0})[0]
    amplitude = float(re.fullmatch(r"alter vamp0 dc = (\S+)", claim).group(1))

    # shape in fC/ps read as volts, times in ps, amplitude in fC
    delivered = scale * amplitude * measure.integral(times, values, 0.0, times[-1]) * 1e-12 * 1e15
    assert delivered == pytest.approx(7.0, rel=1e-3)


def test_judge_integrates_the_delivered_charge():
    case = c2_case(1)
    outcome = strike.judge(waves_of(case, 0.0, charge=7.0), 0, case, 7.0, VDD)
    assert outcome.charges == [pytest.approx(7.0, rel=1e-3)]


# report

def test_report_parses():
    assert strike.read_report(CASES / "report.txt") == {"c2_1_qcrit_fc": 13.7, "charge_error_pct": 0.04, "sense_ok": 1}


def test_written_report_reads_back(tmp_path):
    cases, sweeps, critical, sense, records = figure_inputs()
    found = strike.figures(cases, sweeps, critical, sense, records)
    path = tmp_path / strike.REPORT
    path.write_text("\n".join(strike.report("tt_025C_1v80", cases, found, sweeps, critical, sense)) + "\n")
    assert strike.read_report(path) == pytest.approx(found, rel=1e-3)


@pytest.mark.parametrize("name", ("absent", "empty", "garbled_value", "no_equals", "not_a_name"))
def test_bad_report_raises(name):
    with pytest.raises(StrikeError):
        strike.read_report(CASES / f"report_{name}.txt")


def test_report_with_a_figure_that_is_not_finite_raises():
    with pytest.raises(StrikeError):
        strike.read_report(CASES / "report_not_finite.txt")


def test_report_with_a_repeated_figure_raises():
    with pytest.raises(StrikeError):
        strike.read_report(CASES / "report_repeated.txt")


# extracted names

@pytest.mark.parametrize("node, ports, available, name", (("_O", C2_PORTS, {"o", "o__n1"}, "o"),
                                                         ("_D", DICELAT_PORTS, {"d_", "x0"}, "d_"),
                                                         ("X1", DICELAT_PORTS, {"x0", "x1"}, "x1")))
def test_extracted_name(node, ports, available, name):
    assert strike.extracted_name(node, ports, available) == name


@pytest.mark.parametrize("node, ports, available", (("X4", DICELAT_PORTS, {"x0", "x1"}),
                                                    ("_D", DICELAT_PORTS, {"d", "x0"}),
                                                    ("_O", C2_PORTS, {"o", "o_"})))
def test_extracted_name_not_found_once_raises(node, ports, available):
    with pytest.raises(StrikeError, match="not found once"):
        strike.extracted_name(node, ports, available)


# kit feedback loop

def loop_of(path):
    name = "sky130_fd_sc_hd__dlxtp_1"
    ports, body = strike.subcircuit(Path(path).read_text(), name, path)
    return strike.feedback_pair(ports, body, path, name)


def test_kit_feedback_pair():
    assert loop_of(SCHEMATIC) == ("a_560_47#", "a_713_21#")


@pytest.mark.parametrize("name, count", (("dlxtp_1_cut", 0), ("dlxtp_1_two_loops", 2)))
def test_feedback_pair_not_one_raises(name, count):
    with pytest.raises(StrikeError, match=f"has {count} pairs"):
        loop_of(CASES / f"{name}.spice")


# storage nodes and cases

def test_dicelat_storage():
    cell = prs.read(DICELAT)
    vector = strike.hold_vector(cell)
    assert vector == {"D": 0, "GATE": 0}
    storage = strike.library_storage(cell, vector)
    assert [sorted(levels) for levels in storage] == [["X0", "X1", "X2", "X3"]] * 2
    for levels in storage:
        assert levels["X0"] == levels["X2"] != levels["X1"] == levels["X3"]
    assert storage[0]["X0"] != storage[1]["X0"]


def test_c2_storage():
    cell = prs.read(C2)
    vector = strike.hold_vector(cell)
    assert vector == {"A": 0, "B": 1}
    assert strike.library_storage(cell, vector) == [{"_O": 1}, {"_O": 0}]


def test_dicelat_cases():
    cell = prs.read(DICELAT)
    vector = strike.hold_vector(cell)
    cases = strike.cases_of(cell, strike.library_storage(cell, vector), vector, DICELAT_PORTS,
                            {"x0", "x1", "x2", "x3", "d_"}, renamed=True)
    for value in (0, 1):
        mine = [case for case in cases if case.stored["x0"] == value]
        assert sorted(case.struck for case in mine if case.kind == "single") == [("x0",), ("x1",), ("x2",), ("x3",)]
        assert sorted(case.struck for case in mine if case.kind == "pair") == [("x0", "x2"), ("x1", "x3")]
    assert len(cases) == 12


def test_group_of_one_is_no_pair():
    cell = prs.read(DICELAT)
    storage = [{"X0": 1, "X1": 1, "X2": 0}]
    cases = strike.cases_of(cell, storage, {"D": 0, "GATE": 0}, DICELAT_PORTS, {"x0", "x1", "x2"}, renamed=True)
    assert [(case.kind, case.struck) for case in cases] == [("single", ("x0",)), ("single", ("x1",)),
                                                            ("single", ("x2",)), ("pair", ("x0", "x1"))]


def test_c2_cases():
    cell = prs.read(C2)
    vector = strike.hold_vector(cell)
    cases = strike.cases_of(cell, strike.library_storage(cell, vector), vector, C2_PORTS, {"o"}, renamed=True)
    assert [(case.kind, case.struck, case.stored) for case in cases] == [("node", ("o",), {"o": 1}),
                                                                        ("node", ("o",), {"o": 0})]


# reading cells

def test_read_cells():
    cases = strike.read_cells([DICELAT, C2, DLXTP], NETLIST, SCHEMATIC)
    counts = {cell: sum(case.cell == cell for case in cases) for cell in ("dicelat_1", "c2_1", "dlxtp_1")}
    assert counts == {"dicelat_1": 12, "c2_1": 2, "dlxtp_1": 4}


@pytest.mark.parametrize("sources, netlist, schematic, message", (
    ([C2], CASES / "absent.spice", SCHEMATIC, "absent.spice"),
    ([ROOT / "cells" / "ac2p_1.prs"], NETLIST, SCHEMATIC, "no .subckt umkeep__ac2p_1"),
    ([CASES / "garbled_dicelat.prs"], NETLIST, SCHEMATIC, "garbled_dicelat.prs:15"),
    ([CASES / "absent.prs"], NETLIST, SCHEMATIC, "absent.prs"),
    ([DLXTP], NETLIST, CASES / "absent.spice", "absent.spice"),
))
def test_read_cells_raises(sources, netlist, schematic, message):
    with pytest.raises(StrikeError, match=re.escape(message)):
        strike.read_cells(sources, netlist, schematic)


# deck

def test_strike_sources_pull_each_node_toward_its_other_rail():
    cases = strike.read_cells([DICELAT, C2], NETLIST, SCHEMATIC)
    lines = joined(strike.deck(cases, "header.spice", NETLIST, VDD))
    elements = {words[0]: words for words in map(str.split, lines) if words}
    for index, case in enumerate(cases):
        for number, net in enumerate(case.struck):
            node, tap = f"x{index}.{net}", f"tap{index}_{number}"
            sense = elements[f"vsense{index}_{number}"]
            source = elements[f"bstrike{index}_{number}"]
            assert source[3] == f"i=1e-3*v(amp{index})*v(shape)"
            # ngspice takes a B source's positive current in at its first node and out at its second
            if case.stored[net]:
                assert sense[1:] == [node, tap, "0"] and source[1:3] == [tap, "0"]
            else:
                assert sense[1:] == [tap, node, "0"] and source[1:3] == ["0", tap]


def test_initial_condition_sets_every_storage_node():
    cases = strike.read_cells([DICELAT, C2], NETLIST, SCHEMATIC)
    lines = joined(strike.deck(cases, "header.spice", NETLIST, VDD))
    settings = next(line for line in lines if line.startswith(".ic ")).split()[1:]
    expected = [f"v(x{index}.{net})={level * VDD:g}" for index, case in enumerate(cases)
                for net, level in case.stored.items()]
    assert sorted(settings) == sorted(expected)
    assert len(expected) == 12 * 4 + 2


def test_strike_command_without_a_header_fails(tmp_path):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_HEADER"}
    environment["PYTHONPATH"] = str(ROOT)
    run = subprocess.run([sys.executable, "-m", "umkeep.analysis", "strike", str(C2), "--vdd", "1.8",
                          "--netlist", str(NETLIST), "--folder", str(tmp_path)],
                         cwd=ROOT, env=environment, capture_output=True, text=True)
    assert run.returncode == 1
    assert run.stderr.startswith("error: ") and "SIGNOFF_HEADER" in run.stderr
    assert not any(tmp_path.iterdir())


# sessions

def test_groups_put_single_node_cases_apart():
    cases = [c2_case(1), dicelat_case("single", ("x0",)), dicelat_case("pair", ("x0", "x2")), dicelat_case("single", ("x1",))]
    assert strike.groups(cases) == [[1, 3], [0, 2]]


def test_groups_of_cells_without_singles():
    assert strike.groups([c2_case(0), c2_case(1)]) == [[0, 1]]


def test_merge_maps_each_group_back_to_its_cases():
    first = ({0: {1: False}}, {}, {}, [(0, 1.0, Outcome(False, 5.0))])
    second = ({0: {1: True}, 1: {1: False}}, {0: 0.8}, {0: {0.9: False, 1.1: True}}, [(1, 1.0, Outcome(False, 1.0))])
    sweeps, critical, sense, records = strike.merge([([2], first), ([0, 1], second)])
    assert sweeps == {2: {1: False}, 0: {1: True}, 1: {1: False}}
    assert critical == {0: 0.8}
    assert sense == {0: {0.9: False, 1.1: True}}
    assert [(index, charge) for index, charge, _ in records] == [(2, 1.0), (1, 1.0)]
