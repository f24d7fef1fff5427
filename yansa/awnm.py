"""Accelerated write noise margin from WNM swept over the wordline voltage.

With the wordline lowered the access device stays saturated and WNM is
linear in WL. One sample's WNM(WL) on a WL grid gives its linear range and
slope; the corner's alpha and WLm then give

    AWNM = WNM(WLm) + alpha (VDD - WLm).
"""
import numpy as np

ZERO_WINDOW = 0.030    # half width of the reference-slope fit around WNM = 0, volts
STEEP_WINDOW = 0.060   # width of the reference window when WNM never crosses zero
EDGE = 1e-9            # grid points count as inside a window up to this, volts


def _grid(wl, wnm):
    wl = np.asarray(wl, dtype=float)
    wnm = np.asarray(wnm, dtype=float)
    if wl.shape != wnm.shape or wl.size < 3:
        raise ValueError("wl and wnm need equal length, at least 3 points")
    order = np.argsort(wl)
    return wl[order], wnm[order]


def ls_slope(x, y):
    """Least-squares slope of y over x."""
    x = x - x.mean()
    return float(np.dot(x, y - y.mean()) / np.dot(x, x))


def reference(wl, wnm):
    """(centre, slope): where the linear section is anchored and its slope.

    Centre: the WL where WNM crosses zero (linear between grid points), slope:
    LS over the grid points within +-ZERO_WINDOW of it. Without a zero crossing
    on the grid, the steepest STEEP_WINDOW-wide window and its centre.
    """
    wl, wnm = _grid(wl, wnm)
    cross = np.nonzero(np.sign(wnm[:-1]) * np.sign(wnm[1:]) <= 0)[0]
    if cross.size:
        i = cross[0]
        if wnm[i] == wnm[i + 1]:
            x0 = wl[i]
        else:
            x0 = wl[i] - wnm[i] * (wl[i + 1] - wl[i]) / (wnm[i + 1] - wnm[i])
        near = np.abs(wl - x0) <= ZERO_WINDOW + EDGE
        if near.sum() >= 3:
            return float(x0), ls_slope(wl[near], wnm[near])
    best = None
    for start in wl:
        inside = (wl >= start - EDGE) & (wl <= start + STEEP_WINDOW + EDGE)
        if inside.sum() >= 3 and wl[inside][-1] - start >= STEEP_WINDOW - EDGE:
            k = ls_slope(wl[inside], wnm[inside])
            if best is None or abs(k) > abs(best[1]):
                best = (start + STEEP_WINDOW / 2, k)
    if best is None:
        raise ValueError("WL grid narrower than one reference window")
    return float(best[0]), float(best[1])


def local_slopes(wl, wnm):
    """LS slope over each 3-point window, at the window's middle point (NaN at both ends)."""
    wl, wnm = _grid(wl, wnm)
    k = np.full(wl.size, np.nan)
    for i in range(1, wl.size - 1):
        k[i] = ls_slope(wl[i - 1:i + 2], wnm[i - 1:i + 2])
    return k


def linear_range(wl, wnm, tol=0.10, valid=None):
    """(lo, hi), grid points: the sample's linear range of WNM in WL.

    The largest contiguous run of grid points around the reference centre in
    which every local (3-point) slope lies within tol of the reference slope,
    |k_i / k_ref - 1| <= tol. The grid's end points have no 3-point window and
    never belong to the range, nor does a point whose valid entry is False
    (a WNM that the sweep could not measure).
    """
    if valid is not None:
        valid = np.asarray(valid, dtype=bool)
        if valid.shape != np.shape(wl):
            raise ValueError("valid needs one entry per grid point")
        valid = valid[np.argsort(np.asarray(wl, dtype=float))]
    wl, wnm = _grid(wl, wnm)
    centre, k_ref = reference(wl, wnm)
    if k_ref == 0:
        raise ValueError("reference slope is zero: WNM does not depend on WL")
    ok = np.abs(local_slopes(wl, wnm) / k_ref - 1) <= tol   # NaN compares False
    if valid is not None:
        ok &= valid
    i = int(np.argmin(np.abs(wl - centre)))
    if not ok[i]:
        raise ValueError(f"no linear range: local slope at WL = {wl[i]:.3f} V is off the reference")
    lo = hi = i
    while lo - 1 >= 0 and ok[lo - 1]:
        lo -= 1
    while hi + 1 < wl.size and ok[hi + 1]:
        hi += 1
    return float(wl[lo]), float(wl[hi])


def fit_alpha(wl, wnm, lo, hi):
    """alpha = LS slope dWNM/dWL over the grid points in [lo, hi] (at least 3)."""
    wl, wnm = _grid(wl, wnm)
    inside = (wl >= lo - EDGE) & (wl <= hi + EDGE)
    if inside.sum() < 3:
        raise ValueError(f"fit window {lo:.3f}..{hi:.3f} V holds {inside.sum()} grid points, 3 needed")
    return ls_slope(wl[inside], wnm[inside])


def wnm_at(wl, wnm, x):
    """WNM at WL = x, linear between grid points; x outside the grid is an error."""
    wl, wnm = _grid(wl, wnm)
    if not wl[0] - EDGE <= x <= wl[-1] + EDGE:
        raise ValueError(f"WL = {x:.4f} V lies outside the grid {wl[0]:.3f}..{wl[-1]:.3f} V")
    return float(np.interp(x, wl, wnm))


def awnm(wnm_wlm, alpha, vdd, wlm):
    """AWNM = WNM(WLm) + alpha (VDD - WLm)."""
    return wnm_wlm + alpha * (vdd - wlm)
