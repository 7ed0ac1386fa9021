"""Keep the wire resistance of some nets in a netlist that Magic extracted with resistance.

    python -m prista.wires EXTRACTED OUT NET [NET ...] [--apart] [--reduce N]

signoff extract names each piece of a net that wire resistance splits NET__SUFFIX. The resistors
of the nets named (shell patterns, such as t[0-9]*) are kept. Every other net is joined into one node
again, its resistors dropped and its devices and capacitors moved onto that node, as in an
extraction with capacitance only. Resistors and capacitors that then join the same two nodes
are combined in parallel, and one with both ends on a node is dropped.

On a kept net each finger of a transistor has a terminal node of its own, behind the resistance
of its own diffusion and contacts, and prista.merge could not join the fingers. So the terminal
nodes of fingers that share their model, length, gate and bulk nets and join the same two nets
are joined into one node on each kept net, which keeps every finger's resistance in parallel and
drops only the wiring between the fingers' terminals. --apart leaves the fingers as they are.

Magic splits a wire into far more nodes than a simulation of dac8 needs. --reduce eliminates the
wire nodes that hold no device terminal or port, those with the fewest neighbours first, while
one has at most N. The resistance between the nodes left is exact at dc, and the capacitance of
a node eliminated goes to its neighbour of least resistance.
"""

import argparse
import collections
import fnmatch
import heapq
import itertools
import pathlib
import re
import sys

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+")


class WiresError(Exception):
    pass


def net(node):
    return node.split("__", 1)[0]


def number(words, line, unit):
    try:
        return float(words[3])
    except ValueError:
        raise WiresError(f"line {line}: {words[0]} has no value in {unit}: {words[3]!r}")


def read(text, kept):
    """Lines, with each element as [kind, name, nodes, rest], its other nets joined into one node."""
    def node(name):
        return name if kept(net(name)) else net(name)

    lines = []
    for line, text_line in enumerate(text.splitlines(), start=1):
        words = text_line.split()
        first = text_line[:1].upper()
        if not words or first in "*.+":
            lines.append(text_line)
        elif first == "R":
            if len(words) != 4:
                raise WiresError(f"line {line}: a resistor needs two nodes and a value: {text_line!r}")
            if net(words[1]) != net(words[2]):
                raise WiresError(f"line {line}: {words[0]} joins two nets, {net(words[1])} and {net(words[2])}")
            lines.append(["R", words[0], [node(word) for word in words[1:3]], number(words, line, "ohms")])
        elif first == "C":
            if len(words) != 4:
                raise WiresError(f"line {line}: a capacitor needs two nodes and a value: {text_line!r}")
            lines.append(["C", words[0], [node(word) for word in words[1:3]], number(words, line, "farads")])
        elif first == "X":
            model = next((index for index, word in enumerate(words[1:], start=1)
                          if word.startswith("sky130_") or "=" in word), None)
            if model is None or model == 1:
                raise WiresError(f"line {line}: cannot find the nodes and model of {words[0]}")
            lines.append(["X", words[0], [node(word) for word in words[1:model]], words[model:]])
        else:
            raise WiresError(f"line {line}: unknown element {words[0]}")
    return lines


def fingers(lines, kept):
    """For each terminal node of a finger on a kept net, the node that it joins."""
    groups = collections.defaultdict(list)
    for element in lines:
        if isinstance(element, list) and element[0] == "X" and len(element[2]) == 4 and MOS.fullmatch(element[3][0]):
            drain, gate, source, bulk = element[2]
            length = next((word for word in element[3] if word.lower().startswith("l=")), None)
            key = (element[3][0], length, net(gate), net(bulk), frozenset((net(drain), net(source))))
            groups[key].append(element[2])
    joined = {}
    for terminals in groups.values():
        nodes = collections.defaultdict(set)
        for fingers in terminals:
            for node in fingers:
                if kept(net(node)):
                    nodes[net(node)].add(node)
        for group in nodes.values():
            target = min(group)
            for node in group:
                joined[node] = target
    return joined


def reduce(conductances, capacitors, protected, limit):
    """Conductances and capacitances with the wire nodes outside protected eliminated, fewest
    neighbours first, while one has at most limit; and the number eliminated."""
    wires = collections.defaultdict(dict)
    for (a, b), siemens in conductances.items():
        wires[a][b] = wires[b][a] = siemens
    caps = collections.defaultdict(dict)
    for (a, b), farads in capacitors.items():
        caps[a][b] = caps[a].get(b, 0.0) + farads
        caps[b][a] = caps[b].get(a, 0.0) + farads
    queue = [(len(wires[node]), node) for node in wires if node not in protected]
    heapq.heapify(queue)
    removed = 0
    while queue:
        degree, node = heapq.heappop(queue)
        if node not in wires or degree != len(wires[node]):
            continue
        if degree > limit:
            break
        neighbours = wires.pop(node)
        total = sum(neighbours.values())
        nearest = max(sorted(neighbours), key=neighbours.get)
        for other in neighbours:
            del wires[other][node]
        for first, second in itertools.combinations(sorted(neighbours), 2):
            siemens = neighbours[first] * neighbours[second] / total
            wires[first][second] = wires[second][first] = wires[first].get(second, 0.0) + siemens
        for other, farads in caps.pop(node, {}).items():
            del caps[other][node]
            if nearest != other:
                caps[nearest][other] = caps[nearest].get(other, 0.0) + farads
                caps[other][nearest] = caps[other].get(nearest, 0.0) + farads
        for other in neighbours:
            if other not in protected:
                heapq.heappush(queue, (len(wires[other]), other))
        removed += 1
    resistors = {(a, b): siemens for a in wires for b, siemens in wires[a].items() if a < b}
    capacitors = {(a, b): farads for a in caps for b, farads in caps[a].items() if a < b}
    return resistors, capacitors, removed


def keep(text, patterns, apart=False, limit=0):
    """The netlist with only the named nets' resistors, and (resistors read, written, finger terminals
    joined, wire nodes eliminated)."""
    def kept(name):
        return any(fnmatch.fnmatchcase(name, pattern) for pattern in patterns)

    lines = read(text, kept)
    joined = {} if apart else fingers(lines, kept)

    head, devices, tail = [], [], []
    conductances = collections.defaultdict(float)
    capacitors = collections.defaultdict(float)
    protected = set()
    resistors = 0
    for element in lines:
        if not isinstance(element, list):
            if element.lower().startswith(".subckt"):
                protected.update(element.split()[2:])
            (tail if devices or conductances or capacitors else head).append(element)
            continue
        kind, name, nodes, rest = element
        nodes = [joined.get(node, node) for node in nodes]
        ends = tuple(sorted(nodes[:2]))
        if kind == "R":
            resistors += 1
            if rest <= 0:
                raise WiresError(f"{name} has no positive value: {rest:g}")
            if kept(net(ends[0])) and ends[0] != ends[1]:
                conductances[ends] += 1 / rest
        elif kind == "C":
            if ends[0] != ends[1]:
                capacitors[ends] += rest
        else:
            protected.update(nodes)
            devices.append(" ".join([name, *nodes, *rest]))
    removed = 0
    if limit:
        conductances, capacitors, removed = reduce(conductances, capacitors, protected, limit)

    out = head + devices
    out += [f"Rw{index} {a} {b} {1 / siemens:.6g}" for index, ((a, b), siemens) in enumerate(sorted(conductances.items()))]
    out += [f"Cw{index} {a} {b} {farads:.6g}" for index, ((a, b), farads) in enumerate(sorted(capacitors.items()))]
    out += [line for line in tail if line.strip()]
    moved = sum(node != target for node, target in joined.items())
    return "\n".join(out) + "\n", (resistors, len(conductances), moved, removed)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m prista.wires")
    parser.add_argument("extracted", type=pathlib.Path)
    parser.add_argument("out", type=pathlib.Path)
    parser.add_argument("nets", nargs="+", metavar="NET")
    parser.add_argument("--apart", action="store_true", help="leave each finger on its own terminal node")
    parser.add_argument("--reduce", type=int, default=0, metavar="N",
                        help="eliminate the wire nodes with no device, while one has at most N neighbours")
    args = parser.parse_args(argv)
    if not args.extracted.is_file():
        sys.exit(f"prista.wires: {args.extracted}: no such file")
    try:
        text, (read_count, written, moved, removed) = keep(args.extracted.read_text(), args.nets, args.apart,
                                                           args.reduce)
    except WiresError as error:
        sys.exit(f"prista.wires: {args.extracted}: {error}")
    if read_count == 0:
        sys.exit(f"prista.wires: {args.extracted}: no wire resistor, not an extraction with resistance")
    if written == 0:
        sys.exit(f"prista.wires: {args.extracted}: no wire resistor on {' '.join(args.nets)}")
    args.out.write_text(text)
    print(f"prista.wires: {written} resistors kept of {read_count}, {moved} finger terminals joined, "
          f"{removed} wire nodes eliminated, {args.out}")


if __name__ == "__main__":
    main()
