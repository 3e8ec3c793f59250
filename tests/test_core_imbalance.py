import os

import pytest

import core_imbalance as imbalance

CASE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "core_imbalance_small.spice")


def test_known_couplings():
    figures = imbalance.imbalances(imbalance.read_couplings(CASE))
    # gn: outn 0.30 and o3 0.05 against outp 0.10
    assert figures["gn_outputs"] == pytest.approx(0.25, abs=1e-9)
    # gp: outp 0.20 against outn 0.45, so negative
    assert figures["gp_outputs"] == pytest.approx(-0.25, abs=1e-9)
    # x1: outn 0.7 and o3 0.1 against outp 0.1; C1's own o1 pair left out
    assert figures["x1_outputs"] == pytest.approx(0.7, abs=1e-9)
    # x3: outp 0.2 and o1 0.1 against outn 0.6
    assert figures["x3_outputs"] == pytest.approx(-0.3, abs=1e-9)
    # o1 holds vss 3, substrate 1 and x3 0.1; o3 holds vss 2.5, gn 0.05 and x1 0.1
    assert figures["o1_load"] == pytest.approx(4.1, abs=1e-9)
    assert figures["o3_load"] == pytest.approx(2.65, abs=1e-9)
    assert figures["o_load_difference"] == pytest.approx(1.45, abs=1e-9)


def test_both_orders_add(tmp_path):
    path = tmp_path / "orders.spice"
    path.write_text(".subckt basim_core gn outp outn\nC1 gn outn 1f\nC2 outn gn 2f\n"
                    "C3 outp gn 0.5f\n.ends\n")
    figures = imbalance.imbalances(imbalance.read_couplings(str(path)))
    assert figures["gn_outputs"] == pytest.approx(2.5, abs=1e-9)
    path.write_text(".subckt basim_core gn outp outn\nC1 gn outp 1f\nC2 outp gn 2f\n"
                    "C3 outn gn 0.5f\n.ends\n")
    figures = imbalance.imbalances(imbalance.read_couplings(str(path)))
    assert figures["gn_outputs"] == pytest.approx(-2.5, abs=1e-9)


def test_printed_figures_are_magnitudes(capsys):
    assert imbalance.main([CASE]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["gp_outputs_ff"]) == pytest.approx(0.25, abs=1e-4)
    assert float(lines["gp_outputs_signed_ff"]) == pytest.approx(-0.25, abs=1e-4)
    assert float(lines["o1_load_ff"]) == pytest.approx(4.1, abs=1e-4)


def test_missing_file_fails(tmp_path):
    assert imbalance.main([str(tmp_path / "none.spice")]) == 1


@pytest.mark.parametrize("text", [
    "* no subcircuit at all\nC1 gn outp 1f\n",
    ".subckt basim_core gn outp\nC1 gn outp one_femto\n.ends\n",
    ".subckt basim_core gn outp\nC1 gn outp\n.ends\n",
    ".subckt basim_core gn outp\nC1 gn outp 1f\n",
    ".subckt basim_core gn outp\n.ends\n",
    ".subckt other gn outp\nC1 gn outp 1f\n.ends\n",
])
def test_garbled_netlist_fails(tmp_path, text):
    path = tmp_path / "garbled.spice"
    path.write_text(text)
    assert imbalance.main([str(path)]) == 1
    with pytest.raises(imbalance.NetlistError):
        imbalance.read_couplings(str(path))


def test_value_suffixes():
    assert imbalance.parse_value("1.5f") == pytest.approx(1.5e-15)
    assert imbalance.parse_value("2e-16") == pytest.approx(2e-16)
    assert imbalance.parse_value("0.3fF") == pytest.approx(0.3e-15)
    assert imbalance.parse_value("1meg") == pytest.approx(1e6)
