#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# spice.py: routed CDL and wire loads to the macro's SPICE
# ------------------------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path

TOP = "trim_sequencer"
SUPPLIES = ["VDD", "VSS"]
PORTS = (SUPPLIES + ["ref_clk", "osc_clk", "rst_n"]
         + [f"fuse_code{i}" for i in range(5)]
         + [f"search_code{i}" for i in range(5)]
         + [f"trim_code{i}" for i in range(5)]
         + ["done"])

BUS_BIT = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)\[(\d+)\]")


class NetlistError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def card_lines(text):
    """Lines with their continuations joined, comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any card")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt_pins(text, source):
    pins = {}
    for line in card_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{source}: .subckt without a name")
            pins[words[1]] = [word for word in words[2:] if "=" not in word]
    if not pins:
        raise NetlistError(f"{source}: no .subckt")
    return pins


def check_pin_orders(cdl_pins, spice_pins, cells):
    """Every cell that the CDL uses has the same pins, in the same order, in the SPICE."""
    for cell in sorted(cells):
        if cell not in cdl_pins:
            raise NetlistError(f"{cell} is not in the kit's CDL")
        if cell not in spice_pins:
            raise NetlistError(f"{cell} is not in the kit's SPICE")
        if cdl_pins[cell] != spice_pins[cell]:
            raise NetlistError(f"{cell} pins differ: CDL {' '.join(cdl_pins[cell])}, "
                               f"SPICE {' '.join(spice_pins[cell])}")


def read_routed(text):
    """Ports and instances (name, nodes, cell) of the top subcircuit."""
    ports = None
    instances = []
    for line in card_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if ports is not None or len(words) < 2 or words[1] != TOP:
                raise NetlistError(f"expected one .subckt {TOP}, found {line[:60]!r}")
            ports = words[2:]
        elif keyword == ".ends":
            if ports is None:
                raise NetlistError(".ends before .subckt")
            return ports, instances
        elif keyword[0] == "x" and ports is not None:
            if len(words) < 3:
                raise NetlistError(f"instance without nodes: {line[:60]!r}")
            instances.append((words[0], words[1:-1], words[-1]))
        else:
            raise NetlistError(f"line not understood: {line[:60]!r}")
    raise NetlistError(f"no .ends of {TOP}")


# ------------------------------------------------------------------------------
# Names
# ------------------------------------------------------------------------------
def plain_name(name):
    """count\\[3\\] to count_3_; a port bit fuse_code[0] to fuse_code0 elsewhere."""
    name = name.replace("\\", "")
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


class Names:
    def __init__(self, cdl_ports):
        self.map = {}
        self.taken = {}
        for port in cdl_ports:
            bit = BUS_BIT.fullmatch(port.replace("\\", ""))
            self.add(port, f"{bit.group(1)}{bit.group(2)}" if bit else port)
        if sorted(self.map.values()) != sorted(PORTS):
            found = set(self.map.values())
            raise NetlistError(f"ports differ from the macro's: missing {sorted(set(PORTS) - found)}, "
                               f"extra {sorted(found - set(PORTS))}")

    def add(self, name, plain):
        if self.taken.get(plain, name) != name:
            raise NetlistError(f"{name} and {self.taken[plain]} both become {plain}")
        self.map[name] = plain
        self.taken[plain] = name

    def __getitem__(self, name):
        if name not in self.map:
            self.add(name, plain_name(name))
        return self.map[name]


# ------------------------------------------------------------------------------
# Wire loads
# ------------------------------------------------------------------------------
def wire_loads(text):
    """Total capacitance of each net in the SPEF, in farads."""
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(FF|PF)\s*$", text, re.MULTILINE)
    if not unit:
        raise NetlistError("SPEF has no *C_UNIT in FF or PF")
    scale = float(unit.group(1)) * (1e-15 if unit.group(2) == "FF" else 1e-12)
    names = {}
    section = re.search(r"^\*NAME_MAP\s*\n(.*?)^\*(?:PORTS|D_NET)", text, re.MULTILINE | re.DOTALL)
    if section:
        for line in section.group(1).splitlines():
            words = line.split()
            if not words:
                continue
            if len(words) != 2 or not words[0].startswith("*"):
                raise NetlistError(f"SPEF name map line not understood: {line[:60]!r}")
            names[words[0]] = words[1]
    loads = {}
    for line in re.findall(r"^\*D_NET.*$", text, re.MULTILINE):
        words = line.split()
        try:
            value = float(words[2]) * scale
        except (IndexError, ValueError):
            raise NetlistError(f"SPEF net line not understood: {line[:60]!r}") from None
        if value < 0:
            raise NetlistError(f"negative capacitance in {line[:60]!r}")
        net = names.get(words[1], words[1])
        if net in loads:
            raise NetlistError(f"SPEF lists {net} twice")
        loads[net] = value
    if not loads:
        raise NetlistError("SPEF holds no net")
    return loads


# ------------------------------------------------------------------------------
# SPICE
# ------------------------------------------------------------------------------
def convert(routed_text, cdl_pins, spice_pins, spef_text, library_path):
    cdl_ports, instances = read_routed(routed_text)
    if not instances:
        raise NetlistError("no cell instance in the CDL")
    check_pin_orders(cdl_pins, spice_pins, {cell for _, _, cell in instances})
    names = Names(cdl_ports)

    body = []
    labels = set()
    for label, nodes, cell in instances:
        if len(nodes) != len(spice_pins[cell]):
            raise NetlistError(f"{label} has {len(nodes)} nodes, {cell} {len(spice_pins[cell])} pins")
        instance = "X" + plain_name(label[1:])
        if instance.lower() in labels:
            raise NetlistError(f"two instances become {instance}")
        labels.add(instance.lower())
        body.append(f"{instance} {' '.join(names[node] for node in nodes)} {cell}")

    # Each net's wire load is lumped to VSS, coupling included.
    used = set(names.map)
    loads = []
    for number, (net, value) in enumerate(sorted(wire_loads(spef_text).items())):
        if net not in used:
            raise NetlistError(f"SPEF net {net} is not in the CDL")
        if names[net] in SUPPLIES:
            continue
        loads.append(f"XW{number} {names[net]} VSS cparasitic c={value * 1e15:.4f}f")

    lines = [
        f"* {TOP}.spice: routed trim sequencer from the flow's CDL and SPEF",
        f".include {library_path}",
        "",
        f".subckt {TOP} {' '.join(PORTS[:10])}",
        f"+ {' '.join(PORTS[10:])}",
        *body,
        "",
        "* wire loads",
        *loads,
        f".ends {TOP}",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("routed", type=Path, help="write_cdl netlist of the routed design")
    parser.add_argument("spef", type=Path, help="parasitics of the routed design")
    parser.add_argument("kit_cdl", type=Path)
    parser.add_argument("kit_spice", type=Path)
    parser.add_argument("output", type=Path)
    args = parser.parse_args(argv)
    try:
        text = convert(args.routed.read_text(),
                       subckt_pins(args.kit_cdl.read_text(), args.kit_cdl.name),
                       subckt_pins(args.kit_spice.read_text(), args.kit_spice.name),
                       args.spef.read_text(), args.kit_spice.resolve())
    except (OSError, NetlistError) as error:
        print(f"spice.py: {error}", file=sys.stderr)
        return 1
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
