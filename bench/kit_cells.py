"""ASAP7 kit cells for benches"""

import re
from collections import defaultdict
from pathlib import Path

import numpy as np

from bench.spice_env import pdk_root

KIT_NETLIST = Path("asap7") / "netlist" / "asap7sc7p5t_28_R.sp"

SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.I)
ENDS = re.compile(r"^\.ends\b", re.I)
COMMENT_TOKEN = re.compile(r"\s\$\S*")
WIDTH = re.compile(r"\sW=\S+", re.I)
FINS = re.compile(r"\bnfin=(\d+)", re.I)
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumkgt])?[a-z]*", re.I)
SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
         "meg": 1e6, "g": 1e9, "t": 1e12}


def logical_lines(text):
    """Lines with their '+' continuations joined, comments and blank lines left out."""
    lines = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("continuation line before any statement")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Every .subckt of a netlist text, by lower-case name, as its logical lines."""
    cells = {}
    name = None
    for line in logical_lines(text):
        opening = SUBCKT.match(line)
        if opening:
            if name is not None:
                raise ValueError(f".subckt {opening.group(1)} opens inside {name}")
            name = opening.group(1).lower()
            cells[name] = [line]
        elif ENDS.match(line):
            if name is None:
                raise ValueError(".ends outside any .subckt")
            cells[name].append(line)
            name = None
        elif name is not None:
            cells[name].append(line)
    if name is not None:
        raise ValueError(f".subckt {name} has no .ends")
    return cells


def strip_comments(line):
    return COMMENT_TOKEN.sub("", " " + line).strip()


def instance_cell(line):
    """Subcircuit name of an X line: its last token that is not a parameter."""
    tokens = [token for token in line.split()[1:] if "=" not in token]
    if not tokens:
        raise ValueError(f"instance without a cell: {line}")
    return tokens[-1].lower()


def convert_device(line):
    """A kit transistor line in the form that the OSDI BSIM-CMG models take."""
    fins = FINS.search(line)
    if not fins:
        raise ValueError(f"transistor without nfin: {line}")
    nfin = fins.group(1)

    # Give junction areas and perimeters as the project symbols do, because the models default them to zero.
    junctions = (f" asej={{7.29e-16*{nfin}}} adej={{7.29e-16*{nfin}}}"
                 f" psej={{5.4e-08+5.4e-08*{nfin}}} pdej={{5.4e-08+5.4e-08*{nfin}}}")
    return "N" + WIDTH.sub("", line) + junctions


def convert(lines):
    converted = []
    for line in lines:
        line = strip_comments(line)
        if line[0] in "mM":
            line = convert_device(line)
        converted.append(line)
    return converted


def extract(text, names):
    """The named cells and every subcircuit below them, converted, as one netlist text."""
    cells = subcircuits(text)
    wanted = [name.lower() for name in names]
    order = []
    while wanted:
        name = wanted.pop()
        if name in order:
            continue
        if name not in cells:
            raise KeyError(f"cell {name} is not in the kit netlist")
        order.append(name)
        wanted += [instance_cell(strip_comments(line)) for line in cells[name][1:-1] if line[0] in "xX"]

    # Write children first so that each cell is defined before it is used.
    blocks = ["\n".join(convert(cells[name])) for name in reversed(order)]
    return "\n\n".join(blocks) + "\n"


def kit_netlist():
    """The kit's standard-cell netlist under PDK_ROOT."""
    return pdk_root() / KIT_NETLIST


def write_cells(folder, names, source=None):
    """Copy the named kit cells into folder/kit_cells.spice and return its path."""
    source = kit_netlist() if source is None else Path(source)
    if not source.is_file():
        raise FileNotFoundError(f"kit netlist {source} not found")
    path = Path(folder) / "kit_cells.spice"
    path.write_text(f"* kit cells from {source.name}\n" + extract(source.read_text(), names))
    return path


def spice_number(text):
    """A SPICE value such as 0.0689f or 9.9e-20."""
    found = NUMBER.fullmatch(text.strip())
    if not found:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(found.group(1)) * SCALE[(found.group(2) or "").lower()]


def connected_groups(conductance):
    """Node indices of each connected part of a conductance matrix."""
    size = conductance.shape[0]
    label = [-1] * size
    groups = []
    for start in range(size):
        if label[start] >= 0:
            continue
        label[start] = len(groups)
        group, stack = [], [start]
        while stack:
            node = stack.pop()
            group.append(node)
            for other in np.nonzero(conductance[node])[0]:
                if label[other] < 0:
                    label[other] = len(groups)
                    stack.append(other)
        groups.append(sorted(group))
    return groups


def effective_resistances(conductance, hub):
    """Resistance between every two nodes of a connected network, from its conductance matrix."""
    others = [node for node in range(conductance.shape[0]) if node != hub]
    inverse = np.zeros_like(conductance)
    if others:
        inverse[np.ix_(others, others)] = np.linalg.inv(conductance[np.ix_(others, others)])
    diagonal = np.diag(inverse)
    return diagonal[:, None] + diagonal[None, :] - 2 * inverse


def reduce_network(lines, outer, kept_nodes, resistors, capacitors):
    """Reduce one extracted network to the outer nodes in kept_nodes and a hub. Add its resistors and
    capacitors to the given lists and return the outer node that each port becomes."""
    title, *formal = [token.lower() for token in lines[0].split()[1:]]
    outer = [node.lower() for node in outer]
    if len(formal) != len(outer):
        raise ValueError(f"{title} has {len(formal)} ports and is given {len(outer)}")
    ground = formal[0]
    names = dict(zip(formal[1:], outer[1:]))
    elements = [strip_comments(line).split() for line in lines[1:-1]]

    # Conductance matrix of the resistors
    tokens = [token.lower() for element in elements for token in element[1:3]]
    nodes = list(dict.fromkeys(formal[1:] + [token for token in tokens if token != ground]))
    index = {node: number for number, node in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    for element in elements:
        kind = element[0][0].lower()
        if kind == "r":
            ends = [index.get(token.lower()) for token in element[1:3]]
            value = spice_number(element[3])
            if None in ends or value <= 0:
                raise ValueError(f"resistor {element[0]} of {title} touches its ground or is not positive")
            conductance[ends[0], ends[0]] += 1 / value
            conductance[ends[1], ends[1]] += 1 / value
            conductance[ends[0], ends[1]] -= 1 / value
            conductance[ends[1], ends[0]] -= 1 / value
        elif kind != "c":
            raise ValueError(f"unexpected element {element[0]} in {title}")

    # Keep the first port of each connected part as its hub, and every port in kept_nodes. Each kept
    # port hangs from the hub by its effective resistance, and each node's capacitance goes to the
    # kept node nearest to it.
    aliases = {}
    place = {}
    for group in connected_groups(conductance):
        ports = [port for port in formal[1:] if index[port] in group]
        if not ports:
            raise ValueError(f"part of {title} reaches no port")
        hub = ports[0]
        kept = [hub] + [port for port in ports[1:] if names[port] in kept_nodes]
        position = {node: number for number, node in enumerate(group)}
        resistance = effective_resistances(conductance[np.ix_(group, group)], position[index[hub]])
        for port in ports:
            aliases[names[port]] = names[port] if port in kept else names[hub]
        resistors += [(names[port], names[hub], resistance[position[index[port]], position[index[hub]]])
                      for port in kept[1:]]
        for node in group:
            nearest = min(kept, key=lambda port: resistance[position[node], position[index[port]]])
            place[node] = names[nearest]

    # Capacitors
    for element in elements:
        if element[0][0] in "cC":
            ends = tuple(outer[0] if token.lower() == ground else place[index[token.lower()]]
                         for token in element[1:3])
            capacitors[ends] += spice_number(element[3])
    return aliases


def reduced(cells, name):
    """One extracted cell with each parasitic network reduced to its pins and device terminals."""
    lines = [strip_comments(line) for line in cells[name]]
    kept_nodes = {port.lower() for port in lines[0].split()[2:]}
    for line in lines[1:-1]:
        if line[0] in "mM":
            kept_nodes |= {token.lower() for token in line.split()[1:5]}

    # Reduce the networks
    aliases = {}
    resistors = []
    capacitors = defaultdict(float)
    devices = []
    for line in lines[1:-1]:
        tokens = line.split()
        kind = tokens[0][0].lower()
        if kind == "x":
            network = instance_cell(line)
            if network not in cells:
                raise KeyError(f"network {network} is not in the kit netlist")
            aliases |= reduce_network(cells[network], tokens[1:-1], kept_nodes, resistors, capacitors)
        elif kind == "c":
            capacitors[tuple(token.lower() for token in tokens[1:3])] += spice_number(tokens[3])
        elif kind == "m":
            devices.append(tokens)
        else:
            raise ValueError(f"unexpected element {tokens[0]} in {name}")

    def node(token):
        return aliases.get(token.lower(), token.lower())

    # Devices on the kept nodes
    body = [convert_device(" ".join(tokens[:1] + [node(token) for token in tokens[1:5]] + tokens[5:]))
            for tokens in devices]

    # Resistors, then capacitors with those in parallel summed
    body += [f"Rnet{number} {node(first)} {node(second)} {value:.6g}"
             for number, (first, second, value) in enumerate(resistors)]
    summed = defaultdict(float)
    for (first, second), value in capacitors.items():
        ends = tuple(sorted((node(first), node(second))))
        if ends[0] != ends[1]:
            summed[ends] += value
    body += [f"Cnet{number} {first} {second} {value:.6e}"
             for number, ((first, second), value) in enumerate(sorted(summed.items()))]
    return "\n".join([lines[0]] + body + [lines[-1]])


def write_reduced_cells(folder, names, source=None):
    """Copy the named kit cells into folder/kit_cells.spice with their parasitic networks reduced, and
    return its path.

    Each network keeps a node for the cell pin or the first device terminal on it and one for every
    other device terminal, joined to the first by the network's effective resistance between them.
    The launch flip-flop keeps 56 of its 270 internal nodes. Without the networks, as in the kit's
    schematic netlist, the lane's launch edge came 39 ps early and its word outputs 71 ps early, and
    with each network shorted to one node they came 0.55 and 1.1 ps early.
    """
    source = kit_netlist() if source is None else Path(source)
    if not source.is_file():
        raise FileNotFoundError(f"kit netlist {source} not found")
    cells = subcircuits(source.read_text())
    missing = [name for name in names if name.lower() not in cells]
    if missing:
        raise KeyError(f"cells {', '.join(missing)} are not in the kit netlist")
    text = "\n\n".join(reduced(cells, name.lower()) for name in names)
    path = Path(folder) / "kit_cells.spice"
    path.write_text(f"* kit cells from {source.name}, parasitic networks reduced\n" + text + "\n")
    return path
