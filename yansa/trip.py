"""Write trip from an underdrive staircase, against the cell's DC trip."""
import numpy as np


def read_steps(path):
    """(vwlm, flipped) from the bench's step file.

    One line a step: VWLM in volts, 1 if DOUT read back the written data, 1 if
    the cell node itself flipped, 1 if the old data was set before the step.
    A read that disagrees with the cell, or a set that failed, is an error.
    """
    rows = np.loadtxt(path, comments="#", ndmin=2)
    if rows.shape[1] != 4 or len(rows) < 2:
        raise ValueError(f"{path}: {rows.shape[0]} lines of {rows.shape[1]} values, "
                         "want one line of four a step")
    vwlm, flipped, cell, set_ok = rows.T
    if not np.all(set_ok > 0.5):
        raise ValueError(f"{path}: the old data was not set before VWLM = {vwlm[set_ok <= 0.5][0]:.3f} V")
    if np.any((flipped > 0.5) != (cell > 0.5)):
        raise ValueError(f"{path}: DOUT disagrees with the cell at VWLM = "
                         f"{vwlm[(flipped > 0.5) != (cell > 0.5)][0]:.3f} V")
    return vwlm, flipped > 0.5


def judge(trip_dc, vwlm, flipped, tolerance):
    """Figures of a staircase against the DC trip, volts and 0/1.

    flip_over_dc: lowest step that flipped, less the DC trip; hold_under_dc:
    the DC trip less the highest step that did not. flips_above: every step at
    least `tolerance` above the DC trip flipped; fails_below: no step below it
    did. Each needs at least one such step. A staircase that does not bracket
    the trip is an error.
    """
    vwlm = np.asarray(vwlm, dtype=float)
    flipped = np.asarray(flipped, dtype=bool)
    if vwlm.shape != flipped.shape or not flipped.any() or flipped.all():
        raise ValueError("the staircase does not bracket the trip")
    above = vwlm >= trip_dc + tolerance
    below = vwlm < trip_dc
    return {
        "flip_over_dc": float(vwlm[flipped].min() - trip_dc),
        "hold_under_dc": float(trip_dc - vwlm[~flipped].max()),
        "flips_above": int(above.any() and flipped[above].all()),
        "fails_below": int(below.any() and not flipped[below].any()),
    }
