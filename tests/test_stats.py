"""yansa.stats: ML mean and sigma, P_WF and write yield far in the tail."""
import numpy as np
import pytest

from yansa.stats import ml_mean_sigma, p_wf, write_yield


def test_ml_sigma_divides_by_n():
    mean, sigma = ml_mean_sigma([1.0, 2.0, 3.0, 6.0])
    assert mean == pytest.approx(3.0)
    assert sigma == pytest.approx(np.sqrt(14.0 / 4))      # 1/(N-1) would give sqrt(14/3)


def test_single_value_and_empty():
    assert ml_mean_sigma([0.2]) == (0.2, 0.0)
    with pytest.raises(ValueError):
        ml_mean_sigma([])


def test_specification_tail_figures():
    assert float(f"{p_wf(5.72):.3g}") == 5.33e-9
    assert float(f"{1 - write_yield(5.72):.3g}") == 1.07e-8


def test_tail_far_out_and_sign():
    assert p_wf(10.0) == pytest.approx(7.6198530241605e-24, rel=1e-6)  # 1 - cdf would give 0
    assert p_wf(-1.0) > 0.5 > p_wf(1.0)
    assert write_yield(0.0) == pytest.approx(0.0)
