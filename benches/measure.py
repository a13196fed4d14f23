"""Measurement helpers for nailrf's command benches: figures read from ngspice output and the
statistics of mismatch draws. Every function raises MeasureError on a missing, garbled or
degenerate input; none of them returns a default value."""

import math
import re

import numpy as np


class MeasureError(Exception):
    """A figure could not be measured from what the simulation left."""


# ngspice reports a failed control-block command or a fatal stop on lines of these forms.
_FAILURE = re.compile(r"^\s*(Error\b|ERROR\b)|fatal error|\bfailed!", re.MULTILINE)


def check_log(text):
    """Raise if an ngspice log shows an error, a failed measure or a fatal stop."""
    m = _FAILURE.search(text)
    if m:
        line = text[text.rfind("\n", 0, m.start()) + 1:text.find("\n", m.start())]
        raise MeasureError("simulation reported: %s" % line.strip())


def read_figure(text, name):
    """The value printed as `name = number` in an ngspice log (the last such line).

    Only a line whose first word is exactly `name` counts, and its first word after `=` must be
    a finite number."""
    pattern = re.compile(r"^\s*%s\s*=\s*(\S+)" % re.escape(name), re.MULTILINE)
    found = pattern.findall(text)
    if not found:
        raise MeasureError("no value printed for %s" % name)
    word = found[-1]
    try:
        value = float(word)
    except ValueError:
        raise MeasureError("value of %s is not a number: %r" % (name, word)) from None
    if not math.isfinite(value):
        raise MeasureError("value of %s is not finite: %r" % (name, word))
    return value


def mean(xs):
    xs = list(xs)
    if not xs:
        raise MeasureError("mean of no values")
    return sum(xs) / len(xs)


def stdev(xs):
    """Sample standard deviation (n - 1 in the denominator)."""
    xs = list(xs)
    if len(xs) < 2:
        raise MeasureError("standard deviation needs at least 2 values, got %d" % len(xs))
    m = mean(xs)
    return math.sqrt(sum((x - m) ** 2 for x in xs) / (len(xs) - 1))


def pearson(xs, ys):
    """Pearson correlation coefficient of two equally long series."""
    xs, ys = list(xs), list(ys)
    if len(xs) != len(ys):
        raise MeasureError("correlation of series of unequal length (%d, %d)" % (len(xs), len(ys)))
    if len(xs) < 3:
        raise MeasureError("correlation needs at least 3 pairs, got %d" % len(xs))
    mx, my = mean(xs), mean(ys)
    sxy = sum((x - mx) * (y - my) for x, y in zip(xs, ys))
    sxx = sum((x - mx) ** 2 for x in xs)
    syy = sum((y - my) ** 2 for y in ys)
    if sxx == 0 or syy == 0:
        raise MeasureError("correlation of a series with no spread")
    return sxy / math.sqrt(sxx * syy)


def margin_statistics(vpre, vtrip):
    """Tracking figures from per-draw precharge and trip levels in volts.

    The margin of a draw is Vpre - Vtrip; returns correlation_trip (Pearson, Vpre with Vtrip),
    mean_margin_mv, sigma_margin_mv, sigma_vpre_mv, sigma_vtrip_mv and n_draws."""
    vpre, vtrip = list(vpre), list(vtrip)
    margins = [p - t for p, t in zip(vpre, vtrip)]
    return {
        "correlation_trip": pearson(vpre, vtrip),
        "mean_margin_mv": mean(margins) * 1e3,
        "sigma_margin_mv": stdev(margins) * 1e3,
        "sigma_vpre_mv": stdev(vpre) * 1e3,
        "sigma_vtrip_mv": stdev(vtrip) * 1e3,
        "n_draws": len(vpre),
    }


def threshold_headroom(vdd, vth):
    """VDD - |Vth| of a PMOS in each draw, from the supply and the model's threshold (in volts,
    either sign, but the same sign in every draw)."""
    vdd, vth = [float(v) for v in vdd], [float(v) for v in vth]
    if len(vdd) != len(vth):
        raise MeasureError("%d supply levels for %d thresholds" % (len(vdd), len(vth)))
    if not all(math.isfinite(v) for v in vdd + vth):
        raise MeasureError("a supply level or threshold is not finite")
    if not (all(v > 0 for v in vth) or all(v < 0 for v in vth)):
        raise MeasureError("the thresholds change sign between draws")
    return [d - abs(v) for d, v in zip(vdd, vth)]


def variance_shares(vpre, regressors):
    """Each regressor's share of Vpre's variance over the draws, from one least-squares fit.

    vpre is a list of levels, one a draw; regressors maps a name to a list of equal length (a
    device's threshold in each draw). Vpre is fitted as c + sum b_i x_i; the share of x_i is
    b_i^2 var(x_i) / var(Vpre). Returns {name: share} and, under "unexplained", 1 - R^2."""
    vpre = [float(v) for v in vpre]
    names = sorted(regressors)
    n = len(vpre)
    if not names:
        raise MeasureError("no regressor for the variance shares")
    if n < len(names) + 3:
        raise MeasureError("%d draws cannot fit %d regressors" % (n, len(names)))
    columns = []
    for name in names:
        x = [float(v) for v in regressors[name]]
        if len(x) != n:
            raise MeasureError("regressor %s has %d values for %d draws" % (name, len(x), n))
        if not all(math.isfinite(v) for v in x):
            raise MeasureError("regressor %s has a value that is not finite" % name)
        if stdev(x) == 0:
            raise MeasureError("regressor %s has no spread" % name)
        columns.append(x)
    if not all(math.isfinite(v) for v in vpre) or stdev(vpre) == 0:
        raise MeasureError("Vpre has no spread or a value that is not finite")
    a = np.column_stack([np.ones(n)] + [np.array(c) for c in columns])
    y = np.array(vpre)
    coef, _, rank, _ = np.linalg.lstsq(a, y, rcond=None)
    if rank < a.shape[1]:
        raise MeasureError("the regressors are linearly dependent")
    var_y = stdev(vpre) ** 2
    shares = {name: coef[i + 1] ** 2 * stdev(columns[i]) ** 2 / var_y
              for i, name in enumerate(names)}
    residual = y - a @ coef
    shares["unexplained"] = float(np.sum(residual ** 2) / np.sum((y - y.mean()) ** 2))
    return shares
