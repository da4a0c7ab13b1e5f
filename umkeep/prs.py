"""Cell source reader: header, behaviour, production rules and sizes."""

import itertools
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from umkeep import switch
from umkeep.rules import GRID, row_width

# device limits, each finger on its own
MIN_WIDTH = 0.42
MIN_NARROW_WIDTH = 0.36      # nfet_01v8 only, and only up to MAX_NARROW_LENGTH
MAX_NARROW_LENGTH = 0.18     # Magic extracts a narrower nfet as special_nfet_01v8, modelled for L 0.15 to 0.18 only
MIN_LENGTH = 0.15

SECTIONS = ("behaviour", "rules", "sizes")
EDGES = ("-", "+", "keep-", "keep+", "tie-", "tie+")
KIND = {"-": "n", "keep-": "n", "tie-": "n", "+": "p", "keep+": "p", "tie+": "p"}

# Staticizer forms. A weak keeper is an inverter from the feedback node back onto the node. A split
# keeper puts a device whose gate is tied to its rail (the tie rows) between each keeper device and
# its rail, so the feedback node carries only the short keeper gates.
KEEPERS = ("weak", "split")
STATICIZERS = KEEPERS + ("combinational",)
MARKS = ("weak",)

# supply pins in the kit's CDL order, and those at the supply's high side
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
POWER = ("VPB", "VPWR")
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")


class PrsError(Exception):
    """A cell source that breaks a rule, named by file and line."""

    def __init__(self, path, line, message):
        super().__init__(f"{path}:{line}: {message}")
        self.path = path
        self.line = line


@dataclass
class Rule:
    node: str
    edge: str          # "+" or "-"
    guard: tuple       # expression tree
    line: int
    weak: bool = False  # meant to lose a fight with the node's other network


@dataclass
class Size:
    width: float       # of the whole device
    length: float
    line: int
    fingers: int = 1   # equal parallel fingers that the device is drawn as

    @property
    def finger_width(self):
        return round(self.width / self.fingers, 3)


@dataclass
class Cell:
    name: str
    inputs: list
    outputs: list
    behaviour: dict = field(default_factory=dict)     # output -> {"set": expr, "reset": expr}
    rules: list = field(default_factory=list)
    staticizers: dict = field(default_factory=dict)   # node -> (form, line)
    sizes: dict = field(default_factory=dict)         # (node, edge) -> Size
    path: str = ""
    nearest: str = None    # the kit cell that the datasheet sets beside this one
    kit: str = None        # the kit library of a cell known by its behaviour only

    @property
    def nodes(self):
        """Driven nodes in the order of their first rule."""
        seen = []
        for rule in self.rules:
            if rule.node not in seen:
                seen.append(rule.node)
        return seen

    def rule(self, node, edge):
        for rule in self.rules:
            if rule.node == node and rule.edge == edge:
                return rule
        return None

    def feedback(self, node):
        """The node that a weak staticizer on `node` takes its gate from: the inverse of `node`."""
        for other in self.nodes:
            down = self.rule(other, "-")
            up = self.rule(other, "+")
            if down and up and down.guard == ("var", node) and up.guard == ("not", ("var", node)):
                return other
        return None

    @property
    def full_name(self):
        return f"{self.kit or 'umkeep'}__{self.name}"


# expressions

def tokenize(text):
    tokens = re.findall(r"[A-Za-z_][A-Za-z0-9_]*|[~&|()]|\S", text)
    return tokens


def parse_expression(text):
    tokens = tokenize(text)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        token = peek()
        position += 1
        return token

    def parse_or():
        terms = [parse_and()]
        while peek() == "|":
            take()
            terms.append(parse_and())
        return terms[0] if len(terms) == 1 else ("or", tuple(terms))

    def parse_and():
        factors = [parse_not()]
        while peek() == "&":
            take()
            factors.append(parse_not())
        return factors[0] if len(factors) == 1 else ("and", tuple(factors))

    def parse_not():
        token = take()
        if token == "~":
            return ("not", parse_not())
        if token == "(":
            inner = parse_or()
            if take() != ")":
                raise ValueError("missing ')'")
            return inner
        if token is None:
            raise ValueError("expression ends early")
        if not NAME.match(token):
            raise ValueError(f"unexpected '{token}'")
        return ("var", token)

    if not tokens:
        raise ValueError("empty expression")
    tree = parse_or()
    if position != len(tokens):
        raise ValueError(f"unexpected '{tokens[position]}'")
    return tree


def variables(tree):
    kind = tree[0]
    if kind == "var":
        return {tree[1]}
    if kind == "not":
        return variables(tree[1])
    return set().union(*(variables(child) for child in tree[1]))


def next_value(behaviour, output, values):
    """1 on set, 0 on reset, the held value otherwise; None where set and reset meet."""
    entry = behaviour[output]
    setting = switch.evaluate(entry["set"], values)
    resetting = switch.evaluate(entry["reset"], values)
    if setting and resetting:
        return None
    if setting:
        return 1
    if resetting:
        return 0
    return values[output]


def literals(tree):
    """(name, positive) for every literal; None where a negation covers more than a name."""
    kind = tree[0]
    if kind == "var":
        return [(tree[1], True)]
    if kind == "not":
        if tree[1][0] != "var":
            return None
        return [(tree[1][1], False)]
    found = []
    for child in tree[1]:
        inner = literals(child)
        if inner is None:
            return None
        found.extend(inner)
    return found


def to_text(tree, negation="~", conjunction=" & ", disjunction=" | "):
    """Text of an expression; Liberty writes the same tree with '!' and '&'."""
    kind = tree[0]
    if kind == "var":
        return tree[1]
    if kind == "not":
        inner = to_text(tree[1], negation, conjunction, disjunction)
        return negation + (inner if tree[1][0] in ("var", "not") else f"({inner})")
    joiner = conjunction if kind == "and" else disjunction
    parts = []
    for child in tree[1]:
        text = to_text(child, negation, conjunction, disjunction)
        if child[0] == "or" and kind == "and":
            text = f"({text})"
        parts.append(text)
    return joiner.join(parts)


# reader

def read(path):
    path = Path(path)
    text = path.read_text()
    return parse(text, str(path))


def read_function(path):
    """A kit cell's header and behaviour, with no rules or sizes, for characterisation beside ours."""
    path = Path(path)
    return parse(path.read_text(), str(path), function_only=True)


def parse(text, path="<text>", function_only=False):
    wanted = ("behaviour",) if function_only else SECTIONS
    optional = ("kit",) if function_only else ("nearest",)
    lines = text.splitlines()
    header = {}
    sections = {}
    current = None
    for number, raw in enumerate(lines, start=1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        if words[0] in wanted and len(words) == 1:
            if words[0] in sections:
                raise PrsError(path, number, f"section '{words[0]}' given twice")
            current = words[0]
            sections[current] = (number, [])
            continue
        if current is None:
            if words[0] in ("cell", "inputs", "outputs") + optional:
                if words[0] in header:
                    raise PrsError(path, number, f"'{words[0]}' given twice")
                if len(words) < 2:
                    raise PrsError(path, number, f"'{words[0]}' names nothing")
                header[words[0]] = (number, words[1:])
                continue
            expected = ", ".join(("cell", "inputs", "outputs") + optional)
            raise PrsError(path, number, f"cannot read '{line}': expected {expected} or a section")
        sections[current][1].append((number, line))

    end = len(lines)
    for key in ("cell", "inputs", "outputs"):
        if key not in header:
            raise PrsError(path, end, f"missing header line '{key}'")
    if function_only and "kit" not in header:
        raise PrsError(path, end, "missing header line 'kit'")
    for section in wanted:
        if section not in sections:
            raise PrsError(path, end, f"missing section '{section}'")

    number, words = header["cell"]
    if len(words) != 1 or not NAME.match(words[0]):
        raise PrsError(path, number, "the cell name must be one word")
    cell = Cell(name=words[0], inputs=[], outputs=[], path=path)
    for key in optional:
        if key in header:
            number, names = header[key]
            if len(names) != 1 or not NAME.match(names[0]):
                raise PrsError(path, number, f"'{key}' takes one name")
            setattr(cell, key, names[0])
    for key in ("inputs", "outputs"):
        number, names = header[key]
        for name in names:
            if not NAME.match(name):
                raise PrsError(path, number, f"'{name}' is not a port name")
            if name in cell.inputs or name in cell.outputs:
                raise PrsError(path, number, f"port '{name}' named twice")
            getattr(cell, key).append(name)
        for name in names:
            if name.startswith("_"):
                raise PrsError(path, number, f"port '{name}' starts with an underscore, kept for internal nodes")
            if name in SUPPLIES:
                raise PrsError(path, number, f"port '{name}' is a supply name")
            if "__" in name:
                raise PrsError(path, number, f"port '{name}' holds '__', kept for the nets inside series stacks")

    read_behaviour(cell, sections["behaviour"], path)
    if function_only:
        return cell
    read_rules(cell, sections["rules"], path)
    read_sizes(cell, sections["sizes"], path)
    check(cell, sections, path)
    return cell


def read_behaviour(cell, section, path):
    start, body = section
    for number, line in body:
        match = re.match(r"(\S+)\s+(set|reset)\s+(.+)$", line)
        if not match:
            raise PrsError(path, number, f"cannot read behaviour line '{line}': expected 'OUTPUT set|reset EXPRESSION'")
        output, kind, text = match.groups()
        if output not in cell.outputs:
            raise PrsError(path, number, f"behaviour names '{output}', which is not an output")
        try:
            tree = parse_expression(text)
        except ValueError as error:
            raise PrsError(path, number, f"cannot read expression '{text}': {error}") from None
        unknown = variables(tree) - set(cell.inputs) - set(cell.outputs)
        if unknown:
            raise PrsError(path, number, f"behaviour uses '{sorted(unknown)[0]}', which is not a port")
        entry = cell.behaviour.setdefault(output, {})
        if kind in entry:
            raise PrsError(path, number, f"'{output} {kind}' given twice")
        entry[kind] = tree
        entry[kind + "_line"] = number
    for output in cell.outputs:
        entry = cell.behaviour.get(output, {})
        for kind in ("set", "reset"):
            if kind not in entry:
                raise PrsError(path, start, f"behaviour has no '{output} {kind}' line")


def read_rules(cell, section, path):
    start, body = section
    for number, line in body:
        words = line.split()
        if words[0] == "staticizer":
            if len(words) != 3 or words[2] not in STATICIZERS:
                raise PrsError(path, number, f"cannot read '{line}': expected 'staticizer NODE {'|'.join(STATICIZERS)}'")
            if words[1] in cell.staticizers:
                raise PrsError(path, number, f"staticizer on '{words[1]}' given twice")
            cell.staticizers[words[1]] = (words[2], number)
            continue
        weak = False
        if line.startswith("["):
            mark = re.match(r"\[([^\]\s]*)\]\s*(.*)$", line)
            if not mark:
                raise PrsError(path, number, f"cannot read the mark in '{line}': expected '[weak]' before the guard")
            if mark.group(1) not in MARKS:
                raise PrsError(path, number, f"unknown mark '[{mark.group(1)}]': the only mark is '[weak]'")
            weak = True
            line = mark.group(2)
        match = re.match(r"(.+?)\s*->\s*([A-Za-z_][A-Za-z0-9_]*)([+-])$", line)
        if not match:
            raise PrsError(path, number, f"cannot read rule '{line}': expected 'GUARD -> NODE+' or 'GUARD -> NODE-'")
        text, node, edge = match.groups()
        try:
            guard = parse_expression(text)
        except ValueError as error:
            raise PrsError(path, number, f"cannot read guard '{text}': {error}") from None
        if node in cell.inputs:
            raise PrsError(path, number, f"rule drives input '{node}'")
        if node in SUPPLIES:
            raise PrsError(path, number, f"node '{node}' is a supply name")
        if "__" in node:
            raise PrsError(path, number, f"node '{node}' holds '__', kept for the nets inside series stacks")
        if cell.rule(node, edge):
            raise PrsError(path, number, f"'{node}{edge}' has a rule already; join the guards with '|'")
        found = literals(guard)
        if found is None:
            raise PrsError(path, number, f"guard '{text}' negates more than a name; write it with literals")
        wanted = edge == "-"
        for name, positive in found:
            if positive != wanted:
                sense = "positive literals (nfets)" if wanted else "negated literals (pfets)"
                raise PrsError(path, number, f"'{node}{edge}' guard uses '{'' if positive else '~'}{name}'; a pull-{'down' if wanted else 'up'} takes {sense}")
        cell.rules.append(Rule(node, edge, guard, number, weak))
    if not cell.rules:
        raise PrsError(path, start, "section 'rules' has no rules")


def read_sizes(cell, section, path):
    start, body = section
    for number, line in body:
        words = line.split()
        if len(words) != 4:
            raise PrsError(path, number, f"cannot read size line '{line}': expected 'NODE EDGE WIDTH LENGTH'")
        node, edge, width, length = words
        if edge not in EDGES:
            raise PrsError(path, number, f"edge '{edge}' is not one of {' '.join(EDGES)}")
        try:
            width = float(width)
            length = float(length)
        except ValueError:
            raise PrsError(path, number, f"cannot read the numbers in '{line}'") from None
        if not (math.isfinite(width) and math.isfinite(length)):
            raise PrsError(path, number, f"cannot read the numbers in '{line}': sizes must be finite")
        if length < MIN_LENGTH - 1e-9:
            raise PrsError(path, number, f"length {length:g} um is below the minimum of {MIN_LENGTH} um (poly.1a)")
        for value in (width, length):
            if not on_grid(value):
                raise PrsError(path, number, f"size {value:g} um is off the {GRID} um manufacturing grid")
        try:
            fingers = fold(KIND[edge], width, length)
        except ValueError as error:
            raise PrsError(path, number, str(error)) from None
        if (node, edge) in cell.sizes:
            raise PrsError(path, number, f"size of '{node} {edge}' given twice")
        cell.sizes[(node, edge)] = Size(width, length, number, fingers)


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) <= 1e-6


def fold(kind, width, length):
    """Finger count of a device: the fewest equal fingers that fit its row, each within the device limits."""
    device = "nfet" if kind == "n" else "pfet"
    widest = row_width(kind)
    fingers = math.ceil(round(width / widest, 6))
    finger = width / fingers
    shown = f"{device} of {width:g} um" if fingers == 1 else f"{device} of {width:g} um in {fingers} fingers of {finger:.4g} um"
    reason = ""
    if fingers > 1:
        reason = f", because the {kind} row holds at most {widest:g} um"
    if kind == "n" and finger < MIN_NARROW_WIDTH - 1e-9:
        raise ValueError(f"{shown}{reason}: under the least nfet width of {MIN_NARROW_WIDTH} um")
    if kind == "n" and finger < MIN_WIDTH - 1e-9 and length > MAX_NARROW_LENGTH + 1e-9:
        raise ValueError(f"{shown}{reason}: under {MIN_WIDTH} um an nfet must have L of at most {MAX_NARROW_LENGTH} um, "
                         f"since Magic extracts it as special_nfet_01v8, whose models stop there")
    if kind == "p" and finger < MIN_WIDTH - 1e-9:
        raise ValueError(f"{shown}{reason}: under the least pfet width of {MIN_WIDTH} um")
    if not on_grid(finger):
        raise ValueError(f"{shown}{reason}: the fingers are off the {GRID} um manufacturing grid")
    return fingers


def check(cell, sections, path):
    driven = set(cell.nodes)
    known = set(cell.inputs) | driven

    # every node driven both ways
    for rule in cell.rules:
        for name in sorted(variables(rule.guard)):
            if name not in known:
                raise PrsError(path, rule.line, f"'{name}' is never driven: no rule sets it and it is no input")
        other = "+" if rule.edge == "-" else "-"
        if not cell.rule(rule.node, other):
            raise PrsError(path, rule.line, f"'{rule.node}' is never driven {'high' if other == '+' else 'low'}: no '{rule.node}{other}' rule")
    for output in cell.outputs:
        if output not in driven:
            raise PrsError(path, sections["rules"][0], f"output '{output}' is never driven")

    # fights: a weak network may lose to a strong one, never to another weak one
    for node in cell.nodes:
        up = cell.rule(node, "+")
        down = cell.rule(node, "-")
        names = sorted(variables(up.guard) | variables(down.guard))
        fight = None
        for values in itertools.product((0, 1), repeat=len(names)):
            state = dict(zip(names, values))
            if switch.evaluate(up.guard, state) and switch.evaluate(down.guard, state):
                fight = " ".join(f"{name}={state[name]}" for name in names)
                break
        if fight and up.weak and down.weak:
            raise PrsError(path, up.line, f"'{node}+' and '{node}-' are both weak and both conduct at {fight}, so neither wins")
        if fight and not (up.weak or down.weak):
            raise PrsError(path, up.line, f"'{node}+' and '{node}-' both conduct at {fight}")
        weak = up if up.weak else down if down.weak else None
        if weak and not fight:
            raise PrsError(path, weak.line, f"weak mark on '{node}{weak.edge}', but '{node}+' and '{node}-' never both conduct, "
                                            f"so there is no fight for it to lose")

    # staticizers, judged over the settled states that the cell can reach
    if not switch.stored_nodes(cell):
        raise PrsError(path, sections["rules"][0], "the rules settle in no stored state, so no staticizer can be judged")
    floating = switch.floating(cell)
    for node in cell.nodes:
        up = cell.rule(node, "+")
        names = sorted(variables(up.guard) | variables(cell.rule(node, "-").guard))
        holds = node in floating
        if holds and node not in cell.staticizers:
            raise PrsError(path, up.line, f"'{node}' is state-holding and has no staticizer line: "
                                          f"it floats in the reachable state {floating[node]}")
        kind, number = cell.staticizers.get(node, (None, None))
        if kind in KEEPERS and not holds:
            raise PrsError(path, number, f"{kind} staticizer on '{node}', which is driven in every reachable state")
        if kind == "combinational":
            feedback = {node, cell.feedback(node)} - {None}
            if holds or not feedback & set(names):
                raise PrsError(path, number, f"combinational staticizer on '{node}' needs feedback terms in its rules that hold every state")

    for node, (kind, number) in cell.staticizers.items():
        if node not in driven:
            raise PrsError(path, number, f"staticizer on '{node}', which no rule drives")
        if kind in KEEPERS and cell.feedback(node) is None:
            raise PrsError(path, number, f"{kind} staticizer on '{node}' needs a node that inverts '{node}' to take its gate from")

    # sizes for every network
    wanted = []
    for rule in cell.rules:
        wanted.append((rule.node, rule.edge, rule.line))
    for node, (kind, number) in cell.staticizers.items():
        if kind in KEEPERS:
            wanted += [(node, "keep-", number), (node, "keep+", number)]
        if kind == "split":
            wanted += [(node, "tie-", number), (node, "tie+", number)]
    for node, edge, number in wanted:
        if (node, edge) not in cell.sizes:
            raise PrsError(path, number, f"no size for '{node} {edge}'")
    names = {(node, edge) for node, edge, _ in wanted}
    for key, size in cell.sizes.items():
        if key not in names:
            raise PrsError(path, size.line, f"size for '{key[0]} {key[1]}', which no rule or staticizer has")
