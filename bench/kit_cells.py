"""ASAP7 kit cells for benches"""

import re
from pathlib import Path

from bench.spice_env import pdk_root

KIT_NETLIST = Path("asap7") / "netlist" / "asap7sc7p5t_28_R.sp"

SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.I)
ENDS = re.compile(r"^\.ends\b", re.I)
COMMENT_TOKEN = re.compile(r"\s\$\S*")
WIDTH = re.compile(r"\sW=\S+", re.I)
FINS = re.compile(r"\bnfin=(\d+)", re.I)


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
