import os

import pytest

from tools.run_times import markdown, run_cpu, table


def make_run(top, bench, point, start, end, log="", post=""):
    folder = top / "spec" / bench / point
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("ngspice -b run.sp\n")
    (folder / "run.log").write_text(log)
    (folder / "post.log").write_text(post)
    os.utime(folder / "run.log.cmd", (start, start))
    os.utime(folder / "run.log", (end - 1, end - 1))
    os.utime(folder / "post.log", (end, end))
    return folder


def test_cpu_and_wall_by_bench(tmp_path):
    make_run(tmp_path, "modulator", "tt", 1000, 1650, post="bs_mean = 0.25\n650 s CPU in the simulations\n")
    make_run(tmp_path, "modulator", "ff_hot", 1000, 1700, post="712 s CPU in the simulations\n")
    make_run(tmp_path, "trim", "tt_seed_1", 2000, 2300, log="worst point; 280 s wall, 410 s CPU in the simulations\n")
    rows = {row["bench"]: row for row in table(tmp_path)}
    assert rows["spec/modulator"]["runs"] == 2
    assert rows["spec/modulator"]["cpu_s"] == pytest.approx(1362)
    assert rows["spec/modulator"]["wall_s"] == pytest.approx(1350)
    assert rows["spec/modulator"]["longest_s"] == pytest.approx(700)
    assert rows["spec/trim"]["cpu_s"] == pytest.approx(410)


def test_largest_bench_first_in_either_order(tmp_path):
    make_run(tmp_path, "alpha", "tt", 0, 10, post="10 s CPU in the simulations\n")
    make_run(tmp_path, "beta", "tt", 0, 900, post="900 s CPU in the simulations\n")
    lines = markdown(table(tmp_path)).splitlines()
    assert lines[2].startswith("| spec/beta |") and lines[3].startswith("| spec/alpha |")
    other = tmp_path / "other"
    make_run(other, "alpha", "tt", 0, 900, post="900 s CPU in the simulations\n")
    make_run(other, "beta", "tt", 0, 10, post="10 s CPU in the simulations\n")
    lines = markdown(table(other)).splitlines()
    assert lines[2].startswith("| spec/alpha |") and lines[3].startswith("| spec/beta |")


def test_run_without_simulations_is_listed(tmp_path):
    make_run(tmp_path, "trim_flow", "tt", 0, 120, log="route_violations = 0\n")
    (row,) = table(tmp_path)
    assert row["without_cpu"] == 1 and row["cpu_s"] == 0 and row["wall_s"] == pytest.approx(120)
    assert "(1 runs print none)" in markdown([row])


def test_garbled_or_doubled_line_fails(tmp_path):
    folder = make_run(tmp_path, "noise", "tt", 0, 5, post="many s CPU in the simulations\n")
    with pytest.raises(ValueError, match="cannot read"):
        run_cpu(folder)
    (folder / "post.log").write_text("3 s CPU in the simulations\n4 s CPU in the simulations\n")
    with pytest.raises(ValueError, match="2 CPU lines"):
        run_cpu(folder)


def test_empty_tree_fails(tmp_path):
    with pytest.raises(ValueError, match="no run folders"):
        table(tmp_path)


def test_command_bench_folder(tmp_path):
    folder = tmp_path / "spec" / "model_sndr" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log.cmd").write_text("python3 bench/model_sndr.py\n")
    (folder / "command.log").write_text("sndr_db = 85.5\n150 s CPU in the simulations\n")
    os.utime(folder / "command.log.cmd", (100, 100))
    os.utime(folder / "command.log", (176, 176))
    (row,) = table(tmp_path)
    assert row["bench"] == "spec/model_sndr" and row["cpu_s"] == pytest.approx(150)
    assert row["wall_s"] == pytest.approx(76)
