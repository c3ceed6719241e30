"""Sign-off run cost tests"""

import pytest

from bench import run_cost


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


@pytest.fixture
def run(tmp_path):
    write(tmp_path / "spec" / "blocks" / "tt" / "command.log", "zout_ohm = 51\n" + run_cost.line("blocks", "tt", 900, 500))
    write(tmp_path / "spec" / "lane" / "ss_hot" / "command.log", run_cost.line("lane", "ss_hot", 1200.4, 900, 200) + "\n")
    write(tmp_path / "spec" / "lane" / "ss_hot" / "lane.log", "ngspice output, no cost\n")
    write(tmp_path / "faults" / "post_tap_polarity" / "spec" / "blocks" / "ss_cold" / "command.log",
          run_cost.line("blocks", "ss_cold", 880, 760))
    # a line without the waiting time, as the benches wrote it before they took cores
    write(tmp_path / "faults" / "clean-1a2b3c4d.log", "run cost: blocks tt 300.0 CPU s 200.0 s wall\n")
    return tmp_path


def test_costs_by_phase(run):
    print("two benches, one fault's rerun and one clean command: each line read once, under its phase")
    rows = sorted(run_cost.collect(run))
    assert rows == [("benches", "blocks", "tt", 900.0, 500.0, 0.0), ("benches", "lane", "ss_hot", 1200.4, 900.0, 200.0),
                    ("fault clean-1a2b3c4d", "blocks", "tt", 300.0, 200.0, 0.0),
                    ("fault post_tap_polarity", "blocks", "ss_cold", 880.0, 760.0, 0.0)]


def test_summary_totals_and_longest_chain(run):
    lines = run_cost.summary(run_cost.collect(run), wall=1500)
    assert "total of benches: 2100 CPU s" in lines
    assert "total: 3280 CPU s against a budget of 14400" in lines
    print("the lane's 900 s of wall time hold 200 s of waiting for a core, so its chain is 700 s")
    assert ("longest chain: blocks ss_cold (fault post_tap_polarity), 760 s against 720 (760 s of wall time, "
            "0 s of it waiting for a core)") in lines
    assert "wall time of make test: 1500 s against 1800" in lines


def test_meter_prints_even_when_the_bench_fails(capsys):
    with pytest.raises(RuntimeError):
        with run_cost.metered("lane", "tt"):
            raise RuntimeError("ngspice failed")
    found = run_cost.read_costs(capsys.readouterr().out)
    assert len(found) == 1 and found[0][:2] == ("lane", "tt") and found[0][2] >= 0


@pytest.mark.parametrize("text", ["", "run cost: blocks tt many CPU s 3 s wall\n", "cpu_seconds = 900\n"])
def test_a_run_with_no_bench_cost_fails(tmp_path, text):
    write(tmp_path / "spec" / "blocks" / "tt" / "command.log", text)
    with pytest.raises(run_cost.CostError, match="no bench"):
        run_cost.collect(tmp_path)


def test_a_missing_run_folder_fails(tmp_path, capsys):
    assert run_cost.main([str(tmp_path / "absent")]) == 1
    assert "not a sign-off run folder" in capsys.readouterr().err
