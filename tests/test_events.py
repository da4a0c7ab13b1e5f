from pathlib import Path

import numpy
import pytest

from umkeep.analysis import events
from umkeep.analysis.ring import QUIET_SHARE, tokens

CASES = Path(__file__).parent / "cases" / "analysis"
STAGE = str(CASES / "stage.sp")
STAGE_NODES = ["d0_t", "d0_f", "e2", "d1_t", "d1_f", "e1", "xd1_t.o", "xd1_f.o"]


def write_waves(path, time, waves):
    """A wrdata file with one time column and a heading of vector names."""
    names = list(waves)
    lines = [" ".join(["time"] + [f"v({name})" for name in names])]
    for index, when in enumerate(time):
        lines.append(" ".join([f"{when:.10e}"] + [f"{waves[name][index]:.10e}" for name in names]))
    Path(path).write_text("\n".join(lines) + "\n")
    return str(path)


def step(time, when, rising, vdd=1.8, ramp=10e-12):
    """A rail moving at `when` with a linear ramp."""
    share = numpy.clip((time - when) / ramp + 0.5, 0, 1)
    return vdd * (share if rising else 1 - share)


# fan-in from the deck

def test_graph_of_one_stage():
    inputs, signals = events.graph(STAGE, set(STAGE_NODES))
    assert inputs["xd1_t.o"] == ("d0_t", "e2")
    assert inputs["d1_t"] == ("xd1_t.o",)
    assert inputs["d1_f"] == ("xd1_f.o",)
    assert inputs["e1"] == ("d1_f", "d1_t")
    assert inputs["d0_t"] == () and inputs["e2"] == ()
    assert signals["d1_t"] == signals["d1_f"] == "d1"
    assert signals["xd1_t.o"] == signals["xd1_f.o"] == "d1._O"
    assert signals["e1"] == "e1"
    assert "vpwr" not in inputs and "vgnd" not in inputs


def test_unprobed_inner_node_fails():
    with pytest.raises(events.EventError, match="inner node _O of xd1_f is not probed"):
        events.graph(STAGE, set(STAGE_NODES) - {"xd1_f.o"})


def test_unprobed_net_fails():
    with pytest.raises(events.EventError, match="nodes not probed: e2"):
        events.graph(STAGE, set(STAGE_NODES) - {"e2"})


def test_unknown_cell_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* unknown cell\nx1 a b vgnd vgnd vpwr vpwr y nokit__nand2_1\n.end\n")
    with pytest.raises(events.EventError, match="no pins known for nokit__nand2_1"):
        events.graph(str(deck), {"a", "b", "y"})


def test_wrong_pin_count_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* short instance\nx1 a vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__nor2_1\n.end\n")
    with pytest.raises(events.EventError, match="has 6 nets for 7 ports"):
        events.graph(str(deck), {"a", "y"})


def test_missing_deck_fails(tmp_path):
    with pytest.raises(events.EventError, match="No such file"):
        events.graph(str(tmp_path / "none.sp"), set())


# crossings

def test_crossings_interpolate_between_samples():
    time = numpy.array([0.0, 10e-12, 20e-12, 30e-12, 40e-12])
    values = numpy.array([0.0, 0.6, 1.8, 1.2, 0.0])
    found = events.crossings(time, values, 0.9)
    assert [edge for _, edge in found] == ["rise", "fall"]
    assert found[0][0] == pytest.approx(12.5e-12)
    assert found[1][0] == pytest.approx(32.5e-12)


def test_event_log_of_one_stage(tmp_path):
    time = numpy.linspace(0, 1e-9, 1001)
    low, high = numpy.zeros_like(time), numpy.full_like(time, 1.8)
    waves = {"d0_t": step(time, 100e-12, True), "d0_f": low, "e2": high,
             "xd1_t.o": step(time, 200e-12, False), "xd1_f.o": high,
             "d1_t": step(time, 250e-12, True), "d1_f": low, "e1": step(time, 300e-12, False)}
    path = write_waves(tmp_path / "stage.txt", time, waves)
    log = events.make_log(STAGE, path, 1.8)
    assert [(event.node, event.edge) for event in log.events] == [
        ("d0_t", "rise"), ("xd1_t.o", "fall"), ("d1_t", "rise"), ("e1", "fall")]
    assert [event.time for event in log.events] == pytest.approx([100e-12, 200e-12, 250e-12, 300e-12], abs=1e-15)


def test_waveforms_of_currents_fail(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time i(vpwr)\n0 0\n1e-12 0\n")
    with pytest.raises(events.EventError, match="is not a node voltage"):
        events.read_probed(str(path))


def test_garbled_waveforms_fail(tmp_path):
    time = numpy.linspace(0, 1e-9, 11)
    path = write_waves(tmp_path / "stage.txt", time, {name: numpy.zeros_like(time) for name in STAGE_NODES})
    text = Path(path).read_text().splitlines()
    text[5] = text[5].replace("0.0000000000e+00", "x", 1)
    Path(path).write_text("\n".join(text) + "\n")
    with pytest.raises(events.EventError, match="not all numbers"):
        events.make_log(STAGE, path, 1.8)


# tokens held by a stalled ring

def ring_waves(held, last_move, stages=4, end=30e-9, both=None):
    """Rails of one ring that end holding a token in the stages of `held`, the last rail moving at `last_move`."""
    time = numpy.linspace(0, end, 3001)
    waves = {}
    for stage in range(1, stages + 1):
        when = last_move if stage == max(held) else 1e-9 * stage
        waves[f"r{stages}_d{stage}_t"] = step(time, when, True) if stage in held else numpy.zeros_like(time)
        waves[f"r{stages}_d{stage}_f"] = step(time, when, True) if stage == both else numpy.zeros_like(time)
    return time, waves


def test_tokens_of_a_stalled_ring(tmp_path):
    path = write_waves(tmp_path / "ring.txt", *ring_waves({1, 3}, 5e-9))
    assert tokens(path, 1.8) == {"r4": 2}


def test_tokens_counted_in_each_ring(tmp_path):
    time, four = ring_waves({2, 4}, 5e-9)
    _, six = ring_waves({1, 3, 5}, 6e-9, stages=6)
    path = write_waves(tmp_path / "ring.txt", time, {**six, **four})
    assert tokens(path, 1.8) == {"r4": 2, "r6": 3}


# the quiet window starts at 22.5 ns of a 30 ns run
@pytest.mark.parametrize("last_move, stalled", [(22.4e-9, True), (22.6e-9, False)])
def test_ring_must_be_quiet_at_the_end(tmp_path, last_move, stalled):
    assert 30e-9 * (1 - QUIET_SHARE) == pytest.approx(22.5e-9)
    path = write_waves(tmp_path / "ring.txt", *ring_waves({1, 3}, last_move))
    if stalled:
        assert tokens(path, 1.8) == {"r4": 2}
    else:
        with pytest.raises(events.EventError, match="r4 has not stalled"):
            tokens(path, 1.8)


def test_both_rails_high_fails(tmp_path):
    path = write_waves(tmp_path / "ring.txt", *ring_waves({1, 3}, 5e-9, both=3))
    with pytest.raises(events.EventError, match="both rails high"):
        tokens(path, 1.8)


def test_missing_rail_fails(tmp_path):
    time, waves = ring_waves({1, 3}, 5e-9)
    del waves["r4_d2_f"]
    path = write_waves(tmp_path / "ring.txt", time, waves)
    with pytest.raises(events.EventError, match="not probed on both rails"):
        tokens(path, 1.8)


def test_no_ring_fails(tmp_path):
    time = numpy.linspace(0, 1e-9, 11)
    path = write_waves(tmp_path / "ring.txt", time, {"go": numpy.zeros_like(time)})
    with pytest.raises(events.EventError, match="no ring stages"):
        tokens(path, 1.8)


def test_truncated_waveforms_fail(tmp_path):
    path = write_waves(tmp_path / "ring.txt", *ring_waves({1, 3}, 5e-9))
    text = Path(path).read_text().splitlines()
    Path(path).write_text("\n".join(text[:1]) + "\n")
    with pytest.raises(events.EventError, match="at least two rows"):
        tokens(path, 1.8)


# the benches' post command

def test_tokens_command_prints_figures(tmp_path, capsys):
    from umkeep.analysis.__main__ import main
    path = write_waves(tmp_path / "ring.txt", *ring_waves({1, 3}, 5e-9))
    assert main(["tokens", path, "--vdd", "1.8"]) == 0
    assert capsys.readouterr().out == "tokens_4 = 2\n"


def test_cycle_command_fails_on_missing_waveforms(tmp_path, capsys):
    from umkeep.analysis.__main__ import main
    assert main(["cycle", STAGE, str(tmp_path / "none.txt"), "--vdd", "1.8"]) == 1
    assert "No such file" in capsys.readouterr().err
