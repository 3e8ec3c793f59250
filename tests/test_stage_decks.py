import os
import re
import tomllib

import pytest

import stage_decks as decks


def instant(expression, slow):
    """Value in tck of a time expression of the decks."""
    return eval(expression.replace("*tck", "").replace("slow", str(slow)))


def first_level(source):
    return re.search(r"pwl\(0 (\S+)", source).group(1)


def test_decks_start_in_p1():
    assert first_level(decks.phase_source("p1", 0, decks.P1_FALL, 3)) == "{vdd}"
    assert first_level(decks.phase_source("p1d", decks.P1D_RISE, decks.P1D_FALL, 3)) == "{vdd}"
    assert first_level(decks.phase_source("pd", decks.PD_RISE, decks.PD_FALL, 3)) == "0"
    assert first_level(decks.phase_source("p2", decks.P2_RISE, decks.P2_FALL, 3)) == "0"
    assert first_level(decks.phase_source("p1_b", 0, decks.P1_FALL, 3, inverted=True)) == "0"
    assert first_level(decks.phase_source("p2_b", decks.P2_RISE, decks.P2_FALL, 3, inverted=True)) == "{vdd}"


def test_only_the_judged_conversions_stretch():
    # the first conversion keeps the nominal rate, every later one is slow times longer
    assert instant(decks.at(0, decks.P2_RISE), 4) == pytest.approx(decks.P2_RISE - decks.CORE_START)
    assert instant(decks.at(1, 0), 4) == pytest.approx(decks.PERIOD - decks.CORE_START)
    assert instant(decks.at(2, 0), 4) - instant(decks.at(1, 0), 4) == pytest.approx(4 * decks.PERIOD)
    assert instant(decks.at(2, decks.P2_RISE), 1) - instant(decks.at(2, 0), 1) == pytest.approx(decks.P2_RISE)
    assert instant(decks.at(2, decks.P2_RISE), 4) - instant(decks.at(2, 0), 4) == pytest.approx(4 * decks.P2_RISE)


def test_runs_end_half_a_period_into_the_next_conversion():
    for slow in (1, decks.SLOW):
        end = instant(decks.tstop(7, slow).strip("{}"), slow)
        assert end == pytest.approx(instant(decks.at(7, 0.5), slow))


def test_settle_reference_uses_the_stretch():
    text = decks.settle_deck()
    assert f"alterparam slow={decks.SLOW}" in text
    assert "tran 20p $&tstop_slow" in text
    assert text.count("wrdata settle_") == 2


def test_core_phases_no_longer_than_the_stage_rows():
    with open(os.path.join(decks.ROOT, "signoff", "basim.toml"), "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    tck = 1e9 / (8 * 10e6)
    assert (decks.PD_FALL - decks.PD_RISE) * tck == pytest.approx(rows["pd_width"]["min"], abs=0.01)
    assert (decks.P2_FALL - decks.P2_RISE) * tck == pytest.approx(rows["p2_width"]["min"], abs=0.01)


def test_core_phase_order():
    order = [decks.P1D_RISE, decks.P1_FALL, decks.P1D_FALL, decks.PD_RISE, decks.PDD_RISE, decks.SELECT_RISE,
             decks.PD_FALL, decks.PDD_FALL, decks.SELECT_FALL, decks.P2_RISE, decks.P2_FALL, decks.PERIOD]
    assert order == sorted(order)
