#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# devvolt.py  worst device voltages and forward well bias
# ----------------------------------------------------------------------------
"""Flattens the netlists below one instance, writes ngspice control lines that
take each device's worst terminal-pair voltage and forward junction bias over
a transient, and judges what ngspice printed.

    devvolt.py control MAP TOP_LINE NETLIST...   writes control lines to stdout
    devvolt.py report MAP LOG [--pair 1.98] [--forward 0.3]
"""

import json
import re
import sys

MOS = re.compile(r"sky130_fd_pr__([np])fet_\w+$")
DIODE = re.compile(r"sky130_fd_pr__(model__parasitic__)?diode_\w+$")
PAIRS = [("d", "g"), ("d", "s"), ("g", "s"), ("g", "b"), ("d", "b"), ("s", "b")]


class NetlistError(Exception):
    pass


# ----------------------------------------------------------------------------
# Netlist reading and flattening
# ----------------------------------------------------------------------------

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation without a line: {raw}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def read_subcircuits(texts):
    subcircuits = {}
    current = None
    for text in texts:
        for line in logical_lines(text):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                ports = [w.lower() for w in words[2:] if "=" not in w]
                current = {"ports": ports, "body": []}
                subcircuits[words[1].lower()] = current
            elif keyword == ".ends":
                current = None
            elif current is not None and not keyword.startswith("."):
                current["body"].append(line)
    return subcircuits


def instance_nodes(words):
    """Nodes and the model or subcircuit name of an X line."""
    positional = [w for w in words[1:] if "=" not in w]
    if len(positional) < 2:
        raise NetlistError(f"instance with no nodes: {' '.join(words)}")
    return [n.lower() for n in positional[:-1]], positional[-1].lower()


def flatten(subcircuits, top_line):
    """Devices under the top instance: (name, kind, {terminal: node})."""
    words = top_line.split()
    nodes, name = instance_nodes(words)
    devices = []
    _expand(subcircuits, name, words[0].lower(), dict(zip(subcircuits[name]["ports"], nodes)), devices)
    return devices


def _expand(subcircuits, name, path, mapping, devices):
    if name not in subcircuits:
        raise NetlistError(f"subcircuit {name} not found")
    cell = subcircuits[name]
    if len(mapping) != len(cell["ports"]):
        raise NetlistError(f"{path}: {len(mapping)} nodes for {len(cell['ports'])} ports of {name}")

    def node(local):
        local = local.lower()
        if local in mapping:
            return mapping[local]
        if local in ("0", "gnd!"):
            return "0"
        return f"{path}.{local}"

    for line in cell["body"]:
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        local_nodes, model = instance_nodes(words)
        instance = f"{path}.{words[0].lower()}"
        if MOS.match(model):
            if len(local_nodes) != 4:
                raise NetlistError(f"{instance}: a MOSFET needs 4 nodes")
            kind = MOS.match(model).group(1) + "mos"
            devices.append((instance, kind, dict(zip("dgsb", map(node, local_nodes)))))
        elif DIODE.match(model):
            devices.append((instance, "diode", dict(zip("ac", map(node, local_nodes[:2])))))
        elif model in subcircuits:
            ports = subcircuits[model]["ports"]
            _expand(subcircuits, model, instance, dict(zip(ports, map(node, local_nodes))), devices)


# ----------------------------------------------------------------------------
# Control lines and report
# ----------------------------------------------------------------------------

def voltage(node):
    return "0" if node == "0" else f"v({node})"


def checks(devices):
    """(device, what, expression) for every pair and junction."""
    items = []
    for name, kind, terminals in devices:
        if kind == "diode":
            items.append((name, "forward a-c", f"{voltage(terminals['a'])}-{voltage(terminals['c'])}"))
            continue
        for first, second in PAIRS:
            expression = f"abs({voltage(terminals[first])}-{voltage(terminals[second])})"
            items.append((name, f"pair {first}{second}", expression))
        for side in "ds":
            if kind == "nmos":
                expression = f"{voltage(terminals['b'])}-{voltage(terminals[side])}"
            else:
                expression = f"{voltage(terminals[side])}-{voltage(terminals['b'])}"
            items.append((name, f"forward b{side}", expression))
    return items


def control_lines(items):
    lines = []
    for index, (_, _, expression) in enumerate(items):
        lines.append(f"let dv{index} = vecmax({expression})")
        lines.append(f"print dv{index}")
    return lines


PRINTED = re.compile(r"^dv(\d+)\s*=\s*(\S+)")


def report(items, log_text, pair_limit, forward_limit):
    found = {}
    for line in log_text.splitlines():
        match = PRINTED.match(line.strip())
        if match:
            found[int(match.group(1))] = float(match.group(2))
    missing = [i for i in range(len(items)) if i not in found]
    if missing:
        raise NetlistError(f"{len(missing)} of {len(items)} checks not printed (first: {items[missing[0]][:2]})")

    worst_pair = max(((found[i], items[i]) for i in range(len(items)) if items[i][1].startswith("pair")),
                     key=lambda entry: entry[0])
    worst_forward = max(((found[i], items[i]) for i in range(len(items)) if items[i][1].startswith("forward")),
                        key=lambda entry: entry[0])
    over = [(found[i], items[i]) for i in range(len(items))
            if (items[i][1].startswith("pair") and found[i] > pair_limit)
            or (items[i][1].startswith("forward") and found[i] > forward_limit)]
    return worst_pair, worst_forward, sorted(over, key=lambda entry: -entry[0])


def main(argv):
    if len(argv) >= 4 and argv[1] == "control":
        texts = [open(path).read() for path in argv[4:]]
        devices = flatten(read_subcircuits(texts), argv[3])
        if not devices:
            raise NetlistError("no devices found")
        items = checks(devices)
        with open(argv[2], "w") as handle:
            json.dump(items, handle)
        print("\n".join(control_lines(items)))
        return 0

    if len(argv) >= 4 and argv[1] == "report":
        limits = {"--pair": 1.98, "--forward": 0.3}
        rest = argv[4:]
        for flag, value in zip(rest[::2], rest[1::2]):
            limits[flag] = float(value)
        items = [tuple(item) for item in json.load(open(argv[2]))]
        worst_pair, worst_forward, over = report(items, open(argv[3]).read(),
                                                 limits["--pair"], limits["--forward"])
        print(f"devices_checked = {len({item[0] for item in items})}")
        print(f"worst_pair_v = {worst_pair[0]:.4f}  ({worst_pair[1][0]} {worst_pair[1][1]})")
        print(f"worst_forward_v = {worst_forward[0]:.4f}  ({worst_forward[1][0]} {worst_forward[1][1]})")
        for value, (name, what, _) in over:
            print(f"over limit: {value:.4f} V  {name} {what}")
        print(f"result = {'pass' if not over else 'fail'}")
        return 0 if not over else 1

    print(__doc__, file=sys.stderr)
    return 2


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (NetlistError, OSError, ValueError) as error:
        print(f"devvolt.py: {error}", file=sys.stderr)
        sys.exit(1)
