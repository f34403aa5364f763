#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# wells.py: floating wells and boxes in Magic's extraction
# ------------------------------------------------------------------------------
# Magic extracts no isolbox, so a box whose ring lost its tie to VDD is a net
# of its own that carries only coupling capacitance, and LVS still matches. In
# a capacitance-only extraction every net that touches no device terminal and
# is no port is such a well, box or piece of floating metal. signoff ties each
# such net to ground through 1e15 ohm (Rfloat), which is no device either. The
# netlist that signoff simulates must hold the same nets, so a stale merge fails.
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
from merge_fingers import NetlistError, device, parse  # noqa: E402


def nets(text):
    """Terminal nets, other nets and ports of one extracted subcircuit."""
    _, ports, body = parse(text)
    terminals = set()
    coupled = set()
    for line in body:
        fields = line.split()
        if fields[0][0] in "Xx":
            _, nets, _, _ = device(line)
            terminals.update(nets)
        elif fields[0][0] in "CcRr":
            if len(fields) < 4:
                raise NetlistError(f"garbled element: {line}")
            coupled.update(net for net in fields[1:3] if net != "0")
        else:
            raise NetlistError(f"unexpected line: {line}")
    if not terminals:
        raise NetlistError("no device in the extraction")
    return terminals, coupled, set(ports)


def floating_nets(text):
    """Nets of an extraction that touch no device terminal and are no port."""
    terminals, coupled, ports = nets(text)
    return sorted(coupled - terminals - ports)


def subcircuit(text, cell):
    """The text of one subcircuit in a netlist of several."""
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines)
              if line.lower().split()[:2] == [".subckt", cell.lower()]]
    if len(starts) != 1:
        raise NetlistError(f"{len(starts)} subcircuits {cell} in the simulated netlist")
    for end in range(starts[0], len(lines)):
        if lines[end].lower().startswith(".ends"):
            return "\n".join(lines[starts[0]:end + 1])
    raise NetlistError(f"no .ends after .subckt {cell}")


def same_nets(extracted, simulated, cell):
    """The simulated netlist must hold exactly the nets of Magic's extraction."""
    magic = set().union(*nets(extracted))
    used = set().union(*nets(subcircuit(simulated, cell)))
    if magic != used:
        missing = sorted(magic - used)[:5]
        extra = sorted(used - magic)[:5]
        raise NetlistError(f"{cell}: the simulated netlist is not the current extraction"
                           f" (missing {missing}, extra {extra}; make merged)")


def extraction(cell, root):
    """Magic's netlist of a drawn cell, refused when older than its GDS."""
    netlist = os.path.join(root, "build", "extracted", f"{cell}.spice")
    gds = os.path.join(root, "build", "gds", f"{cell}.gds")
    for path in (netlist, gds):
        if not os.path.isfile(path):
            raise NetlistError(f"missing {os.path.relpath(path, root)} (make merged)")
    if os.path.getmtime(netlist) < os.path.getmtime(gds):
        raise NetlistError(f"{cell}: the extraction is older than the layout (make merged)")
    with open(netlist) as handle:
        return handle.read()


def main(cells):
    if not cells:
        print("wells: no cell named", file=sys.stderr)
        return 1
    total = 0
    try:
        simulated_path = os.environ.get("SIGNOFF_NETLIST")
        if not simulated_path:
            raise NetlistError("SIGNOFF_NETLIST is not set")
        with open(simulated_path) as handle:
            simulated = handle.read()
        for cell in cells:
            extracted = extraction(cell, ROOT)
            same_nets(extracted, simulated, cell)
            floating = floating_nets(extracted)
            print(f"{cell}: {len(floating)} floating nets", *floating)
            total += len(floating)
    except (OSError, NetlistError) as error:
        print(f"wells: {error}", file=sys.stderr)
        return 1
    print(f"floating_wells = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
