"""yansa.awnm: AWNM formula, linear range and slope on a synthetic WNM(WL)."""
import numpy as np
import pytest

from yansa.awnm import awnm, fit_alpha, linear_range, wnm_at

SLOPE, ZERO, LO, HI, TAU = 2.1, 0.76, 0.66, 0.80, 0.05
WL = np.round(np.arange(0.45, 1.3201, 0.01), 6)   # the bench's grid at 1.2 V


def synthetic(wl):
    """Linear section 0.66..0.80 V (slope 2.1, zero at 0.76 V), slopes decaying
    exponentially outside it: local slope at 0.80 and 0.66 about -5 %, one grid
    step further out about -18 %."""
    y = SLOPE * (np.clip(wl, LO, HI) - ZERO)
    y += np.where(wl > HI, SLOPE * TAU * (1 - np.exp(-(wl - HI) / TAU)), 0.0)
    y -= np.where(wl < LO, SLOPE * TAU * (1 - np.exp(-(LO - wl) / TAU)), 0.0)
    return y


def test_awnm_formula():
    assert awnm(0.0355, 1.060, 1.2, 0.7) == pytest.approx(0.5655, abs=1e-9)


def test_linear_range_edges_and_slope():
    wnm = synthetic(WL)
    lo, hi = linear_range(WL, wnm, tol=0.10)
    assert (lo, hi) == pytest.approx((LO, HI), abs=1e-9)
    assert fit_alpha(WL, wnm, lo, hi) == pytest.approx(SLOPE, rel=1e-9)
    assert fit_alpha(WL, wnm, 0.60, 0.90) < 0.9 * SLOPE       # curved ends flatten the fit


def test_linear_range_without_zero_crossing():
    lo, hi = linear_range(WL, synthetic(WL) + 0.5)           # steepest-window reference
    assert (lo, hi) == pytest.approx((LO, HI), abs=1e-9)


def test_linear_range_tolerance_moves_edges():
    lo, hi = linear_range(WL, synthetic(WL), tol=0.02)      # -5 % points now excluded
    assert (lo, hi) == pytest.approx((LO + 0.01, HI - 0.01), abs=1e-9)


def test_fit_alpha_needs_three_points():
    with pytest.raises(ValueError):
        fit_alpha(WL, synthetic(WL), 0.70, 0.71)


def test_wnm_at_interpolates_and_refuses_outside():
    wnm = synthetic(WL)
    assert wnm_at(WL, wnm, 0.765) == pytest.approx(SLOPE * 0.005, abs=1e-12)
    assert wnm_at(WL, wnm, 1.32) == pytest.approx(wnm[-1])
    with pytest.raises(ValueError):
        wnm_at(WL, wnm, 1.33)
    with pytest.raises(ValueError):
        wnm_at(WL, wnm, 0.44)


def test_linear_range_stops_at_an_unmeasured_point():
    valid = np.ones(WL.size, bool)
    valid[np.argmin(np.abs(WL - 0.78))] = False
    assert linear_range(WL[::-1], synthetic(WL)[::-1], valid=valid[::-1]) == pytest.approx((LO, 0.77), abs=1e-9)
    valid[np.argmin(np.abs(WL - 0.76))] = False                 # the reference point itself
    with pytest.raises(ValueError):
        linear_range(WL, synthetic(WL), valid=valid)
    with pytest.raises(ValueError):
        linear_range(WL, synthetic(WL), valid=valid[1:])
