"""Kit cell extraction tests"""

from pathlib import Path

import pytest

from bench import kit_cells

CASES = Path(__file__).parent / "cases"
SMALL = CASES / "kit_small.sp"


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
