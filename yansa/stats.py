"""Write-yield statistics of a normally distributed margin."""
import numpy as np
from scipy.stats import norm


def ml_mean_sigma(values):
    """Maximum-likelihood (mean, sigma) of a normal sample: sigma^2 = sum (v - mean)^2 / N."""
    v = np.asarray(values, dtype=float)
    if v.size == 0:
        raise ValueError("no values")
    mean = v.mean()
    return float(mean), float(np.sqrt(np.mean((v - mean) ** 2)))


def p_wf(mu_over_sigma):
    """Write-failure probability P_WF = Phi(-mu/sigma) (upper tail, accurate far out)."""
    return float(norm.sf(mu_over_sigma))


def write_yield(mu_over_sigma):
    """Write yield Y_W = 1 - 2 P_WF (both cell states written)."""
    return 1.0 - 2.0 * p_wf(mu_over_sigma)
