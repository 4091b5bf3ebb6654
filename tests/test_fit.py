import math

import numpy
import pytest

from ricsel import fit

CASES = __import__("pathlib").Path(__file__).parent / "cases"


# LIMITING STAGE

def test_tanh_known_curve():
    x = numpy.linspace(-0.6, 0.6, 121)
    y = 2.9e-3 + 1.65e-3 * numpy.tanh((x - 0.01) / 0.12)
    centre, half, offset, scale = fit.tanh_fit(x, y)
    assert centre == pytest.approx(2.9e-3, rel=1e-3)
    assert half == pytest.approx(1.65e-3, rel=1e-3)
    assert offset == pytest.approx(0.01, abs=1e-4)
    assert scale == pytest.approx(0.12, rel=1e-3)


def test_tanh_falling_curve_keeps_its_sign():
    x = numpy.linspace(-1, 1, 81)
    _, half, _, scale = fit.tanh_fit(x, -0.25 * numpy.tanh(x / 0.2))
    assert half == pytest.approx(-0.25, rel=1e-3)
    assert scale == pytest.approx(0.2, rel=1e-3)


def test_tanh_from_a_stored_sweep():
    x, y = numpy.loadtxt(CASES / "preamp_sweep.txt", unpack=True)
    _, half, _, scale = fit.tanh_fit(x, y)
    assert half == pytest.approx(0.5, rel=2e-3)
    assert scale == pytest.approx(0.25, rel=2e-3)


def test_tanh_rejects_a_curve_it_cannot_fit():
    x = numpy.linspace(-1, 1, 81)
    with pytest.raises(fit.FitError):
        fit.tanh_fit(x, numpy.sin(6 * x))


@pytest.mark.parametrize("x, y", [
    (numpy.linspace(-1, 1, 11), numpy.ones(11)),
    (numpy.linspace(-1, 1, 11), numpy.linspace(-1, 1, 10)),
    (numpy.linspace(-1, 1, 3), numpy.linspace(-1, 1, 3)),
    (numpy.linspace(-1, 1, 11), numpy.append(numpy.linspace(-1, 1, 10), math.nan)),
])
def test_tanh_missing_or_garbled_input_fails(x, y):
    with pytest.raises(fit.FitError):
        fit.tanh_fit(x, y)


# POLE

def single_pole(frequency, tau, gain=1.5):
    return gain / numpy.abs(1 + 2j * math.pi * frequency * tau)


def test_pole_of_a_single_pole():
    frequency = numpy.logspace(6, 11, 101)
    assert fit.pole(frequency, single_pole(frequency, 35e-12)) == pytest.approx(35e-12, rel=0.01)


def test_pole_after_a_peak():
    # a pole pair with a peak: the -3 dB point lies beyond the peak, not before it
    frequency = numpy.logspace(6, 11, 201)
    corner, damping = 5e9, 0.3
    ratio = frequency / corner
    magnitude = 1 / numpy.sqrt((1 - ratio ** 2) ** 2 + (2 * damping * ratio) ** 2)
    expected = corner * math.sqrt(1 - 2 * damping ** 2 + math.sqrt((1 - 2 * damping ** 2) ** 2 + 1))
    assert fit.pole(frequency, magnitude) == pytest.approx(1 / (2 * math.pi * expected), rel=0.01)


def test_pole_that_never_falls_fails():
    frequency = numpy.logspace(6, 8, 21)
    with pytest.raises(fit.FitError):
        fit.pole(frequency, single_pole(frequency, 1e-12))


@pytest.mark.parametrize("frequency, magnitude", [
    (numpy.logspace(6, 11, 11)[::-1], numpy.ones(11)),
    (numpy.logspace(6, 11, 11), numpy.zeros(11)),
    (numpy.logspace(6, 11, 11), numpy.ones(12)),
])
def test_pole_garbled_input_fails(frequency, magnitude):
    with pytest.raises(fit.FitError):
        fit.pole(frequency, magnitude)


# SETTLING

def test_rise_time_of_an_exponential():
    time = numpy.linspace(0, 200e-9, 2001)
    value = numpy.where(time < 2e-9, 0.0, 4.65e-3 * (1 - numpy.exp(-(time - 2e-9) / 20e-9)))
    assert fit.rise_time(time, value, 2e-9) == pytest.approx(20e-9, rel=0.01)


def test_rise_time_of_a_falling_value():
    # settling downwards from 1.8 V to 0.2 V, time constant 12 ns
    time = numpy.linspace(0, 150e-9, 1501)
    value = numpy.where(time < 2e-9, 1.8, 0.2 + 1.6 * numpy.exp(-(time - 2e-9) / 12e-9))
    assert fit.rise_time(time, value, 2e-9) == pytest.approx(12e-9, rel=0.01)


def test_rise_time_of_a_share():
    time = numpy.linspace(0, 200e-9, 2001)
    value = 1 - numpy.exp(-time / 20e-9)
    assert fit.rise_time(time, value, 0.0, share=0.5) == pytest.approx(20e-9 * math.log(2), rel=0.01)


def test_rise_time_still_value_fails():
    time = numpy.linspace(0, 100e-9, 101)
    with pytest.raises(fit.FitError):
        fit.rise_time(time, numpy.full(101, 1e-3), 2e-9)


@pytest.mark.parametrize("time, value, release", [
    (numpy.linspace(0, 1e-7, 11), numpy.linspace(0, 1, 11), 2e-7),
    (numpy.linspace(0, 1e-7, 11)[::-1], numpy.linspace(0, 1, 11), 1e-8),
    (numpy.linspace(0, 1e-7, 11), numpy.linspace(0, 1, 12), 1e-8),
])
def test_rise_time_garbled_input_fails(time, value, release):
    with pytest.raises(fit.FitError):
        fit.rise_time(time, value, release)


def test_sections_time_known_answers():
    assert fit.sections_time(1 - math.exp(-1), sections=1) == pytest.approx(1.0, rel=1e-6)
    assert fit.sections_time(0.5, sections=2) == pytest.approx(1.67835, rel=1e-4)
    assert fit.sections_time(0.95, sections=2) == pytest.approx(4.74386, rel=1e-4)
    with pytest.raises(fit.FitError):
        fit.sections_time(1.2)


# DECAY

def test_decay_after_a_rising_edge():
    # the current overshoots by 0.35 mA after the edge at 5 ns and decays with 0.6 ns
    time = numpy.linspace(0, 9e-9, 1801)
    value = 4.57e-3 + numpy.where(time >= 5e-9, 0.35e-3 * numpy.exp(-(time - 5e-9) / 0.6e-9), -3.2e-3)
    amplitude, tau = fit.decay_fit(time, value, 5e-9, 5.3e-9, 9e-9)
    assert amplitude == pytest.approx(0.35e-3, rel=0.02)
    assert tau == pytest.approx(0.6e-9, rel=0.02)


def test_decay_after_a_falling_edge_keeps_its_sign():
    time = numpy.linspace(0, 9e-9, 1801)
    value = 1.35e-3 - 0.2e-3 * numpy.exp(-(time - 1e-9) / 0.9e-9)
    amplitude, tau = fit.decay_fit(time, value, 1e-9, 1.3e-9, 9e-9)
    assert amplitude == pytest.approx(-0.2e-3, rel=0.05)
    assert tau == pytest.approx(0.9e-9, rel=0.05)


def test_decay_of_a_growing_or_still_value_fails():
    time = numpy.linspace(0, 5e-9, 1001)
    with pytest.raises(fit.FitError):
        fit.decay_fit(time, numpy.full(1001, 1e-3), 1e-9, 1.3e-9, 5e-9)
    with pytest.raises(fit.FitError):
        fit.decay_fit(time, 1e-3 + 1e-6 * numpy.exp(time / 1e-9), 1e-9, 1.3e-9, 5e-9)


@pytest.mark.parametrize("edge, start, stop", [(2e-9, 1e-9, 5e-9), (1e-9, 4.99e-9, 5e-9), (1e-9, 6e-9, 8e-9)])
def test_decay_window_outside_the_run_fails(edge, start, stop):
    time = numpy.linspace(0, 5e-9, 101)
    with pytest.raises(fit.FitError):
        fit.decay_fit(time, 1e-3 * numpy.exp(-time / 1e-9), edge, start, stop)
