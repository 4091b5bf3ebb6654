import math

import numpy
import pytest

from ricsel import array, measure, prbs
from tests import waveforms

STEP = 2e-12
WAKE_STEP = 50e-12  # while nothing switches
HOLD = 130  # bits, so that the disturbed bits span a whole PRBS7 period; the bench holds 300


def stimulus(tmp_path, text, name="array.inc"):
    path = tmp_path / name
    path.write_text(text)
    return array.read_array_stimulus(path)


@pytest.fixture(scope="module")
def enable_case(tmp_path_factory):
    """Stimulus and clean currents of an enable bench with a short hold: every channel dark until pd's release, the
    others at their held levels at once, and channel 1 dark until its enable, then at its zero level at once."""
    folder = tmp_path_factory.mktemp("enable")
    parameters, windows = stimulus(folder, prbs.array_enable(hold=HOLD))
    text = (folder / "array.inc").read_text()
    start = parameters["patterns"]
    time = numpy.concatenate([numpy.arange(0, start - 10e-9, WAKE_STEP), numpy.arange(start - 10e-9, parameters["stop_time"], STEP)])
    columns = {}
    for channel in range(4):
        bits = channel_bits(text, channel)
        columns[f"ivcsel{channel}"] = waveforms.follow(time, bits, start)
        columns[f"ivcsel{channel}"][time < parameters["release"]] = 0.0
    late = columns["ivcsel1"]
    late[time < parameters["enable_time"]] = 0.0
    return time, columns, parameters, windows


def channel_bits(text, channel):
    """Every bit of a channel, read back from its data source's breakpoints."""
    lines = text.split(f"vdata{channel} data{channel} 0 pwl(\n")[1].split("+ )")[0].splitlines()
    points = [(float(line.split()[1][:-1]) * 1e-12, float(line.split()[2])) for line in lines]
    stop = points[-1][0]
    start = float(text.split("patterns=")[1].split("p")[0]) * 1e-12
    count = round((stop - start) / prbs.BIT_PERIOD)
    times = numpy.array([time for time, _ in points])
    levels = numpy.array([level for _, level in points])
    centres = start + (numpy.arange(count) + 0.5) * prbs.BIT_PERIOD
    return [int(level > 0) for level in numpy.interp(centres, times, levels)]


def figures(case, columns=None):
    time, clean, parameters, windows = case
    return array.array_figures(time, columns or clean, parameters, windows)


def copy(case):
    return {name: values.copy() for name, values in case[1].items()}


# ENABLE BENCH

def test_clean_array_reads_its_levels(enable_case):
    found, problems = figures(enable_case)
    assert problems == []
    assert found["pattern_errors"] == 0
    assert found["imod_min_ma"] == pytest.approx(3.3, abs=0.005)
    assert found["imod_max_ma"] == pytest.approx(3.3, abs=0.005)
    assert 2.8 < found["imean_min_ma"] <= found["imean_max_ma"] < 3.2
    assert found["disturb_ua"] < 1
    assert found["enable_wake_ns"] == pytest.approx(0, abs=0.01)
    assert found["enable_stray_pc"] == pytest.approx(0, abs=0.01)
    assert found["pd_wake_ns"] == pytest.approx(0, abs=0.06)
    assert found["pd_stray_pc"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("low,high", [(2, 3), (3, 2)])
def test_modulation_extremes_in_either_order(enable_case, low, high):
    time, _, parameters, _ = enable_case
    columns = copy(enable_case)
    start = parameters["patterns"]
    text = prbs.array_enable(hold=HOLD)
    patterns = time >= parameters["joined_time"] - 10e-9
    for channel, one in ((low, 4.35e-3), (high, 5.25e-3)):
        followed = waveforms.follow(time, channel_bits(text, channel), start, one=one)
        columns[f"ivcsel{channel}"][patterns] = followed[patterns]
    found, problems = figures(enable_case, columns)
    assert problems == []
    assert found["imod_min_ma"] == pytest.approx(3.0, abs=0.005)
    assert found["imod_max_ma"] == pytest.approx(3.9, abs=0.005)
    ones = {channel: sum(array.read_array_stimulus_text(text)[1][channel, "measured"][1]) for channel in (low, high)}
    assert found["imean_min_ma"] == pytest.approx(1.35 + 3.0 * ones[low] / 64, abs=0.02)
    assert found["imean_max_ma"] == pytest.approx(1.35 + 3.9 * ones[high] / 64, abs=0.02)


@pytest.mark.parametrize("stepped,still", [(0, 3), (3, 0)])
def test_disturb_reads_the_larger_step_in_either_order(enable_case, stepped, still):
    time, _, parameters, _ = enable_case
    columns = copy(enable_case)
    middle = (parameters["enable_time"] + parameters["joined_time"]) / 2
    for channel, step in ((stepped, 80e-6), (still, 30e-6)):
        current = columns[f"ivcsel{channel}"]
        columns[f"ivcsel{channel}"] = current + numpy.where((time > middle) & (current > 3e-3), step, 0.0)
    found, problems = figures(enable_case, columns)
    assert problems == []
    assert found["disturb_ua"] == pytest.approx(80, abs=1)


def test_slow_enable_reads_its_settling_and_charge(enable_case):
    time, _, parameters, _ = enable_case
    columns = copy(enable_case)
    enable, tau = parameters["enable_time"], 3e-9
    late = columns["ivcsel1"]
    after = (time >= enable) & (time < parameters["joined_time"])
    # 3.5 mA for 5 ns after the enable, then the zero level approached from below
    pulse = after & (time < enable + 5e-9)
    rising = after & (time >= enable + 5e-9)
    late[pulse] = 3.5e-3
    late[rising] = 1.35e-3 * (1 - numpy.exp(-(time[rising] - enable - 5e-9) / tau))
    found, problems = figures(enable_case, columns)
    assert problems == []
    assert found["enable_wake_ns"] == pytest.approx(5 + 3 * math.log(20), abs=0.05)
    assert found["enable_stray_pc"] == pytest.approx((3.5 - 1.35) * 5, abs=0.7)
    assert found["enable_final_ma"] == pytest.approx(1.35, abs=0.001)


def test_final_level_is_the_held_level_not_the_pattern_zero(enable_case):
    time, _, parameters, _ = enable_case
    columns = copy(enable_case)
    late = columns["ivcsel1"]
    late[(time >= parameters["enable_time"]) & (time < parameters["joined_time"] + 2e-9)] = 1.45e-3
    found, problems = figures(enable_case, columns)
    assert problems == []
    assert found["enable_final_ma"] == pytest.approx(1.45, abs=0.001)
    assert found["enable_wake_ns"] == 0
    assert found["enable_stray_pc"] < 0.01


def test_enable_still_moving_when_the_pattern_begins_fails(enable_case):
    time, _, parameters, _ = enable_case
    columns = copy(enable_case)
    late = columns["ivcsel1"]
    hold = (time >= parameters["enable_time"]) & (time < parameters["joined_time"])
    late[hold] = 1.35e-3 * (0.9 + 0.2 * (time[hold] - time[hold][0]) / (time[hold][-1] - time[hold][0]))
    found, problems = figures(enable_case, columns)
    assert "enable_wake_ns" not in found and "enable_stray_pc" not in found
    assert any("still moves" in problem for problem in problems)


def test_enable_at_a_wrong_level_fails(enable_case):
    time, _, parameters, _ = enable_case
    columns = copy(enable_case)
    late = columns["ivcsel1"]
    late[(time >= parameters["enable_time"]) & (time < parameters["joined_time"])] = 4.65e-3
    found, problems = figures(enable_case, columns)
    assert "enable_wake_ns" not in found
    assert any("outside 10%" in problem for problem in problems)


def test_inverted_channel_is_counted(enable_case):
    columns = copy(enable_case)
    columns["ivcsel2"] = 6e-3 - columns["ivcsel2"]
    found, _ = figures(enable_case, columns)
    assert found["pattern_errors_2"] >= 20
    assert found["pattern_errors"] == found["pattern_errors_2"]


def test_dark_late_channel_fails_every_enable_figure(enable_case):
    columns = copy(enable_case)
    columns["ivcsel1"] = numpy.zeros_like(columns["ivcsel1"])
    found, problems = figures(enable_case, columns)
    assert found["pattern_errors_1"] == 64
    assert "enable_wake_ns" not in found and "imod_min_ma" not in found


# STEADY BENCHES

@pytest.fixture(scope="module")
def victim_case(tmp_path_factory):
    folder = tmp_path_factory.mktemp("victim")
    text = prbs.array_victim(held=24)
    parameters, windows = stimulus(folder, text)
    start = parameters["patterns"]
    time = numpy.arange(start - 5e-9, parameters["stop_time"], STEP)
    columns = {f"ivcsel{channel}": waveforms.follow(time, channel_bits(text, channel), start) for channel in range(4)}
    return time, columns, parameters, windows


@pytest.mark.parametrize("one_step,zero_step", [(70e-6, 20e-6), (20e-6, 70e-6)])
def test_victim_reads_each_level(victim_case, one_step, zero_step):
    time, clean, parameters, windows = victim_case
    columns = {name: values.copy() for name, values in clean.items()}
    high, _ = windows[1, "steady"]
    late = columns["ivcsel1"]
    middle_high = high + 12 * prbs.BIT_PERIOD
    middle_low = high + 36 * prbs.BIT_PERIOD
    late += numpy.where((time > middle_high) & (late > 3e-3), one_step, 0.0)
    late += numpy.where((time > middle_low) & (late < 3e-3), zero_step, 0.0)
    found, problems = array.steady_figures(time, columns, parameters, windows, "victim")
    assert problems == []
    assert found["victim_one_ua_1"] == pytest.approx(one_step * 1e6, abs=1)
    assert found["victim_zero_ua_1"] == pytest.approx(zero_step * 1e6, abs=1)
    assert found["victim_ua"] == pytest.approx(70, abs=1)
    assert found["pattern_errors"] == 0


def test_disabled_channel_reads_its_largest_current(tmp_path):
    text = prbs.array_disabled()
    parameters, windows = stimulus(tmp_path, text)
    start = parameters["patterns"]
    time = numpy.arange(start - 5e-9, parameters["stop_time"], STEP)
    columns = {f"ivcsel{channel}": waveforms.follow(time, channel_bits(text, channel), start) for channel in range(4)}
    columns["ivcsel1"] = numpy.where(time > start + 20 * prbs.BIT_PERIOD, -0.4e-6, 0.2e-6)
    found, problems = array.steady_figures(time, columns, parameters, windows, "disabled")
    assert problems == []
    assert found["dark_ua"] == pytest.approx(0.4)
    assert "ivcsel1" not in found and "disabled_one_ua_1" not in found
    assert found["disabled_ua"] < 1


# INPUTS

def test_garbled_stimulus_fails(tmp_path):
    (tmp_path / "array.inc").write_text("* nothing here\n.param stop_time=1p\n")
    with pytest.raises(measure.MeasureError, match="not an array stimulus"):
        array.read_array_stimulus(tmp_path / "array.inc")


def test_command_fails_on_missing_waveform_or_column(tmp_path, capsys):
    (tmp_path / "array.inc").write_text(prbs.array_enable(hold=HOLD))
    assert array.main(["array", str(tmp_path / "none.txt"), str(tmp_path / "array.inc")]) == 1
    assert "missing" in capsys.readouterr().err
    waveforms.write_table(tmp_path / "wave.txt", numpy.array([0.0, 1.0, 2.0]), ivcsel0=numpy.zeros(3))
    assert array.main(["array", str(tmp_path / "wave.txt"), str(tmp_path / "array.inc")]) == 1
    assert "no column ivcsel1" in capsys.readouterr().err


def test_command_without_the_enable_times_prints_no_enable_figure(tmp_path, capsys, enable_case):
    time, columns, _, _ = enable_case
    text = prbs.array_enable(hold=HOLD).replace(" enable_time=", " moved=")
    (tmp_path / "array.inc").write_text(text)
    waveforms.write_table(tmp_path / "wave.txt", time, **columns)
    assert array.main(["array", str(tmp_path / "wave.txt"), str(tmp_path / "array.inc")]) == 0
    out = capsys.readouterr().out
    assert "pattern_errors = 0" in out
    assert "enable_wake_ns" not in out
    assert "not measured: channel 1's enable" in out


def test_one_wrong_bit_is_counted(enable_case):
    time, _, parameters, windows = enable_case
    columns = copy(enable_case)
    text = prbs.array_enable(hold=HOLD)
    bits = channel_bits(text, 3)
    first, _ = windows[3, "measured"]
    flipped = round((first - parameters["patterns"]) / prbs.BIT_PERIOD) + 20
    bits[flipped] ^= 1
    columns["ivcsel3"] = waveforms.follow(time, bits, parameters["patterns"])
    found, _ = figures(enable_case, columns)
    assert found["pattern_errors"] == 1
    assert found["pattern_errors_3"] == 1


# HELD LEVELS

def test_held_movement_reads_a_step_and_refuses_a_wrong_level():
    period = prbs.BIT_PERIOD
    time = numpy.arange(0, 40e-9, STEP)
    level = numpy.where(time > 20e-9, 4.70e-3, 4.65e-3)
    assert array.held_movement(time, level, [1] * 100, period, 1e-9) == pytest.approx(50e-6, rel=1e-6)
    assert array.held_movement(time, level - 3.3e-3, [0] * 100, period, 1e-9) == pytest.approx(50e-6, rel=1e-6)
    with pytest.raises(measure.MeasureError, match="not the channel's one level"):
        array.held_movement(time, level - 3.3e-3, [1] * 100, period, 1e-9)
    with pytest.raises(measure.MeasureError, match="not the channel's zero level"):
        array.held_movement(time, numpy.zeros_like(time), [0] * 100, period, 1e-9)
    with pytest.raises(measure.MeasureError, match="does not cover"):
        array.held_movement(time, level, [1] * 200, period, 1e-9)


# WAKE-UP FROM PD

def approach(time, start, level, tau, begin=0.0):
    """A current from begin at start, settling to level with one time constant."""
    return level + (begin - level) * numpy.exp(-numpy.clip(time - start, 0, None) / tau)


@pytest.mark.parametrize("slow,fast", [(0, 3), (3, 0)])
def test_pd_wake_reads_the_latest_channel_in_either_order(enable_case, slow, fast):
    time, _, parameters, _ = enable_case
    columns = copy(enable_case)
    release = parameters["release"]
    awake = (time >= release) & (time < parameters["patterns"])
    for channel, tau in ((slow, 20e-9), (fast, 8e-9)):
        columns[f"ivcsel{channel}"][awake] = approach(time[awake], release, 4.65e-3, tau)
    found, problems = figures(enable_case, columns)
    assert problems == []
    assert found["pd_wake_ns"] == pytest.approx(20 * math.log(20), abs=0.1)
    assert found[f"pd_wake_ns_{slow}"] == pytest.approx(20 * math.log(20), abs=0.1)
    assert found[f"pd_wake_ns_{fast}"] == pytest.approx(8 * math.log(20), abs=0.1)
    assert found["pd_stray_pc"] == pytest.approx(0, abs=0.01)


def test_pd_stray_charge_counts_the_held_zero_above_its_level(enable_case):
    time, _, parameters, _ = enable_case
    columns = copy(enable_case)
    release = parameters["release"]
    zero = columns["ivcsel2"]
    zero[(time >= release) & (time < release + 5e-9)] = 3.5e-3
    found, problems = figures(enable_case, columns)
    assert problems == []
    assert found["pd_stray_pc"] == pytest.approx((3.5 - 1.35) * 5, abs=0.15)
    assert found["pd_wake_ns_2"] == pytest.approx(5, abs=0.06)


def test_pd_stray_charge_leaves_out_a_dip_below_the_level(enable_case):
    time, _, parameters, _ = enable_case
    columns = copy(enable_case)
    release = parameters["release"]
    columns["ivcsel2"][(time >= release) & (time < release + 5e-9)] = 0.0
    found, problems = figures(enable_case, columns)
    assert problems == []
    assert found["pd_stray_pc"] == pytest.approx(0, abs=0.01)
    assert found["pd_wake_ns"] == pytest.approx(5, abs=0.06)


def test_pd_wake_still_moving_at_the_enable_fails(enable_case):
    time, _, parameters, _ = enable_case
    columns = copy(enable_case)
    awake = (time >= parameters["release"]) & (time < parameters["patterns"])
    columns["ivcsel3"][awake] = approach(time[awake], parameters["release"], 4.65e-3, 150e-9)
    found, problems = figures(enable_case, columns)
    assert "pd_wake_ns" not in found and "pd_stray_pc" not in found
    assert any("wake-up from pd" in problem for problem in problems)


def test_pd_wake_of_a_dark_channel_fails(enable_case):
    time, _, parameters, _ = enable_case
    columns = copy(enable_case)
    columns["ivcsel0"][time < parameters["patterns"]] = 0.0
    found, problems = figures(enable_case, columns)
    assert "pd_wake_ns" not in found
    assert any("outside 10% of the design level" in problem for problem in problems)


def test_pd_wake_needs_the_waveform_from_the_release(enable_case):
    time, _, parameters, windows = enable_case
    late = time >= parameters["release"] + 1e-9
    columns = {name: values[late] for name, values in copy(enable_case).items()}
    found, problems = array.array_figures(time[late], columns, parameters, windows)
    assert "pd_wake_ns" not in found
    assert any("does not cover" in problem for problem in problems)
