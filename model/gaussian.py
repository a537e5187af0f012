# ============================================================================
# gaussian.py : Gaussian fits and tails in log space
# ============================================================================

import math

import numpy as np

LN10 = math.log(10.0)
SERIES_FROM = 30.0


class FitError(Exception):
    pass


# ----------------------------------------------------------------------------
# Upper tail Q(x) = P(Z > x)
# ----------------------------------------------------------------------------

def log_tail(x):
    """Natural log of Q(x), finite far beyond the float range of Q itself."""
    x = float(x)
    if math.isnan(x):
        raise FitError("tail asked for at NaN")
    if x < 0:
        return math.log1p(-math.exp(log_tail(-x)))
    if x < SERIES_FROM:
        return math.log(0.5 * math.erfc(x / math.sqrt(2.0)))

    # Asymptotic series of the Mills ratio, four terms are exact to 1e-9 here
    inverse = 1.0 / (x * x)
    series = 1.0 - inverse + 3.0 * inverse**2 - 15.0 * inverse**3 + 105.0 * inverse**4
    return -0.5 * x * x - math.log(x * math.sqrt(2.0 * math.pi)) + math.log(series)


def log10_tail(x):
    return log_tail(x) / LN10


def sigma_distance(log_probability, low=-40.0, high=1.0e4):
    """The x at which ln Q(x) equals log_probability, by bisection."""
    if not math.isfinite(log_probability) or log_probability >= 0.0:
        raise FitError(f"no tail distance for ln P = {log_probability}")
    if not log_tail(high) < log_probability < log_tail(low):
        raise FitError(f"ln P = {log_probability:g} lies outside the tails searched")
    for _ in range(200):
        middle = 0.5 * (low + high)
        if log_tail(middle) > log_probability:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def log_either(log_first, log_second):
    """ln(1 - (1 - p1)(1 - p2)) from ln p1 and ln p2."""
    high, low = max(log_first, log_second), min(log_first, log_second)
    both = high + math.log1p(math.exp(low - high))
    joint = log_first + log_second
    if joint - both < -40.0:
        return both
    return both + math.log1p(-math.exp(joint - both))


def scientific(log10_value, digits=3):
    """Text of 10**log10_value in scientific notation, for any exponent."""
    if not math.isfinite(log10_value):
        raise FitError(f"log10 value is {log10_value}")
    exponent = math.floor(log10_value)
    mantissa = 10.0 ** (log10_value - exponent)
    if round(mantissa, digits - 1) >= 10.0:
        mantissa /= 10.0
        exponent += 1
    return f"{mantissa:.{digits - 1}f}e{exponent:+03d}"


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

def fit(samples, minimum=10):
    """Mean and sample standard deviation of a set of draws."""
    values = np.asarray(samples, dtype=float)
    if values.ndim != 1 or values.size < minimum:
        raise FitError(f"{values.size} samples, at least {minimum} are needed")
    if not np.all(np.isfinite(values)):
        raise FitError("a sample is not a finite number")
    sigma = float(np.std(values, ddof=1))
    if sigma <= 0:
        raise FitError("the samples have no spread")
    return float(np.mean(values)), sigma
