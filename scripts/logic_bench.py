#!/usr/bin/env python3
"""Logic testbench and reset test on the RTL and on the kit-cell netlist."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELL_MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"

MODEL = ROOT / "model" / "basim_stage.sv"
RTL = ROOT / "logic" / "basim_logic.sv"
TESTBENCH = ROOT / "logic" / "tb" / "basim_logic_tb.sv"
RESET_TEST = ROOT / "logic" / "tb" / "basim_logic_reset_tb.sv"
PARAMETERS = ROOT / "logic" / "tb" / "ideal_stage.txt"


class BenchError(Exception):
    pass


def parse_result(text):
    """Return (checks, failures) from the log of one run; raise if the log is not complete."""
    failures = re.findall(r"^failures = (\d+)\s*$", text, re.MULTILINE)
    checks = re.findall(r"^[a-z ]+: (\d+) checks\s*$", text, re.MULTILINE)
    if len(failures) != 1 or len(checks) != 1:
        raise BenchError("the run did not finish with one check count and one failure count")
    checks, failures = int(checks[0]), int(failures[0])
    if checks == 0:
        raise BenchError("the run made no check")
    listed = len(re.findall(r"^FAIL ", text, re.MULTILINE))
    if listed != failures:
        raise BenchError(f"the run counts {failures} failures but lists {listed}")
    return checks, failures


def run(command, log, cwd):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    return Path(log).read_text()


def synthesise(work):
    netlist = work / "basim_logic_cells.v"
    script = f"script logic/synth.ys; write_verilog -noattr {netlist}"
    environment = dict(os.environ, TMPDIR="/tmp")
    with open(work / "synth.log", "w") as handle:
        result = subprocess.run(["yosys", "-q", "-p", script], cwd=ROOT, env=environment,
                                stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0 or not netlist.exists():
        raise BenchError(f"synthesis failed, see {work / 'synth.log'}")
    return netlist


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "bench")).resolve()
    work.mkdir(parents=True, exist_ok=True)

    try:
        netlist = synthesise(work)
        views = {
            "rtl": [RTL],
            "gates": [netlist, CELL_MODELS / "sg13g2_stdcell.v", CELL_MODELS / "sg13g2_udp.v"],
        }
        benches = {
            "bench": ([MODEL, TESTBENCH], [f"+params={PARAMETERS}"]),
            "reset": ([RESET_TEST], []),
        }

        total = 0
        for bench, (sources, arguments) in benches.items():
            for view, design in views.items():
                name = f"{bench}_{view}"
                image = work / f"{name}.vvp"
                files = [str(path) for path in sources[:-1] + design + sources[-1:]]
                run(["iverilog", "-g2012", "-o", str(image)] + files,
                    work / f"{name}.compile.log", work)
                text = run(["vvp", "-n", str(image)] + arguments, work / f"{name}.log", work)
                checks, failures = parse_result(text)
                print(f"{name}: {checks} checks, {failures} failed")
                # sign-off reads any "name = number" as a figure, so no '=' is echoed
                for line in text.splitlines():
                    if line.startswith("FAIL "):
                        print(f"  {name} {line.replace('=', ':')}")
                total += failures
    except (BenchError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    print(f"failures = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
