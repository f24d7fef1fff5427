"""yansa.margins on piecewise-linear butterflies with known squares.

The qb-driving curve B is the straight line q + qb = 1 (constant s), so the
side of the square at a vertex (x, y) of the other curve is (1 - x - y) / 2.
"""
import numpy as np
import pytest

from yansa.margins import snm_lobes, wnm, write_neck

LINE_B = (np.array([0.0, 1.0]), np.array([1.0, 0.0]))          # (q, qb), B drives qb


def curve(*vertices, per_segment=7):
    """(q, qb) arrays along a polyline, sampled like a sweep."""
    pts = [np.array(vertices[0], float)]
    for a, b in zip(vertices[:-1], vertices[1:]):
        t = np.linspace(0, 1, per_segment)[1:, None]
        pts.extend(np.array(a) + t * (np.array(b) - np.array(a)))
    pts = np.vstack(pts)
    return pts[:, 0], pts[:, 1]


def write_a(shift=0.0):
    """Inverter A under a write to q = 0: corner (0, 1), mouth square 0.175 at
    (0.05, 0.6), neck 0.15 at (0.4, 0.3), end 0.2 at (0.6, 0). The pulled
    branch (neck and end) is moved by `shift` along (1, 1)."""
    d = shift
    return curve((0.0, 1.0), (0.05, 0.6), (0.4 + d, 0.3 + d), (0.6 + d, 0.0 + d))


@pytest.mark.parametrize("per_segment", [2, 7])
def test_open_write_channel_gives_its_neck_in_both_orders(per_segment):
    a = curve((0.0, 1.0), (0.05, 0.6), (0.4, 0.3), (0.6, 0.0), per_segment=per_segment)
    assert wnm(a, LINE_B) == pytest.approx(0.15, abs=1e-12)
    assert wnm(LINE_B, a) == pytest.approx(0.15, abs=1e-12)


def test_write_through_touching_is_one_line_through_zero():
    shifts = np.arange(0.0, 0.2501, 0.025)
    for order in (0, 1):
        w = np.array([wnm(*((write_a(d), LINE_B)[::1 - 2 * order])) for d in shifts])
        fit = np.polyfit(shifts, w, 1)
        assert np.max(np.abs(np.polyval(fit, shifts) - w)) < 1e-6
        assert fit[0] == pytest.approx(-1.0, abs=1e-9)          # side 0.15 - shift
        assert fit[1] == pytest.approx(0.15, abs=1e-9)
        assert np.all(w[shifts < 0.149] > 0) and np.all(w[shifts > 0.151] < 0)


def test_crossed_write_is_minus_the_crossed_lobe():
    # neck pushed over B by 0.1: crossed lobe square 0.1, mouth still 0.175
    a = write_a(0.25)
    assert wnm(a, LINE_B) == pytest.approx(-0.10, abs=1e-12)
    assert wnm(LINE_B, a) == pytest.approx(-0.10, abs=1e-12)


def test_write_to_q1_mirrors():
    a = write_a(0.05)
    mirrored_a = (a[1], a[0])
    mirrored_b = (LINE_B[1], LINE_B[0])
    assert wnm(mirrored_a, mirrored_b, written_q=1) == pytest.approx(0.10, abs=1e-12)


def read_a(q1_corner=(0.7, 0.6)):
    """Inverter A of an asymmetric read butterfly against B: sliver past the
    q0 state at (0.1, 1), q0 lobe square 0.075 at (0.15, 0.7), q1 lobe square
    0.15 at (0.7, 0.6), touching B at the q1 corner (1, 0)."""
    return curve((0.1, 1.0), (0.15, 0.7), q1_corner, (1.0, 0.0))


def test_read_lobes_known_and_not_swapped():
    a = read_a()
    for pair in ((a, LINE_B), (LINE_B, a)):
        q1, q0 = snm_lobes(*pair)
        assert q1 == pytest.approx(0.15, abs=1e-12)
        assert q0 == pytest.approx(0.075, abs=1e-12)


def test_read_lobes_mirrored_cell_swaps_them():
    a = read_a()
    mirror = lambda c: (c[1], c[0])                            # noqa: E731
    q1, q0 = snm_lobes(mirror(LINE_B), mirror(a))
    assert (q1, q0) == pytest.approx((0.075, 0.15), abs=1e-12)


def test_vanished_lobe_is_negative():
    # q1 lobe gone: the channel past the q0 lobe narrows to a square of 0.05
    a = curve((0.1, 1.0), (0.15, 0.7), (0.45, 0.45), (0.9, 0.0))
    for pair in ((a, LINE_B), (LINE_B, a)):
        q1, q0 = snm_lobes(*pair)
        assert q0 == pytest.approx(0.075, abs=1e-12)
        assert q1 == pytest.approx(-0.05, abs=1e-12)


def test_wnm_of_a_bistable_butterfly_is_minus_its_old_lobe():
    # a sliver past the written state does not count as the mouth
    assert wnm(read_a(), LINE_B) == pytest.approx(-0.15, abs=1e-12)
    assert wnm(LINE_B, read_a()) == pytest.approx(-0.15, abs=1e-12)


def test_channel_without_neck_takes_its_flattest_part():
    # the gap only widens: square sides 0.175 at the mouth-to-be, 0.2, 0.275
    a = curve((0.0, 1.0), (0.05, 0.6), (0.3, 0.3), (0.45, 0.0))
    for pair in ((a, LINE_B), (LINE_B, a)):
        assert 0.175 - 1e-12 <= wnm(*pair) <= 0.2 + 1e-12


# write_a's first segment cut at its middle, (0.225, 0.45): square side 0.1625 there
A_CUT = curve((0.0, 1.0), (0.05, 0.6), (0.225, 0.45))
B_CUT = (np.array([0.0, 0.3875]), np.array([1.0, 0.6125]))    # B stopped at the same p


def test_neck_found_inside_both_curves():
    for pair in ((write_a(), LINE_B), (LINE_B, write_a())):
        margin, p, enclosed = write_neck(*pair)
        assert margin == pytest.approx(0.15, abs=1e-12)
        assert p == pytest.approx(-0.1 / np.sqrt(2), abs=1e-12)
        assert enclosed


@pytest.mark.parametrize("pair", [(A_CUT, LINE_B), (LINE_B, A_CUT),
                                  (write_a(), B_CUT), (B_CUT, write_a())])
def test_neck_beyond_a_curve_end_is_flagged(pair):
    margin, p, enclosed = write_neck(*pair)
    assert margin == pytest.approx(0.1625, abs=1e-12)        # a bound above the true 0.15
    assert p == pytest.approx(0.225 / np.sqrt(2), abs=1e-12)
    assert not enclosed


def test_crossed_lobe_is_enclosed():
    margin, _, enclosed = write_neck(write_a(0.25), LINE_B)
    assert margin == pytest.approx(-0.10, abs=1e-12) and enclosed


@pytest.mark.parametrize("pair", [
    ((np.array([0.3]), np.array([0.3])), LINE_B),                              # one point
    ((np.array([0.0, 0.1]), np.array([1.0, 0.9])), (np.array([0.9, 1.0]), np.array([0.1, 0.0]))),  # apart
])
def test_write_neck_refuses_unusable_curves(pair):
    with pytest.raises(ValueError):
        write_neck(*pair)
    with pytest.raises(ValueError):
        write_neck(write_a(), LINE_B, written_q=2)
