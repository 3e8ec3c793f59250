import shutil
from pathlib import Path

import pytest

import logic_bench

CASES = Path(__file__).resolve().parent / "cases"


def test_checks_and_failures_of_a_run():
    assert logic_bench.parse_result((CASES / "logic_bench_run.log").read_text()) == (5179, 2)


def test_incomplete_or_inconsistent_run_fails():
    text = (CASES / "logic_bench_run.log").read_text()
    for broken in (
        text.replace("failures = 2", ""),
        text.replace("logic testbench: 5179 checks", ""),
        text.replace("5179 checks", "0 checks"),
        text.replace("failures = 2", "failures = 0"),
        text + "failures = 2\n",
        "",
    ):
        with pytest.raises(logic_bench.BenchError):
            logic_bench.parse_result(broken)


@pytest.mark.skipif(shutil.which("iverilog") is None or shutil.which("yosys") is None,
                    reason="needs Icarus and Yosys")
def test_testbench_that_does_not_compile_exits_non_zero(tmp_path, monkeypatch, capsys):
    broken = tmp_path / "broken_tb.sv"
    broken.write_text("module basim_logic_tb;\n  initial $display(\"failures = 0\")\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic_bench, "TESTBENCH", broken)
    assert logic_bench.main() != 0
    assert "failures" not in capsys.readouterr().out
