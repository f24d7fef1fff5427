"""tools/make_wlm_table.py: the table's row from synthetic samples with straight WNM(WL)."""
import csv
import importlib.util
import os

import numpy as np
import pytest

SPEC = importlib.util.spec_from_file_location(
    "make_wlm_table", os.path.join(os.path.dirname(__file__), "..", "tools", "make_wlm_table.py"))
table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(table)

WL = np.round(np.arange(0.35, 1.2201, 0.005), 6)


def sample(slope, lo, hi):
    return {"wl": WL.tolist(), "wnm": (slope * (WL - 0.7)).tolist(), "lin_lo": lo, "lin_hi": hi}


SAMPLES = [sample(2.0, 0.60, 0.80), sample(2.2, 0.62, 0.84), sample(2.4, 0.58, 0.78)]


@pytest.mark.parametrize("order", [1, -1])
def test_row_centres_the_window_inside_the_guard(order):
    row = table.corner_row("tt", SAMPLES[::order], guard=0.020)
    assert (row["range_lo_v"], row["range_hi_v"]) == pytest.approx((0.62, 0.78))
    assert row["wlm_v"] == pytest.approx(0.70)
    assert row["fit_half_v"] == pytest.approx(0.020)           # the cap; 60 mV of room past the guard
    assert row["alpha"] == pytest.approx(2.2, abs=1e-4)
    assert row["alpha_sd"] == pytest.approx(np.std([2.0, 2.2, 2.4]), abs=1e-4)


def test_narrow_range_shrinks_the_window_to_the_guard():
    curves = [sample(2.0, 0.62, 0.80), sample(2.0, 0.58, 0.69)]
    row = table.corner_row("fs", curves, guard=0.020)
    assert row["wlm_v"] == pytest.approx(0.655)
    assert row["fit_half_v"] == pytest.approx(0.015)           # 0.64..0.67 V, 20 mV inside each end


@pytest.mark.parametrize("ranges", [[(0.62, 0.80), (0.58, 0.66)],     # 40 mV: no room past the guards
                                    [(0.70, 0.80), (0.58, 0.66)]])    # no common range at all
def test_too_narrow_or_empty_common_range_fails(ranges):
    with pytest.raises(ValueError):
        table.corner_row("fs", [sample(2.0, lo, hi) for lo, hi in ranges], guard=0.020)


def test_garbled_or_missing_samples_fail():
    with pytest.raises(ValueError):
        table.corner_row("tt", [])
    broken = dict(SAMPLES[0])
    del broken["lin_hi"]
    with pytest.raises(KeyError):
        table.corner_row("tt", [broken, SAMPLES[1]])


def test_draw_is_disjoint_from_ci_and_named_in_the_table(tmp_path):
    assert table.seeds() == list(range(10001, 10101))
    assert not set(table.seeds()) & set(range(1, 101))
    path = tmp_path / "wlm.csv"
    table.write_table([table.corner_row("tt", SAMPLES)], path)
    text = path.read_text()
    assert "seeds 10001-10100" in text
    rows = list(csv.DictReader(line for line in text.splitlines() if not line.startswith("#")))
    assert rows[0]["corner"] == "tt" and float(rows[0]["wlm_v"]) == pytest.approx(0.70)
