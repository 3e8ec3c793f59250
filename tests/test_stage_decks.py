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


def trim_sources(text):
    return {bit: re.search(rf"^vtrim{bit} trim{bit} 0 (.*?)(?=\n[^+])", text, re.M | re.S).group(1)
            for bit in range(3)}


def test_whole_stage_trim_steps_only_changed_bits():
    text = decks.stage_trim_deck([0.1, 0.06, 0.06, -0.31], [3, 3, 4, 4], "run.dat", temp=27, vdd=1.2)
    sources = trim_sources(text)
    # 3 -> 4 changes every bit once, in p1 of the third conversion
    when = f"{2 * decks.PERIOD + decks.STAGE_TRIM_CHANGE:g}*tck+tshift"
    assert sources[0].startswith("pwl(0 {vdd}") and f"{{{when}}} {{vdd}}" in sources[0]
    assert sources[2].startswith("pwl(0 0") and f"{{{when}+100p}} {{vdd}}" in sources[2]
    assert text.count("vtrim0 ") == 1
    assert "basim_mdac.sp" in text and "basim_logic.sp" in text
    assert ".temp 27" in text and ".param vdd=1.2" in text
    assert "rusage time" in text


def test_steady_trim_code_is_a_level():
    text = decks.stage_trim_deck([0.1, 0.2], 5, "run.dat")
    sources = trim_sources(text)
    assert sources == {0: "{vdd}", 1: "0", 2: "{vdd}"}


def test_trim_code_change_lies_in_p1():
    assert 0 < decks.TRIM_CHANGE < decks.P1_FALL
    text = decks.trim_deck([0.1, 0.2, 0.3], [0, 0, 7], "run.dat")
    assert f"{{{decks.at(2, decks.TRIM_CHANGE)}}} 0" in trim_sources(text)[1]


def test_trim_codes_must_match_the_inputs():
    with pytest.raises(ValueError):
        decks.stage_trim_deck([0.1, 0.2], [3], "run.dat")
    with pytest.raises(ValueError):
        decks.trim_deck([0.1, 0.2], [3, 8], "run.dat")


def test_replayed_digits_drive_the_selects():
    # +0.12 V lies below the nominal threshold, but the stage said +1 there
    text = decks.trim_deck([0.1, 0.12, 0.12], 4, "run.dat", digits=[0, 0, 1])
    sp = re.search(r"^vsp sp_s 0 pwl\((.*?)\)\n", text, re.M | re.S).group(1)
    sz = re.search(r"^vsz sz_s 0 pwl\((.*?)\)\n", text, re.M | re.S).group(1)
    assert sp.count("{vdd}") == 2 and sz.count("{vdd}") == 4
    with pytest.raises(ValueError):
        decks.trim_deck([0.1, 0.12], 4, "run.dat", digits=[0])


def test_fixture_without_trim_sources_fails(tmp_path):
    fixture = tmp_path / "fixture.sp"
    fixture.write_text("* no trim pins here\n")
    with pytest.raises(ValueError, match="vtrim0"):
        decks.fixture_text(str(fixture), [3, 4], lambda index: "0")
