"""Resistance from a port to the far pieces of its net, from an extracted netlist with wire resistors."""

import re

import numpy as np

RESISTOR = re.compile(r"^R\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)\s*$")


def resistors(text, net):
    """(node, node, ohms) of every resistor between two pieces of net (net itself or net__*)."""
    def piece(node):
        return node == net or node.startswith(net + "__")

    found = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith(("R", "r")):
            continue
        match = RESISTOR.match(line)
        if not match:
            raise ValueError(f"line {number}: not a resistor of two nodes and a value: {line[:80]!r}")
        first, second, value = match.group(1), match.group(2), float(match.group(3))
        if piece(first) != piece(second):
            raise ValueError(f"line {number}: resistor from {net} to another net: {line[:80]!r}")
        if piece(first):
            if not value > 0:
                raise ValueError(f"line {number}: resistance must be positive: {line[:80]!r}")
            found.append((first, second, value))
    return found


def resistance_from(port, network):
    """Node: resistance in ohms from port, for every node that the resistors reach."""
    nodes = sorted({node for first, second, _ in network for node in (first, second)})
    if port not in nodes:
        raise ValueError(f"no resistor touches {port}")

    # walk from the port
    neighbours = {node: set() for node in nodes}
    for first, second, _ in network:
        neighbours[first].add(second)
        neighbours[second].add(first)
    reached, frontier = {port}, [port]
    while frontier:
        for node in neighbours[frontier.pop()] - reached:
            reached.add(node)
            frontier.append(node)
    floating = [node for node in nodes if node not in reached]
    if floating:
        raise ValueError(f"the resistors of {port} do not form one connected net, "
                         f"{len(floating)} nodes are not reached from it (first {floating[0]})")

    index = {node: number for number, node in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    for first, second, ohms in network:
        a, b = index[first], index[second]
        conductance[a, a] += 1 / ohms
        conductance[b, b] += 1 / ohms
        conductance[a, b] -= 1 / ohms
        conductance[b, a] -= 1 / ohms

    # Ground the port and drive 1 A into each node in turn: the node's own
    # voltage is then its resistance to the port.
    keep = [number for number in range(len(nodes)) if number != index[port]]
    reduced = conductance[np.ix_(keep, keep)]
    try:
        inverse = np.linalg.inv(reduced)
    except np.linalg.LinAlgError:
        raise ValueError(f"the resistors of {port} do not form one connected net") from None
    resistance = {port: 0.0}
    for position, number in enumerate(keep):
        resistance[nodes[number]] = float(inverse[position, position])
    if not all(np.isfinite(value) and value > 0 for node, value in resistance.items() if node != port):
        raise ValueError(f"the resistors of {port} do not form one connected net")
    return resistance
