# ------------------------------------------------------------------------------
# test_analog_split.py: split top level against fringepump_analog
# ------------------------------------------------------------------------------
import os
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MACRO = os.path.join(ROOT, "spice", "fringepump.spice")
SPLIT = os.path.join(ROOT, "benches", "analog_split.inc")
BLOCK_SUPPLIES = ("vdd_select", "vdd_osc", "vdd_div", "vdd_phase", "vdd_core", "vdd_ready")


def subcircuit(path, name):
    """Ports and instance lines of one subcircuit, continuations joined."""
    lines = []
    inside = False
    with open(path) as handle:
        for raw in handle:
            line = raw.split("$")[0].rstrip().lower()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+"):
                if inside and lines:
                    lines[-1] += " " + line[1:].strip()
                continue
            words = line.split()
            if words[0] == ".subckt" and words[1] == name:
                inside = True
                lines.append(line)
                continue
            if inside and words[0] == ".ends":
                break
            if inside:
                lines.append(line)
    if not inside:
        raise ValueError(f"{path}: no subcircuit {name}")
    header, body = lines[0].split(), lines[1:]
    return header[2:], [line.split() for line in body]


def joined(instances):
    """Instances with every block supply joined to VDD, in a canonical order."""
    return sorted(" ".join("vdd" if word in BLOCK_SUPPLIES else word for word in words)
                  for words in instances)


class Wiring(unittest.TestCase):

    def test_same_instances_and_nets(self):
        ports, instances = subcircuit(MACRO, "fringepump_analog")
        split_ports, split_instances = subcircuit(SPLIT, "fringepump_analog_split")
        self.assertEqual(joined(instances), joined(split_instances))
        self.assertEqual([port for port in ports if port != "vdd"],
                         [port for port in split_ports if port not in BLOCK_SUPPLIES])

    def test_every_block_on_its_own_supply(self):
        _, split_instances = subcircuit(SPLIT, "fringepump_analog_split")
        supplies = {words[0]: words[1] for words in split_instances if words[1].startswith("vdd")}
        self.assertEqual(sorted(set(supplies.values())), sorted(BLOCK_SUPPLIES))
        self.assertNotIn("vdd", supplies.values())

    def test_moved_net_is_seen(self):
        _, instances = subcircuit(MACRO, "fringepump_analog")
        moved = [list(words) for words in instances]
        for words in moved:
            if words[0] == "xdiv":
                words[4], words[5] = words[5], words[4]
        self.assertNotEqual(joined(instances), joined(moved))

    def test_missing_subcircuit_fails(self):
        with self.assertRaises(ValueError):
            subcircuit(MACRO, "nosuchcell")


if __name__ == "__main__":
    unittest.main()
