import os

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def listed_cells():
    names = []
    with open(os.path.join(ROOT, "signoff", "basim.toml")) as handle:
        for line in handle:
            line = line.strip()
            if line.startswith("name = \"sg13g2_"):
                names.append(line.split('"')[1])
    return names


def test_configuration_lists_the_cells_of_the_logic_netlist():
    path = os.path.join(ROOT, "build", "logic", "cells.txt")
    assert os.path.exists(path), "build the logic first (make logic)"
    with open(path) as handle:
        used = sorted(line.split()[0] for line in handle if line.strip())
    assert used, "the logic netlist uses no kit cell"
    assert sorted(listed_cells()) == used
