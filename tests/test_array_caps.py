"""benches/array_caps.py on a small made-up array netlist."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "array_caps.spice")


def run(netlist):
    env = dict(os.environ, SIGNOFF_NETLIST=netlist)
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "array_caps.py")],
                          env=env, capture_output=True, text=True)


def test_figures_of_the_case():
    done = run(CASE)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    # BL: 10 + 0.05 + 16 x 0.3 fF; BLB: 9.95 + 0.05 + 15 x 0.3 + 0.42 fF
    assert float(figures["bl_ff"]) == pytest.approx(14.85, abs=1e-3)
    assert float(figures["blb_ff"]) == pytest.approx(14.92, abs=1e-3)
    assert float(figures["bl_blb_ff"]) == pytest.approx(0.05, abs=1e-4)
    assert float(figures["bitline_cap_diff_pct"]) == pytest.approx(100 * (14.85 - 14.92) / 14.85, abs=1e-3)
    assert float(figures["wl5_diff_ff"]) == pytest.approx(-0.12, abs=1e-4)
    assert float(figures["wl_coupling_diff_ff"]) == pytest.approx(0.12, abs=1e-4)


def test_missing_netlist_fails(tmp_path):
    done = run(str(tmp_path / "none.spice"))
    assert done.returncode != 0
    assert "array_caps" in done.stderr
