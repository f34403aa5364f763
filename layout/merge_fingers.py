#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# merge_fingers.py: parallel MOS fingers of an extraction as one device
# ------------------------------------------------------------------------------
# Magic lists every finger of a multi-finger device as an instance of its own,
# which multiplies the cost of a transient. Fingers that share model, length,
# gate, bulk and the pair of drain and source nets are written as one device
# with the summed width and finger count, and with the junction areas and
# perimeters summed on each of its two nets. Every other line, the coupling
# capacitors and so every net of the extraction, passes through unchanged,
# apart from the value of the ties of floating nets.
import argparse
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")

# The extraction ties every net that touches no device, such as the body of an
# rhigh unit, to ground through 1e15 ohm (Rfloat lines). At that value the
# ready bench on the drawn detector stopped with "timestep too small" at a
# READY edge, so the ties are written at 1e12 ohm. The nets touch only
# capacitors, so no bench current flows through them.
FLOATING_TIE = "1e12"
JUNCTION = ("ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)$")


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def parse(text):
    """The one subcircuit of an extraction: name, ports and its lines."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("continuation before any line")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())

    header = [line for line in lines if line.lower().startswith(".subckt")]
    ends = [line for line in lines if line.lower().startswith(".ends")]
    if len(header) != 1 or len(ends) != 1:
        raise NetlistError("expected exactly one .subckt and one .ends")
    fields = header[0].split()
    if len(fields) < 2:
        raise NetlistError("a .subckt line without a name")
    name, ports = fields[1], fields[2:]

    body = []
    inside = False
    for line in lines:
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            inside = True
            continue
        if lowered.startswith(".ends"):
            inside = False
            continue
        if inside and line and not line.startswith("*"):
            body.append(line)
    return name, ports, body


def device(line):
    """Instance name, nets, model and parameters of an X line."""
    fields = line.split()
    if not fields[0][0] in "Xx":
        return None
    positional = [field for field in fields[1:] if "=" not in field]
    params = {}
    for field in fields[1:]:
        if "=" in field:
            key, _, text = field.partition("=")
            if not key or not text:
                raise NetlistError(f"garbled parameter {field} in {fields[0]}")
            params[key.lower()] = text
    if len(positional) < 2:
        raise NetlistError(f"no nets or model in {fields[0]}")
    if fields.index(positional[-1]) != len(positional):
        raise NetlistError(f"parameters before the model in {fields[0]}")
    return fields[0], positional[:-1], positional[-1], params


def merge(body):
    """Lines of the subcircuit with parallel MOS fingers merged."""
    groups = {}
    order = []
    for line in body:
        if line.startswith("Rfloat"):
            fields = line.split()
            if len(fields) != 4 or fields[2] != "0":
                raise NetlistError(f"garbled tie of a floating net: {line}")
            value(fields[3])
            order.append(("line", f"{fields[0]} {fields[1]} 0 {FLOATING_TIE}"))
            continue
        parsed = device(line)
        if parsed is None or parsed[2] not in MOS_MODELS:
            order.append(("line", line))
            continue
        name, nets, model, params = parsed
        if len(nets) != 4:
            raise NetlistError(f"{name}: a MOS needs four nets, has {len(nets)}")
        for key in ("w", "l") + JUNCTION:
            if key not in params:
                raise NetlistError(f"{name}: no {key}")
        drain, gate, source, bulk = nets
        rest = tuple(sorted((k, v) for k, v in params.items()
                            if k not in ("w", "l", "ng", "m") + JUNCTION))
        if params.get("m", "1") != "1":
            raise NetlistError(f"{name}: m={params['m']} is not merged")
        key = (model, gate, bulk, tuple(sorted((drain, source))), value(params["l"]), rest)
        if key not in groups:
            groups[key] = {"name": name, "pair": (drain, source), "w": 0.0, "ng": 0,
                           "junction": {}}
            order.append(("mos", key))
        group = groups[key]
        group["w"] += value(params["w"])
        group["ng"] += int(value(params.get("ng", "1")))
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            totals = group["junction"].setdefault(net, [0.0, 0.0])
            totals[0] += value(params[area])
            totals[1] += value(params[perimeter])

    lines = []
    for kind, item in order:
        if kind == "line":
            lines.append(item)
            continue
        model, gate, bulk, _, length, rest = item
        group = groups[item]
        drain, source = group["pair"]
        if drain == source:
            area, perimeter = group["junction"][drain]
            drain_area = source_area = area / 2
            drain_perimeter = source_perimeter = perimeter / 2
        else:
            drain_area, drain_perimeter = group["junction"][drain]
            source_area, source_perimeter = group["junction"][source]
        extra = "".join(f" {k}={v}" for k, v in rest)
        lines.append(
            f"{group['name']} {drain} {gate} {source} {bulk} {model}"
            f" ad={drain_area / 1e-12:.6g}p pd={drain_perimeter / 1e-6:.6g}u"
            f" as={source_area / 1e-12:.6g}p ps={source_perimeter / 1e-6:.6g}u"
            f" w={group['w'] / 1e-6:.6g}u l={length / 1e-6:.6g}u ng={group['ng']}{extra}")
    return lines


def merged_netlist(text, source):
    name, ports, body = parse(text)
    lines = merge(body)
    devices = sum(1 for line in body if line[0] in "Xx")
    kept = sum(1 for line in lines if line[0] in "Xx")
    head = [
        f"* {name}, Magic's extraction with parallel MOS fingers merged",
        f"* generated by layout/merge_fingers.py from {source}",
        f"* {devices} device lines in, {kept} out",
        f".subckt {name} {' '.join(ports)}",
    ]
    return "\n".join(head + lines + [f".ends {name}", ""])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("extraction")
    parser.add_argument("output")
    args = parser.parse_args()
    try:
        with open(args.extraction) as handle:
            text = merged_netlist(handle.read(), args.extraction)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
