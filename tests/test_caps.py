"""yansa.caps on a small netlist with known totals, and on garbled ones."""
import os

import pytest

from yansa.caps import CapsError, between, difference_pct, node_caps, spice_value

CASE = os.path.join(os.path.dirname(__file__), "cases", "latch_caps.spice")


def test_totals_count_coupling_on_both_nets():
    caps = node_caps(CASE, ["sal", "salb"])
    assert caps["sal"] == pytest.approx(6.0e-15)      # 2 + 3.5 + 0.5 fF
    assert caps["salb"] == pytest.approx(1003.5e-15)  # 2 + 1.5 fF + 1 pF


def test_between_takes_one_pair_in_either_order():
    caps = between(CASE, [("sal", "salb"), ("salb", "sal"), ("tail", "sal"), ("VDD", "sal")])
    assert caps["sal", "salb"] == pytest.approx(2e-15)
    assert caps["salb", "sal"] == pytest.approx(2e-15)
    assert caps["tail", "sal"] == pytest.approx(0.5e-15)   # written SAL, case-blind
    assert caps["VDD", "sal"] == 0.0                       # no capacitor between them


def test_between_fails_on_a_garbled_netlist(tmp_path):
    with pytest.raises(CapsError):
        between(write(tmp_path, "C0 sal salb 2x\n"), [("sal", "salb")])
    with pytest.raises(CapsError):
        between(tmp_path / "none.spice", [("sal", "salb")])


def test_suffixes():
    assert spice_value("1.5f") == pytest.approx(1.5e-15)
    assert spice_value("1.5fF") == pytest.approx(1.5e-15)
    assert spice_value("2meg") == pytest.approx(2e6)
    assert spice_value("3e-15") == pytest.approx(3e-15)


def test_difference_in_both_orders():
    assert difference_pct(10.2, 10.0) == pytest.approx(2.0)
    assert difference_pct(10.0, 10.2) == pytest.approx(-2.0)
    assert difference_pct(20.0, 10.0) == pytest.approx(100.0)
    assert difference_pct(10.0, 20.0) == pytest.approx(-100.0)


def write(tmp_path, text):
    path = tmp_path / "net.spice"
    path.write_text(text)
    return path


@pytest.mark.parametrize("text", [
    "C0 sal VSS 1.5x\nC1 salb VSS 1f\n",
    "C0 sal VSS\nC1 salb VSS 1f\n",
    "+ 1f\nC1 sal salb 1f\n",
    "C0 sal VSS -1f\nC1 salb VSS 1f\n",
])
def test_garbled_netlist_fails(tmp_path, text):
    with pytest.raises(CapsError):
        node_caps(write(tmp_path, text), ["sal", "salb"])


def test_binary_garbage_fails(tmp_path):
    path = tmp_path / "net.spice"
    path.write_bytes(bytes(range(256)))
    with pytest.raises(CapsError):
        node_caps(path, ["sal", "salb"])


def test_a_node_without_capacitor_fails(tmp_path):
    with pytest.raises(CapsError, match="salb"):
        node_caps(write(tmp_path, "C0 sal VSS 1f\nR1 salb VSS 1k\n"), ["sal", "salb"])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CapsError):
        node_caps(tmp_path / "none.spice", ["sal", "salb"])
