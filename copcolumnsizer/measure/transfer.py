# ==============================================================================
# transfer.py : transfer resistances over a net's resistor network
# ==============================================================================
# The transfer resistance R(a, b) is the voltage at node a for a unit current drawn at node b, with the
# held nodes (the net's port, or a plate) at 0 V. It is the part of the path from b to the held nodes that
# a's current shares, so for two rows on one net it is the resistance that they share. R(b, b) is the
# resistance from the held nodes to b.

import math
import re
from dataclasses import dataclass

import numpy

_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?(?:ohm)?$", re.I)


class TransferError(ValueError):
    pass


@dataclass(frozen=True)
class Resistor:
    name: str
    one: str
    other: str
    ohm: float


def ohm(text, line=""):
    """A resistance in ohm from a SPICE value (12.5, 1.2k, 3meg); none, a garbled or a value of 0 or below fails."""
    match = _VALUE.match(text.strip())
    if not match:
        raise TransferError(f"cannot read the resistance in {line or text!r}")
    value = float(match[1]) * _SCALE.get((match[2] or "").lower(), 1.0)
    if not math.isfinite(value) or value <= 0:
        raise TransferError(f"a resistance of 0 or below in {line or text!r}")
    return value


def resistor(line):
    """A Resistor from a line 'Rname node node value'; any other form fails."""
    words = line.split()
    if len(words) != 4 or words[0][:1] not in "Rr":
        raise TransferError(f"a resistor needs a name, two nodes and a value: {line!r}")
    return Resistor(words[0], words[1], words[2], ohm(words[3], line))


def _components(nodes, resistors):
    parent = {node: node for node in nodes}

    def find(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for item in resistors:
        parent[find(item.one)] = find(item.other)
    return find


def transfer(resistors, held, nodes):
    """{(a, b): ohm} for every a and b of nodes, over the network of resistors with the held nodes at 0 V.

    A node that no resistor reaches, two nodes that no resistor path joins, or a node whose part of the
    network reaches no held node (so that its voltage is undecided) fails.
    """
    held, nodes = list(dict.fromkeys(held)), list(dict.fromkeys(nodes))
    if not held:
        raise TransferError("no node is held")
    touched = {node for item in resistors for node in (item.one, item.other)}
    for node in held + nodes:
        if node not in touched:
            raise TransferError(f"no resistor reaches the node {node}")
    find = _components(touched, resistors)
    for node in nodes:
        if not any(find(node) == find(port) for port in held):
            raise TransferError(f"the node {node} reaches no held node through resistors")
    for index, node in enumerate(nodes):
        for other in nodes[index + 1:]:
            if find(node) != find(other):
                raise TransferError(f"no resistor joins the nodes {node} and {other}")
    free = sorted(touched - set(held))
    index = {node: number for number, node in enumerate(free)}
    matrix = numpy.zeros((len(free), len(free)))
    for item in resistors:
        if item.one == item.other:
            continue
        conductance = 1.0 / item.ohm
        for node, other in ((item.one, item.other), (item.other, item.one)):
            if node in index:
                matrix[index[node], index[node]] += conductance
                if other in index:
                    matrix[index[node], index[other]] -= conductance
    # the parts of the network that reach no held node and carry no asked node are left out of the solve
    keep = [number for number, node in enumerate(free) if any(find(node) == find(port) for port in held)]
    matrix = matrix[numpy.ix_(keep, keep)]
    position = {free[number]: place for place, number in enumerate(keep)}
    asked = [node for node in nodes if node not in held]
    drive = numpy.zeros((len(keep), len(asked)))
    for column, node in enumerate(asked):
        drive[position[node], column] = 1.0
    try:
        voltage = numpy.linalg.solve(matrix, drive)
    except numpy.linalg.LinAlgError:
        raise TransferError("the resistor network cannot be solved") from None
    found = {}
    for a in nodes:
        for column, b in enumerate(asked):
            found[(a, b)] = 0.0 if a in held else float(voltage[position[a], column])
        if a in held:
            for b in nodes:
                found[(a, b)] = found[(b, a)] = 0.0
    return found


def shared(resistors, held, groups):
    """(ohm, (group, group)): the largest transfer resistance between a node of one group and a node of another.

    groups maps a name (a row) to its nodes; at least two groups are needed. Of equal figures the first pair in
    the groups' order is given.
    """
    if len(groups) < 2:
        raise TransferError("a shared resistance needs at least two groups of nodes")
    for name, members in groups.items():
        if not members:
            raise TransferError(f"the group {name} has no node")
    found = transfer(resistors, held, [node for members in groups.values() for node in members])
    best = None
    names = list(groups)
    for position, one in enumerate(names):
        for other in names[position + 1:]:
            for a in groups[one]:
                for b in groups[other]:
                    value = max(found[(a, b)], found[(b, a)])
                    if best is None or value > best[0]:
                        best = (value, (one, other))
    return best


def driving(resistors, held, groups):
    """{name: ohm}: the largest resistance from the held nodes to any node of each group."""
    found = transfer(resistors, held, [node for members in groups.values() for node in members])
    result = {}
    for name, members in groups.items():
        if not members:
            raise TransferError(f"the group {name} has no node")
        result[name] = max(found[(node, node)] for node in members)
    return result
