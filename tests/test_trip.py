"""yansa.trip: staircase figures against a known trip, and bad step files."""
import numpy as np
import pytest

from yansa.trip import judge, read_steps

STEPS = np.round(np.arange(0.69, 0.831, 0.02), 6)      # 0.69 .. 0.83 V


def test_known_trip():
    figures = judge(0.755, STEPS, STEPS > 0.76, 0.030)
    assert figures["flip_over_dc"] == pytest.approx(0.015, abs=1e-9)
    assert figures["hold_under_dc"] == pytest.approx(0.005, abs=1e-9)
    assert figures["flips_above"] == 1 and figures["fails_below"] == 1


def test_order_does_not_matter():
    order = np.array([5, 0, 7, 2, 6, 1, 4, 3])
    assert judge(0.755, STEPS[order], STEPS[order] > 0.76, 0.030) == judge(0.755, STEPS, STEPS > 0.76, 0.030)


def test_flip_below_trip_and_missed_flip_above():
    flipped = STEPS > 0.76
    flipped[0] = True                                  # 0.69 V flips, 65 mV below the trip
    assert judge(0.755, STEPS, flipped, 0.030)["fails_below"] == 0
    flipped = STEPS > 0.76
    flipped[-1] = False                                # 0.83 V fails, 75 mV above it
    figures = judge(0.755, STEPS, flipped, 0.030)
    assert figures["flips_above"] == 0 and figures["fails_below"] == 1


def test_staircase_must_bracket():
    with pytest.raises(ValueError):
        judge(0.755, STEPS, np.ones(STEPS.size, bool), 0.030)


def write(tmp_path, text):
    path = tmp_path / "steps.txt"
    path.write_text(text)
    return path


def test_read_steps(tmp_path):
    vwlm, flipped = read_steps(write(tmp_path, "# header\n0.70 0 0 1\n0.72 1 1 1\n"))
    assert list(vwlm) == [0.70, 0.72] and list(flipped) == [False, True]


@pytest.mark.parametrize("text", ["0.70 0 0\n0.72 1 1\n",         # a column short
                                  "0.70 0 0 1\n0.72 1 0 1\n",     # DOUT against the cell
                                  "0.70 0 0 1\n0.72 1 1 0\n",     # old data not set
                                  "0.70 0 x 1\n0.72 1 1 1\n"])    # garbled
def test_bad_steps_fail(tmp_path, text):
    with pytest.raises(ValueError):
        read_steps(write(tmp_path, text))


def test_missing_steps_fail(tmp_path):
    with pytest.raises(OSError):
        read_steps(tmp_path / "absent.txt")
