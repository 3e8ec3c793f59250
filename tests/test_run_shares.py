import os

import pytest

import run_shares


def make_run(top, parts, start, end):
    folder = top.joinpath(*parts)
    folder.mkdir(parents=True)
    command = folder / "run.log.cmd"
    log = folder / "run.log"
    command.write_text("ngspice -b run.sp\n")
    log.write_text("done\n")
    os.utime(command, (start, start))
    os.utime(log, (end, end))


def test_runs_add_up_by_bench(tmp_path):
    make_run(tmp_path, ["basim", "spec", "ramp", "tt"], 1000, 1000 + 240)
    make_run(tmp_path, ["basim", "spec", "ramp", "slow"], 1000, 1000 + 360)
    make_run(tmp_path, ["basim", "spec", "cmp", "tt_sample_1"], 2000, 2000 + 6)
    totals = run_shares.shares(tmp_path)
    assert totals[("basim", "spec", "ramp")] == pytest.approx((10.0, 2))
    assert totals[("basim", "spec", "cmp")] == pytest.approx((0.1, 1))


def test_empty_folder_fails(tmp_path):
    with pytest.raises(ValueError):
        run_shares.shares(tmp_path)


def test_shallow_run_folder_fails(tmp_path):
    make_run(tmp_path, ["loose"], 1000, 1060)
    with pytest.raises(ValueError):
        run_shares.shares(tmp_path)


def test_command_bench_counts(tmp_path):
    folder = tmp_path / "basim" / "spec" / "trim" / "tt"
    folder.mkdir(parents=True)
    command = folder / "command.log.cmd"
    log = folder / "command.log"
    command.write_text("python3 scripts/trim_bench.py\n")
    log.write_text("done\n")
    os.utime(command, (1000, 1000))
    os.utime(log, (1180, 1180))
    assert run_shares.shares(tmp_path)[("basim", "spec", "trim")] == pytest.approx((3.0, 1))


def test_side_by_side_runs_count_their_cpu(tmp_path):
    folder = tmp_path / "basim" / "spec" / "trim" / "slow"
    folder.mkdir(parents=True)
    command = folder / "command.log.cmd"
    command.write_text("python3 scripts/trim_bench.py\n")
    (folder / "command.log").write_text("done\n")
    (folder / "cpu_seconds").write_text("600.0\n")
    os.utime(command, (1000, 1000))
    os.utime(folder / "command.log", (1300, 1300))
    assert run_shares.shares(tmp_path)[("basim", "spec", "trim")] == pytest.approx((10.0, 1))


def test_garbled_cpu_file_fails(tmp_path):
    folder = tmp_path / "basim" / "spec" / "trim" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log.cmd").write_text("python3 scripts/trim_bench.py\n")
    (folder / "cpu_seconds").write_text("ten minutes\n")
    with pytest.raises(ValueError, match="not a number"):
        run_shares.shares(tmp_path)
