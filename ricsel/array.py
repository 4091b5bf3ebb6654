import argparse
import pathlib
import re
import sys

import numpy

from ricsel import measure
from ricsel.measure import MeasureError

LATE_CHANNEL = 1
FINAL_WINDOW = 20e-9  # the last part of the hold, whose mean is the final level


# INPUTS

def read_array_stimulus(path):
    """Parameters in seconds, and each window as {(channel, kind): (first bit's start, bits)}, from an array stimulus."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    return read_array_stimulus_text(path.read_text(), path)


def read_array_stimulus_text(text, path="the stimulus"):
    windows = {}
    for channel, kind, first, bits in re.findall(r"^\* channel (\d) (\w+) bits from ([\d.]+)p: ([01]+)$", text, re.M):
        windows[int(channel), kind] = (float(first) * 1e-12, [int(bit) for bit in bits])
    parameters = {}
    for line in re.findall(r"^\.param (.*)$", text, re.M):
        for name, value in re.findall(r"(\w+)=([\d.]+)p\b", line):
            parameters[name] = float(value) * 1e-12
    if not windows or "bit_period" not in parameters:
        raise MeasureError(f"{path} is not an array stimulus of ricsel.prbs")
    return parameters, windows


def _window(windows, channel, kind):
    if (channel, kind) not in windows:
        raise MeasureError(f"the stimulus has no {kind} bits of channel {channel}")
    return windows[channel, kind]


def _columns(windows):
    return [f"ivcsel{channel}" for channel in sorted({channel for channel, _ in windows})]


# FIGURES

def enable_wake(centres, values, enable, period):
    """Time from the enable until the current, read at its bit centres, stays within 5% of its final level, the charge
    above that level, and the level itself, over the bits from the enable until the channel's pattern begins.

    The final level is the mean over the last FINAL_WINDOW of those bits, as in the wakeup bench; it must lie within
    10% of the design zero level and be still there. Reading at the bit centres leaves out the other channels'
    edges, which kick the current between them.
    """
    if len(centres) < 2:
        raise MeasureError("no bit lies between the enable and the pattern")
    tail = centres >= centres[-1] - FINAL_WINDOW
    if centres[-1] - centres[0] < 2 * FINAL_WINDOW:
        raise MeasureError("the hold is too short to judge a final level")
    final = float(numpy.mean(values[tail]))
    if abs(final - measure.DESIGN_ZERO) > measure.FINAL_BAND * measure.DESIGN_ZERO:
        raise MeasureError(f"the final current {final * 1e3:.4g} mA is outside 10% of the design zero level "
                           f"{measure.DESIGN_ZERO * 1e3:.4g} mA")
    band = measure.SETTLE_BAND * abs(final)
    halves = numpy.array_split(values[tail], 2)
    if numpy.max(numpy.abs(values[tail] - final)) > band or abs(halves[1].mean() - halves[0].mean()) > measure.STILL_DRIFT * abs(final):
        raise MeasureError(f"the current still moves over the last {FINAL_WINDOW * 1e9:g} ns before the pattern")
    charge = float(numpy.sum(numpy.clip(values - final, 0, None)) * period)
    outside = numpy.nonzero(numpy.abs(values - final) > band)[0]
    if len(outside) == 0:
        return 0.0, charge, final
    last = outside[-1]
    edge = final + numpy.copysign(band, values[last] - final)
    settle = centres[last] + (edge - values[last]) / (values[last + 1] - values[last]) * (centres[last + 1] - centres[last])
    return float(settle - enable), charge, final


def held_movement(time, current, bits, period, first):
    """Peak-to-peak movement of a channel's held level, read at every bit centre of the window."""
    if len(set(bits)) != 1:
        raise MeasureError("the window's bits are not one held level")
    centres = first + (numpy.arange(len(bits)) + 0.5) * period
    if centres[0] < time[0] or centres[-1] > time[-1]:
        raise MeasureError("the waveform does not cover the held bits")
    values = numpy.interp(centres, time, current)
    middle, held = (measure.DESIGN_ONE + measure.DESIGN_ZERO) / 2, float(numpy.mean(values))
    if (held > middle) != bool(bits[0]) or held < measure.DESIGN_ZERO / 2:
        raise MeasureError(f"the held level {held * 1e3:.4g} mA is not the channel's {'one' if bits[0] else 'zero'} level")
    return float(numpy.ptp(values))


def late_channel_wake(time, current, parameters, first, bits):
    """enable_wake of the late channel, read at the bit centres that its measured bits show."""
    period, start = parameters["bit_period"], parameters["patterns"]
    score, delay, _ = measure._aligned(time, current, bits, period, first)
    if score < len(bits):
        raise MeasureError(f"{len(bits) - score} of {len(bits)} bits are wrong, so its bit centres are not known")
    enable = parameters["enable_time"]
    read_first = int(numpy.floor((enable - start - delay) / period - 0.5)) + 1  # the first bit read after the enable
    joined = round((parameters["joined_time"] - start) / period)
    centres = start + delay + (numpy.arange(read_first, joined) + 0.5) * period
    if len(centres) and centres[-1] > time[-1]:
        raise MeasureError("the waveform ends before the pattern begins")
    return enable_wake(centres, numpy.interp(centres, time, current), enable, period)


def pd_wake(time, columns, parameters, windows):
    """Wake-up from pd's release of each channel that holds its data from the release, and the charge of each that
    holds a zero above its final level, as {channel: (seconds, coulombs)}.

    Nothing switches between the release and the late channel's enable, so the currents are read whole. The final
    level is the mean over the last FINAL_WINDOW before that enable, within 10% of the design level and still.
    """
    release, enable = parameters["release"], parameters["enable_time"]
    if time[0] > release or time[-1] < enable:
        raise MeasureError("the waveform does not cover the time from pd's release to the enable")
    before = time <= enable
    found = {}
    for channel in range(4):
        if (channel, "held") not in windows:
            continue
        held = windows[channel, "held"][1][0]
        current = columns[f"ivcsel{channel}"][before]
        settle, final = measure.wake(time[before], current, release, measure.DESIGN_ONE if held else measure.DESIGN_ZERO,
                                     window=FINAL_WINDOW)
        charge = 0.0 if held else measure.stray_charge(time[before], current, release, final)
        found[channel] = (settle, charge)
    if not found:
        raise MeasureError("no channel holds its data from pd's release")
    return found


def array_figures(time, columns, parameters, windows):
    """Figures of the array bench, and the problems that kept any from being measured."""
    period = parameters["bit_period"]
    figures, problems = {}, []
    modulation, mean, errors = {}, {}, 0
    for channel in range(4):
        first, bits = _window(windows, channel, "measured")
        found, problem = measure.pattern(time, columns[f"ivcsel{channel}"], bits, period, first)
        errors += found["pattern_errors"]
        figures[f"pattern_errors_{channel}"] = found["pattern_errors"]
        if "imod_ma" not in found or "imean_ma" not in found:
            problems.append(f"channel {channel}: {problem}")
            continue
        modulation[channel], mean[channel] = found["imod_ma"], found["imean_ma"]
    figures["pattern_errors"] = errors
    if len(modulation) == 4:
        figures.update(imod_min_ma=min(modulation.values()), imod_max_ma=max(modulation.values()),
                       imean_min_ma=min(mean.values()), imean_max_ma=max(mean.values()))
    movement = {}
    for channel in range(4):
        if channel == LATE_CHANNEL:
            continue
        first, bits = _window(windows, channel, "held")
        try:
            movement[channel] = held_movement(time, columns[f"ivcsel{channel}"], bits, period, first)
        except MeasureError as error:
            problems.append(f"channel {channel} while channel {LATE_CHANNEL} wakes: {error}")
    if len(movement) == 3:
        figures["disturb_ua"] = max(movement.values()) * 1e6
    try:
        woken = pd_wake(time, columns, parameters, windows)
        for channel, (settle, _) in woken.items():
            figures[f"pd_wake_ns_{channel}"] = settle * 1e9
        figures["pd_wake_ns"] = max(settle for settle, _ in woken.values()) * 1e9
        figures["pd_stray_pc"] = max(charge for _, charge in woken.values()) * 1e12
    except (MeasureError, KeyError) as error:
        problems.append(f"the wake-up from pd: {error}")
    try:
        first, bits = _window(windows, LATE_CHANNEL, "measured")
        settle, charge, zero = late_channel_wake(time, columns[f"ivcsel{LATE_CHANNEL}"], parameters, first, bits)
        figures.update(enable_wake_ns=settle * 1e9, enable_stray_pc=charge * 1e12, enable_final_ma=zero * 1e3)
    except (MeasureError, KeyError) as error:
        problems.append(f"channel {LATE_CHANNEL}'s enable: {error}")
    return figures, problems


def steady_figures(time, columns, parameters, windows, name):
    """Peak-to-peak movement of each steady channel's settled levels, the largest as NAME_ua."""
    period = parameters["bit_period"]
    figures, problems, largest = {}, [], []
    for channel in range(4):
        if (channel, "steady") not in windows:
            continue
        first, bits = windows[channel, "steady"]
        try:
            one, zero = measure.level_movement(time, columns[f"ivcsel{channel}"], bits, period, first)
        except MeasureError as error:
            problems.append(f"channel {channel}: {error}")
            continue
        figures[f"{name}_one_ua_{channel}"] = one * 1e6
        figures[f"{name}_zero_ua_{channel}"] = zero * 1e6
        largest.append(max(one, zero))
    if largest and not problems:
        figures[f"{name}_ua"] = max(largest) * 1e6
    errors = 0
    for channel in range(4):
        if (channel, "measured") not in windows:
            continue
        first, bits = windows[channel, "measured"]
        found, problem = measure.pattern(time, columns[f"ivcsel{channel}"], bits, period, first)
        errors += found["pattern_errors"]
        if "imod_ma" not in found:
            problems.append(f"channel {channel}: {problem}")
    if any(kind == "measured" for _, kind in windows):
        figures["pattern_errors"] = errors
    for channel in range(4):
        if (channel, "dark") not in windows:
            continue
        first, bits = windows[channel, "dark"]
        inside = (time >= first) & (time <= first + len(bits) * period)
        if not numpy.any(inside):
            problems.append(f"channel {channel}: the waveform holds nothing in its dark bits")
            continue
        figures["dark_ua"] = float(numpy.max(numpy.abs(columns[f"ivcsel{channel}"][inside]))) * 1e6
    return figures, problems


# COMMANDS

def main(argv=None):
    parser = argparse.ArgumentParser(description="print an array bench's figures as name = value lines")
    parser.add_argument("bench", choices=["array", "coherent", "victim", "disabled"])
    parser.add_argument("waveform")
    parser.add_argument("stimulus")
    arguments = parser.parse_args(argv)
    try:
        parameters, windows = read_array_stimulus(arguments.stimulus)
        time, columns = measure.read_table(arguments.waveform, _columns(windows))
        if arguments.bench == "array":
            figures, problems = array_figures(time, columns, parameters, windows)
        else:
            figures, problems = steady_figures(time, columns, parameters, windows, arguments.bench)
    except MeasureError as error:
        print(f"ricsel.array: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for problem in problems:
        print(f"not measured: {problem}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
