#!/usr/bin/env python3
"""Device voltages of a cell's instances over the runs that a bench wrote as ASCII raw files."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

# SkyWater SKY130 PDK documentation, Device Details, 1.8V NMOS FET and 1.8V PMOS FET: VGS and VDS
# of 0 to 1.95 V and VBS of +0.3 to -1.95 V. The supply reaches 1.98 V, which raises the ceiling.
TERMINAL_LIMIT_V = 1.95
JUNCTION_LIMIT_V = 0.3
PAIRS = (("g", "s"), ("g", "d"), ("d", "s"), ("g", "b"), ("d", "b"), ("s", "b"))
GROUND_NAMES = ("0", "gnd")


def logical_lines(text):
    """Lines of a SPICE file with continuations joined and comments removed, in lower case."""
    lines = []
    for raw in text.lower().split("\n"):
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subckt(text, cell):
    """Ports, FETs and passives of a subcircuit: (ports, [(name, 'n' or 'p', {'d', 'g', 's', 'b': node})],
    [(name, model)]), or None when the text has no such subcircuit."""
    ports = None
    devices = []
    passives = []
    for line in logical_lines(text):
        words = line.split()
        if ports is None:
            if words[0] == ".subckt" and len(words) > 1 and words[1] == cell:
                ports = words[2:]
            continue
        if words[0] == ".ends":
            break
        if words[0].startswith("."):
            raise ValueError(f"{cell}: unexpected '{words[0]}' inside the subcircuit")
        if words[0][0] in "cr":
            passives.append((words[0], "capacitor" if words[0][0] == "c" else "resistor"))
            continue
        if words[0][0] not in "xm":
            raise ValueError(f"{cell}: element '{words[0]}' cannot be judged")
        end = next((index for index, word in enumerate(words) if "=" in word), len(words))
        model = words[end - 1]
        if "nfet" in model or "pfet" in model:
            if end != 6:
                raise ValueError(f"{cell}: FET '{words[0]}' has {end - 2} nodes, not 4")
            devices.append((words[0], "n" if "nfet" in model else "p", dict(zip("dgsb", words[1:5]))))
        elif "__cap_" in model or "__res_" in model:
            passives.append((words[0], model))
        else:
            raise ValueError(f"{cell}: instance '{words[0]}' of '{model}' cannot be judged")
    if ports is None:
        return None
    if not devices:
        raise ValueError(f"{cell}: no FETs")
    return ports, devices, passives


def read_instance(text, instance, cell):
    """Nodes of the bench that an instance connects to its cell's ports, in port order."""
    for line in logical_lines(text):
        words = line.split()
        if words[0] == instance:
            if words[-1] != cell:
                raise ValueError(f"instance '{instance}' is a '{words[-1]}', not a '{cell}'")
            return words[1:-1]
    raise ValueError(f"no instance '{instance}' in the deck")


def read_raw(path):
    """Vectors of an ngspice ASCII raw file with one real plot, by lower-case name."""
    lines = Path(path).read_text().split("\n")
    header = {}
    index = 0
    while index < len(lines) and lines[index].strip() != "Variables:":
        if ":" in lines[index]:
            key, value = lines[index].split(":", 1)
            header[key.strip()] = value.strip()
        index += 1
    if index == len(lines):
        raise ValueError(f"{path}: no 'Variables:' section")
    if header.get("Flags") != "real":
        raise ValueError(f"{path}: not a real plot")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: no variable or point count") from None
    names = []
    for line in lines[index + 1:index + 1 + count]:
        words = line.split()
        if len(words) < 3 or words[0] != str(len(names)):
            raise ValueError(f"{path}: garbled variable line '{line.strip()}'")
        names.append(words[1].lower())
    index += 1 + count
    if index >= len(lines) or lines[index].strip() != "Values:":
        raise ValueError(f"{path}: no 'Values:' section")
    numbers = []
    for line in lines[index + 1:]:
        words = line.split()
        if not words:
            continue
        if len(numbers) % count == 0:
            if len(words) != 2 or words[0] != str(len(numbers) // count):
                raise ValueError(f"{path}: garbled point line '{line.strip()}'")
            words = words[1:]
        if len(words) != 1:
            raise ValueError(f"{path}: garbled value line '{line.strip()}'")
        try:
            value = float(words[0])
        except ValueError:
            raise ValueError(f"{path}: '{words[0]}' is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}: value is not finite")
        numbers.append(value)
    if points < 2 or len(numbers) != count * points:
        raise ValueError(f"{path}: {len(numbers)} values for {count} variables at {points} points")
    table = np.array(numbers).reshape(points, count)
    return {name: table[:, column] for column, name in enumerate(names)}


def node_voltage(vectors, instance, ports, nodes, node, path=""):
    """Voltage of a node of an instance: a port through the bench's node, else an inner node."""
    if node in ports:
        outer = nodes[ports.index(node)]
        if outer in GROUND_NAMES:
            return np.zeros(len(vectors["time"]))
        name = f"v({outer})"
    else:
        name = f"v({instance}.{node})"
    if name not in vectors:
        raise ValueError(f"{path}: no vector {name}")
    return vectors[name]


class Stress:
    """Worst voltages over runs, each kept with the device or node and run that set it."""

    def __init__(self):
        self.terminal = {}
        self.junction = {}
        self.lowest = {}
        self.highest = {}
        self.supply = -math.inf

    @staticmethod
    def keep(table, key, value, where):
        if key not in table or value > table[key][0]:
            table[key] = (value, where)

    def add(self, vectors, instance, ports, nodes, devices, supply, ground, nodes_of_interest, where):
        voltage = {}
        for node in sorted({node for _, _, terminals in devices for node in terminals.values()}):
            voltage[node] = node_voltage(vectors, instance, ports, nodes, node, where)
        for port in (supply, ground):
            if port not in ports:
                raise ValueError(f"'{port}' is not a port of the cell")
            voltage.setdefault(port, node_voltage(vectors, instance, ports, nodes, port, where))
        for node in nodes_of_interest:
            voltage.setdefault(node, node_voltage(vectors, instance, ports, nodes, node, where))
        self.supply = max(self.supply, float(np.max(voltage[supply])))

        for name, kind, terminals in devices:
            v = {terminal: voltage[node] for terminal, node in terminals.items()}
            for first, second in PAIRS:
                across = float(np.max(np.abs(v[first] - v[second])))
                self.keep(self.terminal, (instance, name, first + second), across, where)
            for terminal in "ds":
                forward = v["b"] - v[terminal] if kind == "n" else v[terminal] - v["b"]
                self.keep(self.junction, (instance, name, terminal + "b"), float(np.max(forward)), where)
        for node, values in voltage.items():
            if node in (supply, ground):
                continue
            self.keep(self.lowest, (instance, node), float(np.max(voltage[ground] - values)), where)
            self.keep(self.highest, (instance, node), float(np.max(values - voltage[supply])), where)

    @staticmethod
    def worst(table, pairs=None):
        items = [(value, key, where) for key, (value, where) in table.items()
                 if pairs is None or key[-1] in pairs]
        if not items:
            raise ValueError("nothing measured")
        return max(items, key=lambda item: item[0])


def analyse(folder, cell, instances, nodes_of_interest, supply="vdd", ground="vss",
            deck="run.sp", netlist="cells.spice"):
    """Stress of every FET of the instances over the folder's raw_* runs."""
    folder = Path(folder)
    netlist_text = (folder / netlist).read_text()
    deck_text = (folder / deck).read_text()
    found = read_subckt(netlist_text, cell) or read_subckt(deck_text, cell)
    if found is None:
        raise ValueError(f"no subcircuit '{cell}' in {netlist} or {deck}")
    ports, devices, passives = found
    connections = {}
    for instance in instances:
        nodes = read_instance(deck_text, instance, cell)
        if len(nodes) != len(ports):
            raise ValueError(f"instance '{instance}' has {len(nodes)} nodes for {len(ports)} ports")
        connections[instance] = nodes
    for node in nodes_of_interest:
        if not any(node in terminals.values() for _, _, terminals in devices):
            raise ValueError(f"no device of {cell} touches node '{node}'")

    runs = sorted(folder.glob("raw_*"), key=lambda path: int(path.stem.split("_")[1]))
    if not runs:
        raise ValueError(f"{folder}: no raw_* runs")
    stress = Stress()
    for run in runs:
        vectors = read_raw(run)
        if "time" not in vectors:
            raise ValueError(f"{run}: no time vector")
        for instance in instances:
            stress.add(vectors, instance, ports, connections[instance], devices, supply, ground,
                       nodes_of_interest, run.name)
    return stress, len(runs), devices, passives


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--cell", required=True)
    parser.add_argument("--instances", nargs="+", required=True)
    parser.add_argument("--node", action="append", default=[], help="inner node whose lowest voltage is printed")
    args = parser.parse_args(argv[1:])
    try:
        stress, runs, devices, passives = analyse(args.folder, args.cell, args.instances, args.node)
    except (OSError, ValueError) as problem:
        print(f"stress.py: {problem}", file=sys.stderr)
        return 1
    print(f"read {runs} runs, {len(devices)} FETs in each of {len(args.instances)} instances of {args.cell}")
    for name, model in passives:
        print(f"not judged: {name} ({model}), a passive; only the FETs' limits are held here")

    # Report every device and node
    report = []
    for (instance, name, pair), (value, where) in sorted(stress.terminal.items()):
        report.append(f"terminal {instance}.{name} v{pair} {value:.4f} {where}")
    for (instance, name, pair), (value, where) in sorted(stress.junction.items()):
        report.append(f"junction {instance}.{name} {pair} {value:.4f} {where}")
    for (instance, node), (value, where) in sorted(stress.lowest.items()):
        report.append(f"below_ground {instance}.{node} {value:.4f} {where}")
    for (instance, node), (value, where) in sorted(stress.highest.items()):
        report.append(f"above_supply {instance}.{node} {value:.4f} {where}")
    (Path(args.folder) / "stress.txt").write_text("\n".join(report) + "\n")

    # Print the worst of each kind
    ceiling = max(TERMINAL_LIMIT_V, stress.supply)
    terminal, (instance, name, pair), where = stress.worst(stress.terminal)
    print(f"largest terminal voltage: {instance}.{name} v{pair} {terminal:.3f} V in {where}")
    junction, (instance, name, pair), where = stress.worst(stress.junction)
    print(f"largest junction forward bias: {instance}.{name} {pair} {junction:.3f} V in {where}")
    below, (instance, node), where = stress.worst(stress.lowest)
    print(f"lowest node: {instance}.{node} {-below:.3f} V in {where}")
    above, (instance, node), where = stress.worst(stress.highest)
    print(f"highest node: {instance}.{node} {above:+.3f} V from the supply in {where}")
    for node in args.node:
        low = max(stress.lowest[(instance, node)][0] for instance in args.instances)
        print(f"{node}_min_v = {-low:.4f}")
    print(f"node_min_v = {-below:.4f}")
    print(f"node_above_supply_v = {above:.4f}")
    print(f"vgs_max_v = {stress.worst(stress.terminal, ('gs',))[0]:.4f}")
    print(f"vgd_max_v = {stress.worst(stress.terminal, ('gd',))[0]:.4f}")
    print(f"terminal_max_v = {terminal:.4f}")
    print(f"terminal_ceiling_v = {ceiling:.4f}")
    print(f"terminal_margin_v = {ceiling - terminal:.4f}")
    print(f"junction_forward_v = {junction:.4f}")
    print(f"junction_margin_v = {JUNCTION_LIMIT_V - junction:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
