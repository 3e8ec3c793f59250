from pathlib import Path

import pytest

import logic_flow

CASES = Path(__file__).resolve().parent / "cases"


def read(name):
    return (CASES / name).read_text()


def test_router_count_is_the_last_iteration():
    assert logic_flow.parse_router_violations(read("logic_flow_route.log")) == 0


def test_router_log_without_a_count_fails():
    text = read("logic_flow_route.log").replace("Number of violations", "Violations")
    with pytest.raises(logic_flow.FlowError):
        logic_flow.parse_router_violations(text)


def test_drc_markers_by_rule_with_chip_level_rules_apart():
    markers, chip_level = logic_flow.parse_drc_database(read("logic_flow_drc.lyrdb"))
    assert markers == {"Act.a": 2, "M1.j/k": 1, "M2Fil.h/k": 1}
    assert chip_level == {"M1.j/k", "M2Fil.h/k"}


def test_garbled_drc_database_fails():
    with pytest.raises(logic_flow.FlowError):
        logic_flow.parse_drc_database(read("logic_flow_drc.lyrdb")[:400])
    with pytest.raises(logic_flow.FlowError):
        logic_flow.parse_drc_database("<report-database></report-database>")


def test_marker_of_an_unknown_rule_fails():
    text = read("logic_flow_drc.lyrdb").replace("<category>'Act.a'</category>",
                                                "<category>'Cnt.b'</category>", 1)
    with pytest.raises(logic_flow.FlowError):
        logic_flow.parse_drc_database(text)


def test_slack_of_each_corner():
    assert logic_flow.parse_slack(read("logic_flow_slack_slow.log")) == (0.1318, 0.5203)
    assert logic_flow.parse_slack(read("logic_flow_slack_fast.log")) == (0.4006, -0.0421)


def test_worst_slack_is_picked_in_both_orders():
    setup = {"slow": 0.1318, "fast": 0.4006}
    hold = {"slow": 0.5203, "fast": -0.0421}
    assert logic_flow.worst(setup) == (0.1318, "slow")
    assert logic_flow.worst(hold) == (-0.0421, "fast")
    assert logic_flow.worst(dict(reversed(list(setup.items())))) == (0.1318, "slow")


def test_missing_or_garbled_slack_fails():
    with pytest.raises(logic_flow.FlowError):
        logic_flow.parse_slack("corner slow\nworst slack max 0.1318\n")
    with pytest.raises(logic_flow.FlowError):
        logic_flow.parse_slack("worst slack max INF\nworst slack min 0.5\n")
    with pytest.raises(logic_flow.FlowError):
        logic_flow.worst({})


def test_derate_of_the_final_sdc():
    assert logic_flow.parse_derate(read("logic_flow_final.sdc")) == {"early": 0.95, "late": 1.05}
    with pytest.raises(logic_flow.FlowError):
        logic_flow.parse_derate(read("logic_flow_final.sdc").replace("-late 1.0500", "-late 1.0"))
    with pytest.raises(logic_flow.FlowError):
        logic_flow.parse_derate("create_clock -period 100 [get_ports p2]\n")


def test_failed_flow_exits_non_zero(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic_flow, "FLOW_HOME", tmp_path / "no_flow")
    assert logic_flow.main() != 0
    assert "drc_violations" not in capsys.readouterr().out


def test_latch_borrow_of_each_check():
    text = read("logic_flow_slack_latch.log")
    assert logic_flow.parse_slack(text) == (0.0, 0.4985)
    assert logic_flow.parse_borrow(text) == [(5.5785, 11.0249), (5.5790, 11.0251)]
    assert logic_flow.parse_borrow(read("logic_flow_slack_slow.log")) == []


def test_least_borrow_margin_in_both_orders():
    borrows = [(5.0, 11.0), (2.0, 10.0)]
    assert logic_flow.least_borrow_margin(borrows) == (5.0, 11.0)
    assert logic_flow.least_borrow_margin(list(reversed(borrows))) == (5.0, 11.0)
    assert logic_flow.least_borrow_margin([]) is None


def test_garbled_borrow_report_fails():
    text = read("logic_flow_slack_latch.log")
    with pytest.raises(logic_flow.FlowError):
        logic_flow.parse_borrow(text.replace("actual time borrow", "time borrowed", 1))
    with pytest.raises(logic_flow.FlowError):
        logic_flow.parse_borrow(text.replace("11.0249", "eleven", 1))
