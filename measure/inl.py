"""Best-fit INL of mean codes against the rail voltage."""

from dataclasses import dataclass

import numpy as np

from .errors import MeasureError

FULL_SCALE = 0.48  # V, 0.96 to 1.44 V


@dataclass(frozen=True)
class InlFit:
    inl_percent: float
    worst_index: int
    residuals: np.ndarray
    gain: float
    offset: float
    monotonic: bool


def best_fit_inl(x, y, full_scale=FULL_SCALE):
    """Fit y = offset + gain * x by least squares and return the INL.

    `x` is the input in volts and `y` the mean code at each input. INL is the
    largest residual magnitude in % of full scale, where full scale in codes
    is gain * full_scale. `gain` is in codes per volt. `monotonic` is true
    when y strictly increases with x.
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)

    # inputs
    if x.ndim != 1 or x.shape != y.shape:
        raise MeasureError(f"x and y must be 1-D and of one length, got {x.shape} and {y.shape}")
    if x.size < 3:
        raise MeasureError(f"INL needs at least 3 points, got {x.size}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("x and y must be finite")
    if not np.all(np.diff(x) > 0):
        raise MeasureError("x must be strictly increasing")
    if not (np.isfinite(full_scale) and full_scale > 0):
        raise MeasureError(f"full scale must be positive, got {full_scale!r}")

    # line fit
    x_mean = x.mean()
    y_mean = y.mean()
    gain = np.sum((x - x_mean) * (y - y_mean)) / np.sum((x - x_mean) ** 2)
    offset = y_mean - gain * x_mean
    if not gain > 0:
        raise MeasureError(f"fitted gain is {gain:.4g} codes/V, INL needs a rising transfer")
    residuals = y - (offset + gain * x)

    worst = int(np.argmax(np.abs(residuals)))
    inl = abs(residuals[worst]) / (gain * full_scale) * 100
    return InlFit(
        inl_percent=float(inl),
        worst_index=worst,
        residuals=residuals,
        gain=float(gain),
        offset=float(offset),
        monotonic=bool(np.all(np.diff(y) > 0)),
    )
