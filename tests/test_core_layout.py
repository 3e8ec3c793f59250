import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("core_layout", os.path.join(ROOT, "layout", "basim_core.py"))
core = importlib.util.module_from_spec(spec)
spec.loader.exec_module(core)


def centroid(caps):
    columns = [index for index, cap in enumerate(core.COLUMNS) if cap in caps]
    return sum(columns) / len(columns)


def test_halves_share_their_centroid():
    assert centroid({"c1", "c2"}) == pytest.approx(centroid({"c3", "c4"}))
    assert centroid({"c1", "c2"}) == pytest.approx((len(core.COLUMNS) - 1) / 2)


def test_n_half_mirrors_p_half():
    mirror = {"c1": "c3", "c2": "c4", "c3": "c1", "c4": "c2"}
    assert [mirror[cap] for cap in reversed(core.COLUMNS)] == core.COLUMNS


def test_each_capacitor_has_its_units():
    for cap in ("c1", "c2", "c3", "c4"):
        assert core.COLUMNS.count(cap) * len(core.MAIN_ROWS) == core.STACK_UNITS


def test_units_as_drawn(tmp_path):
    path = tmp_path / "core.gds"
    core.build(str(path))
    layout = core.pya.Layout()
    layout.read(str(path))
    sizes = {}
    for instance in layout.top_cell().each_inst():
        cell = instance.cell
        if cell.is_pcell_variant() or cell.name.startswith("cmim"):
            mim = core.pya.Region(cell.begin_shapes_rec(layout.layer(36, 0)))
            if not mim.is_empty():
                box = mim.bbox()
                key = (round(box.width() * layout.dbu, 3), round(box.height() * layout.dbu, 3))
                sizes[key] = sizes.get(key, 0) + 1
    stack = core.STACK_UNIT
    ring = 2 * 14 + 2 * len(core.MAIN_ROWS)
    counts = dict(core.STEP_GROUPS)
    trim = 2 * sum(count for group, count in core.STEP_GROUPS if group != "fixed")
    assert sizes[(stack, stack)] == 4 * core.STACK_UNITS + ring
    assert sizes[(core.STEP_WIDTH, core.STEP_SIDE)] == trim
    assert sizes[(core.FIXED_WIDTH, core.STEP_SIDE)] == 2 * counts["fixed"]
    assert sizes[core.COMP_MIM] == 2
