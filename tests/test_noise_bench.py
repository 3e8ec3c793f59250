"""The noise testbench names every device of the amplifier and of the next stage in its parts."""

import os
import re

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NOISE = os.path.join(ROOT, "benches", "noise.sp")
OTA = os.path.join(ROOT, "circuits", "basim_ota.sp")
NEXT = os.path.join(ROOT, "benches", "next_stage.sp")
KINDS = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd")


def devices(text, subckt):
    """Instance names by kind (MOS and rppd) inside one subcircuit."""
    match = re.search(r"^\.subckt %s .*?^\.ends" % re.escape(subckt), text, re.M | re.S)
    if not match:
        raise ValueError(f"no subcircuit {subckt}")
    found = {kind: [] for kind in KINDS}
    for line in match.group(0).splitlines():
        fields = line.split(";")[0].split()
        if fields and fields[0].lower().startswith("x"):
            kind = next((field for field in fields if field in KINDS), None)
            if kind:
                found[kind].append(fields[0])
    return found


def loops(text):
    """Device lists of the foreach loops, keyed by the part and the kind their body sums."""
    found = {}
    for match in re.finditer(r"^foreach device (.*)\n  let (\w+) = \2 \+ (.*)$", text, re.M):
        names, part, body = match.groups()
        kind = next(kind for kind in KINDS if kind[-4:] in body or (kind == "rppd" and ".nr1" in body))
        prefix = "xota." if "xota.{$device}" in body else ""
        found.setdefault((part, kind), []).extend(prefix + name for name in names.split())
    return found


def expected():
    ota = devices(open(OTA).read(), "basim_ota")
    text = open(NEXT).read()
    sampler = devices(text, "next_sampler")
    boost = devices(text, "next_sampler_boost")
    bottom = devices(text, "next_sampler_bottom")
    want = {}
    for kind in KINDS:
        if ota[kind]:
            want[("amp", kind)] = sorted("xota." + name for name in ota[kind])
        names = [f"{inst}.{name}" for inst in ("xnext1", "xnext3") for name in sampler[kind]]
        names += [f"{inst}.xboost.{name}" for inst in ("xnext1", "xnext3") for name in boost[kind]]
        names += [f"{inst}.xbottom.{name}" for inst in ("xnext1", "xnext3") for name in bottom[kind]]
        if names:
            want[("next", kind)] = sorted(names)
    return want


def test_lists_match_the_netlists():
    have = {key: sorted(names) for key, names in loops(open(NOISE).read()).items()}
    assert have == expected()


def test_a_missing_device_is_seen():
    text = open(NOISE).read().replace(" xmn_in_p ", " ", 1)
    have = {key: sorted(names) for key, names in loops(text).items()}
    assert have != expected()


def test_a_missing_subcircuit_fails():
    with pytest.raises(ValueError):
        devices(open(OTA).read(), "basim_nothere")
