"""Generate the sst_slice schematic"""

from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
OUTPUT = ROOT / "xschem" / "sst_slice.sch"
GENERATOR = Path(__file__).resolve().relative_to(ROOT).as_posix()

HEADER = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]

# leg weight, pull-up switch fins, pull-down switch fins, pull-up and pull-down resistors
LEGS = [("base", 20, 16, "2170", "2190"), (6, 20, 16, "2410", "2430"), (5, 10, 8, "4820", "4850"),
        (4, 5, 4, "9640", "9710"), (3, 3, 2, "19.7k", "19.4k"), (2, 1, 1, "37.2k", "38.9k"),
        (1, 1, 1, "81.1k", "82.7k"), (0, 1, 1, "168.8k", "170.4k")]


# Tap mux and first data buffer fins. The stacked tristate that makes data_y is slower than the pass
# gate that makes data_x, and its stacked pull-up is the slow edge: at ss_hot drive_n lags drive_p by
# up to 10 ps in a one-slice bench. 6/4-fin stacks and a 3-fin buffer matched the paths within 2 ps
# there, but loaded each tap line with 120 more fins, and the ss_hot lane lost more of its far-end
# eye (-88 against -46 mVppd), so these sizes stay until the tap line can carry the larger mux.
PASS_FINS = 1
TRISTATE_FINS = 3
FIRST_BUFFER_FINS = 2


class Schematic:
    def __init__(self):
        self.lines = list(HEADER)
        self.counts = {"N": 0, "R": 0, "C": 0, "l": 0, "p": 0}
        self.nets = []

    def next_name(self, prefix):
        self.counts[prefix] += 1
        return f"{prefix}{self.counts[prefix]}"

    def add_net(self, net):
        if net not in ("vdd", "vss") and net not in self.nets:
            self.nets.append(net)

    def label(self, x, y, net):
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name={self.next_name('l')} lab={net}}}")
        self.add_net(net)

    def text(self, x, y, text, size=0.25):
        self.lines.append(f"T {{{text}}} {x} {y} 0 0 {size} {size} {{}}")

    def port(self, kind, x, y, net):
        self.lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name={self.next_name('p')} lab={net}}}")
        self.add_net(net)

    def fet(self, kind, model, fins, drain, gate, source, x, y):
        symbol = "nfet" if kind == "n" else "pfet"
        bulk = "vss" if kind == "n" else "vdd"
        self.lines.append(f"C {{asap7/{symbol}.sym}} {x} {y} 0 0 "
                          f"{{name={self.next_name('N')} model={model} l=20n nfin={fins}}}")
        self.label(x - 20, y, gate)
        self.label(x + 20, y - 30, drain)
        self.label(x + 20, y + 30, source)
        self.label(x + 20, y, bulk)

    def resistor(self, value, plus, minus, x, y):
        self.lines.append(f"C {{asap7/res.sym}} {x} {y} 0 0 {{name={self.next_name('R')} value={value}}}")
        self.label(x, y - 30, plus)
        self.label(x, y + 30, minus)

    def capacitor(self, net, x, y):
        self.lines.append(f"C {{asap7/cap.sym}} {x} {y} 0 0 {{name={self.next_name('C')} value=0.15f}}")
        self.label(x, y - 30, net)
        self.label(x, y + 30, "vss")

    # Each gate is placed in a column downward from (x, y) and returns the next free y.
    def inverter(self, a, z, pfins, nfins, x, y, vt="lvt"):
        self.fet("p", f"pmos_{vt}", pfins, "vdd", a, z, x, y)
        self.fet("n", f"nmos_{vt}", nfins, z, a, "vss", x, y + 100)
        return y + 200

    def nand2(self, a, b, z, pfins, nfins, x, y, middle):
        self.fet("p", "pmos_lvt", pfins, "vdd", a, z, x, y)
        self.fet("p", "pmos_lvt", pfins, "vdd", b, z, x, y + 100)
        self.fet("n", "nmos_lvt", nfins, z, a, middle, x, y + 200)
        self.fet("n", "nmos_lvt", nfins, middle, b, "vss", x, y + 300)
        return y + 400

    def nor2(self, a, b, z, pfins, nfins, x, y, middle):
        self.fet("p", "pmos_lvt", pfins, "vdd", b, middle, x, y)
        self.fet("p", "pmos_lvt", pfins, middle, a, z, x, y + 100)
        self.fet("n", "nmos_lvt", nfins, z, a, "vss", x, y + 200)
        self.fet("n", "nmos_lvt", nfins, z, b, "vss", x, y + 300)
        return y + 400

    def tristate(self, a, enable, enable_b, z, x, y, top, bottom, fins=1):
        self.fet("p", "pmos_lvt", fins, "vdd", a, top, x, y)
        self.fet("p", "pmos_lvt", fins, top, enable_b, z, x, y + 100)
        self.fet("n", "nmos_lvt", fins, z, enable, bottom, x, y + 200)
        self.fet("n", "nmos_lvt", fins, bottom, a, "vss", x, y + 300)
        return y + 400

    def transmission_gate(self, a, enable, enable_b, z, x, y, fins=1):
        self.fet("n", "nmos_lvt", fins, a, enable, z, x, y)
        self.fet("p", "pmos_lvt", fins, a, enable_b, z, x, y + 100)
        return y + 200


def predriver_size(switch_fins):
    """NAND p, NAND n, NOR p and NOR n fins for a switch of this size."""
    if switch_fins >= 16:
        return 4, 6, 6, 4
    if switch_fins >= 8:
        return 2, 3, 3, 2
    if switch_fins >= 4:
        return 1, 2, 2, 1
    return 1, 1, 1, 1


def pin_side(sheet, pin, drive, x):
    # place the predriver column
    sheet.text(x, 400, f"{pin} predriver: NAND and NOR gate each sub-leg with its code bit, "
                       "sized about a quarter of the switch it drives")
    y = 500
    for weight, pfins, nfins, up_value, down_value in LEGS:
        up = f"{pin}_pu_g{weight}"
        down = f"{pin}_pd_g{weight}"
        if weight == "base":
            sheet.fet("p", "pmos_lvt", 4, "vdd", drive, up, x, y)
            sheet.fet("n", "nmos_lvt", 4, up, drive, "vss", x, y + 100)
            sheet.fet("p", "pmos_lvt", 4, "vdd", drive, down, x, y + 200)
            sheet.fet("n", "nmos_lvt", 4, down, drive, "vss", x, y + 300)
            y += 400
        else:
            nand_p, nand_n, nor_p, nor_n = predriver_size(pfins)
            y = sheet.nand2(drive, f"pu_code{weight}", up, nand_p, nand_n, x, y, f"{pin}_pu_m{weight}")
            y = sheet.nor2(drive, f"pd_code{weight}_b", down, nor_p, nor_n, x, y, f"{pin}_pd_m{weight}")

    # place the leg column
    sheet.text(x + 300, 400, f"{pin} legs: base 400 uS and LSB 5.7 uS at tt, slvt switch fins set near 12 % "
                             "of each sub-leg so the binary weights track over corners, resistor on the pad side")
    y = 500
    for weight, pfins, nfins, up_value, down_value in LEGS:
        top = f"{pin}_pu_n{weight}"
        bottom = f"{pin}_pd_n{weight}"
        sheet.fet("p", "pmos_slvt", pfins, "vdd", f"{pin}_pu_g{weight}", top, x + 300, y)
        sheet.resistor(up_value, top, pin, x + 300, y + 100)
        sheet.resistor(down_value, pin, bottom, x + 300, y + 200)
        sheet.fet("n", "nmos_slvt", nfins, bottom, f"{pin}_pd_g{weight}", "vss", x + 300, y + 300)
        y += 400


def build():
    sheet = Schematic()

    # add the title and the generator note
    sheet.text(0, -300, "sst_slice: one 1/30 segment of the SST driver, both pins", 0.4)
    sheet.text(0, -340, f"generated by {GENERATOR}; edit the generator, not this file")

    # place the ports
    ports = [("ipin", net) for net in ["pre", "main", "post", "sel1", "sel0"]]
    ports += [("ipin", f"pu_code{bit}") for bit in range(6, -1, -1)]
    ports += [("ipin", f"pd_code{bit}") for bit in range(6, -1, -1)]
    ports += [("iopin", net) for net in ["padp", "padn", "vdd", "vss"]]
    for index, (kind, net) in enumerate(ports):
        sheet.port(kind, 0 if kind == "ipin" else 300, -240 + 20 * index, net)

    # decode the tap select
    x = 0
    sheet.text(x, 400, "select decode, 1 fin: static after FFE load, so minimum size")
    y = 500
    y = sheet.inverter("sel0", "sel0_b", 1, 1, x, y, "rvt")
    y = sheet.inverter("sel1", "sel1_b", 1, 1, x, y, "rvt")
    y = sheet.nand2("sel0", "sel1_b", "pre_on_b", 1, 1, x, y, "dec_pre_mid")
    y = sheet.inverter("pre_on_b", "pre_on", 1, 1, x, y, "rvt")
    y = sheet.nand2("sel1", "sel0_b", "post_on_b", 1, 1, x, y, "dec_post_mid")
    y = sheet.inverter("post_on_b", "post_on", 1, 1, x, y, "rvt")
    y = sheet.nand2("pre_on_b", "post_on_b", "main_on_b", 1, 1, x, y, "dec_main_mid")
    y = sheet.inverter("main_on_b", "main_on", 1, 1, x, y, "rvt")

    # invert the pull-down code
    x = 300
    sheet.text(x, 400, "pd code complements, 1 fin: static")
    y = 500
    for bit in range(7):
        y = sheet.inverter(f"pd_code{bit}", f"pd_code{bit}_b", 1, 1, x, y, "rvt")

    # build the tap mux, data_x is the slice data and data_y its complement
    x = 600
    sheet.text(x, 400, f"tap mux: {PASS_FINS}-fin pass gates and {TRISTATE_FINS}-fin stacked tristates keep the mux4 "
                       "load near 1 fF a slice; the tristate path lags the pass gate by up to 10 ps at ss_hot")
    y = 500
    y = sheet.transmission_gate("main", "main_on", "main_on_b", "data_x", x, y, PASS_FINS)
    y = sheet.tristate("pre", "pre_on", "pre_on_b", "data_x", x, y, "xpre_top", "xpre_bot", TRISTATE_FINS)
    y = sheet.tristate("post", "post_on", "post_on_b", "data_x", x, y, "xpost_top", "xpost_bot", TRISTATE_FINS)
    y = sheet.tristate("main", "main_on", "main_on_b", "data_y", x, y, "ymain_top", "ymain_bot", TRISTATE_FINS)
    y = sheet.transmission_gate("pre", "pre_on", "pre_on_b", "data_y", x, y, PASS_FINS)
    y = sheet.transmission_gate("post", "post_on", "post_on_b", "data_y", x, y, PASS_FINS)

    # buffer the data
    x = 900
    sheet.text(x, 400, f"data buffers {FIRST_BUFFER_FINS} and 6 fins: fan-out near 5 into the 16 predriver gates "
                       "of each pin (68 fins)")
    y = 500
    y = sheet.inverter("data_x", "data_xb", FIRST_BUFFER_FINS, FIRST_BUFFER_FINS, x, y)
    y = sheet.inverter("data_xb", "drive_p", 6, 6, x, y)
    y = sheet.inverter("data_y", "data_yb", FIRST_BUFFER_FINS, FIRST_BUFFER_FINS, x, y)
    y = sheet.inverter("data_yb", "drive_n", 6, 6, x, y)

    # place both pins
    pin_side(sheet, "padp", "drive_p", 1200)
    pin_side(sheet, "padn", "drive_n", 1800)

    # load every net with its wire
    x = 2400
    sheet.text(x, 400, "local wire loads, 0.15 fF on each net")
    for index, net in enumerate(list(sheet.nets)):
        sheet.capacitor(net, x + 100 * (index % 10), 500 + 100 * (index // 10))
    return sheet


def main():
    sheet = build()
    OUTPUT.write_text("\n".join(sheet.lines) + "\n")
    counts = sheet.counts
    print(f"wrote {OUTPUT.relative_to(ROOT).as_posix()}: {counts['N']} devices, {counts['R']} resistors, "
          f"{counts['C']} capacitors, {len(sheet.nets)} nets")


if __name__ == "__main__":
    main()
