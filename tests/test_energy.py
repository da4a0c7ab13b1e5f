"""Supply energy of c2_1 at one grid point, against a hand count of the charge VPWR gives."""

import functools
import math
import re
from pathlib import Path

import pytest

from umkeep import netlist
from umkeep.netlist import Device
from umkeep.rules import rule

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "energy"
LIBERTY = ROOT / "lib" / "umkeep__tt_025C_1v80.lib"
CELL = "umkeep__c2_1"

# grid point, slew index 2 and load index 2
SLEW = 0.122474      # ns
LOAD = 0.00882184    # pF
VDD = 1.8

# sky130 models at tt, in combined/continuous/models_fet.spice
EPSILON_OX = 3.9 * 8.854e-12                          # epsrox, F/m
OXIDE = {"n": 4.148e-9, "p": 4.23e-9}                 # toxe of nshort_model and phighvt_model, m
OVERLAP = {"n": 2.449068e-10, "p": 5.93202e-11}       # cgdo, equal to cgso, F/m

# p junctions scale by sw_psd_nw_cj of parameters_fet_tt.spice over 7.3802e-4
WELL_SCALE = 7.408e-4 / 7.3802e-4
JUNCTION_AREA = {"n": 1.35e-3, "p": 7.433e-4 * WELL_SCALE}                 # cjs, sw_nsd_pw_cj for n, F/m2
JUNCTION_SIDE = {"n": 3.67354204e-11, "p": 9.2435e-11 * WELL_SCALE}         # cjsws, F/m
JUNCTION_GATE_SIDE = {"n": 2.38232788e-10, "p": 2.4701e-10 * WELL_SCALE}    # cjswgs, F/m

# contacted drain, licon.11 from the gate, a licon.1 cut, licon.5c to the strip's end
DRAIN_LENGTH = (rule("licon_gate_space") + rule("licon_size") + rule("licon_diff_enclosure_end")) * 1e-6

# keeper devices, from ngspice on tests/cases/energy/keepers.sp
THRESHOLD = {"n": 0.701, "p": 0.870}              # V, keeper alone at 100 nA x W/L and 50 mV
KEEPER_CURRENT = {"n": 19.34e-6, "p": 10.28e-6}   # A, keeper over its tie at |Vgs| = |Vds| = 1.8 V

# wire capacitance, from the Cw lines of Magic's extraction in build/extracted/umkeep__c2_1.spice, where _O
# is o; the pairs of two rails are left out
WIRING = {pair: femtofarads * 1e-15 for pair, femtofarads in {
    ("A", "B"): 0.289, ("A", "VGND"): 0.11054, ("A", "VNB"): 0.21426, ("A", "VPB"): 0.08392,
    ("A", "VPWR"): 0.07514, ("A", "_O"): 0.0211, ("A", "_O__n1"): 0.0038, ("A", "_O__p1"): 0.12584,
    ("B", "VGND"): 0.22379, ("B", "VNB"): 0.18083, ("B", "VPB"): 0.10029, ("B", "VPWR"): 0.03635,
    ("B", "Y"): 0.0407, ("B", "_O"): 0.11146, ("B", "_O__n1"): 0.00979, ("B", "_O__p1"): 0.02459,
    ("VGND", "Y"): 0.63277, ("VGND", "_O"): 0.15752, ("VGND", "_O__n1"): 0.00293, ("VGND", "_O__n2"): 0.00294,
    ("VGND", "_O__p1"): 0.00564, ("VGND", "_O__p2"): 0.02615, ("VNB", "Y"): 0.17189, ("VNB", "_O"): 0.12086,
    ("VNB", "_O__p1"): 0.00878, ("VNB", "_O__p2"): 0.00477, ("VPB", "Y"): 0.07412, ("VPB", "_O"): 0.10136,
    ("VPB", "_O__p1"): 0.02952, ("VPB", "_O__p2"): 0.08146, ("VPWR", "Y"): 0.21212, ("VPWR", "_O"): 0.47633,
    ("VPWR", "_O__p1"): 0.15568, ("VPWR", "_O__p2"): 0.20959, ("Y", "_O"): 0.3952, ("Y", "_O__n2"): 0.01227,
    ("Y", "_O__p1"): 0.00103, ("Y", "_O__p2"): 0.02658, ("_O", "_O__n2"): 0.00185, ("_O", "_O__p1"): 0.24113,
    ("_O", "_O__p2"): 0.35936, ("_O__p1", "_O__p2"): 0.00143,
}.items()}

# rail of each kind, and the gate level that holds a device of that kind on
RAIL = {"n": "VGND", "p": "VPWR"}
ON = {"n": "VPWR", "p": "VGND"}

# Lean the band high, as the hand count takes each gate's charge from its threshold up only and reads low.
BAND = (0.92, 1.25)


# device capacitances

def channel(device):
    """Inversion charge under a gate driven to VDD, in C."""
    area = device.width * device.length * 1e-12
    return EPSILON_OX / OXIDE[device.kind] * area * (VDD - THRESHOLD[device.kind])


def overlap(device):
    return OVERLAP[device.kind] * device.width * 1e-6


def junction(device):
    """One drain or source region of DRAIN_LENGTH, in F."""
    width = device.width * 1e-6
    return (JUNCTION_AREA[device.kind] * width * DRAIN_LENGTH
            + JUNCTION_SIDE[device.kind] * (2 * DRAIN_LENGTH + width)
            + JUNCTION_GATE_SIDE[device.kind] * width)


def regions(devices, node, kind):
    return [device for device in devices for end in device.terminals() if end == node and device.kind == kind]


def ends_off(device, nets):
    return sum(end not in nets for end in device.terminals())


def turning(device):
    """Charge of a device turning on or off, its channel and the overlap at its source."""
    return channel(device) + overlap(device) * VDD


# nets by what holds them

def ties(devices):
    """Devices with the gate that holds them on and one end at their own rail."""
    return [device for device in devices if device.gate == ON[device.kind] and RAIL[device.kind] in device.terminals()]


def supply_side(devices):
    """VPWR, the well, and every net that a pfet tie holds at VPWR."""
    return {"VPWR", "VPB"} | {end for device in ties(devices) if device.kind == "p" for end in device.terminals()}


def series_midpoints(devices):
    """Nets inside the pull-up stack, shared by its fingers."""
    held = {end for device in ties(devices) for end in device.terminals()}
    return {end for device in devices if device.kind == "p" for end in device.terminals()} - held - {"VPWR", "_O", "Y"}


def wire_to(wiring, net, others):
    """Wire capacitance between `net` and any of `others`, in F."""
    return sum(value for pair, value in wiring.items() if net in pair and set(pair) - {net} <= set(others))


def wire_off(wiring, net, skipped):
    """Wire capacitance between `net` and every net not in `skipped`, in F."""
    return sum(value for pair, value in wiring.items() if net in pair and not set(pair) - {net} <= set(skipped))


# hand count of each edge, in C by term

def rise_charge(devices, load, pin, delay, wiring=WIRING):
    """Y rises through its pfet after _O has fallen, with `pin` rising and the other input high.

    An n region's junction is to the substrate and costs VPWR when its node rises. A p region's
    junction is to the well at VPWR and costs VPWR only when its node falls, as does a wire to the
    supply side, where a net held by a tie counts as VPWR. A wire from a rising node to any other
    net costs VPWR, as the inputs' drivers hold them. The pfet keeper's channel empties into _O,
    which is low by then, and none of it comes back to VPWR. The pfet keeper, in series with its
    tie, holds _O up until Y rises, and its fight is counted as the nfet keeper's is on the fall.
    The series midpoint floats once the pin is high, so its wiring costs nothing here."""
    supply = supply_side(devices)
    midpoints = series_midpoints(devices)
    keepers = [device for device in devices if device.gate == "Y"]
    drivers = [device for device in devices if device.gate == "_O" and "Y" in device.terminals()]
    inputs = [device for device in devices if device.gate == pin and device.kind == "p"]
    return {
        "load": load * VDD,
        "gates on Y": sum(channel(device) + overlap(device) * VDD * ends_off(device, supply) for device in keepers),
        "n drains on Y": sum(junction(device) for device in regions(devices, "Y", "n")) * VDD,
        "overlap of Y to _O": sum(overlap(device) for device in drivers) * VDD,
        "pfet gated by _O turning on": sum(turning(device) for device in drivers if device.kind == "p"),
        "pfet gated by the pin turning off": -sum(turning(device) for device in inputs),
        "p drains on _O": sum(junction(device) for device in regions(devices, "_O", "p")) * VDD,
        "pfet keeper fight": sum(KEEPER_CURRENT["p"] for device in keepers
                                 if device.kind == "p" and "_O" in device.terminals()) * delay / 2,
        "wiring of Y to _O": wire_to(wiring, "Y", {"_O"}) * VDD,
        "wiring of Y to the ground side": wire_off(wiring, "Y", supply | midpoints | {"_O"}) * VDD,
        "wiring of _O to the supply side": wire_to(wiring, "_O", supply) * VDD,
        "wiring of the pin to the supply side": -wire_to(wiring, pin, supply) * VDD,
    }


def fall_charge(devices, delay, pin, other, wiring=WIRING):
    """_O rises through the pfet stack while Y is still high, then Y falls, with `pin` falling and `other` low.

    The overlaps and wires between _O and Y swing twice VDD, as _O rises before Y falls. The nfet
    keeper, in series with its tie, holds _O down until Y falls. Its current grows from nothing as
    _O leaves ground and is cut as Y falls, and half the saturation current of the pair over the
    arc's delay is counted. The series midpoint rises with _O from VPWR, so only its wires and
    overlaps to other nets cost, and the pin's wire to the supply side is charged as the pin falls."""
    supply = supply_side(devices)
    midpoints = series_midpoints(devices)
    keepers = [device for device in devices if device.gate == "Y" and "_O" in device.terminals()]
    drivers = [device for device in devices if device.gate == "_O" and "Y" in device.terminals()]
    inputs = [device for device in devices if device.gate == pin and device.kind == "p"]
    others = [device for device in devices if device.gate == other]
    return {
        "nfet gated by _O turning on": sum(turning(device) for device in drivers if device.kind == "n"),
        "overlap of _O to Y, twice": 2 * VDD * sum(overlap(device) for device in drivers + keepers),
        "half the nfet keeper's channel": sum(channel(device) for device in keepers if device.kind == "n") / 2,
        "pfet keeper turning on": sum(turning(device) for device in keepers if device.kind == "p"),
        "pfet gated by the pin turning on": sum(turning(device) for device in inputs),
        "channel of the pfet gated by the other input": sum(channel(device) for device in others
                                                            if device.kind == "p"),
        "overlap of _O to the other input": sum(overlap(device) for device in others
                                                if "_O" in device.terminals()) * VDD,
        "series midpoint overlaps": sum(overlap(device) for device in devices
                                        if midpoints & set(device.terminals())) * VDD,
        "n drains on _O": sum(junction(device) for device in regions(devices, "_O", "n")) * VDD,
        "p drains on Y": sum(junction(device) for device in regions(devices, "Y", "p")) * VDD,
        "keeper fight": sum(KEEPER_CURRENT["n"] for device in keepers if device.kind == "n") * delay / 2,
        "wiring of _O to Y, twice": 2 * VDD * wire_to(wiring, "_O", {"Y"}),
        "wiring of _O to the ground side": wire_off(wiring, "_O", supply | midpoints | {"Y"}) * VDD,
        "wiring of Y to the supply side": wire_to(wiring, "Y", supply) * VDD,
        "wiring of the pin to the supply side": wire_to(wiring, pin, supply) * VDD,
        "wiring of the series midpoints": sum(wire_off(wiring, net, supply | midpoints | {"_O"})
                                              for net in midpoints) * VDD,
    }


# Liberty reader

class LibertyError(Exception):
    """A Liberty file or table the test cannot read."""


def closing(text, start):
    """Index of the brace that closes the one at `start`."""
    depth = 0
    for index in range(start, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return index
    raise LibertyError("a group is never closed")


def groups(text, kind):
    """(argument, body) of each `kind (argument) { ... }` group in text."""
    found = []
    for match in re.finditer(rf'\b{kind}\s*\(\s*"?([^")]*?)"?\s*\)\s*{{', text):
        found.append((match.group(1), text[match.end():closing(text, match.end() - 1)]))
    return found


def only(found, what):
    if len(found) != 1:
        raise LibertyError(f"{len(found)} {what}, not one")
    return found[0]


def attribute(text, name):
    match = re.search(rf'\b{name}\s*:\s*"?([^";]*?)"?\s*;', text)
    return match.group(1) if match else None


def numbers(text, name):
    """Rows of a `name("...", "...")` list."""
    match = re.search(rf'\b{name}\s*\(((?:\s*"[^"]*"\s*,?\s*\\?)+)\)\s*;', text)
    if not match:
        raise LibertyError(f"no {name}")
    try:
        rows = [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]*)"', match.group(1))]
    except ValueError:
        raise LibertyError(f"{name} holds a value that is not a number") from None
    if not all(math.isfinite(value) for row in rows for value in row):
        raise LibertyError(f"{name} holds a value that is not finite")
    return rows


def entry(group, name, slew, load):
    """Entry of table `name` in `group` at one slew and load."""
    table = only([body for _, body in groups(group, name)], f"{name} tables")
    slews = only(numbers(table, "index_1"), "index_1 rows")
    loads = only(numbers(table, "index_2"), "index_2 rows")
    values = numbers(table, "values")
    if len(values) != len(slews) or any(len(row) != len(loads) for row in values):
        raise LibertyError(f"{name} is not {len(slews)} by {len(loads)}")
    rows = [index for index, value in enumerate(slews) if math.isclose(value, slew, rel_tol=1e-4)]
    columns = [index for index, value in enumerate(loads) if math.isclose(value, load, rel_tol=1e-4)]
    if not rows or not columns:
        raise LibertyError(f"{name} has no entry at {slew} ns and {load} pF")
    return values[rows[0]][columns[0]]


@functools.cache
def arc(path, pin, output="Y"):
    """Rise and fall energy in pJ, and rise and fall delay in ns, of `pin` to `output` at the grid point."""
    try:
        text = re.sub(r"/\*.*?\*/", "", Path(path).read_text(), flags=re.DOTALL)
    except OSError as error:
        raise LibertyError(f"{path}: {error.strerror}") from None
    if attribute(text, "time_unit") != "1ns":
        raise LibertyError(f"{path}: time_unit is not 1ns")
    if not re.search(r'\bcapacitive_load_unit\s*\(\s*1(\.0*)?\s*,\s*"?pf"?\s*\)', text, re.IGNORECASE):
        raise LibertyError(f"{path}: capacitive_load_unit is not 1 pf")
    cell = only([body for name, body in groups(text, "cell") if name == CELL], f"cells {CELL}")
    pin_group = only([body for name, body in groups(cell, "pin") if name == output], f"pins {output}")
    power = only([body for _, body in groups(pin_group, "internal_power") if attribute(body, "related_pin") == pin],
                 f"internal_power groups of {pin}")
    timing = only([body for _, body in groups(pin_group, "timing") if attribute(body, "related_pin") == pin],
                  f"timing groups of {pin}")
    try:
        return {
            "rise": entry(power, "rise_power", SLEW, LOAD),
            "fall": entry(power, "fall_power", SLEW, LOAD),
            "rise delay": entry(timing, "cell_rise", SLEW, LOAD),
            "fall delay": entry(timing, "cell_fall", SLEW, LOAD),
        }
    except LibertyError as error:
        raise LibertyError(f"{path}, {pin} to {output}: {error}") from None


# figures at the grid point

def figures(cell):
    """Measured and hand supply energy of each edge of the A arc, in J, and the hand terms in C."""
    assert LIBERTY.is_file(), f"{LIBERTY} is missing"
    measured = arc(str(LIBERTY), "A")
    devices = netlist.devices(cell)
    terms = {
        "rise": rise_charge(devices, LOAD * 1e-12, "A", measured["rise delay"] * 1e-9),
        "fall": fall_charge(devices, measured["fall delay"] * 1e-9, "A", "B"),
    }
    supply = {
        "rise": (measured["rise"] + LOAD * VDD * VDD) * 1e-12,
        "fall": measured["fall"] * 1e-12,
    }
    hand = {edge: sum(charges.values()) * VDD for edge, charges in terms.items()}
    return supply, hand, terms


def inside(ratio):
    return BAND[0] <= ratio <= BAND[1]


def report(edge, supply, hand, terms):
    listed = "".join(f"\n  {name} {charge * 1e15:.2f} fC" for name, charge in terms.items())
    return (f"{edge}: measured {supply * 1e15:.2f} fJ, hand {hand * 1e15:.2f} fJ, ratio {supply / hand:.3f}, "
            f"band {BAND[0]} to {BAND[1]}, hand terms{listed}")


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_supply_energy_matches_the_hand_count(cell, edge):
    supply, hand, terms = figures(cell)
    ratio = supply[edge] / hand[edge]
    assert inside(ratio), report(edge, supply[edge], hand[edge], terms[edge])
    assert not inside(2 * ratio) and not inside(ratio / 2), f"band {BAND} passes a factor of 2 at ratio {ratio:.3f}"


def test_swapped_edges_do_not_fit(cell):
    supply, hand, _ = figures(cell)
    for measured, counted in (("fall", "rise"), ("rise", "fall")):
        ratio = supply[measured] / hand[counted]
        assert not inside(ratio), (f"measured {measured} {supply[measured] * 1e15:.2f} fJ fits hand {counted} "
                                   f"{hand[counted] * 1e15:.2f} fJ, ratio {ratio:.3f}, band {BAND[0]} to {BAND[1]}")


def deck_devices():
    """Instances of keepers.sp by name, as (drain, gate, source, model, width, length)."""
    text = (CASES / "keepers.sp").read_text()
    found = {}
    for name, drain, gate, source, model, width, length in re.findall(
            r"^x(\w+) (\S+) (\S+) (\S+) \S+ (\S+) w=(\S+) l=(\S+)$", text, re.MULTILINE):
        found[name] = (drain, gate, source, model, float(width), float(length))
    return found


def test_keeper_figures_come_from_the_cell_sizes(cell):
    text = (CASES / "keepers.sp").read_text()
    deck = deck_devices()
    devices = netlist.devices(cell)
    rails = {"VGND": "0", "VPWR": "vpwr"}
    driven = {"0"} | {node for line in re.findall(r"^v\w+ (\S+) (\S+)", text, re.MULTILINE) for node in line}
    assert set(deck) == {f"{role}_{kind}" for role in ("keeper", "fight_keeper", "fight_tie") for kind in "np"}

    for kind in "np":
        keepers = [device for device in devices if device.gate == "Y" and device.kind == kind]
        tied = [device for device in ties(devices) if device.kind == kind]
        assert len(keepers) == 1 and len(tied) == 1, f"{kind} keeper {keepers}, tie {tied}"
        keeper, tie = keepers[0], tied[0]
        assert set(keeper.terminals()) & set(tie.terminals()), f"{keeper.name} is not in series with {tie.name}"

        # sizes and models
        for name, device in ((f"keeper_{kind}", keeper), (f"fight_keeper_{kind}", keeper), (f"fight_tie_{kind}", tie)):
            assert deck[name][3:] == (device.model, device.width, device.length), name

        # the deck's pair is wired as the cell's, with the net between them left free
        fight_keeper, fight_tie = deck[f"fight_keeper_{kind}"], deck[f"fight_tie_{kind}"]
        middle = {fight_keeper[0], fight_keeper[2]} & {fight_tie[0], fight_tie[2]}
        assert len(middle) == 1 and not middle & driven, f"{kind} pair shares {middle}"
        assert fight_tie[1] == rails[ON[kind]] and rails[RAIL[kind]] in (fight_tie[0], fight_tie[2])
        assert fight_keeper[1] not in rails.values()

        # threshold current of 100 nA x W/L
        current = re.search(rf"^meas dc threshold_{kind} .* when i\(\w+\)=(-?[\d.]+)n$", text, re.MULTILINE)
        assert current, f"keepers.sp measures no threshold_{kind}"
        assert abs(float(current.group(1))) == pytest.approx(100 * keeper.width / keeper.length)


# the hand count's own arithmetic

def test_hand_count_of_two_devices():
    pfet = Device("MP0", "p", "Y", "_O", "VPWR", 1.0, 0.15, ("Y", "+"))
    nfet = Device("MN0", "n", "_O", "Y", "VGND", 0.5, 1.0, ("_O", "keep-"))
    wiring = {("Y", "VGND"): 1e-15, ("Y", "VPWR"): 0.4e-15, ("Y", "_O"): 0.2e-15,
              ("_O", "VPWR"): 0.3e-15, ("_O", "VNB"): 0.5e-15, ("A", "VPB"): 0.1e-15}

    # oxide 8.325 and 8.163 fF/um2
    nfet_channel = 8.325e-15 * 0.5 * (1.8 - 0.701)
    pfet_channel = 8.163e-15 * 0.15 * (1.8 - 0.870)
    nfet_overlap = 0.2449e-15 * 0.5
    pfet_overlap = 0.05932e-15
    assert channel(nfet) == pytest.approx(nfet_channel, rel=1e-3)
    assert channel(pfet) == pytest.approx(pfet_channel, rel=1e-3)

    # junction of a 0.285 um by 0.5 um drain
    nfet_junction = 1.35e-3 * 0.5e-6 * 0.285e-6 + 3.6735e-11 * 1.07e-6 + 2.3823e-10 * 0.5e-6
    assert junction(nfet) == pytest.approx(nfet_junction, rel=1e-3)

    rise = rise_charge([pfet, nfet], 10e-15, "A", 0.3e-9, wiring)
    assert rise["gates on Y"] == pytest.approx(nfet_channel + 2 * nfet_overlap * 1.8, rel=1e-3)
    assert rise["pfet gated by _O turning on"] == pytest.approx(pfet_channel + pfet_overlap * 1.8, rel=1e-3)
    assert rise["n drains on Y"] == rise["p drains on _O"] == rise["pfet gated by the pin turning off"] == 0
    assert rise["pfet keeper fight"] == 0
    assert rise["wiring of Y to the ground side"] == pytest.approx(1e-15 * 1.8)
    assert rise["wiring of the pin to the supply side"] == pytest.approx(-0.1e-15 * 1.8)
    assert sum(rise.values()) == pytest.approx(
        (10e-15 + pfet_overlap) * 1.8 + nfet_channel + 2 * nfet_overlap * 1.8 + pfet_channel + pfet_overlap * 1.8
        + (1e-15 + 0.2e-15 + 0.3e-15 - 0.1e-15) * 1.8, rel=1e-3)

    fall = fall_charge([pfet, nfet], 0.4e-9, "A", "B", wiring)
    assert fall["half the nfet keeper's channel"] == pytest.approx(nfet_channel / 2, rel=1e-3)
    assert fall["overlap of _O to Y, twice"] == pytest.approx(2 * 1.8 * (nfet_overlap + pfet_overlap), rel=1e-3)
    assert fall["n drains on _O"] == pytest.approx(nfet_junction * 1.8, rel=1e-3)
    assert fall["keeper fight"] == pytest.approx(19.34e-6 * 0.4e-9 / 2)
    assert fall["pfet keeper turning on"] == fall["nfet gated by _O turning on"] == 0
    assert fall["wiring of _O to Y, twice"] == pytest.approx(2 * 0.2e-15 * 1.8)
    assert fall["wiring of _O to the ground side"] == pytest.approx(0.5e-15 * 1.8)
    assert fall["wiring of Y to the supply side"] == pytest.approx(0.4e-15 * 1.8)
    assert fall["wiring of the pin to the supply side"] == pytest.approx(0.1e-15 * 1.8)
    assert fall["wiring of the series midpoints"] == 0


def test_hand_count_of_a_split_keeper():
    devices = [
        Device("MN0", "n", "_O__n2", "VPWR", "VGND", 0.42, 2.5, ("_O", "tie-")),
        Device("MN1", "n", "_O", "Y", "_O__n2", 0.42, 0.15, ("_O", "keep-")),
        Device("MP0", "p", "_O__p1", "A", "VPWR", 0.75, 0.15, ("_O", "+")),
        Device("MP1", "p", "_O__p1", "A", "VPWR", 0.75, 0.15, ("_O", "+")),
        Device("MP2", "p", "_O", "B", "_O__p1", 0.75, 0.15, ("_O", "+")),
        Device("MP3", "p", "_O", "B", "_O__p1", 0.75, 0.15, ("_O", "+")),
        Device("MP4", "p", "_O__p2", "VGND", "VPWR", 0.42, 0.8, ("_O", "tie+")),
        Device("MP5", "p", "_O", "Y", "_O__p2", 0.42, 0.15, ("_O", "keep+")),
    ]
    wiring = {("Y", "_O__p2"): 0.2e-15, ("Y", "_O__n2"): 0.1e-15, ("_O", "_O__p2"): 0.3e-15,
              ("_O", "_O__p1"): 0.4e-15, ("_O__p1", "A"): 0.25e-15, ("_O__p1", "VPWR"): 0.5e-15}
    assert supply_side(devices) == {"VPWR", "VPB", "_O__p2"}
    assert series_midpoints(devices) == {"_O__p1"}

    # both keeper ends count on n, only the end at _O on p, as the tie holds _O__p2 at VPWR
    keeper_n_channel = 8.325e-15 * 0.42 * 0.15 * (1.8 - 0.701)
    keeper_p_channel = 8.163e-15 * 0.42 * 0.15 * (1.8 - 0.870)
    keeper_n_overlap = 0.2449e-15 * 0.42
    keeper_p_overlap = 0.05932e-15 * 0.42
    rise = rise_charge(devices, 0, "A", 0.3e-9, wiring)
    assert rise["gates on Y"] == pytest.approx(
        keeper_n_channel + 2 * keeper_n_overlap * 1.8 + keeper_p_channel + keeper_p_overlap * 1.8, rel=1e-3)
    assert rise["pfet keeper fight"] == pytest.approx(10.28e-6 * 0.3e-9 / 2)
    assert rise["wiring of Y to the ground side"] == pytest.approx(0.1e-15 * 1.8)
    assert rise["wiring of _O to the supply side"] == pytest.approx(0.3e-15 * 1.8)

    # four fingers on one midpoint, the wire from the midpoint to _O rising with it
    fall = fall_charge(devices, 0.4e-9, "A", "B", wiring)
    assert fall["series midpoint overlaps"] == pytest.approx(4 * 0.05932e-15 * 0.75 * 1.8, rel=1e-3)
    assert fall["pfet keeper turning on"] == pytest.approx(keeper_p_channel + keeper_p_overlap * 1.8, rel=1e-3)
    assert fall["keeper fight"] == pytest.approx(19.34e-6 * 0.4e-9 / 2)
    assert fall["wiring of Y to the supply side"] == pytest.approx(0.2e-15 * 1.8)
    assert fall["wiring of _O to the ground side"] == 0
    assert fall["wiring of the series midpoints"] == pytest.approx(0.25e-15 * 1.8)


# the reader

def test_reader_takes_the_grid_point():
    assert arc(str(CASES / "complete.lib"), "A") == {"rise": 0.028, "fall": 0.044,
                                                     "rise delay": 0.37, "fall delay": 0.41}


@pytest.mark.parametrize("name", ["garbled_values.lib", "short_row.lib", "missing_rise_power.lib",
                                  "missing_cell_rise.lib", "absent.lib"])
def test_garbled_or_missing_table_fails(name):
    with pytest.raises(LibertyError):
        arc(str(CASES / name), "A")
