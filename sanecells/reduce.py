"""RC reduction of an extracted netlist"""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import splu

COMMAND = "python3 -m sanecells.reduce"

# Nets whose wiring time constant stays under this are drawn as one node
TIME_CONSTANT = 1e-9

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}


# Magic ties each floating piece, such as a dummy poly stripe, to ground through 1e15 ohm
GROUND = "0"


class ReduceError(ValueError):
    pass


def value(text, where):
    """A SPICE number with an optional scale suffix."""
    lower = text.lower()
    for suffix in sorted(SUFFIX, key=len, reverse=True):
        if lower.endswith(suffix):
            number, scale = lower[: -len(suffix)], SUFFIX[suffix]
            break
    else:
        number, scale = lower, 1.0
    try:
        found = float(number) * scale
    except ValueError:
        raise ReduceError(f"{where}: {text!r} is not a number") from None
    if not np.isfinite(found) or found < 0:
        raise ReduceError(f"{where}: {text!r} is not a finite, non-negative value")
    return found


def net_of(node):
    """The net that Magic names a node after: the part before the first double underscore."""
    return node.split("__", 1)[0]


@dataclass
class Netlist:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)


def parse(text):
    """One flat subcircuit of X devices, R and C elements, as Magic writes it."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise ReduceError(f"line {number}: continuation without a line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        elif line.strip() and not line.startswith("*"):
            lines.append((number, line))

    netlist, ended = None, False
    for number, line in lines:
        words = line.split()
        where = f"line {number}"
        head = words[0].lower()
        if head == ".subckt":
            if netlist is not None or len(words) < 3:
                raise ReduceError(f"{where}: expected one .subckt with a name and ports")
            netlist = Netlist(words[1], words[2:])
        elif head == ".ends":
            if netlist is None or ended:
                raise ReduceError(f"{where}: .ends without its .subckt")
            ended = True
        elif netlist is None or ended:
            raise ReduceError(f"{where}: {words[0]} outside the subcircuit")
        elif head[0] == "x":
            if len(words) < 3:
                raise ReduceError(f"{where}: device without nodes and model")
            netlist.devices.append(words)
        elif head[0] in "rc":
            if len(words) != 4:
                raise ReduceError(f"{where}: expected NAME NODE NODE VALUE, got {line!r}")
            element = (words[0], words[1], words[2], value(words[3], where))
            (netlist.resistors if head[0] == "r" else netlist.capacitors).append(element)
        else:
            raise ReduceError(f"{where}: {words[0]} is no device, resistor or capacitor")
    if netlist is None or not ended:
        raise ReduceError("no complete .subckt in the netlist")
    return netlist


def device_nodes(words):
    """Nodes of an X line: the words between its name and its model, before any parameter."""
    nodes = [word for word in words[1:] if "=" not in word]
    return nodes[:-1]


@dataclass
class NetResult:
    net: str
    nodes: int
    resistors: int
    resistance: float
    capacitance: float
    merged: bool
    floating: bool = False

    @property
    def time_constant(self):
        return self.resistance * self.capacitance


def _effective(nodes, resistors, reference, terminals):
    """Largest resistance from the reference node to a terminal, or infinity if one is cut off."""
    index = {node: i for i, node in enumerate(nodes)}
    rows, cols, data = [], [], []
    for _, first, second, resistance in resistors:
        if first == second:
            continue
        conductance = 1.0 / max(resistance, 1e-6)
        a, b = index[first], index[second]
        rows += [a, b, a, b]
        cols += [a, b, b, a]
        data += [conductance, conductance, -conductance, -conductance]
    size = len(nodes)
    laplacian = coo_matrix((data, (rows, cols)), shape=(size, size)).tocsc()
    _, labels = connected_components(laplacian, directed=False)
    ground = index[reference]
    if any(labels[index[node]] != labels[ground] for node in terminals):
        return float("inf")
    keep = [i for i in range(size) if labels[i] == labels[ground] and i != ground]
    if not keep:
        return 0.0
    reduced = laplacian[keep][:, keep].tocsc()
    solver = splu(reduced)
    position = {node: k for k, node in enumerate(keep)}
    worst = 0.0
    for node in terminals:
        if node == reference:
            continue
        unit = np.zeros(len(keep))
        unit[position[index[node]]] = 1.0
        worst = max(worst, float(solver.solve(unit)[position[index[node]]]))
    return worst


def reduce(netlist, time_constant=TIME_CONSTANT):
    """Merge the nodes of every net whose wiring time constant is below the bound.

    A net that touches no device and no port (Magic ties such a piece to
    ground through 1e15 ohm) is joined to ground, so its coupling
    capacitance becomes capacitance to ground.

    The time constant of a net is twice the largest resistance from its
    reference node (the port, or else its first device terminal) to any
    device terminal, which bounds the resistance between two terminals,
    times all capacitance on the net. Capacitors are kept whole, and those
    between the same two nodes are added together.
    """
    nets = {}
    grounded = [element for element in netlist.resistors if GROUND in element[1:3]]
    wiring = [element for element in netlist.resistors if GROUND not in element[1:3]]
    for _, first, second, _ in wiring:
        if net_of(first) != net_of(second):
            raise ReduceError(f"a resistor joins {first} and {second}, which are on different nets")
    for words in netlist.devices:
        for node in device_nodes(words):
            nets.setdefault(net_of(node), set()).add(node)
    for _, first, second, _ in wiring + netlist.capacitors:
        for node in (first, second):
            if node != GROUND:
                nets.setdefault(net_of(node), set()).add(node)
    terminals = {}
    for words in netlist.devices:
        for node in device_nodes(words):
            terminals.setdefault(net_of(node), set()).add(node)
    for port in netlist.ports:
        if port in nets.get(port, ()):
            terminals.setdefault(port, set()).add(port)

    capacitance = {}
    for _, first, second, farads in netlist.capacitors:
        for net in {net_of(first), net_of(second)}:
            capacitance[net] = capacitance.get(net, 0.0) + farads
    resistors = {}
    for element in wiring:
        resistors.setdefault(net_of(element[1]), []).append(element)

    rename, results = {}, []
    for net, nodes in sorted(nets.items()):
        own = resistors.get(net, [])
        ends = sorted(terminals.get(net, ()))

        # send a piece that no device or port touches, such as a dummy poly stripe, to ground
        if not ends:
            for node in nodes:
                rename[node] = GROUND
            results.append(NetResult(net, len(nodes), len(own), 0.0, capacitance.get(net, 0.0), True,
                                     floating=True))
            continue
        if not own:
            results.append(NetResult(net, len(nodes), 0, 0.0, capacitance.get(net, 0.0), len(nodes) == 1))
            continue
        reference = net if net in ends else (ends[0] if ends else sorted(nodes)[0])
        resistance = 2 * _effective(sorted(nodes), own, reference, ends)
        result = NetResult(net, len(nodes), len(own), resistance, capacitance.get(net, 0.0), False)
        result.merged = result.time_constant < time_constant
        if result.merged:
            for node in nodes:
                rename[node] = reference
        results.append(result)

    reduced = Netlist(netlist.name, list(netlist.ports))
    for words in netlist.devices:
        nodes = device_nodes(words)
        reduced.devices.append([words[0]] + [rename.get(node, node) for node in nodes] + words[1 + len(nodes):])
    merged = {result.net for result in results if result.merged}
    reduced.resistors = [element for element in wiring if net_of(element[1]) not in merged]
    for name, first, second, resistance in grounded:
        first, second = rename.get(first, first), rename.get(second, second)
        if first != second:
            reduced.resistors.append((name, first, second, resistance))
    totals = {}
    for _, first, second, farads in netlist.capacitors:
        first, second = rename.get(first, first), rename.get(second, second)
        if first == second:
            continue
        key = tuple(sorted((first, second)))
        totals[key] = totals.get(key, 0.0) + farads
    reduced.capacitors = [(f"C{i}", first, second, farads) for i, ((first, second), farads) in
                          enumerate(sorted(totals.items()))]
    return reduced, results


def text(netlist, header):
    lines = [f"* {line}" for line in header]
    lines.append(f".subckt {netlist.name} {' '.join(netlist.ports)}")
    lines += [" ".join(words) for words in netlist.devices]
    lines += [f"{name} {first} {second} {resistance:.6g}" for name, first, second, resistance in netlist.resistors]
    lines += [f"{name} {first} {second} {farads:.6g}" for name, first, second, farads in netlist.capacitors]
    lines.append(f".ends {netlist.name}")
    return "\n".join(lines) + "\n"


def summary(results, time_constant):
    lines = [f"{'net':24s} {'nodes':>6s} {'R':>6s} {'R max (ohm)':>12s} {'C (fF)':>8s} {'RC (ps)':>10s}  kept"]
    for result in sorted(results, key=lambda item: -item.time_constant):
        if not result.resistors or result.floating:
            continue
        kept = "merged" if result.merged else "RC kept"
        lines.append(f"{result.net:24s} {result.nodes:6d} {result.resistors:6d} {result.resistance:12.4g} "
                     f"{result.capacitance * 1e15:8.2f} {result.time_constant * 1e12:10.4g}  {kept}")
    wired = [result for result in results if result.resistors and not result.floating]
    floating = [result for result in results if result.floating]
    lines.append(f"{sum(result.merged for result in wired)} of {len(wired)} nets with resistors merged, "
                 f"bound {time_constant * 1e12:g} ps")
    lines.append(f"{len(floating)} floating pieces without a device or port joined to ground, "
                 f"{sum(result.capacitance for result in floating) * 1e15:.2f} fF in all")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Merge the nodes of nets with short RC.")
    parser.add_argument("source", help="Magic's RC netlist")
    parser.add_argument("target", help="the reduced netlist")
    parser.add_argument("--time-constant", type=float, default=TIME_CONSTANT, help="bound in s")
    args = parser.parse_args(argv)
    try:
        netlist = parse(Path(args.source).read_text())
        reduced, results = reduce(netlist, args.time_constant)
    except (OSError, ReduceError) as error:
        print(f"reduce: {error}", file=sys.stderr)
        return 1
    print(summary(results, args.time_constant))
    header = [f"{netlist.name}, Magic's RC extraction reduced by {COMMAND}",
              f"from {args.source}: nets whose RC stays under {args.time_constant:g} s are one node"]
    Path(args.target).parent.mkdir(parents=True, exist_ok=True)
    Path(args.target).write_text(text(reduced, header))
    print(f"wrote {args.target}: {len(reduced.resistors)} of {len(netlist.resistors)} resistors, "
          f"{len(reduced.capacitors)} capacitors from {len(netlist.capacitors)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
