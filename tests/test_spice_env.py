"""Kit path tests"""

import pytest

from bench import kit_cells, spice_env


@pytest.mark.parametrize("value", [None, "", "  "])
def test_unset_kit_path_fails(monkeypatch, tmp_path, value):
    print(f"reading the kit's folder with PDK_ROOT {value!r}")
    if value is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", value)
    with pytest.raises(spice_env.KitError, match="PDK_ROOT is not set"):
        spice_env.pdk_root()
    with pytest.raises(spice_env.KitError, match="PDK_ROOT"):
        spice_env.header("tt")
    with pytest.raises(spice_env.KitError, match="PDK_ROOT"):
        spice_env.write_spiceinit(tmp_path)
    assert not (tmp_path / ".spiceinit").exists()
    with pytest.raises(spice_env.KitError, match="PDK_ROOT"):
        kit_cells.write_cells(tmp_path, ["DFFHQNx1_ASAP7_75t_R"])
    assert not (tmp_path / "kit_cells.spice").exists()


def test_an_unset_kit_path_stops_a_bench(monkeypatch, tmp_path):
    print("checking that the bench environment refuses to write a header without PDK_ROOT")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SPICE_USERINIT_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(RuntimeError, match="PDK_ROOT"):
        spice_env.environment(tmp_path / "run")


def test_kit_path_follows_the_environment(monkeypatch, tmp_path):
    print("writing the header, .spiceinit and kit netlist path from a made-up PDK_ROOT")
    kit = tmp_path / "nokit"
    monkeypatch.setenv("PDK_ROOT", str(kit))
    assert spice_env.pdk_root() == kit

    # models of the corner's process, and the OSDI library
    assert f".include {kit}/asap7/models/ngspice/7nm_TT.pm" in spice_env.header("tt").splitlines()
    assert f".include {kit}/asap7/models/ngspice/7nm_SS.pm" in spice_env.header("ss_hot").splitlines()
    spice_env.write_spiceinit(tmp_path)
    assert f"osdi {kit}/asap7/models/osdi/bsimcmg.osdi" in (tmp_path / ".spiceinit").read_text().splitlines()

    # kit cells, which are missing under the made-up folder
    assert kit_cells.kit_netlist() == kit / "asap7" / "netlist" / "asap7sc7p5t_28_R.sp"
    with pytest.raises(FileNotFoundError, match="nokit"):
        kit_cells.write_cells(tmp_path, ["DFFHQNx1_ASAP7_75t_R"])
