"""yansa.model: sigmas, failure probabilities and yields from synthetic sensitivities."""
import os

import pytest

from yansa import model

CASES = os.path.join(os.path.dirname(__file__), "cases", "model_cases.txt")


def swept(nominal, slopes, k=1.0):
    """The + and - cases of a figure exactly linear in each parameter."""
    plus = {p: nominal + k * s for p, s in slopes.items()}
    minus = {p: nominal - k * s for p, s in slopes.items()}
    return plus, minus


# known cell: slopes 30 and -40 mV per sigma give sigma 50 mV
def test_sigma_of_known_slopes():
    plus, minus = swept(0.300, {"a": 0.030, "b": -0.040})
    slopes = model.sensitivities("wnm", 0.300, plus, minus)
    assert slopes == pytest.approx({"a": 0.030, "b": -0.040}, rel=1e-9)
    assert model.sigma(slopes) == pytest.approx(0.050, rel=0.01)


def test_sigma_with_two_sigma_steps():
    plus, minus = swept(0.300, {"a": 0.030, "b": -0.040}, k=2.0)
    assert model.sigma(model.sensitivities("wnm", 0.300, plus, minus, k=2.0)) == pytest.approx(0.050, rel=0.01)
    # the same cases read with the wrong step give twice the sigma
    wrong = model.sigma(model.sensitivities("wnm", 0.300, plus, minus, k=1.0))
    assert wrong != pytest.approx(0.050, rel=0.01)


def test_doubled_slope_is_seen():
    plus, minus = swept(0.300, {"a": 0.060, "b": -0.040})
    assert model.sigma(model.sensitivities("wnm", 0.300, plus, minus)) != pytest.approx(0.050, rel=0.01)


# mean/sigma of 6 gives the macro_write_yield row's bound
def test_write_fail_at_six_sigma():
    p = model.write_fail(0.300, 0.050)
    assert p == pytest.approx(9.866e-10, rel=0.01)
    out = model.yields(p, 0.0, 0.0)
    assert out["macro_write_fail_ppm"] == pytest.approx(32.3, rel=0.01)
    assert model.yields(model.write_fail(0.300, 0.100), 0.0, 0.0)["macro_write_fail_ppm"] > 1e3


def test_read_fail_is_two_gaussians():
    p = model.read_fail([(0.100, 0.025), (0.120, 0.030)])
    assert p == pytest.approx(2 * 3.167e-5, rel=0.01)


def test_sense_fail_worse_sign():
    # split 150 mV, sigma 9; offset sigma 12: margin 10 sigma, less the offset's mean
    p = model.sense_fail(0.150, 0.009, 0.0, 0.012)
    assert p == pytest.approx(7.62e-24, rel=0.01)
    assert model.sense_fail(0.150, 0.009, 0.015, 0.012) == model.sense_fail(0.150, 0.009, -0.015, 0.012)
    assert model.sense_fail(0.150, 0.009, 0.015, 0.012) == pytest.approx(model.gaussian_fail(0.135, 0.015))


def test_split_from_read_current():
    mean, spread = model.split(30e-6, 3e-6, t_dev=0.2e-9, c_bl=40e-15)
    assert (mean, spread) == pytest.approx((0.150, 0.015), rel=1e-9)


def test_column_and_macro_yield():
    out = model.yields(1e-7, 2e-7, 1e-6)
    column = (1 - 4e-7) ** 16 * (1 - 1e-6)
    assert out["column_yield"] == pytest.approx(column, rel=1e-12)
    assert 1 - out["macro_yield"] == pytest.approx(1 - column ** 1024, rel=0.01)


# one-sided slopes that disagree are refused, never averaged
@pytest.mark.parametrize("up, down", [(0.040, 0.030), (0.030, 0.040)])
def test_uneven_slopes_refused(up, down):
    plus = {"xma1.delvto": 0.300 + up, "xmd1.delvto": 0.310}
    minus = {"xma1.delvto": 0.300 - down, "xmd1.delvto": 0.290}
    with pytest.raises(model.SensitivityError, match=r"wnm_v is not linear in xma1\.delvto"):
        model.sensitivities("wnm_v", 0.300, plus, minus)


def test_slopes_within_ten_percent_pass():
    plus = {"a": 0.300 + 0.0400}
    minus = {"a": 0.300 - 0.0370}
    assert model.sensitivities("wnm", 0.300, plus, minus)["a"] == pytest.approx(0.0385)


def test_tiny_uneven_slopes_taken_at_larger_side():
    plus = {"big": 0.340, "tiny": 0.300 + 1e-4}
    minus = {"big": 0.260, "tiny": 0.300 - 4e-4}
    slopes = model.sensitivities("wnm", 0.300, plus, minus)
    assert slopes["tiny"] == pytest.approx(4e-4)
    assert slopes["big"] == pytest.approx(0.040)


def test_bisection_resolution_allows_rounding():
    plus, minus = {"a": 0.0004 + 0.0010}, {"a": 0.0004 - 0.0007}
    plus["b"], minus["b"] = 0.0004 + 0.004, 0.0004 - 0.004
    with pytest.raises(model.SensitivityError):
        model.sensitivities("offset", 0.0004, plus, minus)
    assert model.sensitivities("offset", 0.0004, plus, minus, resolution=1e-4)["a"] == pytest.approx(0.00085)


# the bench's case file
def test_case_file_gives_known_sigmas():
    with open(CASES) as f:
        values = model.parse_results(f.read())
    slopes = model.sensitivities("wnm_v", *model.block(values, "wnm_v", ["xma1.delvto", "xmu1.delvto"]))
    assert model.sigma(slopes) == pytest.approx(0.050, rel=0.01)
    slopes = model.sensitivities("offset_v", *model.block(values, "offset_v", ["mn_sal.delvto", "mn_salb.delvto"]))
    assert model.sigma(slopes) == pytest.approx(0.005, rel=0.01)


def garbled(old, new):
    with open(CASES) as f:
        return f.read().replace(old, new)


def test_missing_case_is_named():
    values = model.parse_results(garbled("wnm_v/xmu1.delvto- = 0.260\n", ""))
    with pytest.raises(model.SensitivityError, match=r"no result for wnm_v/xmu1\.delvto-"):
        model.block(values, "wnm_v", ["xma1.delvto", "xmu1.delvto"])


@pytest.mark.parametrize("bad", ["nan", "inf", "-nan"])
def test_nan_in_case_file(bad):
    with pytest.raises(model.SensitivityError, match="wnm_v/xma1.delvto"):
        model.parse_results(garbled("wnm_v/xma1.delvto+ = 0.270", f"wnm_v/xma1.delvto+ = {bad}"))


@pytest.mark.parametrize("line", ["wnm_v/xma1.delvto+ = 0.27 V", "ngspice stopped", "= 0.3"])
def test_garbled_line_in_case_file(line):
    with pytest.raises(model.SensitivityError, match="line 2"):
        model.parse_results(garbled("wnm_v/xma1.delvto+ = 0.270", line))


def test_nan_slope_refused():
    with pytest.raises(model.SensitivityError, match="wnm"):
        model.sensitivities("wnm", 0.3, {"a": float("nan")}, {"a": 0.29})


def test_evaluate_end_to_end():
    wnm = {"a": 0.030, "b": -0.040}
    lobe = {"a": 0.015, "b": 0.020}
    out = model.evaluate(0.300, wnm, {"q1": (0.125, lobe), "q0": (0.125, lobe)},
                         30e-6, {"a": 2e-6}, 0.0, {"c": 0.005}, t_dev=0.2e-9, c_bl=40e-15)
    assert out["awnm_sigma"] == pytest.approx(0.050, rel=0.01)
    assert out["awnm_mu_sigma"] == pytest.approx(6.0, rel=0.01)
    assert out["p_read_fail"] == pytest.approx(2 * 2.867e-7, rel=0.01)
    assert out["split"] == pytest.approx(0.150, rel=0.01)
    assert out["macro_write_fail_ppm"] == pytest.approx(32.3, rel=0.01)


# tails beyond the trusted z give a bound, never a smaller figure
PHI_TRUSTED = 9.805e-10   # Phi(-6.001)


def test_trusted_z_lands_under_the_macro_row():
    assert model.Z_CHECKED < model.Z_TRUSTED
    assert model.write_fail(model.Z_TRUSTED, 1.0) == pytest.approx(PHI_TRUSTED, rel=1e-3)
    assert model.yields(model.write_fail(model.Z_TRUSTED, 1.0), 0.0, 0.0)["macro_write_fail_ppm"] <= 32.3
    # exactly 6.0 misses the row's rounding
    assert model.yields(model.write_fail(6.0, 1.0), 0.0, 0.0)["macro_write_fail_ppm"] > 32.3


def test_write_tail_beyond_trusted_z_is_capped():
    wnm = {"a": 0.030, "b": -0.040}
    lobe = {"a": 0.015, "b": 0.020}
    out = model.evaluate(1.000, wnm, {"q1": (0.125, lobe), "q0": (0.125, lobe)},
                         30e-6, {"a": 2e-6}, 0.0, {"c": 0.005}, t_dev=0.2e-9, c_bl=40e-15)
    assert out["macro_mu_sigma"] == pytest.approx(20.0, rel=1e-9)
    assert model.write_fail(1.000, 0.050) < 1e-80
    assert out["p_wf"] == pytest.approx(PHI_TRUSTED, rel=1e-3)
    assert out["macro_write_fail_ppm"] == pytest.approx(32.13, rel=1e-3)


def test_write_loss_comes_off_the_mean():
    wnm = {"a": 0.030, "b": -0.040}
    lobe = {"a": 0.015, "b": 0.020}
    out = model.evaluate(0.400, wnm, {"q1": (0.125, lobe), "q0": (0.125, lobe)},
                         30e-6, {"a": 2e-6}, 0.0, {"c": 0.005}, t_dev=0.2e-9, c_bl=40e-15, write_loss=0.150)
    assert out["awnm_mu_sigma"] == pytest.approx(8.0, rel=1e-9)
    assert out["macro_mu_sigma"] == pytest.approx(5.0, rel=1e-9)
    assert out["p_wf"] == pytest.approx(2.867e-7, rel=1e-3)
    assert out["macro_write_fail_ppm"] > 1e3


# one lobe beyond the trusted z, the other inside it, in both orders
@pytest.mark.parametrize("lobes", [[(0.500, 0.025), (0.100, 0.025)], [(0.100, 0.025), (0.500, 0.025)]])
def test_read_lobe_beyond_trusted_z_is_capped(lobes):
    assert model.read_fail(lobes) == pytest.approx(3.167e-5, rel=1e-3)
    assert model.read_fail(lobes, model.Z_TRUSTED) == pytest.approx(3.167e-5 + PHI_TRUSTED, rel=1e-3)
    assert model.read_fail(lobes, model.Z_TRUSTED) - model.read_fail(lobes) == pytest.approx(PHI_TRUSTED, rel=1e-3)


@pytest.mark.parametrize("offset", [0.015, -0.015])
def test_sense_tail_beyond_trusted_z_is_capped(offset):
    assert model.sense_fail(0.150, 0.009, offset, 0.012) < 1e-15
    assert model.sense_fail(0.150, 0.009, offset, 0.012, model.Z_TRUSTED) == pytest.approx(PHI_TRUSTED, rel=1e-3)


# the bench's systematic write losses
WRITE_LOSS = os.path.join(os.path.dirname(__file__), "cases", "model_write_loss.txt")


def bench_judge(text):
    from benches import model as bench
    # vdd 1.2, WLm 1.1 and alpha 2.0: AWNM = WNM + 0.2 V
    return bench, bench.judge(text, 1.2, 1.1, 2.0, ["xma1.delvto", "xmu1.delvto"], ["mn_sal.delvto"])


def test_bench_takes_both_losses_off_the_mean():
    with open(WRITE_LOSS) as f:
        bench, out = bench_judge(f.read())
    assert out["awnm_mean"] == pytest.approx(0.180, rel=1e-9)
    assert out["awnm_sigma"] == pytest.approx(0.025, rel=1e-9)
    assert out["bl_loss"] == pytest.approx(0.030, rel=1e-9)
    assert out["trip_loss"] == pytest.approx(2.0 * bench.TRIP_GAP_BUDGET, rel=1e-9)
    assert out["write_mean"] == pytest.approx(0.180 - 0.030 - 0.060, rel=1e-9)
    assert out["macro_mu_sigma"] == pytest.approx(3.6, rel=1e-9)
    assert out["p_wf"] == pytest.approx(1.591e-4, rel=1e-3)
    assert out["macro_write_fail_ppm"] > 32.3


def test_bench_refuses_missing_low_bitline_case():
    with open(WRITE_LOSS) as f:
        text = f.read().replace("wnm_low_bl_v/nominal = -0.050\n", "")
    with pytest.raises(model.SensitivityError, match="wnm_low_bl_v/nominal"):
        bench_judge(text)


def test_bench_refuses_low_bitline_that_helps():
    with open(WRITE_LOSS) as f:
        text = f.read().replace("wnm_low_bl_v/nominal = -0.050", "wnm_low_bl_v/nominal = -0.010")
    with pytest.raises(model.SensitivityError, match="raised WNM"):
        bench_judge(text)
