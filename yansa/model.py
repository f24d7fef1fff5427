"""Linear error model of the column: figures, their sigmas and the yields they give.

Each figure F (AWNM at WLm, each read SNM lobe, the read current, the
amplifier's offset) is taken as linear in every device mismatch parameter p_i
of sigma s_i. The bench measures F at nominal and at p_i = +k s_i and -k s_i;
the slopes per sigma give sigma_F = sqrt(sum S_i^2), and each figure is a
Gaussian from which the failure probabilities and yields follow. No tail is
read further out than Z_TRUSTED, so a figure whose margin lies beyond it
gives a bound on its failures, not an estimate.
"""
import math

import numpy as np

from yansa.stats import p_wf as upper_tail

# slopes per sigma on either side may differ by this much of the larger one
SYMMETRY = 0.10

# Slopes that matter too little to test. A parameter whose one-sided slopes
# disagree is still accepted when its larger slope, squared, together with
# every other such parameter's, stays under this share of sigma_F^2; it then
# enters at that larger slope, so sigma is not understated. This covers the
# rounding of tiny slopes, and the pull-up's width, at which the kit's
# minimum-width PMOS puts a flat maximum of WNM right at the drawn 0.15 um.
NOISE_SHARE = 0.01

# bitline at the amplifier during development, 35 fF:
#   column wire estimate (cbl + cbls in yansa_col16)       10.0 fF
#   the drawn core's wiring on BL (its extraction)           6.6 fF
#   sixteen access drains, junction and overlap, 0.2 fF each 3.2 fF
#   core junctions and overlaps (precharge, equalise,
#   high-side pass pair, column select, isolation)                       about 5 fF
#   latch node and its gates, through the isolation pair     about 10 fF
# The junction terms are hand estimates from the kit's zero-bias values.
C_BL = 35e-15

# WL 50% to SAE 50%: about 0.2 ns at ss with SAE 0.40 ns after WLB. We take
# the slow corner's value at every corner, which understates the split where
# the wordline rises faster.
T_DEV = 0.20e-9

ROWS = 16
COLUMNS = 1024

# Gaussian tails
# The lowest of the 1000 AWNM samples lies 3.17 sigma below their mean at tt
# (3.16 at sf), in the sample list of "Write margin of the bit cell, 1000
# samples a corner". The specification's AWNM row carries the Gaussian on to
# a mean/sigma of 6.0, and the model goes no further. The cap is 6.001, not
# 6.0, because 6.0 itself gives 32.33 ppm over the macro and the macro row's
# 32.3 ppm lies at 6.00014.
Z_CHECKED = 3.17
Z_TRUSTED = 6.001


class SensitivityError(ValueError):
    """A figure that is not linear in a parameter, or whose measurement is incomplete."""


def parse_results(text):
    """{name: value} from 'name = number' lines; any other non-blank line is an error."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        name, sep, value = line.partition("=")
        name = name.strip()
        try:
            if not sep or not name:
                raise ValueError
            number_value = float(value)
        except ValueError:
            raise SensitivityError(f"line {number} is not 'name = number': {line.strip()!r}") from None
        if not math.isfinite(number_value):
            raise SensitivityError(f"line {number}: {name} is {value.strip()}")
        values[name] = number_value
    return values


def block(values, figure, params):
    """(nominal, plus, minus) of one figure from the bench's results.

    Keys: FIGURE/nominal, FIGURE/PARAM+ and FIGURE/PARAM-.
    """
    def get(key):
        if key not in values:
            raise SensitivityError(f"{figure}: no result for {key}")
        value = values[key]
        if not math.isfinite(value):
            raise SensitivityError(f"{figure}: {key} is {value}")
        return value
    nominal = get(f"{figure}/nominal")
    plus = {p: get(f"{figure}/{p}+") for p in params}
    minus = {p: get(f"{figure}/{p}-") for p in params}
    return nominal, plus, minus


def sensitivities(figure, nominal, plus, minus, k=1.0, resolution=0.0):
    """{param: S_i}, the figure's slope per sigma of each parameter.

    S+ = (F+ - F0) / k and S- = (F0 - F-) / k. They must agree within
    SYMMETRY of the larger one, plus 4 resolution / k where each value is only
    known to +-resolution (a bisection); then S_i is their mean. Uneven pairs
    too small to matter are let through at their larger slope (NOISE_SHARE).
    """
    if set(plus) != set(minus):
        raise SensitivityError(f"{figure}: the + and - cases name different parameters")
    if not plus:
        raise SensitivityError(f"{figure}: no parameters")
    if k <= 0:
        raise ValueError("k must be positive")
    sides = {}
    for p in plus:
        for value in (nominal, plus[p], minus[p]):
            if not math.isfinite(value):
                raise SensitivityError(f"{figure}: {p} gives a value of {value}")
        sides[p] = ((plus[p] - nominal) / k, (nominal - minus[p]) / k)

    total = sum(max(up * up, down * down) for up, down in sides.values())
    uneven = sorted((max(abs(up), abs(down)), p) for p, (up, down) in sides.items()
                    if abs(up - down) > SYMMETRY * max(abs(up), abs(down)) + 4 * resolution / k)
    slopes = {p: (up + down) / 2 for p, (up, down) in sides.items()}
    share = 0.0
    for bigger, p in uneven:
        share += bigger * bigger
        if share > NOISE_SHARE * total:
            up, down = sides[p]
            raise SensitivityError(
                f"{figure} is not linear in {p}: slope {up:.4g} per sigma upwards, "
                f"{down:.4g} downwards (more than {SYMMETRY:.0%} apart)")
        slopes[p] = bigger
    return slopes


def sigma(slopes):
    """sigma_F = sqrt(sum S_i^2)."""
    return float(math.sqrt(sum(s * s for s in slopes.values())))


def gaussian_fail(mean, spread, z_limit=math.inf):
    """P(F < 0) = Phi(-mean / sigma) for F Gaussian, taken at z_limit when mean / sigma is beyond it."""
    if not spread > 0:
        raise SensitivityError(f"sigma {spread} is not positive")
    return upper_tail(min(mean / spread, z_limit))


def write_fail(awnm_mean, awnm_sigma, z_limit=math.inf):
    """P_WF of one write; alpha and WLm are fixed per corner, so sigma(AWNM) = sigma(WNM(WLm))."""
    return gaussian_fail(awnm_mean, awnm_sigma, z_limit)


def read_fail(lobes, z_limit=math.inf):
    """P_RF = sum of P(lobe < 0), each lobe its own Gaussian; lobes: [(mean, sigma)]."""
    return float(sum(gaussian_fail(m, s, z_limit) for m, s in lobes))


def split(iread_mean, iread_sigma, t_dev=T_DEV, c_bl=C_BL):
    """(mean, sigma) of the bitline split at SAE, I_read t_dev / C_bl."""
    return iread_mean * t_dev / c_bl, iread_sigma * t_dev / c_bl


def sense_fail(split_mean, split_sigma, offset_mean, offset_sigma, z_limit=math.inf):
    """P(offset > split) for both Gaussian, at the offset's worse sign."""
    margin = split_mean - abs(offset_mean)
    return gaussian_fail(margin, math.hypot(split_sigma, offset_sigma), z_limit)


def fail_of_many(p, n):
    """1 - (1 - p)^n, accurate for small p."""
    return float(-np.expm1(n * np.log1p(-p)))


def yields(p_write, p_read, p_sense, rows=ROWS, columns=COLUMNS):
    """Column and macro yields, and the macro's write failure alone.

    P_bit = 1 - (1 - P_WF)^2 (1 - P_RF), about 2 P_WF + P_RF (each bit
    written both ways and read); Y_col = (1 - P_bit)^rows (1 - P_SF); the
    macro is `columns` columns.
    """
    # the lobes' sum can pass 1 when both fail
    p_read = min(p_read, 1.0)
    for name, p in (("write", p_write), ("read", p_read), ("sense", p_sense)):
        if not 0 <= p <= 1:
            raise SensitivityError(f"{name} failure probability {p:.3g} is not a probability")
    p_both = p_write * (2 - p_write)
    p_bit = p_both + p_read - p_both * p_read
    column_fail = 1 - (1 - fail_of_many(p_bit, rows)) * (1 - p_sense)
    return {
        "p_bit": p_bit,
        "column_yield": 1 - column_fail,
        "macro_yield": 1 - fail_of_many(column_fail, columns),
        "macro_write_fail_ppm": 1e6 * fail_of_many(p_both, rows * columns),
    }


def evaluate(awnm_mean, wnm_slopes, lobes, iread_mean, iread_slopes, offset_mean, offset_slopes,
             t_dev=T_DEV, c_bl=C_BL, write_loss=0.0, z_limit=Z_TRUSTED):
    """Every figure of the model from the nominal values and the slopes per sigma.

    lobes: {name: (nominal, slopes)}. write_loss: the real write's systematic
    loss of AWNM, taken off the mean. Every failure probability is read at
    most z_limit sigma out. SI units in, SI units out.
    """
    out = {"awnm_mean": awnm_mean, "awnm_sigma": sigma(wnm_slopes)}
    out["awnm_mu_sigma"] = awnm_mean / out["awnm_sigma"]
    out["write_mean"] = awnm_mean - write_loss
    out["macro_mu_sigma"] = out["write_mean"] / out["awnm_sigma"]
    out["p_wf"] = write_fail(out["write_mean"], out["awnm_sigma"], z_limit)

    lobe_stats = []
    for name, (mean, slopes) in lobes.items():
        out[f"{name}_mean"] = mean
        out[f"{name}_sigma"] = sigma(slopes)
        lobe_stats.append((mean, out[f"{name}_sigma"]))
    out["p_read_fail"] = read_fail(lobe_stats, z_limit)

    out["iread"] = iread_mean
    out["iread_sigma"] = sigma(iread_slopes)
    out["split"], out["split_sigma"] = split(iread_mean, out["iread_sigma"], t_dev, c_bl)
    out["offset"] = offset_mean
    out["offset_sigma"] = sigma(offset_slopes)
    out["p_sense_fail"] = sense_fail(out["split"], out["split_sigma"], offset_mean, out["offset_sigma"], z_limit)

    out.update(yields(out["p_wf"], out["p_read_fail"], out["p_sense_fail"]))
    return out
