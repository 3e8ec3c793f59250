#!/usr/bin/env python3
"""Fills the datasheet template with the figures of one sign-off build."""

import argparse
import csv
import glob
import json
import math
import os
import re
import sys
import tomllib

import numpy as np

CORNERS = ("tt", "slow", "fast")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("schematic", "layout", "model", "configured")
EXTRACTED_MARK = re.compile(r"^\* (\w+), extracted by", re.M)

# Benches whose run folders hold no cells: what they simulate is fixed by the bench.
BENCH_SOURCES = {"model": "model, against the extracted basim_core with other blocks schematic",
                 "logic": "RTL and kit-cell netlist in Icarus", "flow": "routed logic"}


class DatasheetError(RuntimeError):
    pass


# configuration

def load_config(path):
    """Rows of a sign-off configuration and its includes, each tagged with the file it came from."""
    if not os.path.isfile(path):
        raise DatasheetError(f"no configuration {path}")
    with open(path, "rb") as handle:
        try:
            data = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{path}: {error}") from None
    rows = []
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        rows += load_config(os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(path))), include))
    for row in data.get("spec", []):
        rows.append(dict(row, source_file=os.path.basename(path)))
    return rows


def limit_text(row):
    unit = row.get("unit", "")
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{number(low)} to {number(high)} {unit}"
    elif high is not None:
        text = f"at most {number(high)} {unit}"
    elif low is not None:
        text = f"at least {number(low)} {unit}"
    else:
        raise DatasheetError(f"row {row['name']} has no limit")
    if row.get("statistic"):
        text = f"{row['statistic']} {text}"
    return text.strip()


# sign-off results

def number(value):
    """A figure with four significant digits and no exponent."""
    if float(value).is_integer() and abs(value) < 1e6:
        return str(int(value))
    return np.format_float_positional(float(value), precision=4, unique=False, fractional=False, trim="-")


def parse_where(where):
    """Corner, condition and statistic of a sign-off place such as 'slow temp=85'."""
    text, _, statistic = where.partition(",")
    corner, *conditions = text.split()
    if corner not in CORNERS:
        raise DatasheetError(f"unknown corner in '{where}'")
    words = []
    for condition in conditions:
        name, equals, value = condition.partition("=")
        try:
            amount = float(value)
        except ValueError:
            raise DatasheetError(f"cannot read '{condition}' in '{where}'") from None
        if not equals:
            raise DatasheetError(f"cannot read '{condition}' in '{where}'")
        if name == "temp":
            words.append(f"{number(amount)} C")
        elif name == "fsample":
            words.append(f"{number(amount / 1e6)} MS/s")
        elif name == "vdd":
            words.append(f"{number(amount)} V")
        else:
            words.append(f"{name} {number(amount)}")
    statistic = statistic.strip()
    if statistic:
        match = re.fullmatch(r"(\w+) of (\d+) samples", statistic)
        if not match:
            raise DatasheetError(f"cannot read '{statistic}' in '{where}'")
        words.append(f"{match.group(1)} of {match.group(2)} seeds")
    return corner, ", ".join(words), bool(statistic)


def read_values(path):
    """Figures of values.csv by row, in file order: (where, value, unit, netlist)."""
    if not os.path.isfile(path):
        raise DatasheetError(f"no {path}")
    found = {}
    seen = set()
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise DatasheetError(f"{path}: header {header} is not {','.join(VALUES_HEADER)}")
        for number_, fields in enumerate(reader, start=2):
            if not fields:
                continue
            if len(fields) != len(VALUES_HEADER):
                raise DatasheetError(f"{path}:{number_}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
            name, where, text, unit, netlist = fields
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{path}:{number_}: {name} at {where} reads '{text}'") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{number_}: {name} at {where} reads '{text}'")
            if netlist not in NETLISTS:
                raise DatasheetError(f"{path}:{number_}: unknown netlist '{netlist}'")
            if (name, where) in seen:
                raise DatasheetError(f"{path}:{number_}: {name} at {where} given twice")
            seen.add((name, where))
            parse_where(where)
            found.setdefault(name, []).append((where, value, unit, netlist))
    return found


def read_report(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"no {path}")
    try:
        with open(path) as handle:
            report = json.load(handle)
        spec = report["checks"]["spec"]
        items = {item["name"]: item for item in spec["items"]}
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: cannot read the spec check ({error})") from None
    stretch = {}
    for note in spec.get("notes", []):
        match = re.match(r"stretch row (\w+), ([^:]+)", note)
        if match:
            stretch[match.group(1)] = match.group(2)
    return report, items, stretch


def run_folders(bench_folder, where):
    """Run folders of one place: 'slow temp=85' is slow_temp_85, a statistic takes every sample."""
    text, _, statistic = where.partition(",")
    if statistic:
        return sorted(glob.glob(os.path.join(bench_folder, text.strip() + "_sample_*")))
    folder = os.path.join(bench_folder, re.sub(r"[ =]", "_", text.strip()))
    return [folder] if os.path.isdir(folder) else []


def netlist_source(build, bench, where, netlist):
    """What a figure was simulated on, from the cells that sign-off wrote into its run folders.

    Sign-off calls every run "schematic" while any block in it is schematic, so the cells
    show whether the drawn core ran extracted.
    """
    if netlist == "layout":
        return "extracted layout"
    if netlist == "model" or bench in BENCH_SOURCES:
        return BENCH_SOURCES.get(bench, "model")
    folders = run_folders(os.path.join(build, "spec", bench), where)
    if not folders:
        raise DatasheetError(f"no run folder of {bench} at {where} in {build}")
    kinds = set()
    for folder in folders:
        path = os.path.join(folder, "cells.spice")
        if not os.path.isfile(path):
            raise DatasheetError(f"no {path}, so the netlist of {bench} at {where} is unknown")
        extracted = EXTRACTED_MARK.findall(open(path).read())
        kinds.add(", ".join(sorted(extracted)))
    if len(kinds) != 1:
        raise DatasheetError(f"the runs of {bench} at {where} simulate different netlists")
    extracted = kinds.pop()
    return f"extracted {extracted}, other blocks schematic" if extracted else "schematic"


# tables

class Row:
    """One row of a configuration with its figures and status in one build."""

    def __init__(self, config, values, item, stretch_status, build, report):
        self.name = config["name"]
        self.config = config
        self.bench = config["figure"].split(".")[0]
        self.values = values
        self.stretch = bool(config.get("stretch"))
        if self.stretch:
            self.status = stretch_status
        elif item is None:
            raise DatasheetError(f"row {self.name} is not in the report")
        else:
            self.status = item.get("status")
        self.item = item
        self.sources = set()
        for where, _, unit, netlist in values:
            if unit != config.get("unit", ""):
                raise DatasheetError(f"row {self.name} at {where} in {unit}, the configuration says "
                                     f"{config.get('unit', '')}")
            self.sources.add(netlist_source(build, self.bench, where, netlist))
        if values and self.status is None:
            raise DatasheetError(f"stretch row {self.name} has figures but no status in the report")
        if not values and self.status == "pass":
            raise DatasheetError(f"row {self.name} passed with no figure")
        figures = report.get("figures", {})
        self.worst = figures.get(f"spec.{self.name}", figures.get(f"spec.{self.name}.schematic"))
        self.met_with_schematic = any(other.get("name") == f"{self.name}/schematic" and other.get("status") == "pass"
                                      for other in report["checks"]["spec"]["items"])

    @property
    def run(self):
        return bool(self.values)

    def status_text(self):
        if not self.run:
            return "not run in this run"
        if self.stretch:
            word = "unmet" if self.status.startswith("missed") else "met" if self.status.startswith("met") else None
            if word is None:
                raise DatasheetError(f"stretch row {self.name}: cannot read '{self.status}'")
            return f"stretch, {word}"
        if self.status == "pass":
            return "met"
        if self.met_with_schematic:
            return "met, open while blocks are undrawn"
        if self.item.get("pending"):
            return "unmet"
        return "failed"

    def lines(self):
        """Table lines, one for each condition: label and the figure at each corner."""
        if not self.values:
            return [(self.name, {corner: "not run" for corner in CORNERS})]
        lines = {}
        for where, value, _, _ in self.values:
            corner, condition, _ = parse_where(where)
            cells = lines.setdefault(condition, {})
            if corner in cells:
                raise DatasheetError(f"row {self.name} has two figures at {corner} {condition}")
            cells[corner] = number(value)
        found = []
        for condition, cells in lines.items():
            label = f"{self.name}, {condition}" if condition else self.name
            found.append((label, {corner: cells.get(corner, "") for corner in CORNERS}))
        return found


def gather(build, config_rows):
    values = read_values(os.path.join(build, "spec", "values.csv"))
    report, items, stretch = read_report(os.path.join(build, "report.json"))
    names = {row["name"] for row in config_rows}
    unknown = sorted(set(values) - names)
    if unknown:
        raise DatasheetError(f"{build}: rows {', '.join(unknown)} are not in the configuration")
    rows = [Row(config, values.get(config["name"], []), items.get(config["name"]),
                stretch.get(config["name"]), build, report) for config in config_rows]
    return report, rows


def list_table(header, body, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header] + body:
        for index, cell in enumerate(cells):
            lines.append((("   * - " if index == 0 else "     - ") + cell).rstrip())
    return "\n".join(lines)


def rows_table(rows):
    body = []
    for row in rows:
        source = "; ".join(sorted(row.sources)) if row.sources else ""
        for index, (label, cells) in enumerate(row.lines()):
            first = index == 0
            body.append([
                f"``{label}``",
                limit_text(row.config) if first else "",
                cells["tt"], cells["slow"], cells["fast"],
                row.bench if first else "",
                source if first else "",
                row.status_text() if first else "",
            ])
    return list_table(["Row", "Limit", "tt", "slow", "fast", "Testbench", "Simulated on", "Status"],
                      body, [16, 14, 9, 9, 9, 8, 17, 10])


def open_rows_text(rows):
    """Unmet and unrun rows, each with its worst figure and the reason recorded for it."""
    lines = []
    for row in rows:
        status = row.status_text()
        if status in ("met", "stretch, met"):
            continue
        reason = (row.item or {}).get("pending", "")
        kind = "stretch row" if row.stretch else "row"
        if not row.run:
            text = f"The {kind} ``{row.name}`` was not run in this run."
        else:
            if row.worst is None:
                raise DatasheetError(f"the report gives no figure of row {row.name}")
            places = [where for where, value, _, _ in row.values if value == row.worst]
            if not places:
                raise DatasheetError(f"row {row.name}: the report's figure {row.worst} is not in values.csv")
            unit = row.config.get("unit", "")
            corner, condition, _ = parse_where(places[0])
            place = f"{corner}, {condition}" if condition else corner
            figure = f"{number(row.worst)} {unit} at {place}, against {limit_text(row.config)}"
            if status.startswith("met, open"):
                text = f"The {kind} ``{row.name}`` is met ({figure}) but stays open."
            else:
                text = f"The {kind} ``{row.name}`` is not met: {figure}."
        if reason:
            text += f" Recorded reason: {reason}."
        lines.append(f"* {text}")
    return "\n".join(lines) if lines else "Every row of this run is met."


def checks_table(report):
    body = []
    for name in ("drc", "lvs", "pex"):
        check = report["checks"].get(name)
        if check is None:
            raise DatasheetError(f"the report has no {name} check")
        text = "; ".join(item.get("text", "") for item in check.get("items", []))
        body.append([name.upper() if name != "pex" else "extraction", check.get("status", ""), text])
    return list_table(["Check", "Status", "Result"], body, [15, 10, 75])


def verdict_text(stage_report, core_report):
    verdicts = []
    for report in (stage_report, core_report):
        verdict = report.get("verdict")
        if verdict not in ("PASS", "OPEN", "FAIL", "PARTIAL"):
            raise DatasheetError(f"the report's verdict is {verdict}")
        verdicts.append(verdict)
    text = f"Sign-off reports the stage as {verdicts[0]} and the drawn core as {verdicts[1]}."
    if "OPEN" in verdicts:
        text += " OPEN means that every failing row is on the project's pending list, with its reason."
    return text


# template

def fill(template, fields):
    def replace(match):
        key = match.group(1)
        if key not in fields:
            raise DatasheetError(f"the template asks for @{key}@, which the generator does not make")
        return fields[key]
    return re.sub(r"@([A-Z_]+)@", replace, template)


def generate(build, template, output, run, noise_run=None, config="signoff/basim.toml",
             core_config="signoff/basim_core.toml"):
    """Write the datasheet from the template and one sign-off build, or raise DatasheetError."""
    if not run.strip() or re.search(r"commit\s*$", run):
        raise DatasheetError(f"the run '{run}' names no commit")
    stage_report, stage = gather(os.path.join(build, "basim"), load_config(config))
    core_report, core = gather(os.path.join(build, "basim_core"), load_config(core_config))
    specification = [row for row in stage if row.config["source_file"].endswith(".limits.toml")]
    own = [row for row in stage if not row.config["source_file"].endswith(".limits.toml")]
    model_ran = os.path.isdir(os.path.join(build, "basim", "spec", "model"))
    fields = {
        "GENERATED": (f".. Generated by scripts/datasheet.py from {template} and the\n"
                      f".. sign-off build of the {run}. Edit the template, not this file."),
        "RUN": run,
        "NOISE_RUN": noise_run or f"noise testbench at tt of the {run}",
        "VERDICTS": verdict_text(stage_report, core_report),
        "SPECIFICATION_TABLE": rows_table(specification),
        "PROJECT_TABLE": rows_table(own),
        "CORE_TABLE": rows_table(core),
        "CORE_CHECKS": checks_table(core_report),
        "OPEN_ROWS": open_rows_text(stage + core),
        "MODEL_SPECTRUM": (".. image:: datasheet_model.png\n   :alt: spectrum of the model testbench\n\n"
                           "A tone of 127 cycles in 4096 conversions at -0.5 dBFS through the model of "
                           "the stage, with its parameters from the model testbench's block runs at tt, "
                           "seeded samples of the input-referred noise and an ideal 9-bit backend. "
                           f"The ``model_sndr`` row gives its SNDR. From the {run}. It comes from the "
                           "model, not from transistors."
                           if model_ran else
                           "The model testbench did not run in this run, so there is no spectrum yet."),
    }
    if not os.path.isfile(template):
        raise DatasheetError(f"no template {template}")
    with open(template) as handle:
        text = fill(handle.read(), fields)
    folder = os.path.dirname(os.path.abspath(output))
    for image in re.findall(r"^\.\. image:: (\S+)", text, re.M):
        if not os.path.isfile(os.path.join(folder, image)):
            raise DatasheetError(f"the datasheet shows {image}, which is not in {folder}")
    with open(output, "w") as handle:
        handle.write(text)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("build", help="sign-off build folder, such as build/signoff")
    parser.add_argument("template")
    parser.add_argument("output")
    parser.add_argument("--run", required=True, help="the run, as the datasheet names it")
    parser.add_argument("--noise-run", help="the run of the noise plot, if not the noise testbench of --run")
    parser.add_argument("--config", default="signoff/basim.toml")
    parser.add_argument("--core-config", default="signoff/basim_core.toml")
    args = parser.parse_args(argv)
    try:
        generate(args.build, args.template, args.output, args.run, args.noise_run, args.config, args.core_config)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
