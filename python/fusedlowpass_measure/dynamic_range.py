"""Output amplitude at a given THD from an amplitude sweep, and the dynamic range over the output noise."""

import math

import numpy

from .record import MeasureError


def amplitude_at_thd(amplitudes, thd_percent, target=1.0):
    """The amplitude at which THD first reaches target, interpolated on log scales between the two points that bracket it.

    amplitudes must rise. Third-order distortion grows as the square of the amplitude, so the
    log-log interpolation is exact for it.
    """
    amplitudes = numpy.asarray(amplitudes, dtype=float)
    thd_percent = numpy.asarray(thd_percent, dtype=float)
    if amplitudes.size < 2 or amplitudes.shape != thd_percent.shape:
        raise MeasureError(f"an amplitude sweep needs at least two points, each with its THD, not {amplitudes.size}")
    if not (numpy.all(numpy.isfinite(amplitudes)) and numpy.all(numpy.isfinite(thd_percent))):
        raise MeasureError("the amplitude sweep holds a value that is not finite")
    if numpy.any(amplitudes <= 0) or numpy.any(thd_percent <= 0):
        raise MeasureError("every amplitude and every THD of the sweep must be positive")
    if numpy.any(numpy.diff(amplitudes) <= 0):
        raise MeasureError("the amplitudes of the sweep must rise")
    if not target > 0:
        raise MeasureError(f"the THD target must be positive, not {target}")
    if thd_percent[0] >= target:
        raise MeasureError(f"THD is already {thd_percent[0]:.3g}% at the smallest amplitude, so {target:g}% is not bracketed")
    above = numpy.nonzero(thd_percent >= target)[0]
    if len(above) == 0:
        raise MeasureError(f"THD stays below {target:g}% up to the largest amplitude, {amplitudes[-1]:g}")
    high = int(above[0])
    low = high - 1
    slope = math.log(thd_percent[high] / thd_percent[low]) / math.log(amplitudes[high] / amplitudes[low])
    return float(amplitudes[low] * (target / thd_percent[low]) ** (1 / slope))


def dynamic_range_db(amplitude_rms, noise_rms):
    """20 log10 of the signal over the noise, both in the same rms unit."""
    if not (math.isfinite(amplitude_rms) and math.isfinite(noise_rms)) or amplitude_rms <= 0 or noise_rms <= 0:
        raise MeasureError(f"a dynamic range needs a positive amplitude and noise, not {amplitude_rms} and {noise_rms}")
    return 20 * math.log10(amplitude_rms / noise_rms)
