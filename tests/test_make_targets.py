"""Dry runs of the make targets that simulate, in a fresh clone: whatever sign-off reads for
them is either tracked or built by the target itself."""

import os
import re
import shlex
import subprocess
import tomllib

import pytest

import sweep_record

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/basim.toml"


@pytest.fixture(scope="module")
def clone(tmp_path_factory):
    folder = tmp_path_factory.mktemp("clone") / "basim"
    subprocess.run(["git", "clone", "-q", ROOT, str(folder)], check=True)
    return folder


def deck_files(folder, deck):
    """The deck and every file it includes, relative to the clone."""
    found, pending = [], [deck]
    while pending:
        path = pending.pop()
        if path in found:
            continue
        found.append(path)
        full = folder / path
        if not full.exists():
            continue
        for line in full.read_text().splitlines():
            match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
            if match:
                target = os.path.normpath(os.path.join(os.path.dirname(path), match.group(1).strip("'\"")))
                pending.append(target)
    return found


def read_files(folder, bench):
    """Files that sign-off reads to run one bench of the stage's configuration."""
    with open(folder / CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    files = []
    for cell in config.get("cell", []):
        files += [cell[key] for key in ("schematic", "layout") if key in cell]
    entries = [entry for entry in config.get("bench", []) if entry["name"] == bench]
    assert entries, f"{CONFIG} has no bench {bench}"
    entry = entries[0]
    if "deck" in entry:
        files += deck_files(folder, entry["deck"])
    for key in ("post", "command"):
        if key in entry:
            files += [word for word in shlex.split(entry[key]) if word.endswith(".py")]
    return files


def tracked(folder):
    listing = subprocess.run(["git", "ls-files"], cwd=folder, capture_output=True, text=True, check=True)
    return set(listing.stdout.split())


def dry_run(folder, target):
    result = subprocess.run(["make", "-n", target], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout


@pytest.mark.parametrize("target, benches", [("ramp", ["ramp"]), ("crossings", sweep_record.CROSSING_BENCHES),
                                             ("mismatch", sweep_record.MISMATCH_BENCHES)])
def test_target_builds_what_it_simulates(clone, target, benches):
    words = set(dry_run(clone, target).split())
    files = tracked(clone)
    needed = [path for bench in benches for path in read_files(clone, bench)]
    missing = sorted({path for path in needed if path not in files and path not in words})
    assert not missing, f"make {target} neither tracks nor builds {', '.join(missing)}"


def test_the_check_sees_an_unbuilt_file(clone, tmp_path):
    # the layout target dropped from the main job
    makefile = (clone / "Makefile").read_text()
    assert "ramp: setup logic layout" in makefile
    copy = tmp_path / "basim"
    subprocess.run(["git", "clone", "-q", str(clone), str(copy)], check=True)
    (copy / "Makefile").write_text(makefile.replace("ramp: setup logic layout", "ramp: setup logic"))
    words = set(dry_run(copy, "ramp").split())
    files = tracked(copy)
    missing = [path for path in read_files(copy, "ramp") if path not in files and path not in words]
    assert missing == ["build/layout/basim_core.gds"]
