import pytest

import sweep_record

NOMINAL = """phases ss_high_cold: gap_p1_pd_ns=1.7759, p1d_delay_ns=0.7426, reset_lead_ns=1.2623
row phase_gaps, met on the schematic: 1.7759 ns (at least 0.8) at ss_high_cold
Not a sign-off. Schematic of basim_phases; runs in build/sweeps/phases_ss_high_cold/spec
"""

MISMATCH = """cmp slow mismatch: offset_hi_mv=-17.969..9.219(sigma 6.74), offset_lo_mv=-10.469..15.156(sigma 5.9)
row comparator_offset_hi, met on the schematic: 6.74 mV (at most 10) at slow, sigma of 30 samples
row comparator_offset_lo, not met on the schematic: 12.1 mV (at most 10) at slow, sigma of 30 samples
"""


def test_nominal_figures_and_row():
    figures, rows = sweep_record.parse(NOMINAL)
    assert figures == {"gap_p1_pd_ns": "1.7759", "p1d_delay_ns": "0.7426", "reset_lead_ns": "1.2623"}
    assert rows == [("phase_gaps", "met on the schematic: 1.7759 ns (at least 0.8) at ss_high_cold")]


def test_mismatch_figures_keep_their_spread():
    figures, rows = sweep_record.parse(MISMATCH)
    assert figures["offset_hi_mv"] == "-17.969..9.219(sigma 6.74)"
    assert figures["offset_lo_mv"] == "-10.469..15.156(sigma 5.9)"
    assert [name for name, _ in rows] == ["comparator_offset_hi", "comparator_offset_lo"]


def test_missed_row_is_counted(tmp_path):
    figures, rows = sweep_record.parse(MISMATCH)
    entry = ("signoff/basim.toml", "cmp", "slow", 30)
    failed = sweep_record.write_record(tmp_path / "record.md", "mismatch", [(entry, (figures, rows, ""))])
    text = (tmp_path / "record.md").read_text()
    assert failed == 1
    assert "not met on the schematic: 12.1 mV" in text


def test_failed_run_is_written_and_counted(tmp_path):
    entry = ("sweeps/crossings.toml", "skew", "ff_low_hot", 0)
    failed = sweep_record.write_record(tmp_path / "record.md", "crossings",
                                       [(entry, (None, [], "signoff sim exited 1: timestep too small"))])
    assert failed == 1
    assert "The run failed: signoff sim exited 1" in (tmp_path / "record.md").read_text()


def test_no_figure_fails():
    with pytest.raises(sweep_record.RecordError):
        sweep_record.parse("Not a sign-off.\n")


def test_garbled_figure_fails():
    with pytest.raises(sweep_record.RecordError):
        sweep_record.parse("skew tt: gain_plain=2.0006, gain_shift_pct\n")


def test_figures_at_other_temperatures_keep_their_place():
    text = ("stab ss_high_cold temp=-40: pm_dm_deg=81.8, loop_dm_db=74.3\n"
            "stab ss_high_cold temp=85: pm_dm_deg=71.3, loop_dm_db=71.4\n")
    figures, _ = sweep_record.parse(text)
    assert figures == {"pm_dm_deg (temp=-40)": "81.8", "loop_dm_db (temp=-40)": "74.3",
                       "pm_dm_deg (temp=85)": "71.3", "loop_dm_db (temp=85)": "71.4"}
