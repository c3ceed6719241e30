"""Leaf-cell schematic writer"""

HEADER = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]


def write_cell(path, title, note, inputs, outputs, groups, extra_capacitor_nets=()):
    """Write one cell with a column per device group and a wire load on every internal net.

    Returns the number of devices and capacitors written.
    """
    lines = list(HEADER)

    # add the title and the note above it
    lines.append(f"T {{{title}}} 0 -260 0 0 0.4 0.4 {{}}")
    lines.append(f"T {{{note}}} 0 -300 0 0 0.25 0.25 {{}}")

    # place the ports, inputs on the left and outputs then supplies on the right
    port = 1
    for row, net in enumerate(inputs):
        lines.append(f"C {{ipin.sym}} 0 {-200 + 30 * row} 0 0 {{name=p{port} lab={net}}}")
        port += 1
    right = [("opin", net) for net in outputs] + [("iopin", "vdd"), ("iopin", "vss")]
    for row, (kind, net) in enumerate(right):
        lines.append(f"C {{{kind}.sym}} 200 {-200 + 30 * row} 0 0 {{name=p{port} lab={net}}}")
        port += 1

    labels = 0
    devices = 0
    nets = []

    def label(x, y, net):
        nonlocal labels
        labels += 1
        lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{labels} lab={net}}}")

    # place each device group in its own column
    for column, (text, group) in enumerate(groups):
        x = 300 * column
        lines.append(f"T {{{text}}} {x} -60 0 0 0.25 0.25 {{}}")
        for row, (model, fins, drain, gate, source) in enumerate(group):
            y = 100 * row
            symbol = "pfet" if model.startswith("p") else "nfet"
            bulk = "vdd" if symbol == "pfet" else "vss"
            devices += 1
            lines.append(f"C {{asap7/{symbol}.sym}} {x} {y} 0 0 "
                         f"{{name=N{devices} model={model} l=20n nfin={fins}}}")
            label(x - 20, y, gate)
            label(x + 20, y - 30, drain)
            label(x + 20, y + 30, source)
            label(x + 20, y, bulk)
            for net in (drain, source):
                if net not in ("vdd", "vss") and net not in inputs and net not in nets:
                    nets.append(net)

    # load every driven net with its wire
    load_x = 300 * len(groups)
    lines.append(f"T {{local wire loads, 0.15 fF on each net}} {load_x} -60 0 0 0.25 0.25 {{}}")
    loaded = nets + list(extra_capacitor_nets)
    for index, net in enumerate(loaded):
        x = load_x + 100 * index
        lines.append(f"C {{asap7/cap.sym}} {x} 0 0 0 {{name=C{index + 1} value=0.15f}}")
        label(x, -30, net)
        label(x, 30, "vss")

    path.write_text("\n".join(lines) + "\n")
    return devices, len(loaded)


# Every device is (model, fins, drain, gate, source), and rvt unless the model is given.
def inverter(pfins, nfins, a, y, vt="rvt"):
    return [(f"pmos_{vt}", pfins, "vdd", a, y), (f"nmos_{vt}", nfins, y, a, "vss")]


def buffer_chain(sizes, input_reason, driver_reason):
    """Two lvt inverters from in through mid to out, each group with its fins and reason."""
    return [
        (f"input inverter, {sizes['input_p']}/{sizes['input_n']} fins{input_reason}",
         inverter(sizes["input_p"], sizes["input_n"], "in", "mid", "lvt")),
        (f"output driver, {sizes['driver_p']}/{sizes['driver_n']} fins{driver_reason}",
         inverter(sizes["driver_p"], sizes["driver_n"], "mid", "out", "lvt")),
    ]


def clocked_inverter(pfins, nfins, a, y, enable, enable_b, tag):
    """Inverter that drives y while enable is high and enable_b is low."""
    return [("pmos_rvt", pfins, "vdd", a, f"{tag}p"), ("pmos_rvt", pfins, f"{tag}p", enable_b, y),
            ("nmos_rvt", nfins, y, enable, f"{tag}n"), ("nmos_rvt", nfins, f"{tag}n", a, "vss")]


def nor2(pfins, nfins, a, b, y, tag):
    return [("pmos_rvt", pfins, "vdd", b, f"{tag}p"), ("pmos_rvt", pfins, f"{tag}p", a, y),
            ("nmos_rvt", nfins, y, a, "vss"), ("nmos_rvt", nfins, y, b, "vss")]


def low_vt(devices):
    """The same devices with every rvt model swapped for lvt."""
    return [(model.replace("rvt", "lvt"), fins, drain, gate, source)
            for model, fins, drain, gate, source in devices]
