# ============================================================================
# test_bench_cost.py : run time of each bench from its run folders
# ============================================================================
import os

import pytest

import bench_cost


def write_run(folder, start, stop):
    folder.mkdir(parents=True)
    for name, moment in (("run.sp", start), ("run.log", stop)):
        path = folder / name
        path.write_text("x\n")
        os.utime(path, (moment, moment))


def test_minutes_add_up_over_runs_and_benches(tmp_path):
    write_run(tmp_path / "dco" / "spec" / "startup" / "tt", 1000, 1300)
    write_run(tmp_path / "dco" / "spec" / "startup" / "ss_cold", 1000, 1600)
    write_run(tmp_path / "dco" / "spec" / "channel" / "tt", 2000, 2060)
    write_run(tmp_path / "dco" / "faults" / "shared_clock", 0, 120)
    table = bench_cost.costs(tmp_path)
    assert table["dco", "startup"] == (2, pytest.approx(15.0))
    assert table["dco", "channel"] == (1, pytest.approx(1.0))
    assert table["dco", "faults"] == (1, pytest.approx(2.0))


def test_sim_folders_are_not_counted(tmp_path):
    write_run(tmp_path / "dco" / "spec" / "startup" / "tt", 0, 60)
    write_run(tmp_path / "dco.sim.startup" / "spec" / "startup" / "tt", 0, 6000)
    assert list(bench_cost.costs(tmp_path)) == [("dco", "startup")]


def test_run_with_one_file_fails(tmp_path):
    folder = tmp_path / "dco" / "spec" / "startup" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("x\n")
    with pytest.raises(bench_cost.MeasurementError, match="no run time"):
        bench_cost.costs(tmp_path)


def test_missing_run_fails(tmp_path, capsys):
    assert bench_cost.main([str(tmp_path / "nothing")]) == 1
    assert "error" in capsys.readouterr().err
