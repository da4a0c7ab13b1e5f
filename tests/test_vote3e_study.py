import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "studies"))

import vote3e_1 as vote  # noqa: E402
from umkeep import check, netlist, prs  # noqa: E402

UNROUTED = "umkeep: vote3e_1: no order routes in 256 orders; first failure: no tracks join the terminals of E\n"
CHARACTERISED = "characterised 1 cells at 1 corners: 2 decks, 2.10 CPU-minutes, 131.0 s wall, 1 workers\n"
UNSETTLED = ("umkeep: build/studies/vote3e_1/nor3_sop/characterize/ss_100C_1v60/umkeep__vote3e_1/transient/deck.sp: "
             "point_A_0_3.txt, window 0: E ends the window of A rising at 1.761 V, not settled at 1.800 V\n")
ENERGY = {"vote3e_1_cycle_fj": 129.1, "maj3_1_cycle_fj": 50.2, "vote3e_1_ratio": 2.57, "vote3e_1_high_pct": 99.9,
          "vote3e_1_low_pct": 0.03}


def rules_of(name):
    return next((form, rules) for candidate, form, rules in vote.CANDIDATES if candidate == name)


# candidate sources

@pytest.mark.parametrize("name", [name for name, _, _ in vote.CANDIDATES])
def test_every_candidate_gives_the_behaviour(name):
    cell = prs.parse(vote.source(*rules_of(name)), name)
    mismatches, _ = check.compare(cell)
    assert mismatches == []


@pytest.mark.parametrize("form, own, devices", [
    ("nor3", ("_N", "E"), 28), ("inverted", ("_A", "_B", "_C", "E"), 32), ("nand3_inverter", ("_H", "_E"), 30),
    ("nor3_inverters", ("_N", "F", "_E"), 32), ("inverted_inverter", ("_A", "_B", "_C", "_E"), 34)])
def test_source_shares_the_cells_sizes(form, own, devices):
    name = next(candidate for candidate, candidate_form, _ in vote.CANDIDATES if candidate_form == form)
    cell = prs.parse(vote.source(*rules_of(name)), name)
    original = prs.read(vote.SOURCE)
    for node in vote.SHARED + (("E",) if form in vote.INVERTED_OUTPUT else ()):
        for edge in "-+":
            size, expected = cell.sizes[(node, edge)], original.sizes[(node, edge)]
            assert (size.width, size.length, size.fingers) == (expected.width, expected.length, expected.fingers)
    for node in own:
        for edge in "-+":
            assert (cell.sizes[(node, edge)].width, cell.sizes[(node, edge)].length) == (0.42, 0.15)
    assert len(netlist.devices(cell)) == devices


def cell_without(tmp_path, monkeypatch, drop):
    text = vote.SOURCE.read_text()
    broken = tmp_path / "vote3e_1.prs"
    broken.write_text("\n".join(line for line in text.splitlines() if line.split()[:2] != drop.split()) + "\n")
    assert broken.read_text() != text
    monkeypatch.setattr(vote, "SOURCE", broken)


def test_source_missing_a_shared_row_fails(tmp_path, monkeypatch):
    cell_without(tmp_path, monkeypatch, "E +")
    with pytest.raises(vote.StudyError, match="no sizes row for E \\+"):
        vote.source(*rules_of("nor3_sop"))


@pytest.mark.parametrize("section", ["rules", "sizes"])
def test_source_missing_a_section_fails(tmp_path, monkeypatch, section):
    cell_without(tmp_path, monkeypatch, section)
    with pytest.raises(vote.StudyError, match=f"no {section} section"):
        vote.source(*rules_of("nor3_sop"))


def test_source_of_an_unknown_form_fails():
    with pytest.raises(vote.StudyError, match="no form 'nand3'"):
        vote.source("nand3", rules_of("nor3_sop")[1])


def test_others_are_the_rest_of_the_library(tmp_path, monkeypatch):
    library = tmp_path / "LIBRARY"
    library.write_text("c2_1\nvote3e_1\ndicelat_1\n")
    monkeypatch.setattr(vote, "LIBRARY", library)
    assert vote.others() == ["c2_1", "dicelat_1"]
    library.write_text("c2_1\ndicelat_1\n")
    with pytest.raises(vote.StudyError, match="does not list vote3e_1"):
        vote.others()
    library.unlink()
    with pytest.raises(vote.StudyError, match="LIBRARY: No such file"):
        vote.others()


# logs

def test_layout_error_names_the_generators_message(tmp_path):
    path = tmp_path / "layout.log"
    path.write_text(UNROUTED)
    assert vote.layout_error(path) == "vote3e_1: no order routes in 256 orders; first failure: no tracks join the terminals of E"


@pytest.mark.parametrize("text", [None, "", "umkeep: vote3e_1: pin E covers 2 free li1 track point(s), 0 with room for a via\n"])
def test_layout_stopped_otherwise_or_without_a_log_fails(tmp_path, text):
    path = tmp_path / "layout.log"
    if text is not None:
        path.write_text(text)
    with pytest.raises(vote.StudyError, match="layout.log"):
        vote.layout_error(path)


def energy_log(folder, values=None, text=None):
    path = folder / "spec" / "energy" / vote.TYPICAL / "run.log"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text if text is not None else "running\n" + "".join(f"{key} = {value}\n" for key, value in (values or ENERGY).items()))
    return folder


def test_energy_figures(tmp_path):
    assert vote.energy_figures(energy_log(tmp_path, {**ENERGY, "c2_1_cycle_fj": 58.6})) == ENERGY


@pytest.mark.parametrize("text", [
    None,
    "".join(f"{key} = {value}\n" for key, value in ENERGY.items() if key != "vote3e_1_low_pct"),
    "".join(f"{key} = {value}\n" for key, value in ENERGY.items()).replace("129.1", "12O.1"),
    "".join(f"{key} = {value}\n" for key, value in ENERGY.items()).replace("129.1", "129.1.3"),
])
def test_missing_or_garbled_energy_run_fails(tmp_path, text):
    if text is not None:
        energy_log(tmp_path, text=text)
    with pytest.raises(vote.StudyError, match="run.log"):
        vote.energy_figures(tmp_path)


def test_logic_verdict(tmp_path):
    path = tmp_path / "check.log"
    path.write_text("vote3e_1: pass, 8 vectors from each of 4 stored states\n")
    assert vote.logic(path) == "pass, 8 vectors from each of 4 stored states"


@pytest.mark.parametrize("text", [None, "", "E at 1 for A=1 B=1 C=1\nvote3e_1: fail, 1 found\n"])
def test_logic_that_did_not_pass_fails(tmp_path, text):
    path = tmp_path / "check.log"
    if text is not None:
        path.write_text(text)
    with pytest.raises(vote.StudyError, match="check.log"):
        vote.logic(path)


# collected runs

def candidate_runs(tmp_path, monkeypatch, name="nor3_sop", drawn=True, schematic=True):
    monkeypatch.setattr(vote, "RUNS", tmp_path)
    folder = tmp_path / name
    folder.mkdir()
    (folder / "commit").write_text("abc1234\n")
    (folder / "check.log").write_text("vote3e_1: pass, 8 vectors from each of 4 stored states\n")
    if drawn:
        (folder / "lef").mkdir()
        (folder / "lef" / f"{vote.CELL}.lef").write_text(f"MACRO {vote.CELL}\n  SIZE 12.42 BY 2.72 ;\nEND {vote.CELL}\n")
        energy_log(folder / "energy")
        (folder / "characterize.log").write_text(CHARACTERISED)
    else:
        (folder / "layout.log").write_text(UNROUTED)
    if schematic:
        energy_log(folder / "schematic", {**ENERGY, "vote3e_1_cycle_fj": 84.4, "maj3_1_cycle_fj": 34.7})
    return folder


def test_collect_drawn(tmp_path, monkeypatch):
    candidate_runs(tmp_path, monkeypatch)
    result = vote.collect("nor3_sop", *rules_of("nor3_sop"))
    assert (result["width"], result["sites"], result["devices"], result["commit"]) == (12.42, 27, 28, "abc1234")
    assert result["extracted"] == ENERGY
    assert result["schematic"]["vote3e_1_cycle_fj"] == 84.4
    assert result["error"] is None
    assert result["drive"] is None


def test_collect_not_drawn_keeps_the_generators_message(tmp_path, monkeypatch):
    candidate_runs(tmp_path, monkeypatch, "inverted_sop", drawn=False)
    result = vote.collect("inverted_sop", *rules_of("inverted_sop"))
    assert result["width"] is None and result["extracted"] is None
    assert result["error"].startswith("vote3e_1: no order routes in 256 orders")
    assert result["schematic"]["vote3e_1_cycle_fj"] == 84.4


@pytest.mark.parametrize("missing", ["commit", "check.log", "schematic", "energy", "characterize.log"])
def test_collect_with_a_run_missing_fails(tmp_path, monkeypatch, missing):
    folder = candidate_runs(tmp_path, monkeypatch)
    target = folder / missing
    if target.is_dir():
        (target / "spec" / "energy" / vote.TYPICAL / "run.log").unlink()
    else:
        target.unlink()
    with pytest.raises(vote.StudyError, match=missing):
        vote.collect("nor3_sop", *rules_of("nor3_sop"))


def test_collect_with_a_garbled_lef_fails(tmp_path, monkeypatch):
    folder = candidate_runs(tmp_path, monkeypatch)
    (folder / "lef" / f"{vote.CELL}.lef").write_text(f"MACRO {vote.CELL}\n  SIZE 12.42 2.72 ;\nEND {vote.CELL}\n")
    with pytest.raises(vote.StudyError, match="no SIZE"):
        vote.collect("nor3_sop", *rules_of("nor3_sop"))


# drive at the slow corner

def test_drive_settled_and_not(tmp_path):
    path = tmp_path / "characterize.log"
    path.write_text(CHARACTERISED)
    assert vote.drive(path) is None
    path.write_text(UNSETTLED)
    assert vote.drive(path) == "E ends the window of A rising at 1.761 V, not settled at 1.800 V"


@pytest.mark.parametrize("text", [None, "", "umkeep: ngspice exited 1; see deck.sp\n", "characterised 1 cells\n"])
def test_drive_stopped_otherwise_or_without_a_log_fails(tmp_path, text):
    path = tmp_path / "characterize.log"
    if text is not None:
        path.write_text(text)
    with pytest.raises(vote.StudyError, match="characterize.log"):
        vote.drive(path)


# drawing and running

def fake_tools(monkeypatch, tmp_path, layout):
    """A project root in `tmp_path` with the other cells' views, and a `run` that writes what each tool would."""
    monkeypatch.setattr(vote, "ROOT", tmp_path)
    monkeypatch.setattr(vote, "RUNS", tmp_path / "build" / "studies" / "vote3e_1")
    monkeypatch.setattr(vote, "others", lambda: ["c2_1"])
    for view in ("gds", "cdl"):
        (tmp_path / "build" / view).mkdir(parents=True)
        (tmp_path / "build" / view / f"umkeep__c2_1.{view}").write_text(view)
    commands = []

    def run(command, log, allowed=(0,)):
        commands.append(command)
        if "layout" in command:
            log.write_text(layout)
            if not layout:
                Path(command[command.index("--lef") + 1]).write_text("MACRO\n")
        else:
            log.write_text("vote3e_1: pass\n" if "check" in command else "")

    monkeypatch.setattr(vote, "run", run)
    return commands


@pytest.mark.parametrize("layout, runs", [("", ["energy", "schematic", "extract", "characterize"]), (UNROUTED, ["schematic"])])
def test_draw_and_run(tmp_path, monkeypatch, layout, runs):
    commands = fake_tools(monkeypatch, tmp_path, layout)
    assert vote.draw_and_run("nor3_sop", *rules_of("nor3_sop")) == "nor3_sop"
    folder = vote.RUNS / "nor3_sop"
    assert [command[command.index("--out") + 1] for command in commands if "--out" in command] == [str(folder / run) for run in runs]
    assert all("--schematic" in command for command in commands if command[-1].endswith("schematic"))
    assert (folder / "cdl" / "umkeep__c2_1.cdl").read_text() == "cdl"
    assert prs.read(folder / "vote3e_1.prs").name == "vote3e_1"


def test_draw_and_run_with_another_layout_stop_fails(tmp_path, monkeypatch):
    fake_tools(monkeypatch, tmp_path, "umkeep: vote3e_1: placement constraints contradict each other\n")
    with pytest.raises(vote.StudyError, match="another reason than routing"):
        vote.draw_and_run("nor3_sop", *rules_of("nor3_sop"))


def test_draw_and_run_without_the_other_views_fails(tmp_path, monkeypatch):
    fake_tools(monkeypatch, tmp_path, "")
    (tmp_path / "build" / "cdl" / "umkeep__c2_1.cdl").unlink()
    with pytest.raises(vote.StudyError, match="build/cdl/umkeep__c2_1.cdl is missing"):
        vote.draw_and_run("nor3_sop", *rules_of("nor3_sop"))


# choice

def candidate(cycle=129.1, width=12.42, high=99.9, low=0.03, schematic_high=100.0, schematic_low=0.0, drive=None):
    extracted = None if width is None else {**ENERGY, "vote3e_1_cycle_fj": cycle, "vote3e_1_high_pct": high, "vote3e_1_low_pct": low}
    return {"width": width, "sites": None if width is None else round(width / 0.46), "extracted": extracted, "drive": drive,
            "schematic": {**ENERGY, "vote3e_1_cycle_fj": 84.4, "vote3e_1_high_pct": schematic_high, "vote3e_1_low_pct": schematic_low}}


@pytest.mark.parametrize("changes, kept", [
    ({"high": 90.0, "low": 10.0}, True),
    ({"high": 89.99}, False),
    ({"low": 10.01}, False),
    ({"schematic_high": 89.99}, False),
    ({"schematic_low": 10.01}, False),
    ({"width": None}, False),
    ({"width": None, "schematic_high": 89.99}, False),
    ({"drive": "E ends the window of A rising at 1.761 V, not settled at 1.800 V"}, False),
])
def test_eligible(changes, kept):
    assert vote.eligible(candidate(**changes)) is kept


@pytest.mark.parametrize("first, second, chosen", [
    ({"cycle": 129.0}, {"cycle": 129.1}, "first"),
    ({"cycle": 129.1}, {"cycle": 129.0}, "second"),
    ({"width": 12.42}, {"width": 12.88}, "first"),
    ({"width": 12.88}, {"width": 12.42}, "second"),
    ({"cycle": 129.0, "width": 15.64}, {"width": 12.42}, "first"),
    ({"width": 12.42}, {"cycle": 129.0, "width": 15.64}, "second"),
    ({"width": None}, {}, "second"),
    ({}, {"width": None}, "first"),
    ({"cycle": 100.0, "low": 10.01}, {}, "second"),
    ({}, {"cycle": 100.0, "low": 10.01}, "first"),
    ({"cycle": 100.0, "drive": "E ends the window"}, {}, "second"),
    ({}, {"cycle": 100.0, "drive": "E ends the window"}, "first"),
])
def test_pick_least_energy_then_least_width(first, second, chosen):
    assert vote.pick({"first": candidate(**first), "second": candidate(**second)}) == chosen


def test_pick_without_a_drawn_candidate():
    assert vote.pick({"first": candidate(width=None)}) is None


def test_table_rows(monkeypatch):
    monkeypatch.setattr(vote, "CANDIDATES", [("first", "nor3", ("rule",)), ("second", "inverted", ("rule",))])
    first = {**candidate(), "form": "nor3", "devices": 28, "commit": "abc1234", "logic": "pass, 8 vectors", "error": None}
    second = {**candidate(width=None, schematic_low=10.01), "form": "inverted", "devices": 32, "commit": "abc1234",
              "logic": "pass, 8 vectors", "error": "vote3e_1: no order routes in 256 orders"}
    rows = [line for line in vote.table({"first": first, "second": second}, "first").splitlines() if line.startswith("| ")]
    assert rows[1] == ("| **first** | nor3 | 28 | 12.42 | 27 | 129.1 | 84.4 | 2.57 / 2.57 | 99.9 / 0.0 ; 100.0 / 0.0 "
                       "| yes | pass | abc1234 | yes |")
    assert rows[2] == ("| second | inverted | 32 | not drawn (vote3e_1: no order routes in 256 orders) | - | - | 84.4 "
                       "| - / 2.57 | - ; 100.0 / 10.0, missed | - | pass | abc1234 | no |")


def test_rule_tables_keep_their_columns(monkeypatch):
    monkeypatch.setattr(vote, "CANDIDATES", [])
    rows = [line for line in vote.table({}, None).splitlines() if line.startswith("| ")]
    cells = [len(re.split(r"(?<!\\)\|", row)) - 2 for row in rows]
    assert cells == [13] + [3] * (1 + len(vote.MAJORITY)) + [2] * (1 + len(vote.FORMS))
    assert "| nor3 | `A \\| B \\| C -> _N-`, " in rows[-len(vote.FORMS)]
