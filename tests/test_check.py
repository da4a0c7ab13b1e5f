from pathlib import Path

from umkeep import check, prs, switch

CASES = Path(__file__).parent / "cases"
C2_1 = Path(__file__).parent.parent / "cells" / "c2_1.prs"


def case(name):
    return str(CASES / f"{name}.prs")


def test_c2_1_passes():
    assert check.run(prs.read(C2_1)) == []


def test_asymmetric_c2_passes():
    assert check.run(prs.read(case("asymmetric_c2"))) == []


def test_short_pulldown_fails():
    assert check.run(prs.read(case("wrong_pulldown"))) == [
        "wrong_pulldown: stored Y=0, vector A=1 B=0: rules give Y=1, behaviour gives Y=0",
    ]


def test_swapped_inputs_fail():
    found = check.run(prs.read(case("swapped_c2")))
    assert "swapped_c2: stored Y=1, vector A=1 B=0: rules give Y=0, behaviour gives Y=1" in found
    assert "swapped_c2: stored Y=1, vector A=0 B=1: rules give Y=1, behaviour gives Y=0" in found


def test_fight_fails(monkeypatch):
    # The reader refuses this cell, so load it with the reader's final checks turned off.
    monkeypatch.setattr(prs, "check", lambda *arguments: None)
    found = check.run(prs.read(case("fight")))
    assert "fight: stored Y=0, vector A=1 B=0: 'Y+' and 'Y-' both conduct" in found
    assert "fight: stored Y=0, vector A=1 B=0: rules give Y=X, behaviour gives Y=0" in found


def test_oscillation_fails():
    assert "ring: stored Y=1, vector A=1: rules oscillate" in check.run(prs.read(case("ring")))


def test_step_limit_fails(monkeypatch):
    cell = prs.read(C2_1)
    monkeypatch.setattr(switch, "STEP_LIMIT", 1)
    assert any("do not settle within 1 steps" in line for line in check.run(cell))


def test_main(capsys):
    assert check.main([str(C2_1)]) == 0
    assert "c2_1: pass" in capsys.readouterr().out

    assert check.main([str(C2_1), case("garbled_rule")]) != 0
    assert f"{case('garbled_rule')}:10: cannot read rule" in capsys.readouterr().out

    assert check.main([case("wrong_pulldown")]) != 0
    assert "wrong_pulldown: fail" in capsys.readouterr().out

    assert check.main([case("no_such_cell")]) != 0
    assert "cannot read" in capsys.readouterr().out


DICE = Path(__file__).parent.parent / "cells" / "dicelat_1.prs"


def test_weak_network_loses_a_fight():
    assert switch.resolve(1, 1, 1, "+") == 0
    assert switch.resolve(1, 1, 0, "-") == 1
    assert switch.resolve(1, 1, 1) is None
    assert switch.resolve(None, 1, 1, "+") == 0
    assert switch.resolve(1, None, 0, "+") is None


def test_dice_write_wins_from_both_stored_states():
    cell = prs.read(DICE)
    assert check.run(cell) == []
    rules = switch.networks(cell)
    for stored, written in ((1, 0), (0, 1)):
        start = {"D": stored, "GATE": 1}
        held, reason = switch.settle(rules, {**start, **dict.fromkeys(cell.nodes)})
        assert reason is None and held["Q"] == stored
        closed, reason = switch.settle(rules, {**held, "GATE": 0})
        written_state, reason = switch.settle(rules, {**closed, "D": written, "GATE": 1})
        assert reason is None
        assert (written_state["X0"], written_state["X1"], written_state["X2"], written_state["X3"], written_state["Q"]) == \
            (written, 1 - written, written, 1 - written, written)


def test_dice_nodes_never_float():
    assert switch.floating(prs.read(DICE)) == {}


def test_c2_1_node_floats_in_a_reachable_state():
    assert "_O" in switch.floating(prs.read(C2_1))


def test_weak_fight_left_standing_fails(monkeypatch):
    # A weak pull-up gated by the node's own input fights the write for as long as GATE is high.
    monkeypatch.setattr(prs, "check", lambda *arguments: None)
    text = DICE.read_text().replace("[weak] ~X3 -> X0+", "[weak] ~D -> X0+")
    found = check.run(prs.parse(text, "held_fight"))
    assert any("'X0+' is weak and still fights 'X0-' once settled" in line for line in found)
