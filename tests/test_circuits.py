"""Rules every hand-written circuit keeps: transistors and kit passives only, junction areas on every MOS."""

import glob
import os
import re

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CIRCUITS = sorted(glob.glob(os.path.join(ROOT, "circuits", "*.sp")))
BLOCKS = ["basim_sampler", "basim_core", "basim_ota", "basim_subadc", "basim_phases", "basim_mdac"]


def statements(path):
    """Logical lines (continuations joined, comments dropped) with their first line number."""
    joined = []
    with open(path) as handle:
        for number, raw in enumerate(handle, start=1):
            line = raw.split(";")[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.startswith("+") and joined:
                joined[-1][1] += " " + line[1:]
            else:
                joined.append([number, line.strip()])
    return joined


def test_every_block_has_its_file():
    names = {os.path.basename(path)[:-3] for path in CIRCUITS}
    assert set(BLOCKS) <= names


@pytest.mark.parametrize("path", CIRCUITS, ids=os.path.basename)
def test_no_ideal_elements(path):
    for number, line in statements(path):
        first = line.split()[0].lower()
        assert first[0] not in "sbefghvilr", f"{os.path.basename(path)}:{number}: ideal or non-kit element {first}"


@pytest.mark.parametrize("path", CIRCUITS, ids=os.path.basename)
def test_mos_junction_areas(path):
    for number, line in statements(path):
        fields = line.lower().split()
        if fields[0].startswith("x") and any(model in fields for model in ("sg13_lv_nmos", "sg13_lv_pmos")):
            given = {field.split("=")[0] for field in fields if "=" in field}
            missing = {"ad", "as", "pd", "ps"} - given
            assert not missing, f"{os.path.basename(path)}:{number}: no {', '.join(sorted(missing))}"


@pytest.mark.parametrize("path", CIRCUITS, ids=os.path.basename)
def test_only_kit_devices(path):
    allowed = {"sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rppd"}
    local = set()
    for _, line in statements(path):
        if line.lower().startswith(".subckt"):
            local.add(line.split()[1].lower())
    for path_other in CIRCUITS:
        for _, line in statements(path_other):
            if line.lower().startswith(".subckt"):
                local.add(line.split()[1].lower())
    for number, line in statements(path):
        fields = line.split()
        if not fields[0].lower().startswith("x"):
            continue
        names = [field for field in fields[1:] if "=" not in field]
        model = names[-1].lower()
        assert model in allowed or model in local or model == "basim_logic", \
            f"{os.path.basename(path)}:{number}: {model} is neither a kit device nor a project block"


def test_plain_capacitors_carry_their_estimate():
    for path in CIRCUITS:
        with open(path) as handle:
            for number, raw in enumerate(handle, start=1):
                if re.match(r"^\s*c\w*\s", raw, re.IGNORECASE):
                    assert ";" in raw, f"{os.path.basename(path)}:{number}: estimated load without its formula"
