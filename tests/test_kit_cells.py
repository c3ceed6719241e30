"""Kit cell extraction tests"""

from collections import Counter
from pathlib import Path

import numpy as np
import pytest

from bench import kit_cells, spice_env

CASES = Path(__file__).parent / "cases"
SMALL = CASES / "kit_small.sp"
LAUNCH_CELLS = ["DFFHQNx1_ASAP7_75t_R", "BUFx2_ASAP7_75t_R"]


def test_extract_converts_devices():
    print("extracting TINYx1 from the small kit netlist")
    text = kit_cells.extract(SMALL.read_text(), ["tinyx1"])
    lines = text.splitlines()

    # Devices: N prefix, no W, fins and junctions kept
    devices = [line for line in lines if line.startswith("N")]
    assert devices[0].startswith("NM0 Y N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=3 ")
    assert devices[1].startswith("NM1 Y N_M1_g VDD VDD pmos_rvt L=2e-08 nfin=2 ")
    assert "asej={7.29e-16*3}" in devices[0] and "pdej={5.4e-08+5.4e-08*2}" in devices[1]
    assert not any("W=" in line for line in lines)
    assert not any(line.startswith(("M", "+")) for line in lines)

    # Comments and continuations
    assert "$" not in text
    assert "r1 5 1 2.5" in lines
    assert "x_PM_TINYx1%A vss A N_M0_g N_M1_g PM_TINYx1%A" in lines


def test_extract_takes_children_first_and_nothing_else():
    print("checking that children come first and unused cells stay out")
    text = kit_cells.extract(SMALL.read_text(), ["TINYx1"])
    assert text.index(".subckt PM_TINYx1%A") < text.index(".subckt TINYx1")
    assert "UNUSEDx1" not in text
    assert text.count(".ends") == 2


def test_missing_cell_fails():
    with pytest.raises(KeyError):
        kit_cells.extract(SMALL.read_text(), ["NOCELLx1"])


def test_garbled_netlists_fail():
    print("checking unbalanced .subckt and .ends")
    with pytest.raises(ValueError):
        kit_cells.subcircuits(".subckt A x\nR1 x 0 1\n")
    with pytest.raises(ValueError):
        kit_cells.subcircuits(".subckt A x\n.subckt B y\n.ends\n.ends\n")
    with pytest.raises(ValueError):
        kit_cells.subcircuits("R1 x 0 1\n.ends\n")
    with pytest.raises(ValueError):
        kit_cells.extract(".subckt A x\nM1 x x 0 0 nmos_rvt L=2e-08 W=2e-08\n.ends\n", ["A"])


def test_write_cells(tmp_path):
    print("writing TINYx1 into a run folder")
    path = kit_cells.write_cells(tmp_path, ["TINYx1"], source=SMALL)
    assert path.parent == tmp_path
    assert ".subckt TINYx1 VSS VDD A Y" in path.read_text()
    with pytest.raises(FileNotFoundError):
        kit_cells.write_cells(tmp_path, ["TINYx1"], source=CASES / "nokit.sp")


def test_kit_flip_flop():
    print("extracting the lane's flip-flop from the kit netlist")
    netlist = kit_cells.kit_netlist()
    if not netlist.is_file():
        pytest.fail(f"kit netlist {netlist} is missing")
    text = kit_cells.extract(netlist.read_text(), ["DFFHQNx1_ASAP7_75t_R"])
    assert ".subckt DFFHQNx1_ASAP7_75t_R VSS VDD CLK D QN" in text
    assert text.count("nmos_rvt") == 12 and text.count("pmos_rvt") == 12


def test_spice_numbers():
    print("reading SPICE values with and without scale factors")
    assert kit_cells.spice_number("0.0689333f") == pytest.approx(6.89333e-17)
    assert kit_cells.spice_number("9.89305e-20") == pytest.approx(9.89305e-20)
    assert kit_cells.spice_number("2.5") == 2.5
    assert kit_cells.spice_number("3m") == pytest.approx(3e-3)
    assert kit_cells.spice_number("1Meg") == pytest.approx(1e6)
    assert kit_cells.spice_number("10kOhm") == pytest.approx(1e4)
    for garbled in ("", "f", "1.2.3", "{vdd}"):
        with pytest.raises(ValueError):
            kit_cells.spice_number(garbled)


def test_effective_resistances():
    print("solving a triangle of 2, 3 and 5 Ohm from each of its corners")
    conductance = np.zeros((3, 3))
    for first, second, ohms in ((0, 1, 2.0), (1, 2, 3.0), (0, 2, 5.0)):
        conductance[[first, second], [first, second]] += 1 / ohms
        conductance[first, second] -= 1 / ohms
        conductance[second, first] -= 1 / ohms
    for hub in range(3):
        resistance = kit_cells.effective_resistances(conductance, hub)
        assert resistance[0, 1] == pytest.approx(1.6) and resistance[1, 0] == pytest.approx(1.6)
        assert resistance[0, 2] == pytest.approx(2.5) and resistance[1, 2] == pytest.approx(2.1)
        assert np.allclose(np.diag(resistance), 0)


def test_reduced_cell():
    print("reducing TINYx1's network to its pin and two gate terminals")
    cells = kit_cells.subcircuits(SMALL.read_text())
    lines = kit_cells.reduced(cells, "tinyx1").splitlines()
    assert lines[0] == ".subckt TINYx1 VSS VDD A Y" and lines[-1] == ".ends"
    assert lines[1].startswith("NM0 y n_m0_g vss vss nmos_rvt L=2e-08 nfin=3 asej={7.29e-16*3} ")
    assert lines[2].startswith("NM1 y n_m1_g vdd vdd pmos_rvt L=2e-08 nfin=2 asej={7.29e-16*2} ")

    # Gates hang from the pin by 2.5 + 2.5 and 2.5 Ohm, and each capacitor sits on its nearest node
    assert lines[3:-1] == ["Rnet0 n_m0_g a 5", "Rnet1 n_m1_g a 2.5",
                           "Cnet0 a y 5.000000e-18", "Cnet1 n_m1_g vss 2.000000e-18"]


def test_reduced_cells_in_a_run_folder(tmp_path):
    print("writing TINYx1 reduced into a run folder")
    path = kit_cells.write_reduced_cells(tmp_path, ["TINYx1"], source=SMALL)
    assert path == tmp_path / "kit_cells.spice"
    text = path.read_text()
    assert text.startswith("* kit cells from kit_small.sp, parasitic networks reduced\n.subckt TINYx1 VSS VDD A Y\n")
    assert "PM_" not in text and "UNUSEDx1" not in text and "$" not in text
    with pytest.raises(FileNotFoundError, match="nokit"):
        kit_cells.write_reduced_cells(tmp_path, ["TINYx1"], source=CASES / "nokit.sp")
    with pytest.raises(KeyError, match="NOCELLx1"):
        kit_cells.write_reduced_cells(tmp_path, ["TINYx1", "NOCELLx1"], source=SMALL)


@pytest.mark.parametrize("change, error", [
    ("r2 6 1 2.5", "r2 6 vss 2.5"),
    ("r2 6 1 2.5", "r2 6 1 -2.5"),
    ("r2 6 1 2.5", "l2 6 1 1n"),
    ("c1 1 vss 0.0020f", "c1 9 vss 0.0020f"),
    (".subckt PM_TINYx1%A vss 5 6 1", ".subckt PM_TINYx1%A vss 5 6"),
    ("cc_1 Y A 0.0050f", "l_1 Y A 1n"),
])
def test_garbled_networks_fail(change, error):
    print(f"reducing TINYx1 with {change!r} made {error!r}")
    text = SMALL.read_text()
    assert change in text
    cells = kit_cells.subcircuits(text.replace(change, error))
    with pytest.raises(ValueError):
        kit_cells.reduced(cells, "tinyx1")


def test_missing_network_fails():
    cells = kit_cells.subcircuits(SMALL.read_text())
    del cells["pm_tinyx1%a"]
    with pytest.raises(KeyError, match="pm_tinyx1%a"):
        kit_cells.reduced(cells, "tinyx1")


def merged_devices(text, name):
    """Ports and fins of one converted cell by device kind, gate, drain and source, and bulk, with
    the nodes that its Rnet resistors join taken as one."""
    cell = kit_cells.subcircuits(text)[name.lower()]
    ports = [port.lower() for port in cell[0].split()[2:]]
    joined = {}

    def root(node):
        while node in joined:
            node = joined[node]
        return node

    for line in cell[1:-1]:
        if line.startswith("Rnet"):
            first, second = (root(token.lower()) for token in line.split()[1:3])
            if first != second:
                joined[first if first not in ports else second] = second if first not in ports else first
    devices = Counter()
    for line in cell[1:-1]:
        if line.startswith("N"):
            drain, gate, source, bulk = (root(token.lower()) for token in line.split()[1:5])
            devices[(line.split()[5], gate, frozenset((drain, source)), bulk)] += \
                int(kit_cells.FINS.search(line).group(1))
    return ports, devices


def same_circuit(first, second):
    """Whether the internal nets of two cells can be renamed so that their devices agree, ports held."""
    ports, devices = first
    other_ports, other_devices = second
    if sorted(ports) != sorted(other_ports):
        return False

    def nets(found, pins):
        return sorted({node for key in found for node in (key[1], *key[2], key[3])} - set(pins))

    internal, other_internal = nets(devices, ports), nets(other_devices, other_ports)
    if len(internal) != len(other_internal):
        return False

    def fits(names):
        for (kind, gate, channel, bulk), fins in devices.items():
            nodes = (gate, *channel, bulk)
            if all(node in names for node in nodes):
                key = (kind, names[gate], frozenset(names[node] for node in channel), names[bulk])
                if other_devices.get(key) != fins:
                    return False
        return True

    def search(names, left, free):
        if not left:
            return sum(devices.values()) == sum(other_devices.values())
        return any(search(names | {left[0]: net}, left[1:], free - {net})
                   for net in sorted(free) if fits(names | {left[0]: net}))

    return search({port: port for port in ports}, internal, set(other_internal))


def test_kit_launch_cells_reduced(tmp_path):
    print("reducing the lane's flip-flop and buffer and checking them against the kit's schematic netlist")
    extracted_path = kit_cells.kit_netlist()
    schematic_path = extracted_path.with_suffix(".cdl")
    for path in (extracted_path, schematic_path):
        if not path.is_file():
            pytest.fail(f"kit netlist {path} is missing")
    reduced = kit_cells.write_reduced_cells(tmp_path, LAUNCH_CELLS).read_text()
    extracted = kit_cells.subcircuits(extracted_path.read_text())
    schematic_cells = kit_cells.subcircuits(schematic_path.read_text())
    schematic_text = "\n".join(line for name in LAUNCH_CELLS
                               for line in kit_cells.convert(schematic_cells[name.lower()]))

    # The extracted port order, which the schematic netlist does not share
    assert ".subckt DFFHQNx1_ASAP7_75t_R VSS VDD CLK D QN" in reduced
    assert ".subckt BUFx2_ASAP7_75t_R VSS VDD A Y" in reduced
    assert schematic_cells["dffhqnx1_asap7_75t_r"][0] == ".SUBCKT DFFHQNx1_ASAP7_75t_R CLK D QN VDD VSS"

    # The schematic's circuit once the kept resistors are shorted
    for name in LAUNCH_CELLS:
        assert same_circuit(merged_devices(reduced, name), merged_devices(schematic_text, name)), name
    assert not same_circuit(merged_devices(reduced, LAUNCH_CELLS[0]),
                            merged_devices(schematic_text.replace("MM4 MH clkn pd1", "MM4 MH clkb pd1"),
                                           LAUNCH_CELLS[0]))

    # All of the extracted capacitance, and no network left
    for name in LAUNCH_CELLS:
        lines = extracted[name.lower()][1:-1]
        networks = [kit_cells.instance_cell(line) for line in lines if line[0] in "xX"]
        lines += [line for network in networks for line in extracted[network][1:-1]]
        total = sum(kit_cells.spice_number(line.split()[3]) for line in lines if line[0] in "cC")
        kept = kit_cells.subcircuits(reduced)[name.lower()]
        assert sum(float(line.split()[3]) for line in kept if line.startswith("Cnet")) == pytest.approx(total, rel=1e-5)
    assert {line[0] for line in reduced.splitlines()[1:] if line} == {".", "N", "R", "C"}


def test_reduced_cells_need_the_kit(monkeypatch, tmp_path):
    print("writing reduced cells without PDK_ROOT and under a made-up kit")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice_env.KitError, match="PDK_ROOT"):
        kit_cells.write_reduced_cells(tmp_path, LAUNCH_CELLS)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(FileNotFoundError, match="nokit"):
        kit_cells.write_reduced_cells(tmp_path, LAUNCH_CELLS)
    assert not (tmp_path / "kit_cells.spice").exists()
