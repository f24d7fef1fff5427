"""Noise margins of a 6T cell from its two transfer curves.

A curve is a tuple (q, qb) of arrays. curve_a comes from the sweep that forces
qb and reads q (inverter A, q = fA(qb)); curve_b forces q and reads qb
(inverter B, qb = fB(q)). Every function gives the same result with its two
curves in either order.

Coordinates: x = q, y = qb, turned by 45 degrees,

    p = (y - x) / sqrt(2)    along the butterfly (q0 corner at high p),
    s = (x + y) / sqrt(2)    across it.

Both curves decrease, so an axis-parallel square between them has its
bottom-left corner on one curve and its top-right corner on the other, both at
the same p: the gap g(p) = s_outer(p) - s_inner(p) is the square's diagonal and
its side is g / sqrt(2).

Sign: in the lobe around the state q = 0 (qb = 1) the curve that drives qb is
the outer one. That curve leaves the q0 corner flat (an inverter's output is
railed while its input is near a rail: ds/dp near -1), the curve that drives q
leaves it steep (ds/dp near +1). The oriented gap e(p) = s_qb-driver - s_q-driver
is therefore positive in the q0 lobe and negative in the q1 lobe, whatever the
argument order.
"""
import numpy as np

SQRT2 = np.sqrt(2.0)
CORNER_WINDOW = 0.10   # part of the common p range, at the q0 end, used to tell the curves apart
SLOPE_SPAN = 2         # grid nodes each side for the chord slope of the no-neck fallback


def rotate(q, qb):
    """(p, s) = ((qb - q) / sqrt(2), (q + qb) / sqrt(2))."""
    q = np.asarray(q, dtype=float)
    qb = np.asarray(qb, dtype=float)
    return (qb - q) / SQRT2, (q + qb) / SQRT2


def s_of_p(curve):
    """The curve as s(p): points sorted by p, coincident p averaged.

    A decreasing transfer curve is single-valued in p; p folds back only where
    a curve rises with a slope above one, which a transfer curve does not do.
    Sorting by p turns such a fold (numerical noise) into a single-valued
    zigzag instead of failing.
    """
    p, s = rotate(*curve)
    if p.size < 2:
        raise ValueError("a transfer curve needs at least two points")
    order = np.argsort(p, kind="stable")
    p, s = p[order], s[order]
    grid, index = np.unique(p, return_inverse=True)
    return grid, np.bincount(index, weights=s) / np.bincount(index)


def oriented_gap(curve_a, curve_b):
    """(p, e): common p grid from the q0 end (descending) and the oriented gap on it.

    The grid is every node of either curve inside the overlap of their p
    ranges, so e is exactly the difference of the two piecewise-linear curves.
    e > 0 in the q0 lobe (see the module text for the sign).
    """
    pa, sa = s_of_p(curve_a)
    pb, sb = s_of_p(curve_b)
    lo, hi = max(pa[0], pb[0]), min(pa[-1], pb[-1])
    if not hi > lo:
        raise ValueError("the two transfer curves do not overlap along the butterfly")
    p = np.union1d(np.concatenate([pa, pb]), [lo, hi])
    p = p[(p >= lo) & (p <= hi)][::-1]
    gap = np.interp(p, pb, sb) - np.interp(p, pa, sa)
    # tell the curves apart at the q0 corner: the qb driver is the flatter one there
    w = CORNER_WINDOW * (hi - lo)
    slope_a = (np.interp(hi, pa, sa) - np.interp(hi - w, pa, sa)) / w
    slope_b = (np.interp(hi, pb, sb) - np.interp(hi - w, pb, sb)) / w
    if slope_a == slope_b:
        raise ValueError("the two curves leave the q0 corner alike: cannot tell the inverters apart")
    return p, (gap if slope_b < slope_a else -gap)


def mouth(p, e):
    """Index of the mouth of the q0 lobe, counted from the q0 end (index 0).

    From the q0 state the gap first rises; the mouth is the first interior
    local maximum of e with e > 0. If the gap never falls again (an open
    channel that only widens), the mouth is where it widens slowest (least
    chord slope over +-SLOPE_SPAN nodes), the limit of a neck that has just
    closed, so the margin stays continuous. None if e is never positive.
    """
    n = e.size
    for i in range(1, n - 1):
        if e[i] > 0 and e[i] >= e[i - 1] and e[i] > e[i + 1]:
            return i
    inner = [i for i in range(1, n - 1) if e[i] > 0]
    if not inner:
        return None
    k = SLOPE_SPAN

    def slope(i):
        a, b = max(i - k, 0), min(i + k, n - 1)
        return (e[b] - e[a]) / (p[a] - p[b])
    return min(inner, key=slope)


def write_neck(curve_a, curve_b, written_q=0):
    """(wnm, p, enclosed): the write margin, where its neck lies, and whether it is a true neck.

    From the written state the gap rises to the mouth of its lobe;
    WNM = min of the oriented gap over the rest of the channel / sqrt(2).
    Positive: the smallest embedded square while the channel is open (the
    neck). Negative: minus the largest square of the crossed lobe (the old
    state still holds). Continuous through zero.

    enclosed is False when that minimum lies on the far end of the two curves'
    common range: the gap was still closing where a curve's sweep stopped, so
    the value is only an upper bound and the sweep must be forced further.
    """
    if written_q == 1:   # mirror q <-> qb: the q1 state becomes the q0 corner
        curve_a, curve_b = (curve_a[1], curve_a[0]), (curve_b[1], curve_b[0])
    elif written_q != 0:
        raise ValueError("written_q is 0 or 1")
    p, e = oriented_gap(curve_a, curve_b)
    i0 = mouth(p, e)
    if i0 is None:
        raise ValueError("no lobe around the written state: the cell cannot hold it")
    k = i0 + int(np.argmin(e[i0:]))
    return float(e[k] / SQRT2), float(p[k]), k < e.size - 1


def wnm(curve_a, curve_b, written_q=0):
    """Signed write noise margin in volts, writing the state q = written_q (see write_neck)."""
    return write_neck(curve_a, curve_b, written_q)[0]


def snm_lobes(curve_a, curve_b):
    """Read SNM per lobe, (lobe_q1, lobe_q0), volts: the side of each lobe's largest square.

    lobe_q0: the lobe around q low, qb high; lobe_q1: around q high, qb low.
    Each lobe's mouth is found from its own end of the butterfly (see mouth);
    the q0 lobe's square is the largest of e up to the q1 mouth, the q1 lobe's
    the largest of -e from the q0 mouth on.

    A vanished lobe (monostable cell) gives a negative value: minus the side of
    the smallest square in the channel through which that state flips, the
    same signed measure as the WNM, so a lobe shrinking to nothing passes
    continuously through zero and P(lobe < 0) is its failure probability.
    A mouth found beyond the other lobe's mouth is a sliver past the other
    state's crossing; of two such mouths the one with the larger gap is kept.
    """
    p, e = oriented_gap(curve_a, curve_b)
    n = e.size
    i0 = mouth(p, e)
    j = mouth(p[::-1], -e[::-1])
    i1 = None if j is None else n - 1 - j
    if i0 is None and i1 is None:
        raise ValueError("neither lobe has a mouth: not a butterfly")
    if i0 is not None and i1 is not None and i0 >= i1:
        if e[i0] >= -e[i1]:
            i1 = None
        else:
            i0 = None
    lobe_q0 = np.max(e if i1 is None else e[:i1 + 1]) / SQRT2
    lobe_q1 = np.max(-e if i0 is None else -e[i0:]) / SQRT2
    return float(lobe_q1), float(lobe_q0)


def curves_by_wordline(raw, wl="v(wl)"):
    """Split a 2-D forced sweep into its wordline grid and one (q, qb) curve per grid point."""
    levels = np.round(raw[wl], 6)
    grid = np.unique(levels)
    return grid, [(raw["v(xcell.q)"][levels == w], raw["v(xcell.qb)"][levels == w]) for w in grid]
