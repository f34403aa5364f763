#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# netlist.py: routed Verilog netlist to standard-cell SPICE
# ------------------------------------------------------------------------------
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

TOKEN = re.compile(r"""
    (?P<escaped>\\\S+)
  | (?P<number>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_]+|\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{}:;,.=#])
""", re.VERBOSE)


class NetlistError(Exception):
    pass


# ------------------------------------------------------------------------------
# Kit subcircuits
# ------------------------------------------------------------------------------
def read_subckt_pins(text):
    """Pin order of every .subckt, continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    pins = {}
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = [w for w in words[2:] if "=" not in w]
    if not pins:
        raise NetlistError("no .subckt in the cell library")
    return pins


# ------------------------------------------------------------------------------
# Verilog
# ------------------------------------------------------------------------------
def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    tokens = []
    position = 0
    while True:
        while position < len(text) and text[position].isspace():
            position += 1
        if position >= len(text):
            return tokens
        match = TOKEN.match(text, position)
        if not match:
            raise NetlistError(f"cannot read Verilog near {text[position:position + 40]!r}")
        kind = match.lastgroup
        value = match.group()
        if kind == "escaped":
            kind, value = "name", value[1:]
        tokens.append((kind, value))
        position = match.end()


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self):
        if self.index >= len(self.tokens):
            raise NetlistError("Verilog ends inside a statement")
        return self.tokens[self.index][1]

    def take(self, expected=None):
        value = self.peek()
        if expected is not None and value != expected:
            raise NetlistError(f"expected {expected!r}, found {value!r}")
        self.index += 1
        return value

    def name(self):
        kind, value = self.tokens[self.index] if self.index < len(self.tokens) else (None, None)
        if kind != "name":
            raise NetlistError(f"expected a name, found {value!r}")
        self.index += 1
        return value

    def number(self):
        value = self.take()
        if not value.isdigit():
            raise NetlistError(f"expected an index, found {value!r}")
        return int(value)

    def range(self):
        self.take("[")
        high = self.number()
        self.take(":")
        low = self.number()
        self.take("]")
        return high, low

    def net(self):
        """One bit: ("name", index or None), ("const", 0 or 1) or None for ()."""
        if self.peek() == ")":
            return None
        if self.peek() == "{":
            raise NetlistError("concatenation in a connection is not handled")
        kind = self.tokens[self.index][0]
        if kind == "number":
            literal = self.take()
            bits = literal.split("'")[-1][1:].replace("_", "")
            if "'" not in literal or bits not in ("0", "1"):
                raise NetlistError(f"constant {literal!r} is not a single bit")
            return ("const", int(bits))
        base = self.name()
        if self.peek() == "[":
            self.take("[")
            index = self.number()
            if self.peek() == ":":
                raise NetlistError(f"part select of {base} is not handled")
            self.take("]")
            return (base, index)
        return (base, None)


def parse_verilog(text, top=TOP):
    parser = Parser(tokenize(text))
    while parser.index < len(parser.tokens):
        if parser.take() == "module" and parser.name() == top:
            break
    else:
        raise NetlistError(f"no module {top}")
    while parser.take() != ";":
        pass

    ports = {}
    buses = {}
    assigns = []
    instances = []
    while True:
        word = parser.take()
        if word == "endmodule":
            break
        if word in ("input", "output", "inout", "wire"):
            width = parser.range() if parser.peek() == "[" else None
            while True:
                name = parser.name()
                if width:
                    buses[name] = width
                if word != "wire":
                    ports[name] = width
                if parser.take() == ";":
                    break
        elif word == "assign":
            left = parser.net()
            parser.take("=")
            right = parser.net()
            parser.take(";")
            if left is None or right is None or left[0] == "const":
                raise NetlistError("assign without a net on each side")
            assigns.append((left, right))
        elif parser.tokens[parser.index - 1][0] == "name":
            cell = word
            if parser.peek() == "#":
                raise NetlistError(f"parameters on {cell} are not handled")
            instance = parser.name()
            parser.take("(")
            pins = {}
            while parser.peek() != ")":
                parser.take(".")
                pin = parser.name()
                parser.take("(")
                pins[pin] = parser.net()
                parser.take(")")
                if parser.peek() == ",":
                    parser.take(",")
            parser.take(")")
            parser.take(";")
            instances.append((cell, instance, pins))
        else:
            raise NetlistError(f"unexpected {word!r} in module {top}")
    return ports, buses, assigns, instances


# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------
class Nets:
    def __init__(self, ports, buses):
        self.buses = buses
        self.parent = {}
        self.port_bits = {}
        for name, width in ports.items():
            if width is None:
                self.port_bits[(name, None)] = name
            else:
                high, low = width
                for bit in range(min(high, low), max(high, low) + 1):
                    self.port_bits[(name, bit)] = f"{name}{bit}"
        self.names = {}
        self.used = set(self.port_bits.values()) | set(SUPPLIES)

    def key(self, net):
        if net[0] == "const":
            return ("const", net[1])
        name, bit = net
        if bit is None and name in self.buses:
            raise NetlistError(f"whole bus {name} used as one bit")
        return net

    def find(self, key):
        while self.parent.get(key, key) != key:
            key = self.parent[key]
        return key

    def join(self, left, right):
        left, right = self.find(self.key(left)), self.find(self.key(right))
        if left == right:
            return
        # a constant or a port wins, so it names the joined net
        if right[0] == "const" or (right in self.port_bits and left[0] != "const"):
            left, right = right, left
        self.parent[right] = left

    def spice_name(self, net):
        key = self.find(self.key(net))
        if key[0] == "const":
            return "VDD" if key[1] else "VSS"
        if key in self.port_bits:
            return self.port_bits[key]
        if key not in self.names:
            name, bit = key
            text = name if bit is None else f"{name}_{bit}"
            text = re.sub(r"[^A-Za-z0-9_]", "_", text)
            candidate, count = text, 1
            while candidate in self.used or candidate.upper() in ("VDD", "VSS", "0"):
                candidate, count = f"{text}_{count}", count + 1
            self.used.add(candidate)
            self.names[key] = candidate
        return self.names[key]


# ------------------------------------------------------------------------------
# SPICE
# ------------------------------------------------------------------------------
def convert(verilog_text, subckt_pins, library_path, source_name):
    ports, buses, assigns, instances = parse_verilog(verilog_text)
    nets = Nets(ports, buses)
    expected = set(PORTS) - set(SUPPLIES)
    found = set(nets.port_bits.values())
    if found != expected:
        raise NetlistError(f"ports differ from the macro's: missing {sorted(expected - found)}, "
                           f"extra {sorted(found - expected)}")
    for left, right in assigns:
        nets.join(left, right)

    body = []
    dangling = 0
    left_out = {}
    for cell, instance, pins in instances:
        connected = {pin: net for pin, net in pins.items() if net is not None}
        if cell not in subckt_pins:
            if connected:
                raise NetlistError(f"cell {cell} ({instance}) has no subcircuit in the library")
            left_out[cell] = left_out.get(cell, 0) + 1
            continue
        order = subckt_pins[cell]
        unknown = set(pins) - set(order)
        if unknown:
            raise NetlistError(f"{instance} ({cell}) has pins {sorted(unknown)} that the subcircuit lacks")
        nodes = []
        for pin in order:
            if pin in SUPPLIES and pin not in pins:
                nodes.append(pin)
            elif pin in connected:
                nodes.append(nets.spice_name(connected[pin]))
            else:
                dangling += 1
                nodes.append(nets.spice_name((f"{instance}.{pin}.open", None)))
        label = re.sub(r"[^A-Za-z0-9_]", "_", instance)
        body.append(f"X{label} {' '.join(nodes)} {cell}")

    # a port bit joined to another port or a constant gets a zero-volt source
    for key, name in nets.port_bits.items():
        root = nets.find(key)
        if root != key:
            body.append(f"V{name}_alias {name} {nets.spice_name(root)} 0")

    if not body:
        raise NetlistError("no cell instance in the netlist")
    lines = [
        f"* {TOP}.spice: generated by flow/netlist.py from {source_name}, do not edit",
        f".include {library_path}",
        "",
        f".subckt {TOP} {' '.join(PORTS[:10])}",
        f"+ {' '.join(PORTS[10:])}",
    ]
    lines += body
    lines.append(f"* {sum(1 for line in body if line[0] == 'X')} cells, {dangling} open pins")
    for cell, count in sorted(left_out.items()):
        lines.append(f"* left out without a subcircuit: {count} x {cell}")
    if not left_out:
        lines.append("* left out without a subcircuit: none")
    lines.append(f".ends {TOP}")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 4:
        print("usage: netlist.py 6_final.v sg13g2_stdcell.spice OUT.spice", file=sys.stderr)
        return 2
    verilog, library, output = (Path(a) for a in argv[1:])
    try:
        text = convert(verilog.read_text(), read_subckt_pins(library.read_text()),
                       library.resolve(), verilog.name)
    except (OSError, NetlistError) as error:
        print(f"netlist.py: {error}", file=sys.stderr)
        return 1
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
