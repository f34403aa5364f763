# ------------------------------------------------------------------------------
# wire_loads.py: inter-block wiring loads from the top's extraction
# ------------------------------------------------------------------------------
# Usage: python3 layout/wire_loads.py TOP SCHEMATIC LEAF_DIR OUT
#
# TOP is Magic's extraction of fringepump_analog, SCHEMATIC the file that
# holds its subcircuit, and LEAF_DIR the folder of each leaf's own extraction.
# A net's load is its capacitance in TOP less what the leaves on it hold
# themselves, so a deck that simulates each leaf's extraction gets the rest.

import itertools
import os
import re
import sys

TOP_CELL = "fringepump_analog"
SUPPLIES = {"vdd", "vss"}
COUPLING_MIN = 0.1e-15     # smaller couplings between wires go to VSS
NEGATIVE_LIMIT = -0.5e-15  # a larger negative load means the files disagree

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class WireLoadError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading netlists
# ------------------------------------------------------------------------------
def value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?", text.lower())
    if not match:
        raise WireLoadError(f"unreadable value {text!r}")
    number = float(match.group(1))
    return number * SUFFIXES.get(match.group(2) or "", 1.0)


def logical_lines(path):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    if not os.path.isfile(path):
        raise WireLoadError(f"{path}: no such file")
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.split("$")[0].strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+"):
                if not lines:
                    raise WireLoadError(f"{path}: continuation before any line")
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line)
    return lines


def subcircuit(path, name):
    """Ports and body lines of one subcircuit, names in lower case."""
    ports, body, inside = None, [], False
    for line in logical_lines(path):
        words = line.lower().split()
        if words[0] == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
        elif inside and words[0] == ".ends":
            return ports, body
        elif inside:
            body.append(words)
    if ports is None:
        raise WireLoadError(f"{path}: no subcircuit {name}")
    raise WireLoadError(f"{path}: subcircuit {name} has no .ends")


def capacitances(path, name):
    """Ports of an extracted subcircuit and its capacitors as {(a, b): farads}."""
    ports, body = subcircuit(path, name)
    pairs = {}
    for words in body:
        if not words[0].startswith("c"):
            continue
        if len(words) < 4:
            raise WireLoadError(f"{path}: short capacitor line {' '.join(words)}")
        a, b = words[1], words[2]
        if a == b:
            continue
        key = tuple(sorted((a, b)))
        pairs[key] = pairs.get(key, 0.0) + value(words[3])
    if not pairs:
        raise WireLoadError(f"{path}: no capacitors in {name}")
    return ports, pairs


def total(pairs, net):
    return sum(c for key, c in pairs.items() if net in key)


def between(pairs, a, b):
    return pairs.get(tuple(sorted((a, b))), 0.0)


# ------------------------------------------------------------------------------
# Loads
# ------------------------------------------------------------------------------
def loads(top_path, schematic_path, leaf_dir):
    """Ground loads {net: farads} and couplings {(a, b): farads} of the wires
    between the blocks."""
    _, instances = subcircuit(schematic_path, TOP_CELL)
    _, top_pairs = capacitances(top_path, TOP_CELL)

    # nets of each block instance, by the leaf's own port names
    members = {}   # net: [(cell, port)]
    leaves = {}
    for words in instances:
        if not words[0].startswith("x"):
            continue
        cell = words[-1]
        nets = [word for word in words[1:-1] if "=" not in word]
        path = os.path.join(leaf_dir, f"{cell}.spice")
        if not os.path.isfile(path):
            continue
        if cell not in leaves:
            leaves[cell] = capacitances(path, cell)
        ports = leaves[cell][0]
        if len(ports) != len(nets):
            raise WireLoadError(f"{words[0]}: {len(nets)} nets against {len(ports)} ports of {cell}")
        for net, port in zip(nets, ports):
            members.setdefault(net, []).append((cell, port))
    if not leaves:
        raise WireLoadError(f"{leaf_dir}: no leaf extraction of any block of {TOP_CELL}")

    wires = sorted(net for net, on in members.items() if len(on) > 1 and net not in SUPPLIES)
    for net in wires:
        if total(top_pairs, net) == 0.0:
            raise WireLoadError(f"{top_path}: net {net} has no capacitance")

    # coupling between two wires beyond what a leaf holds between its own ports
    couplings = {}
    for a, b in itertools.combinations(wires, 2):
        own = 0.0
        for cell, port_a in members[a]:
            for other, port_b in members[b]:
                if other == cell:
                    own += between(leaves[cell][1], port_a, port_b)
        extra = between(top_pairs, a, b) - own
        if extra >= COUPLING_MIN:
            couplings[(a, b)] = extra

    grounds = {}
    for net in wires:
        own = sum(total(leaves[cell][1], port) for cell, port in members[net])
        coupled = sum(c for key, c in couplings.items() if net in key)
        load = total(top_pairs, net) - own - coupled
        if load < NEGATIVE_LIMIT:
            raise WireLoadError(f"net {net}: the leaves hold {own * 1e15:.2f} fF, more than the top's "
                                f"{total(top_pairs, net) * 1e15:.2f} fF")
        grounds[net] = max(load, 0.0)
    return grounds, couplings


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
def write(grounds, couplings, sources, out):
    nets = sorted(grounds)
    width = max(len(net) for net in nets)
    lines = [
        "* " + "-" * 78,
        "* wire_loads.spice: wiring between the blocks of fringepump_analog",
        "* " + "-" * 78,
        "* Generated by layout/wire_loads.py (make wire-loads) from",
    ]
    lines += [f"* {source}" for source in sources]
    lines += [
        "* Do not edit. Each load is the top's capacitance on the net less the",
        "* leaves' own, for decks that simulate each leaf's extraction.",
        f".subckt fringepump_wires VSS {' '.join(net.upper() for net in nets)}",
    ]
    for net in nets:
        lines.append(f"xg_{net:<{width}} {net.upper():<{width}} VSS cparasitic c={grounds[net] * 1e15:.3f}f")
    for (a, b), c in sorted(couplings.items()):
        lines.append(f"xc_{a}_{b} {a.upper()} {b.upper()} cparasitic c={c * 1e15:.3f}f")
    lines.append(".ends fringepump_wires")
    with open(out, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main(argv):
    if len(argv) != 5:
        print("usage: wire_loads.py TOP SCHEMATIC LEAF_DIR OUT", file=sys.stderr)
        return 2
    top_path, schematic_path, leaf_dir, out = argv[1:]
    try:
        grounds, couplings = loads(top_path, schematic_path, leaf_dir)
    except WireLoadError as error:
        print(f"wire_loads.py: {error}", file=sys.stderr)
        return 1
    write(grounds, couplings, [top_path, schematic_path, f"{leaf_dir}/<block>.spice"], out)
    for net in sorted(grounds):
        print(f"{net} = {grounds[net] * 1e15:.3f} fF")
    for (a, b), c in sorted(couplings.items()):
        print(f"{a}-{b} = {c * 1e15:.3f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
