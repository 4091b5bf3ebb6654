import argparse
import math
import pathlib
import re
import sys

import numpy

from ricsel.prbs import runs

DESIGN_ONE = 4.65e-3
DESIGN_ZERO = 1.35e-3
SETTLED_RUN = 4  # a level counts as settled at the last bit of a run this long
DECISION_MARGIN = 0.1  # of the eye's height, each side of the threshold
LEAST_SWING = 0.3e-3  # below this the pattern is not decided at all
LAGS = range(4)  # whole bits of delay that the decision may assume
LEVEL_FIGURES = ("pattern_errors", "imod_ma", "imean_ma")
SETTLE_BAND = 0.05
FINAL_BAND = 0.10
STILL_WINDOW = 100e-9
STILL_DRIFT = 0.01  # between the halves of the last 100 ns


class MeasureError(Exception):
    pass


# INPUTS

def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no waveform")
    header = [word.lower() for word in lines[0]]
    columns = {}
    for name in names:
        if name.lower() not in header:
            raise MeasureError(f"{path} has no column {name} (it has {' '.join(header)})")
        columns[name] = header.index(name.lower())
    if any(len(line) != len(header) for line in lines[1:]):
        raise MeasureError(f"{path}: rows differ in length from the header")
    try:
        table = numpy.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: a line is not numbers ({error})") from None
    if not numpy.all(numpy.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")
    step = numpy.diff(table[:, 0])
    if numpy.any(step < 0):
        raise MeasureError(f"{path}: time does not rise")
    # ngspice can print two time points that differ by less than its printed digits; the later one is kept.
    table = table[numpy.append(step > 0, True)]
    time = table[:, 0]
    if len(time) < 2:
        raise MeasureError(f"{path} holds no waveform")
    return time, {name: table[:, index] for name, index in columns.items()}


def read_stimulus(path):
    """Bit period, start of the measured bits and the bits themselves, from a stimulus file that ricsel.prbs wrote."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    text = path.read_text()
    period = re.search(r"bit_period=([\d.]+)p", text)
    first = re.search(r"first_bit=([\d.]+)p", text)
    bits = re.search(r"^\* measured bits: ([01]+)$", text, re.M)
    if not (period and first and bits):
        raise MeasureError(f"{path} is not a stimulus file of ricsel.prbs")
    return float(period[1]) * 1e-12, float(first[1]) * 1e-12, [int(bit) for bit in bits[1]]


# PATTERN

def crossings(time, signal, level, rising=None):
    """Times where the signal crosses the level, linearly interpolated."""
    above = signal > level
    index = numpy.nonzero(above[1:] != above[:-1])[0]
    if rising is not None:
        index = index[above[index + 1] == rising]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def _eye(time, current, period, first, count):
    """Phase of the current's crossings within a bit, and a first threshold, over the measured bits."""
    window = (time >= first) & (time <= first + (count + max(LAGS) + 1) * period)
    low, high = numpy.percentile(current[window], [5, 95])
    if high - low < LEAST_SWING:
        return None, None
    middle = (low + high) / 2
    found = crossings(time[window], current[window], middle)
    if len(found) == 0:
        return None, None
    angle = 2 * math.pi * (found - first) / period
    phase = (math.atan2(numpy.sin(angle).mean(), numpy.cos(angle).mean()) / (2 * math.pi)) % 1.0
    return phase * period, middle


def _samples(time, current, period, first, count, delay):
    centres = first + delay + (numpy.arange(count) + 0.5) * period
    if centres[-1] > time[-1]:
        return None
    return numpy.interp(centres, time, current)


def _aligned(time, current, bits, period, first):
    """Bits matched, delay and samples at the bit centres, for the lag that matches the most bits."""
    count = len(bits)
    phase, middle = _eye(time, current, period, first, count)
    if phase is None:
        raise MeasureError("the current has no eye: it does not move between two levels")
    best = None
    for lag in LAGS:
        delay = lag * period + phase
        samples = _samples(time, current, period, first, count, delay)
        if samples is None:
            continue
        score = int(numpy.sum(numpy.where(samples > middle, 1, 0) == numpy.array(bits)))
        if best is None or score > best[0]:
            best = (score, delay, samples)
    if best is None:
        raise MeasureError("the waveform ends before the measured bits")
    return best


def _settled(bits, samples):
    ones, zeros = [], []
    for value, start, length in runs(bits):
        if length >= SETTLED_RUN:
            (ones if value else zeros).append(samples[start + length - 1])
    if not ones or not zeros:
        raise MeasureError(f"the pattern has no run of {SETTLED_RUN} ones and of {SETTLED_RUN} zeros to settle the levels")
    return float(numpy.mean(ones)), float(numpy.mean(zeros))


def _matched(bits, samples, one, zero):
    threshold, margin = (one + zero) / 2, DECISION_MARGIN * abs(one - zero)
    decided_one = samples > threshold + margin
    decided_zero = samples < threshold - margin
    wanted = numpy.array(bits, dtype=bool)
    return int(numpy.sum(decided_one & wanted) + numpy.sum(decided_zero & ~wanted))


def _edge(time, current, start, stop, low, high, rising):
    """20-80% time of the first edge of one sense between start and stop."""
    window = (time >= start) & (time <= stop)
    first = crossings(time[window], current[window], low if rising else high, rising)
    if len(first) == 0:
        return None
    later = window & (time >= first[0])
    second = crossings(time[later], current[later], high if rising else low, rising)
    if len(second) == 0:
        return None
    return float(second[0] - first[0])


def _duty_cycle_distortion(time, current, bits, start, period, middle):
    """Mean rising crossing less mean falling crossing of the middle level, each taken from its own bit boundary."""
    offsets = {True: [], False: []}
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        rising = bits[index] == 1
        boundary = start + index * period
        window = (time >= boundary - 0.5 * period) & (time <= boundary + 0.5 * period)
        found = crossings(time[window], current[window], middle, rising)
        if len(found) != 1:
            return None, f"the edge at bit {index} crosses the middle level {len(found)} times within its bit"
        offsets[rising].append(found[0] - boundary)
    if not offsets[True] or not offsets[False]:
        return None, "the pattern has no rising or no falling edge"
    return float(numpy.mean(offsets[True]) - numpy.mean(offsets[False])), ""


def _off_switch_share(time, dummy_drop, bits, period, first, delay):
    """Share of the tail that the dummy-side switch keeps while off, from the dummy resistor's drop at settled bits.

    The dummy carries the tail less the off share for a one and the off share alone for a zero, so the resistor and
    the tail cancel in the ratio.
    """
    samples = _samples(time, dummy_drop, period, first, len(bits), delay)
    if samples is None:
        raise MeasureError("the dummy waveform ends before the measured bits")
    on, off = _settled(bits, samples)
    if on <= 0 or on <= off:
        raise MeasureError(f"the dummy drop is not largest at the one level ({on * 1e3:.4g} mV against {off * 1e3:.4g} mV)")
    return max(off, 0.0) / (on + max(off, 0.0))


def _edges(time, signal, level):
    """Crossing times of the level, and whether each one rises, in time order."""
    rising, falling = crossings(time, signal, level, True), crossings(time, signal, level, False)
    times = numpy.concatenate([rising, falling])
    order = numpy.argsort(times)
    return times[order], numpy.concatenate([numpy.ones(len(rising), bool), numpy.zeros(len(falling), bool)])[order]


def input_delay(time, difference, current, middle, start, stop, period):
    """Mean time from the input's differential zero crossings to the current's crossings of its middle level.

    The current's crossings between start and stop are paired in order with the input's. Of every pairing whose edges
    agree in sense and whose delays are all positive, the one that holds the delay most constant is taken, so a delay
    of more than a bit is read whole. Delays that spread by half a bit or more are no pairing at all.
    """
    inputs, input_rising = _edges(time, difference, 0.0)
    window = (time >= start) & (time <= stop)
    outputs, output_rising = _edges(time[window], current[window], middle)
    if len(outputs) < 2:
        raise MeasureError("the current crosses its middle level fewer than twice in the measured bits")
    best = None
    for shift in range(len(inputs) - len(outputs) + 1):
        paired = slice(shift, shift + len(outputs))
        if not numpy.array_equal(input_rising[paired], output_rising):
            continue
        delays = outputs - inputs[paired]
        if numpy.any(delays <= 0):
            continue
        spread = float(numpy.ptp(delays))
        if best is None or spread < best[0]:
            best = (spread, float(numpy.mean(delays)))
    if best is None or best[0] >= period / 2:
        raise MeasureError("the current's edges cannot be paired with the input's at one steady delay")
    return best[1]


def pattern(time, current, bits, period, first, dummy_drop=None, difference=None):
    """pattern_errors, imod_ma, imean_ma, rise_ps, fall_ps and dcd_ps of a current that should follow the bits.

    Given the dummy resistor's drop on the same time axis, off_switch_pct too, and given the input pins' difference,
    delay_ps.
    """
    count = len(bits)
    figures = {"pattern_errors": count}
    try:
        _, delay, samples = _aligned(time, current, bits, period, first)
    except MeasureError as error:
        return figures, str(error)
    one, zero = _settled(bits, samples)
    figures["pattern_errors"] = count - _matched(bits, samples, one, zero)
    figures["imod_ma"] = (one - zero) * 1e3
    if dummy_drop is not None:
        try:
            figures["off_switch_pct"] = 100 * _off_switch_share(time, dummy_drop, bits, period, first, delay)
        except MeasureError as error:
            return figures, str(error)
    start = first + delay
    inside = (time >= start) & (time <= start + count * period)
    figures["imean_ma"] = float(numpy.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0])) * 1e3
    low, high = zero + 0.2 * (one - zero), zero + 0.8 * (one - zero)
    longest = {value: max(length for bit, _, length in runs(bits) if bit == value) for value in (0, 1)}
    edges = {1: [], 0: []}
    for value, begin, length in runs(bits):
        following = begin + length
        if length == longest[value] and following < count:
            boundary = start + following * period
            edge = _edge(time, current, boundary - 0.5 * period, boundary + period, low, high, rising=not value)
            if edge is None:
                return figures, f"the edge after the run at bit {begin} has no 20-80% crossing"
            edges[1 - value].append(edge)
    if not edges[1] or not edges[0]:
        return figures, "the pattern has no edge after its longest runs"
    figures["rise_ps"] = max(edges[1]) * 1e12
    figures["fall_ps"] = max(edges[0]) * 1e12
    distortion, problem = _duty_cycle_distortion(time, current, bits, start, period, (one + zero) / 2)
    if distortion is None:
        return figures, problem
    figures["dcd_ps"] = distortion * 1e12
    if difference is not None:
        try:
            figures["delay_ps"] = input_delay(time, difference, current, (one + zero) / 2, start + period / 2,
                                               start + (count - 0.5) * period, period) * 1e12
        except MeasureError as error:
            return figures, str(error)
    return figures, ""


# WAKE-UP

def wake(time, current, release, design, window=STILL_WINDOW):
    """Time from release until the current stays within 5% of its final value, in seconds.

    The final value is the mean of the last window (100 ns unless given); it must lie within 10% of the design level
    and be still there.
    """
    if time[-1] - release < 2 * window:
        raise MeasureError("the run ends too soon after the release to judge a final value")
    tail = time >= time[-1] - window
    final = float(numpy.mean(current[tail]))
    if abs(final - design) > FINAL_BAND * design:
        raise MeasureError(f"the final current {final * 1e3:.4g} mA is outside 10% of the design level {design * 1e3:.4g} mA")
    halves = numpy.array_split(current[tail], 2)
    if (numpy.max(numpy.abs(current[tail] - final)) > SETTLE_BAND * abs(final)
            or abs(halves[1].mean() - halves[0].mean()) > STILL_DRIFT * abs(final)):
        raise MeasureError(f"the current still moves over the last {window * 1e9:g} ns")
    after = time >= release
    outside = numpy.nonzero(numpy.abs(current[after] - final) > SETTLE_BAND * abs(final))[0]
    if len(outside) == 0:
        return 0.0, final
    last = outside[-1]
    times, values = time[after], current[after]
    if last + 1 >= len(times):
        raise MeasureError("the current leaves the 5% band at the end of the run")
    edge = final + math.copysign(SETTLE_BAND * abs(final), values[last] - final)
    settle = times[last] + (edge - values[last]) / (values[last + 1] - values[last]) * (times[last + 1] - times[last])
    return float(settle - release), final


def stray_charge(time, current, release, level):
    """Charge above the level after the release, in coulombs."""
    after = time >= release
    excess = numpy.clip(current[after] - level, 0, None)
    return float(numpy.trapezoid(excess, time[after]))


# SUPPLY RIPPLE

def level_movement(time, current, bits, period, first):
    """Peak-to-peak movement of the settled one and zero levels, in amperes, as (one, zero).

    A bit counts as settled from the SETTLED_RUN-th bit of a run on; bits are read at the eye's centre.
    """
    count = len(bits)
    score, _, samples = _aligned(time, current, bits, period, first)
    if score < count:
        raise MeasureError(f"{count - score} of {count} bits are wrong, so the levels cannot be told apart")
    levels = {1: [], 0: []}
    for value, start, length in runs(bits):
        levels[value].extend(samples[start + SETTLED_RUN - 1:start + length])
    if len(levels[1]) < 2 or len(levels[0]) < 2:
        raise MeasureError(f"the pattern has fewer than two settled bits of a level (runs of {SETTLED_RUN} or more)")
    return float(numpy.ptp(levels[1])), float(numpy.ptp(levels[0]))


# COMMANDS

def _print(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run_pattern(arguments):
    period, first, bits = read_stimulus(arguments.stimulus)
    names = ["ivcsel"] + ["dummy_drop"] * arguments.off_switch + ["input"] * arguments.delay
    time, columns = read_table(arguments.waveform, names)
    figures, problem = pattern(time, columns["ivcsel"], bits, period, first, columns.get("dummy_drop"), columns.get("input"))
    if arguments.levels:
        figures = {name: value for name, value in figures.items() if name in LEVEL_FIGURES}
    _print(figures)
    if problem:
        print(f"pattern not measured: {problem}")
    return 0


def run_wake(arguments):
    time, columns = read_table(arguments.waveform, ["ihigh", "ilow"])
    release = arguments.release_ns * 1e-9
    failures = 0
    for column, name, design in (("ihigh", "wake_ns", DESIGN_ONE), ("ilow", "wake_low_ns", DESIGN_ZERO)):
        try:
            settle, final = wake(time, columns[column], release, design)
        except MeasureError as error:
            print(f"{name} not measured: {error}")
            failures += 1
            continue
        print(f"{name} = {settle * 1e9:.6g}")
        print(f"{name.replace('_ns', '_final_ma')} = {final * 1e3:.6g}")
        if column == "ilow":
            print(f"stray_charge_pc = {stray_charge(time, columns[column], release, final) * 1e12:.6g}")
    return 0


def run_powerup(arguments):
    time, columns = read_table(arguments.waveform, ["iheld", "iearly"])
    for column, name, release in (("iheld", "wake_ns", arguments.held_release_ns),
                                  ("iearly", "early_wake_ns", arguments.early_release_ns)):
        try:
            settle, final = wake(time, columns[column], release * 1e-9, DESIGN_ONE)
        except MeasureError as error:
            print(f"{name} not measured: {error}")
            continue
        print(f"{name} = {settle * 1e9:.6g}")
        print(f"{name.replace('_ns', '_final_ma')} = {final * 1e3:.6g}")
    return 0


def run_ripple(arguments):
    period, first, bits = read_stimulus(arguments.stimulus)
    time, columns = read_table(arguments.waveform, ["ivcsel"])
    one, zero = level_movement(time, columns["ivcsel"], bits, period, first)
    _print({"ripple_one_ua": one * 1e6, "ripple_zero_ua": zero * 1e6, "ripple_ua": max(one, zero) * 1e6})
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="print a bench's figures as name = value lines")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("pattern", help="pattern errors, levels and edges of the VCSEL current")
    one.add_argument("waveform")
    one.add_argument("stimulus")
    one.add_argument("--off-switch", action="store_true", help="also read dummy_drop and print off_switch_pct")
    one.add_argument("--delay", action="store_true", help="also read input, the pins' difference, and print delay_ps")
    one.add_argument("--levels", action="store_true", help="print the errors, modulation and mean alone, not the edges")
    one.set_defaults(handler=run_pattern)
    two = commands.add_parser("wake", help="wake-up times with data high and data low")
    two.add_argument("waveform")
    two.add_argument("--release-ns", type=float, required=True)
    two.set_defaults(handler=run_wake)
    three = commands.add_parser("ripple", help="how far the settled one and zero levels move")
    three.add_argument("waveform")
    three.add_argument("stimulus")
    three.set_defaults(handler=run_ripple)
    four = commands.add_parser("powerup", help="wake-up times, data high, of a release after the hold and of an early one")
    four.add_argument("waveform")
    four.add_argument("--held-release-ns", type=float, required=True)
    four.add_argument("--early-release-ns", type=float, required=True)
    four.set_defaults(handler=run_powerup)
    arguments = parser.parse_args(argv)
    try:
        return arguments.handler(arguments)
    except MeasureError as error:
        print(f"ricsel.measure: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
