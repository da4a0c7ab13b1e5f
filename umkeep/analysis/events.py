"""Node events of a bench run: where each probed node crosses half the supply, and what drives it.

The fan-in of every node comes from the deck's instance lines. A kit cell gives one node for each
output, driven by all of its inputs. One of our cells adds its inner nodes, driven by the
variables of their rules, so a C-element counts as two transitions (_O and Y). The rails of
a dual-rail channel are named CHANNEL_t and CHANNEL_f, and both stand for the signal CHANNEL."""

import os
import re

import numpy

from umkeep import prs
from umkeep.analysis import cycle
from umkeep.characterize import measure

KIT = "sky130_fd_sc_hd"
OURS = "umkeep"
RAIL = re.compile(r"^(.*)_[tf]$")


class EventError(ValueError):
    """A bench run whose nodes or waveforms cannot be turned into an event log."""


# cell pins

def kit_cdl():
    return os.path.join(os.environ.get("PDK_ROOT", ""), os.environ.get("PDK", "sky130A"),
                        "libs.ref", KIT, "cdl", f"{KIT}.cdl")


def read_pins(path, wanted):
    """Port order and directions of the wanted subcircuits, from a CDL file with PININFO lines."""
    pins = {}
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise EventError(f"{path}: {error.strerror}") from None
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) < 2 or words[0].upper() != ".SUBCKT" or words[1] not in wanted:
            continue
        info = lines[number + 1].split() if number + 1 < len(lines) else []
        if not info or info[0].upper() != "*.PININFO":
            raise EventError(f"{path}:{number + 2}: {words[1]} has no PININFO line")
        directions = dict(entry.split(":", 1) for entry in info[1:])
        if set(directions) != set(words[2:]):
            raise EventError(f"{path}:{number + 2}: PININFO of {words[1]} does not list its ports")
        pins[words[1]] = (words[2:], directions)
    return pins


# deck

def read_instances(path):
    """(instance, nets, cell) of every subcircuit instance in a deck, continuation lines joined."""
    try:
        with open(path) as stream:
            text = stream.read()
    except OSError as error:
        raise EventError(f"{path}: {error.strerror}") from None
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    instances = []
    inside = 0
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside += 1
        elif keyword == ".ends":
            inside -= 1
        elif keyword == ".control":
            break
        elif keyword.startswith("x") and not inside:
            nets = [word for word in words[1:-1] if "=" not in word]
            instances.append((words[0].lower(), [net.lower() for net in nets], words[-1]))
    if not instances:
        raise EventError(f"{path}: no instances")
    return instances


def signal(net):
    match = RAIL.match(net)
    return match.group(1) if match else net


def inner_name(instance, node, probed):
    """The probed vector of an inner node, as the schematic names it or as the extraction does (_O as o)."""
    for name in (f"{instance}.{node.lower()}", f"{instance}.{node.lower().lstrip('_')}"):
        if name in probed:
            return name
    raise EventError(f"inner node {node} of {instance} is not probed")


def graph(deck, probed, cells="cells", cdl="cdl"):
    """Fan-in and signal of every node that the deck's instances drive or read."""
    instances = read_instances(deck)
    names = {cell for _, _, cell in instances}
    ours = {cell for cell in names if cell.startswith(OURS + "__")}
    pins = {}
    for cell in ours:
        pins.update(read_pins(os.path.join(cdl, f"{cell}.cdl"), {cell}))
    pins.update(read_pins(kit_cdl(), names - ours))
    missing = names - set(pins)
    if missing:
        raise EventError(f"{deck}: no pins known for {', '.join(sorted(missing))}")

    inputs = {}
    signals = {}
    supplies = set()
    for instance, nets, cell in instances:
        ports, directions = pins[cell]
        if len(nets) != len(ports):
            raise EventError(f"{deck}: {instance} has {len(nets)} nets for {len(ports)} ports of {cell}")
        connection = dict(zip(ports, nets))
        supplies.update(connection[port] for port in ports if port in prs.SUPPLIES)
        if cell in ours:
            source = prs.read(os.path.join(cells, cell.split("__", 1)[1] + ".prs"))
            output = connection[source.outputs[0]]

            def name(node):
                if node in connection:
                    return connection[node]
                return inner_name(instance, node, probed)

            for node in source.nodes:
                drivers = set()
                for rule in source.rules:
                    if rule.node == node:
                        drivers.update(prs.variables(rule.guard))
                key = name(node)
                inputs[key] = tuple(sorted(name(driver) for driver in drivers))
                signals[key] = signal(key) if node in connection else f"{signal(output)}.{node}"
        else:
            driven = tuple(sorted(connection[port] for port in ports
                                  if directions[port] == "I" and port not in prs.SUPPLIES))
            for port in ports:
                if directions[port] == "O":
                    inputs[connection[port]] = driven
                    signals[connection[port]] = signal(connection[port])

    # nets that nothing drives, such as the bench's start signal
    for fanin in list(inputs.values()):
        for net in fanin:
            if net not in inputs and net not in supplies:
                inputs[net] = ()
                signals[net] = signal(net)
    unprobed = sorted(set(inputs) - set(probed))
    if unprobed:
        raise EventError(f"{deck}: nodes not probed: {' '.join(unprobed)}")
    return inputs, signals


# waveforms

def crossings(time, values, level):
    """(time, edge) of every pass through `level`, interpolated between samples."""
    above = values > level
    events = []
    for index in numpy.nonzero(above[1:] != above[:-1])[0]:
        low, high = values[index], values[index + 1]
        share = (level - low) / (high - low)
        when = time[index] + share * (time[index + 1] - time[index])
        events.append((float(when), "rise" if high > low else "fall"))
    return events


def read_probed(path):
    try:
        with open(path) as stream:
            heading = stream.readline().split()
    except OSError as error:
        raise EventError(f"{path}: {error.strerror}") from None
    if not heading or heading[0] != "time":
        raise EventError(f"{path}: no heading of vector names")
    probed = []
    for vector in heading[1:]:
        match = re.fullmatch(r"v\((.+)\)", vector)
        if not match:
            raise EventError(f"{path}: {vector} is not a node voltage")
        probed.append(match.group(1).lower())
    return probed


def make_log(deck, waveforms, vdd, cells="cells", cdl="cdl"):
    """The event log of one run: every probed node's crossings of half the supply, in time order."""
    probed = read_probed(waveforms)
    try:
        waves = measure.read_waveforms(waveforms, [f"v({name})" for name in probed])
    except measure.MeasureError as error:
        raise EventError(str(error)) from None
    inputs, signals = graph(deck, set(probed), cells, cdl)
    events = []
    for name in probed:
        if name in inputs:
            events += [cycle.Event(when, name, edge)
                       for when, edge in crossings(waves["time"], waves[f"v({name})"], vdd / 2)]
    events.sort(key=lambda event: (event.time, event.node))
    return cycle.Log(inputs, signals, events)
