import math

import numpy
import pytest

from ricsel import measure, prbs
from tests import waveforms

BITS = prbs.prbs7() * 2
LN4 = math.log(4)


@pytest.fixture(scope="module")
def clean():
    return waveforms.single_pole(BITS)


def figures_of(wave, bits=BITS):
    time, current, period, first = wave
    figures, problem = measure.pattern(time, current, bits, period, first)
    return figures, problem


# PATTERN

def test_clean_pattern_has_no_error(clean):
    figures, problem = figures_of(clean)
    assert problem == ""
    assert figures["pattern_errors"] == 0


def test_levels_and_mean(clean):
    figures, _ = figures_of(clean)
    assert figures["imod_ma"] == pytest.approx(3.3, abs=0.005)
    # a slower fall than rise leaves 3.3 mA times 30 ps more charge at each of the 64 edge pairs
    expected = (128 * 4.65 + 126 * 1.35) / 254 + 3.3 * 30e-12 * 64 / (254 * prbs.BIT_PERIOD)
    assert figures["imean_ma"] == pytest.approx(expected, abs=0.003)


def test_rise_and_fall_are_not_swapped(clean):
    figures, _ = figures_of(clean)
    assert figures["rise_ps"] == pytest.approx(50 * LN4, rel=0.03)
    assert figures["fall_ps"] == pytest.approx(80 * LN4, rel=0.03)


def test_double_modulation_reads_double():
    figures, _ = figures_of(waveforms.single_pole(BITS, one=7.95e-3))
    assert figures["imod_ma"] == pytest.approx(6.6, abs=0.01)


def test_inverted_current_fails_every_bit():
    figures, _ = figures_of(waveforms.single_pole(BITS, one=1.35e-3, zero=4.65e-3))
    assert figures["pattern_errors"] > 100
    assert figures["imod_ma"] < 0


def test_one_wrong_bit_is_counted():
    figures, _ = figures_of(waveforms.single_pole(BITS, flip=(40,)))
    assert figures["pattern_errors"] == 1


@pytest.mark.parametrize("latency", [0.2, 1.3, 2.7])
def test_any_latency_within_the_lags(latency):
    figures, _ = figures_of(waveforms.single_pole(BITS, latency=latency))
    assert figures["pattern_errors"] == 0


def test_flat_current_checks_nothing():
    time = numpy.arange(0, 100e-9, 1e-12)
    figures, problem = measure.pattern(time, numpy.full_like(time, 3e-3), BITS, prbs.BIT_PERIOD, 11.24e-9)
    assert figures == {"pattern_errors": len(BITS)}
    assert "no eye" in problem


def _slow_edge_at(which, sense):
    """A wave whose edges after the longest runs of one sense differ: the slow one first or second."""
    longest = max(length for bit, _, length in prbs.runs(BITS) if bit == 1 - sense)
    edges = [begin + length for bit, begin, length in prbs.runs(BITS) if bit == 1 - sense and length == longest]
    return waveforms.single_pole(BITS, taus={edges[which]: 100e-12})


@pytest.mark.parametrize("which", [0, 1])
@pytest.mark.parametrize("sense,name", [(1, "rise_ps"), (0, "fall_ps")])
def test_worst_edge_in_either_order(which, sense, name):
    figures, _ = figures_of(_slow_edge_at(which, sense))
    assert figures[name] == pytest.approx(100 * LN4, rel=0.03)


@pytest.mark.parametrize("skew", [20e-12, -20e-12])
def test_duty_cycle_distortion_has_the_sign_of_the_late_edge(skew):
    figures, problem = figures_of(waveforms.single_pole(BITS, rise_tau=50e-12, fall_tau=50e-12, skew=skew))
    assert problem == ""
    assert figures["dcd_ps"] == pytest.approx(skew * 1e12, abs=1)


def test_duty_cycle_distortion_of_a_slow_fall(clean):
    figures, _ = figures_of(clean)
    # the middle is crossed tau ln 2 after each edge starts
    assert figures["dcd_ps"] == pytest.approx((50 - 80) * math.log(2), abs=1)


def test_duty_cycle_distortion_needs_every_edge():
    figures, problem = figures_of(waveforms.single_pole(BITS, flip=(40,)))
    assert "dcd_ps" not in figures
    assert "crosses the middle level 0 times" in problem


def _dummy(share, tail=3.3e-3, resistor=50.0):
    """The dummy's drop for an off switch that keeps share of the tail, on the time axis of the clean wave."""
    return waveforms.single_pole(BITS, one=(1 - share) * tail * resistor, zero=share * tail * resistor)


@pytest.mark.parametrize("share", [0.004, 0.023])
def test_off_switch_share(clean, share):
    time, current, period, first = clean
    figures, problem = measure.pattern(time, current, BITS, period, first, _dummy(share)[1])
    assert problem == ""
    assert figures["off_switch_pct"] == pytest.approx(100 * share, rel=0.02)


def test_off_switch_share_refuses_a_swapped_dummy(clean):
    time, current, period, first = clean
    swapped = _dummy(0.02)[1].max() + _dummy(0.02)[1].min() - _dummy(0.02)[1]
    figures, problem = measure.pattern(time, current, BITS, period, first, swapped)
    assert "off_switch_pct" not in figures
    assert "not largest at the one level" in problem


def test_short_waveform_is_reported():
    time, current, period, first = waveforms.single_pole(BITS)
    keep = time < first + 100 * period
    figures, problem = measure.pattern(time[keep], current[keep], BITS, period, first)
    assert figures == {"pattern_errors": len(BITS)}
    assert problem


# WAKE-UP

def _step(settle, level=4.65e-3, stop=600e-9, release=10e-9):
    time = numpy.arange(0, stop, 0.1e-9)
    current = numpy.where(time < release + settle, 0.0, level)
    return time, current, release


def test_clean_step_reads_its_time():
    time, current, release = _step(120e-9)
    settle, final = measure.wake(time, current, release, 4.65e-3)
    assert settle == pytest.approx(120e-9, abs=0.2e-9)
    assert final == pytest.approx(4.65e-3)


def test_settling_at_400_ns_reads_400():
    time, current, release = _step(400e-9, stop=700e-9)
    settle, _ = measure.wake(time, current, release, 4.65e-3)
    assert settle == pytest.approx(400e-9, abs=0.2e-9)


def test_exponential_settling():
    time = numpy.arange(0, 500e-9, 0.1e-9)
    release, tau = 10e-9, 20e-9
    current = 1.35e-3 * (1 - numpy.exp(-numpy.clip(time - release, 0, None) / tau))
    settle, _ = measure.wake(time, current, release, 1.35e-3)
    assert settle == pytest.approx(tau * math.log(20), rel=0.01)


def test_stuck_at_zero_fails():
    time = numpy.arange(0, 500e-9, 0.1e-9)
    with pytest.raises(measure.MeasureError, match="outside 10%"):
        measure.wake(time, numpy.full_like(time, 1e-9), 10e-9, 4.65e-3)


def test_wrong_level_fails():
    time, current, release = _step(50e-9, level=1.35e-3)
    with pytest.raises(measure.MeasureError, match="outside 10%"):
        measure.wake(time, current, release, 4.65e-3)


def test_still_moving_fails():
    time = numpy.arange(0, 500e-9, 0.1e-9)
    current = 4.65e-3 * (0.9 + 0.2 * time / time[-1])
    with pytest.raises(measure.MeasureError, match="still moves"):
        measure.wake(time, current, 10e-9, 4.65e-3)


def test_stray_charge():
    time = numpy.arange(0, 300e-9, 0.1e-9)
    current = numpy.where((time > 20e-9) & (time < 70e-9), 4.65e-3, 1.35e-3)
    assert measure.stray_charge(time, current, 10e-9, 1.35e-3) == pytest.approx(165e-12, rel=0.01)


# INPUTS

def test_table_round_trip(tmp_path):
    path = tmp_path / "wave.txt"
    waveforms.write_table(path, numpy.array([0.0, 1.0, 2.0]), ivcsel=numpy.array([1.0, 2.0, 3.0]))
    time, columns = measure.read_table(path, ["ivcsel"])
    assert list(columns["ivcsel"]) == [1.0, 2.0, 3.0]


@pytest.mark.parametrize("text,message", [
    (None, "missing"),
    ("time ivcsel\n", "no waveform"),
    ("time other\n0 1\n1 2\n2 3\n", "no column"),
    ("time ivcsel\n0 1\n1 x\n2 3\n", "not numbers"),
    ("time ivcsel\n0 1\n1 2 3\n2 3\n", "differ"),
    ("time ivcsel\n0 1\n2 2\n1 3\n", "does not rise"),
    ("time ivcsel\n0 1\n1 nan\n2 3\n", "not finite"),
])
def test_bad_tables_fail(tmp_path, text, message):
    path = tmp_path / "wave.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_table(path, ["ivcsel"])


def test_repeated_time_keeps_the_later_point(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time ivcsel\n0 1\n1 2\n1 5\n2 3\n")
    time, columns = measure.read_table(path, ["ivcsel"])
    assert list(time) == [0, 1, 2]
    assert list(columns["ivcsel"]) == [1, 5, 3]


def test_garbled_stimulus_fails(tmp_path):
    path = tmp_path / "prbs.inc"
    path.write_text("* nothing here\n")
    with pytest.raises(measure.MeasureError, match="not a stimulus"):
        measure.read_stimulus(path)


def test_command_prints_figures(tmp_path, capsys):
    prbs.main([str(tmp_path)])
    time, current, _, _ = waveforms.single_pole(BITS)
    shift = measure.read_stimulus(tmp_path / "prbs.inc")[1] - (prbs.START + 8 * prbs.BIT_PERIOD)
    waveforms.write_table(tmp_path / "wave.txt", time + shift, ivcsel=current)
    assert measure.main(["pattern", str(tmp_path / "wave.txt"), str(tmp_path / "prbs.inc")]) == 0
    out = capsys.readouterr().out
    assert "pattern_errors = 0" in out
    assert "imod_ma = 3.3" in out


def test_command_prints_levels_alone(tmp_path, capsys):
    prbs.main([str(tmp_path)])
    time, current, _, _ = waveforms.single_pole(BITS)
    shift = measure.read_stimulus(tmp_path / "prbs.inc")[1] - (prbs.START + 8 * prbs.BIT_PERIOD)
    waveforms.write_table(tmp_path / "wave.txt", time + shift, ivcsel=current)
    assert measure.main(["pattern", str(tmp_path / "wave.txt"), str(tmp_path / "prbs.inc"), "--levels"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"pattern_errors", "imod_ma", "imean_ma"}
    assert float(printed["imod_ma"]) == pytest.approx(3.3, abs=0.01)


def test_command_reads_the_dummy_drop(tmp_path, capsys):
    prbs.main([str(tmp_path)])
    time, current, _, _ = waveforms.single_pole(BITS)
    shift = measure.read_stimulus(tmp_path / "prbs.inc")[1] - (prbs.START + 8 * prbs.BIT_PERIOD)
    waveforms.write_table(tmp_path / "wave.txt", time + shift, ivcsel=current, dummy_drop=_dummy(0.01)[1])
    assert measure.main(["pattern", str(tmp_path / "wave.txt"), str(tmp_path / "prbs.inc"), "--off-switch"]) == 0
    out = capsys.readouterr().out
    assert float(out.split("off_switch_pct = ")[1].split()[0]) == pytest.approx(1.0, rel=0.02)


def test_command_fails_without_the_dummy_column(tmp_path, capsys):
    prbs.main([str(tmp_path)])
    time, current, _, _ = waveforms.single_pole(BITS)
    waveforms.write_table(tmp_path / "wave.txt", time, ivcsel=current)
    assert measure.main(["pattern", str(tmp_path / "wave.txt"), str(tmp_path / "prbs.inc"), "--off-switch"]) == 1
    assert "no column dummy_drop" in capsys.readouterr().err


def test_command_fails_on_missing_waveform(tmp_path, capsys):
    prbs.main([str(tmp_path)])
    assert measure.main(["pattern", str(tmp_path / "none.txt"), str(tmp_path / "prbs.inc")]) == 1
    assert "missing" in capsys.readouterr().err


def test_wake_command_omits_a_failed_figure(tmp_path, capsys):
    time = numpy.arange(0, 400e-9, 0.1e-9)
    high = numpy.where(time < 60e-9, 0.0, 4.65e-3)
    waveforms.write_table(tmp_path / "wake.txt", time, ihigh=high, ilow=numpy.zeros_like(time))
    assert measure.main(["wake", str(tmp_path / "wake.txt"), "--release-ns", "10"]) == 0
    out = capsys.readouterr().out
    assert float(out.split("wake_ns = ")[1].split()[0]) == pytest.approx(50, abs=0.1)
    assert "wake_low_ns =" not in out
    assert "wake_low_ns not measured" in out



def _printed(out):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}


def _powerup_table(path, held_settle, early_settle, held_release=1050e-9, early_release=200e-9):
    time = numpy.arange(0, 1430e-9, 0.1e-9)
    iheld = numpy.where(time < held_release + held_settle, 0.0, 4.65e-3)
    iearly = numpy.where(time < early_release + early_settle, 0.0, 4.65e-3)
    waveforms.write_table(path, time, iheld=iheld, iearly=iearly)


@pytest.mark.parametrize("held, early", [(80, 280), (280, 80)])
def test_powerup_command_reads_each_release_from_its_own_time(tmp_path, capsys, held, early):
    _powerup_table(tmp_path / "powerup.txt", held * 1e-9, early * 1e-9)
    assert measure.main(["powerup", str(tmp_path / "powerup.txt"), "--held-release-ns", "1050",
                         "--early-release-ns", "200"]) == 0
    figures = _printed(capsys.readouterr().out)
    assert figures["early_wake_ns"] == pytest.approx(early, abs=0.2)
    assert figures["wake_ns"] == pytest.approx(held, abs=0.2)


def test_powerup_command_omits_a_dark_channel(tmp_path, capsys):
    time = numpy.arange(0, 1430e-9, 0.1e-9)
    early = numpy.where(time < 300e-9, 0.0, 4.65e-3)
    waveforms.write_table(tmp_path / "powerup.txt", time, iheld=numpy.zeros_like(time), iearly=early)
    assert measure.main(["powerup", str(tmp_path / "powerup.txt"), "--held-release-ns", "1050",
                         "--early-release-ns", "200"]) == 0
    out = capsys.readouterr().out
    assert "wake_ns not measured" in out
    assert "wake_ns" not in _printed(out)
    assert _printed(out)["early_wake_ns"] == pytest.approx(100, abs=0.2)


def test_powerup_command_fails_without_its_columns(tmp_path, capsys):
    time = numpy.arange(0, 1430e-9, 0.1e-9)
    waveforms.write_table(tmp_path / "powerup.txt", time, ihigh=numpy.zeros_like(time), ilow=numpy.zeros_like(time))
    assert measure.main(["powerup", str(tmp_path / "powerup.txt"), "--held-release-ns", "1050",
                         "--early-release-ns", "200"]) == 1
    assert "iheld" in capsys.readouterr().err


# SUPPLY RIPPLE

PERIOD_BITS = prbs.prbs7()


@pytest.fixture(scope="module")
def one_period():
    return waveforms.single_pole(PERIOD_BITS)


def _with_steps(wave, one_step, zero_step):
    """The wave with each level stepped halfway through the measured bits."""
    time, current, period, first = wave
    later = time > first + 64 * period
    high = current > 3e-3
    moved = current + numpy.where(later & high, one_step, 0.0) + numpy.where(later & ~high, zero_step, 0.0)
    return time, moved, period, first


def movement(wave, bits=PERIOD_BITS):
    time, current, period, first = wave
    return measure.level_movement(time, current, bits, period, first)


def test_still_levels_do_not_move(one_period):
    one, zero = movement(one_period)
    assert one < 1e-6 and zero < 1e-6


@pytest.mark.parametrize("one_step,zero_step", [(80e-6, 30e-6), (30e-6, 80e-6), (-80e-6, 0.0)])
def test_stepped_levels_read_their_step(one_period, one_step, zero_step):
    one, zero = movement(_with_steps(one_period, one_step, zero_step))
    assert one == pytest.approx(abs(one_step), abs=1e-6)
    assert zero == pytest.approx(abs(zero_step), abs=1e-6)


def test_sine_ripple_reads_near_its_peak_to_peak(one_period):
    time, current, period, first = one_period
    # One period holds only 15 settled bits, so the sine's crests are sampled near, not at, their peaks.
    rippled = current + 50e-6 * numpy.sin(2 * math.pi * 37e6 * time)
    one, zero = movement((time, rippled, period, first))
    assert 60e-6 < one <= 100e-6
    assert 60e-6 < zero <= 100e-6


def test_wrong_bits_fail():
    with pytest.raises(measure.MeasureError, match="wrong"):
        movement(waveforms.single_pole(PERIOD_BITS, flip=(40,)))


def test_flat_current_fails():
    time = numpy.arange(0, 60e-9, 1e-12)
    with pytest.raises(measure.MeasureError, match="no eye"):
        measure.level_movement(time, numpy.full_like(time, 3e-3), PERIOD_BITS, prbs.BIT_PERIOD, 3.56e-9)


def test_ripple_command_prints_the_larger(tmp_path, capsys, one_period):
    prbs.main([str(tmp_path)])
    time, current, _, first = _with_steps(one_period, 30e-6, 80e-6)
    shift = measure.read_stimulus(tmp_path / "ripple.inc")[1] - first
    waveforms.write_table(tmp_path / "wave.txt", time + shift, ivcsel=current)
    assert measure.main(["ripple", str(tmp_path / "wave.txt"), str(tmp_path / "ripple.inc")]) == 0
    out = capsys.readouterr().out
    assert float(out.split("ripple_ua = ")[1].split()[0]) == pytest.approx(80, abs=1)
    assert float(out.split("ripple_one_ua = ")[1].split()[0]) == pytest.approx(30, abs=1)


def test_ripple_command_fails_on_missing_waveform(tmp_path, capsys):
    prbs.main([str(tmp_path)])
    assert measure.main(["ripple", str(tmp_path / "none.txt"), str(tmp_path / "ripple.inc")]) == 1
    assert "missing" in capsys.readouterr().err


# DELAY

def _delayed(latency, invert_input=False):
    """The pins' difference with 30 ps edges and a current that copies it with linear edges, latency seconds later."""
    period, start = prbs.BIT_PERIOD, prbs.START
    preamble = BITS[-8:]
    sent = preamble + BITS + BITS[:6]
    points = numpy.array(prbs.breakpoints(sent, start=start))
    time = numpy.arange(0, start + len(sent) * period + 2e-9, waveforms.STEP)
    level = numpy.interp(time, points[:, 0], points[:, 1])
    later = numpy.interp(time - latency, points[:, 0], points[:, 1])
    difference = 0.4 * level * (-1 if invert_input else 1)
    current = 1.35e-3 + (later + 1) / 2 * 3.3e-3
    return time, difference, current, period, start + len(preamble) * period


@pytest.mark.parametrize("latency", [150e-12, 500e-12, 1100e-12])
def test_delay_reads_its_latency(latency):
    time, difference, current, period, first = _delayed(latency)
    figures, problem = measure.pattern(time, current, BITS, period, first, difference=difference)
    assert problem == ""
    assert figures["delay_ps"] == pytest.approx(latency * 1e12, abs=1)


def test_delay_of_an_inverted_input_fails():
    time, difference, current, period, first = _delayed(150e-12, invert_input=True)
    with pytest.raises(measure.MeasureError, match="cannot be paired"):
        measure.input_delay(time, difference, current, 3e-3, first, first + len(BITS) * period, period)


def test_delay_command_prints_it(tmp_path, capsys):
    prbs.main([str(tmp_path)])
    time, difference, current, _, _ = _delayed(400e-12)
    shift = measure.read_stimulus(tmp_path / "prbs.inc")[1] - (prbs.START + 8 * prbs.BIT_PERIOD)
    waveforms.write_table(tmp_path / "wave.txt", time + shift, ivcsel=current, input=difference)
    assert measure.main(["pattern", str(tmp_path / "wave.txt"), str(tmp_path / "prbs.inc"), "--delay"]) == 0
    assert float(capsys.readouterr().out.split("delay_ps = ")[1].split()[0]) == pytest.approx(400, abs=1)


def test_delay_command_fails_without_the_input(tmp_path, capsys):
    prbs.main([str(tmp_path)])
    time, _, current, _, _ = _delayed(400e-12)
    waveforms.write_table(tmp_path / "wave.txt", time, ivcsel=current)
    assert measure.main(["pattern", str(tmp_path / "wave.txt"), str(tmp_path / "prbs.inc"), "--delay"]) == 1
    assert "no column input" in capsys.readouterr().err
