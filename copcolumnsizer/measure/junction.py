# ==============================================================================
# junction.py : drain and source diffusion of one net
# ==============================================================================

import re
from dataclasses import dataclass

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
TOLERANCE = 0.10
SUFFIX = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}

# Element letters that carry no diffusion: wiring capacitors and resistors
PASSIVE = ("c", "r")


class JunctionError(ValueError):
    pass


@dataclass(frozen=True)
class Diffusion:
    area_um2: float
    perimeter_um: float
    terminals: int


@dataclass(frozen=True)
class Instance:
    nodes: tuple
    model: str
    params: dict


def value(text):
    """A SPICE number with an optional scale suffix and quotes, such as '0.3u' or 57f."""
    match = re.fullmatch(r"'?([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]?)'?", text)
    if not match or match.group(2).lower() not in SUFFIX:
        raise JunctionError(f"unreadable value {text!r}")
    return float(match.group(1)) * SUFFIX[match.group(2).lower()]


def _statements(text, cell):
    """The statements of one subcircuit, with continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise JunctionError(f"continuation with nothing to continue: {line!r}")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    statements, inside, found = [], False, False
    for statement in joined:
        words = statement.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
            found = found or inside
        elif head == ".ends":
            inside = False
        elif inside:
            statements.append(statement)
    if not found:
        raise JunctionError(f"no subcircuit {cell}")
    return statements


def instances(text, cell):
    """{name: Instance} of the subcircuit instances in cell; wiring capacitors and resistors are passed over."""
    found = {}
    for statement in _statements(text, cell):
        words = statement.split()
        letter = words[0][0].lower()
        if letter in PASSIVE:
            continue
        if letter != "x":
            raise JunctionError(f"unparsed line in {cell}: {statement!r}")
        nodes = [word for word in words[1:] if "=" not in word]
        if not nodes:
            raise JunctionError(f"{words[0]} names no subcircuit")
        if words[0] in found:
            raise JunctionError(f"{words[0]} appears twice in {cell}")
        params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        found[words[0]] = Instance(tuple(nodes[:-1]), nodes[-1], params)
    return found


def node(text, cell, net):
    """Drain and source diffusion that the MOS devices of cell put on net."""
    area = perimeter = 0.0
    terminals = 0
    for name, instance in instances(text, cell).items():
        nodes = [terminal.lower() for terminal in instance.nodes]
        if instance.model not in MODELS:
            if net.lower() in nodes:
                raise JunctionError(f"{name} on {net} is not a kit MOS device")
            continue
        if len(nodes) != 4:
            raise JunctionError(f"{name} has {len(nodes)} terminals, not 4")
        drain, _, source, _ = nodes
        for terminal, area_key, perimeter_key in ((drain, "ad", "pd"), (source, "as", "ps")):
            if terminal != net.lower():
                continue
            for key in (area_key, perimeter_key):
                if key not in instance.params:
                    raise JunctionError(f"{name} has no {key} on {net}")
            area += value(instance.params[area_key]) * 1e12
            perimeter += value(instance.params[perimeter_key]) * 1e6
            terminals += 1
    if not terminals:
        raise JunctionError(f"no MOS drain or source on {net} in {cell}")
    return Diffusion(area, perimeter, terminals)


def compare(drawn, extracted, tolerance=TOLERANCE):
    """Departures of drawn from extracted beyond tolerance, as readable lines; empty when both agree."""
    problems = []
    for name, mine, theirs in (("area", drawn.area_um2, extracted.area_um2),
                               ("perimeter", drawn.perimeter_um, extracted.perimeter_um)):
        if theirs <= 0:
            raise JunctionError(f"extracted {name} is {theirs}, which cannot be compared")
        departure = abs(mine - theirs) / theirs
        if departure > tolerance:
            problems.append(f"{name} {mine:.4g} against {theirs:.4g} extracted, {100 * departure:.1f}% apart")
    return problems
