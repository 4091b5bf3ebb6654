import math

import numpy

SETTLED_SHARE = 0.1  # of a run after release, at its end, whose mean is the final value
TIME_CONSTANT = 1 - math.exp(-1)


class FitError(Exception):
    pass


def _checked(*arrays):
    arrays = [numpy.asarray(array, dtype=float) for array in arrays]
    if any(array.ndim != 1 for array in arrays) or len({len(array) for array in arrays}) != 1:
        raise FitError("the columns differ in length or are not columns")
    if len(arrays[0]) < 5:
        raise FitError("too few points to fit")
    if not all(numpy.all(numpy.isfinite(array)) for array in arrays):
        raise FitError("a value is not finite")
    return arrays


# LIMITING STAGE

def _linear(x, y, offset, scale):
    """Centre, half swing and squared residual of y = centre + half tanh((x - offset) / scale)."""
    shape = numpy.tanh((x - offset) / scale)
    matrix = numpy.column_stack([numpy.ones_like(x), shape])
    (centre, half), *_ = numpy.linalg.lstsq(matrix, y, rcond=None)
    return centre, half, float(numpy.sum((matrix @ [centre, half] - y) ** 2))


def tanh_fit(x, y):
    """(centre, half, offset, scale) of y = centre + half tanh((x - offset) / scale), by least squares.

    half is negative for a falling curve. The scale is searched on a log grid and then refined together with the
    offset, with the centre and half swing solved exactly at each step.
    """
    x, y = _checked(x, y)
    span = float(numpy.ptp(x))
    if span <= 0 or numpy.ptp(y) <= 0:
        raise FitError("the curve does not move")
    best = None
    for scale in span * numpy.logspace(-3, 1, 81):
        for offset in numpy.linspace(x.min(), x.max(), 41):
            error = _linear(x, y, offset, scale)[2]
            if best is None or error < best[0]:
                best = (error, offset, scale)
    error, offset, scale = best
    step_offset, step_scale = span / 40, 1.1
    while step_offset > span * 1e-7 or step_scale > 1 + 1e-7:
        moved = False
        for trial_offset, trial_scale in ((offset + step_offset, scale), (offset - step_offset, scale),
                                          (offset, scale * step_scale), (offset, scale / step_scale)):
            trial = _linear(x, y, trial_offset, trial_scale)[2]
            if trial < error:
                error, offset, scale, moved = trial, trial_offset, trial_scale, True
        if not moved:
            step_offset, step_scale = step_offset / 2, math.sqrt(step_scale)
    centre, half, error = _linear(x, y, offset, scale)
    if error > 1e-3 * float(numpy.sum((y - y.mean()) ** 2)):
        raise FitError(f"a tanh leaves {100 * math.sqrt(error / numpy.sum((y - y.mean()) ** 2)):.2g}% of the curve unexplained")
    return float(centre), float(half), float(offset), float(scale)


# POLE

def pole(frequency, magnitude):
    """Time constant of the single pole that has the same -3 dB frequency, from an AC magnitude.

    The -3 dB point is the first frequency after the peak where the magnitude falls below the lowest frequency's
    magnitude over the square root of 2, interpolated in log frequency and dB.
    """
    frequency, magnitude = _checked(frequency, magnitude)
    if numpy.any(numpy.diff(frequency) <= 0) or frequency[0] <= 0:
        raise FitError("the frequencies do not rise from above zero")
    magnitude = numpy.abs(magnitude)
    if magnitude[0] <= 0:
        raise FitError("no gain at the lowest frequency")
    decibels = 20 * numpy.log10(numpy.maximum(magnitude, 1e-30) / magnitude[0])
    peak = int(numpy.argmax(decibels))
    below = numpy.nonzero(decibels[peak:] < -10 * math.log10(2))[0]
    if len(below) == 0:
        raise FitError("the gain never falls 3 dB")
    index = peak + below[0]
    if index == 0:
        raise FitError("the gain is already 3 dB down at the lowest frequency")
    low, high = math.log10(frequency[index - 1]), math.log10(frequency[index])
    share = (-10 * math.log10(2) - decibels[index - 1]) / (decibels[index] - decibels[index - 1])
    corner = 10 ** (low + share * (high - low))
    return 1 / (2 * math.pi * corner)


# SETTLING

def rise_time(time, value, release, share=TIME_CONSTANT):
    """Time from release until the value first covers the share of its way from its level at release to its final level.

    The final level is the mean over the last tenth of the run; a run that does not move fails.
    """
    time, value = _checked(time, value)
    if numpy.any(numpy.diff(time) <= 0):
        raise FitError("time does not rise")
    if not time[0] <= release < time[-1]:
        raise FitError("the release is outside the run")
    after = time >= release
    start = float(numpy.interp(release, time, value))
    final = float(numpy.mean(value[time >= time[-1] - SETTLED_SHARE * (time[-1] - release)]))
    if abs(final - start) < 1e-9 * max(abs(final), abs(start), 1e-30) or final == start:
        raise FitError("the value does not move after the release")
    progress = (value[after] - start) / (final - start)
    reached = numpy.nonzero(progress >= share)[0]
    if len(reached) == 0:
        raise FitError(f"the value never covers {100 * share:.3g}% of its way")
    index = reached[0]
    times = time[after]
    if index == 0:
        return 0.0
    fraction = (share - progress[index - 1]) / (progress[index] - progress[index - 1])
    return float(times[index - 1] + fraction * (times[index] - times[index - 1]) - release)


def progress(time, value, release, after):
    """Share of its way from its level at release to its final level that the value has covered at release + after,
    the final level taken as rise_time takes it."""
    time, value = _checked(time, value)
    if numpy.any(numpy.diff(time) <= 0):
        raise FitError("time does not rise")
    if not time[0] <= release < release + after <= time[-1]:
        raise FitError("the instant is outside the run")
    start = float(numpy.interp(release, time, value))
    final = float(numpy.mean(value[time >= time[-1] - SETTLED_SHARE * (time[-1] - release)]))
    if final == start:
        raise FitError("the value does not move after the release")
    return (float(numpy.interp(release + after, time, value)) - start) / (final - start)


def sections_time(share, sections=2):
    """Time, in time constants, at which a chain of equal first-order sections covers the share of a step."""
    if not 0 < share < 1 or sections < 1:
        raise FitError("a share between 0 and 1 and at least one section are needed")

    def covered(x):
        return 1 - math.exp(-x) * sum(x ** order / math.factorial(order) for order in range(sections))

    low, high = 0.0, 1.0
    while covered(high) < share:
        high *= 2
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if covered(middle) < share else (low, middle)
    return (low + high) / 2


# DECAY

def decay_fit(time, value, edge, start, stop, floor=0.05):
    """(amplitude, time constant) of value - final = amplitude exp(-(t - edge) / tau), fitted between start and stop.

    The final value is the mean of the window's last tenth; points within the floor share of the largest excursion
    are left out, and a log-linear fit gives the rest. The amplitude is extrapolated back to the edge, and keeps the
    excursion's sign.
    """
    time, value = _checked(time, value)
    if numpy.any(numpy.diff(time) <= 0):
        raise FitError("time does not rise")
    if not edge <= start < stop:
        raise FitError("the window must follow the edge")
    window = (time >= start) & (time <= stop)
    if numpy.count_nonzero(window) < 10:
        raise FitError("too few points between start and stop")
    time, value = time[window], value[window]
    final = float(numpy.mean(value[time >= stop - 0.1 * (stop - start)]))
    excursion = value - final
    largest = numpy.max(numpy.abs(excursion))
    if largest <= 0:
        raise FitError("the value does not move")
    last = excursion[time >= stop - 0.1 * (stop - start)]
    if numpy.ptp(last) > floor * largest:
        raise FitError("the value still moves at the end of the window")
    sign = math.copysign(1, excursion[numpy.argmax(numpy.abs(excursion))])
    used = (excursion * sign > floor * largest) & (time < stop - 0.1 * (stop - start))
    if numpy.count_nonzero(used) < 5:
        raise FitError("too few points above the floor")
    slope, intercept = numpy.polyfit(time[used] - edge, numpy.log(excursion[used] * sign), 1)
    if slope >= 0:
        raise FitError("the excursion grows instead of decaying")
    return float(sign * math.exp(intercept)), float(-1 / slope)
