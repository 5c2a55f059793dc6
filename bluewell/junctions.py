"""Junctions of the analog leaf cells, read from the netlist that ngspice simulates.

A deck writes two listings of its own circuit (`listing > netlist.txt`, the hierarchy, and
`listing e > netlist_flat.txt`, every device with its simulated node names), then runs
`python3 -m bluewell.junctions LABEL ANALYSIS...` and sources the script that it writes. That
script saves every junction node, runs the analysis and writes each junction's largest forward
bias. The post script reads the table and the biases back with `figures`.
"""

import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bluewell.record import RecordError

ROOT = Path(__file__).resolve().parents[1]
SUBSTRATE = "0"  # p substrate, at vss in every bench that reads junctions
HIERARCHY = "netlist.txt"
FLAT = "netlist_flat.txt"
LINE = re.compile(r"^\s*\d+\s*:\s*(\S.*)$")

# devices with no junction to the substrate: poly resistors on field oxide
NO_JUNCTION = re.compile(r"res_(rppd|rsil|rhigh)$")


def leaf_cells():
    """The analog leaf cells are the xschem schematics."""
    return sorted(path.stem for path in (ROOT / "xschem").glob("*.sch"))


@dataclass(frozen=True)
class Junction:
    instance: str  # path of the leaf cell instance
    cell: str
    device: str  # path of the device inside the cell
    terminal: str  # drain, source, well or diode
    anode: str  # p side
    cathode: str  # n side

    @property
    def pair(self):
        return self.anode, self.cathode


# NETLIST

def listing_lines(text, source):
    lines = []
    for line in text.splitlines():
        match = LINE.match(line)
        if match:
            lines.append(match.group(1).strip().lower())
    if not lines:
        raise RecordError(f"{source}: not an ngspice listing")
    return lines


def hierarchy(text, source=HIERARCHY):
    """Instance path of every subcircuit instance, with the name of its subcircuit."""
    lines = listing_lines(text, source)
    defined = {line.split()[1] for line in lines if line.startswith(".subckt ") and len(line.split()) > 1}
    bodies, body, current = {None: []}, [], None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise RecordError(f"{source}: subcircuit {words[1]} opens inside {current}")
            current, body = words[1], []
            # ngspice keeps the first definition of a name
            bodies.setdefault(current, body)
        elif words[0] == ".ends":
            if current is None:
                raise RecordError(f"{source}: .ends outside a subcircuit")
            current = None
        elif words[0].startswith("x"):
            cells = [word for word in words[1:] if word in defined]
            (bodies[None] if current is None else body).append((words[0], cells[-1] if cells else None))
    if current is not None:
        raise RecordError(f"{source}: subcircuit {current} never ends")

    paths = {}

    def walk(body, prefix, depth):
        if depth > 20:
            raise RecordError(f"{source}: subcircuits nest deeper than 20 levels at {prefix}")
        for instance, cell in bodies.get(body, []):
            path = f"{prefix}{instance}"
            if cell is None:
                raise RecordError(f"{source}: instance {path} names no subcircuit of the listing")
            paths[path] = cell
            walk(cell, path + ".", depth + 1)

    walk(None, "", 0)
    return paths


def head_of(words):
    """The nodes and model of a device line: every word before its first parameter."""
    head = []
    for word in words[1:]:
        if "=" in word:
            break
        head.append(word)
    return head


def devices(text, source=FLAT):
    """(name, nodes, model) of every semiconductor device of the flattened listing."""
    found = []
    for line in listing_lines(text, source):
        words = line.split()
        if words[0].startswith(".") or words[0][0] not in "dmnqj":
            continue
        head = head_of(words)
        if len(head) < 3:
            raise RecordError(f"{source}: device {words[0]} has no nodes and model")
        found.append((words[0], head[:-1], head[-1].split(":")[-1]))
    if not found:
        raise RecordError(f"{source}: no device")
    return found


def cell_of(name, paths, cells):
    """(instance path, cell, device) of the innermost leaf cell that holds a flattened device, or None."""
    parts = name.split(".")[1:]
    for depth in range(len(parts) - 1, 0, -1):
        path = ".".join(parts[:depth])
        if paths.get(path) in cells:
            inside = parts[depth:]
            return path, paths[path], ".".join(inside[:-1]) or inside[-1]
    return None


def open_resistors(text, source=FLAT):
    """Resistors in series with a capacitor alone, such as the 55 mohm of every cap_cmim.

    No DC current flows in them, so their value leaves an operating point unchanged, but their
    siemens beside the femtosiemens of a node that floats asleep keep Newton from converging.
    """
    resistors, touching = [], {}
    for line in listing_lines(text, source):
        words = line.split()
        if words[0].startswith("."):
            continue
        if words[0][0] in "rcvil":
            nodes = words[1:3]
        else:
            nodes = head_of(words)[:-1]
        for node in nodes:
            touching.setdefault(node, []).append(words[0][0])
        if words[0][0] == "r" and len(nodes) == 2:
            resistors.append((words[0], nodes))
    found = []
    for name, nodes in resistors:
        for node in nodes:
            others = list(touching[node])
            others.remove("r")
            if node != SUBSTRATE and others and set(others) == {"c"}:
                found.append(name)
                break
    return found


def junctions(hierarchy_text, flat_text, cells=None):
    cells = set(cells or leaf_cells())
    paths = hierarchy(hierarchy_text)
    found = []
    for name, nodes, model in devices(flat_text):
        owner = cell_of(name, paths, cells)
        if owner is None:
            continue
        instance, cell, device = owner

        def add(terminal, anode, cathode):
            found.append(Junction(instance, cell, device, terminal, anode, cathode))

        if name[0] == "d" and len(nodes) >= 2:
            add("diode", nodes[0], nodes[1])
        elif name[0] == "n" and "nmos" in model and len(nodes) == 4:
            drain, gate, source, bulk = nodes
            add("drain", bulk, drain)
            add("source", bulk, source)
        elif name[0] == "n" and "pmos" in model and len(nodes) == 4:
            drain, gate, source, bulk = nodes
            add("drain", drain, bulk)
            add("source", source, bulk)
            add("well", SUBSTRATE, bulk)
        elif name[0] == "n" and NO_JUNCTION.search(model):
            continue
        else:
            raise RecordError(f"{FLAT}: no junction rule for {name} (model {model}, {len(nodes)} nodes)")
        if name[0] == "n":
            # oxide and channel stress: the voltage across each pair of the three channel terminals
            add("gate-source", gate, source)
            add("gate-drain", gate, drain)
            add("drain-source", drain, source)
    if not found:
        raise RecordError(f"{FLAT}: no junction in any leaf cell ({', '.join(sorted(cells))})")
    return unique_wells(found)


def unique_wells(found):
    """One well junction per n-well node and cell instance, however many PMOS share it."""
    seen, kept = set(), []
    for junction in found:
        key = (junction.instance, junction.cathode) if junction.terminal == "well" else None
        if key is not None and key in seen:
            continue
        if key is not None:
            seen.add(key)
        kept.append(junction)
    return kept


def is_stress(junction):
    return "-" in junction.terminal


def pairs(found):
    """The distinct junction (anode, cathode) pairs that can carry a voltage, in a fixed order."""
    return sorted({junction.pair for junction in found if junction.anode != junction.cathode and not is_stress(junction)})


def stress_pairs(found):
    """The distinct node pairs across the channel terminals of a MOS, each in one order."""
    return sorted({tuple(sorted(junction.pair)) for junction in found if junction.anode != junction.cathode and is_stress(junction)})


# SCRIPT FOR NGSPICE

def vector(node):
    return "0" if node == SUBSTRATE else f"v({node})"


def script(found, analysis, label, open_series=()):
    """An ngspice script that saves the junction nodes, runs the analysis and writes each pair's largest forward bias.

    Before an operating point the resistors in `open_series` are raised to 1 Tohm."""
    nodes = sorted({node for pair in pairs(found) + stress_pairs(found) for node in pair if node != SUBSTRATE})
    lines = ["*ng_script", ".control", f"save {' '.join(vector(node) for node in nodes)}"]
    if analysis[0].lower() == "op":
        lines += [f"alter @{name}[resistance] = 1e12" for name in open_series]
    lines.append(" ".join(analysis))
    result = f"junction_bias_{label}.txt"
    for index, (anode, cathode) in enumerate(pairs(found)):
        redirect = ">" if index == 0 else ">>"
        lines.append(f"let junction_{index} = vecmax({vector(anode)} - {vector(cathode)})")
        lines.append(f'echo "{index} $&junction_{index}" {redirect} {result}')
    result = f"device_stress_{label}.txt"
    for index, (first, second) in enumerate(stress_pairs(found)):
        redirect = ">" if index == 0 else ">>"
        lines.append(f"let stress_{index} = vecmax(abs({vector(first)} - {vector(second)}))")
        lines.append(f'echo "{index} $&stress_{index}" {redirect} {result}')
    return "\n".join(lines + [".endc", ""])


def table(found):
    header = "instance cell device terminal anode cathode"
    return "\n".join([header] + [" ".join([j.instance, j.cell, j.device, j.terminal, j.anode, j.cathode]) for j in found]) + "\n"


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no junction table")
    rows = path.read_text().splitlines()
    if not rows or rows[0].split() != ["instance", "cell", "device", "terminal", "anode", "cathode"]:
        raise RecordError(f"{path}: not a junction table")
    found = []
    for number, row in enumerate(rows[1:], start=2):
        words = row.split()
        if len(words) != 6:
            raise RecordError(f"{path}:{number}: {len(words)} fields where a junction has 6")
        found.append(Junction(*words))
    if not found:
        raise RecordError(f"{path}: no junction")
    return found


def read_biases(path, count):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no junction figures; the analysis did not finish")
    biases = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        try:
            index, value = int(words[0]), float(words[1])
        except (IndexError, ValueError):
            raise RecordError(f"{path}:{number}: expected `pair bias`, got {line!r}") from None
        if len(words) != 2 or not np.isfinite(value):
            raise RecordError(f"{path}:{number}: expected `pair bias`, got {line!r}")
        biases[index] = value
    if sorted(biases) != list(range(count)):
        raise RecordError(f"{path}: biases for {len(biases)} of {count} junction pairs")
    return biases


# FIGURES

def forward_bias(found, biases):
    """Largest forward bias over the junctions, the worst junction across two nodes, and the largest of each cell.

    A junction whose two sides are one node (a source on its own bulk) counts as 0 V."""
    index = {pair: number for number, pair in enumerate(pairs(found))}
    largest, worst, by_cell = -np.inf, None, {}
    for junction in found:
        if is_stress(junction):
            continue
        bias = biases[index[junction.pair]] if junction.pair in index else 0.0
        by_cell[junction.cell] = max(by_cell.get(junction.cell, -np.inf), bias)
        largest = max(largest, bias)
        if junction.pair in index and (worst is None or bias > worst[0]):
            worst = (bias, junction)
    if worst is None:
        raise RecordError("every junction has both sides on one node")
    return largest, worst, by_cell


def device_stress(found, stresses):
    """Largest voltage across the channel terminals of any MOS, that device's stress row, and the largest of each cell."""
    index = {pair: number for number, pair in enumerate(stress_pairs(found))}
    worst, by_cell = None, {}
    for junction in found:
        key = tuple(sorted(junction.pair))
        if not is_stress(junction) or key not in index:
            continue
        value = stresses[index[key]]
        by_cell[junction.cell] = max(by_cell.get(junction.cell, -np.inf), value)
        if worst is None or value > worst[0]:
            worst = (value, junction)
    if worst is None:
        raise RecordError("no MOS with its channel terminals on different nodes")
    return worst, by_cell


def counts(found):
    """Junctions read in each cell, over all its instances."""
    result = {}
    for junction in found:
        if not is_stress(junction):
            result[junction.cell] = result.get(junction.cell, 0) + 1
    return result


def keep_largest(result, figure, by_cell):
    """Raises each cell's `figure` in `result` to that cell's value where it is larger."""
    for cell, value in by_cell.items():
        name = f"{figure}_{cell}_v"
        result[name] = max(result.get(name, -np.inf), value)


def figures(folder, labels):
    """forward_bias_v and device_stress_v, each also as the largest of each cell, over the named analyses of a run folder."""
    folder = Path(folder)
    result, worst, largest, stress = {}, None, -np.inf, None
    for label in labels:
        found = read_table(folder / f"junctions_{label}.tsv")
        stressed = len(stress_pairs(found))
        if stressed:
            (value, device), stress_by_cell = device_stress(found, read_biases(folder / f"device_stress_{label}.txt", stressed))
            if stress is None or value > stress[0]:
                stress = (value, device, label)
            keep_largest(result, "device_stress", stress_by_cell)
        bias, (across, junction), by_cell = forward_bias(found, read_biases(folder / f"junction_bias_{label}.txt", len(pairs(found))))
        if worst is None or across > worst[0]:
            worst = (across, junction, label)
        largest = max(largest, bias)
        if len(labels) > 1:
            result[f"forward_bias_{label}_v"] = bias
        keep_largest(result, "forward_bias", by_cell)
        read = ", ".join(f"{cell} {count}" for cell, count in sorted(counts(found).items()))
        print(f"junctions read ({label}): {read}", file=sys.stderr)
    across, junction, label = worst
    print(f"worst junction ({label}): {junction.instance} ({junction.cell}) {junction.device} {junction.terminal}, "
          f"{junction.anode} over {junction.cathode} by {across:.4g} V", file=sys.stderr)
    if stress:
        value, device, label = stress
        result["device_stress_v"] = value
        print(f"largest device voltage ({label}): {device.instance} ({device.cell}) {device.device} {device.terminal}, "
              f"{device.anode} to {device.cathode}, {value:.4g} V", file=sys.stderr)
    return {"forward_bias_v": largest, **result}


def edge_step(record, clock="clk", window=150e-12):
    """Largest simulator time step within a window around every clock edge, where the peaks occur."""
    level = 0.5 * (record[clock].max() + record[clock].min())
    edges = np.concatenate([record.crossings(clock, level, falling=True), record.crossings(clock, level, falling=False)])
    time = record.time
    steps = np.diff(time)
    middle = 0.5 * (time[1:] + time[:-1])
    near = np.zeros_like(middle, dtype=bool)
    for edge in edges:
        near |= np.abs(middle - edge) < window
    return float(steps[near].max()) if near.any() else float("nan")


# COMMAND

def main(arguments):
    if len(arguments) < 2:
        print("usage: python3 -m bluewell.junctions LABEL ANALYSIS...", file=sys.stderr)
        return 2
    label, analysis = arguments[0], arguments[1:]
    target = Path(f"junctions_{label}.cmd")
    target.unlink(missing_ok=True)
    try:
        flat = Path(FLAT).read_text(errors="replace")
        found = junctions(Path(HIERARCHY).read_text(errors="replace"), flat)
        open_series = open_resistors(flat) if analysis[0].lower() == "op" else []
    except (OSError, RecordError) as error:
        print(f"junctions: {error}", file=sys.stderr)
        return 1
    Path(f"junctions_{label}.tsv").write_text(table(found))
    target.write_text(script(found, analysis, label, open_series))
    if open_series:
        print(f"junctions: {len(open_series)} resistors in series with a capacitor alone raised to 1 Tohm for the operating point")
    read = ", ".join(f"{cell} {count}" for cell, count in sorted(counts(found).items()))
    print(f"junctions: {len(found)} junctions, {len(pairs(found))} node pairs ({read})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
