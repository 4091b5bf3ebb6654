import numpy

from ricsel import prbs

STEP = 1e-12


def single_pole(bits, one=4.65e-3, zero=1.35e-3, latency=1.3, rise_tau=50e-12, fall_tau=80e-12, taus=None, flip=(),
                skew=0.0):
    """The bits through a one-pole filter whose time constant may differ by edge; returns time, current, period, first.

    taus maps an edge's bit index to its own time constant. flip lists bits sent inverted. A positive skew starts every
    rising edge that much late, a negative one every falling edge.
    """
    period, start = prbs.BIT_PERIOD, prbs.START
    preamble = bits[-8:]
    sent = preamble + [bit ^ (index in flip) for index, bit in enumerate(bits)] + bits[:6]
    first = start + len(preamble) * period
    time = numpy.arange(0, start + len(sent) * period, STEP)
    index = numpy.clip(((time - start - latency * period) // period).astype(int), 0, len(sent) - 1)
    level = numpy.array(sent)[index]
    if skew:
        late = numpy.clip(((time - abs(skew) - start - latency * period) // period).astype(int), 0, len(sent) - 1)
        held = 1 if skew > 0 else 0
        level = numpy.where((level == held) & (numpy.array(sent)[late] != held), 1 - held, level)
    target = numpy.where(level == 1, one, zero)
    current = numpy.empty_like(time)
    current[0] = target[0]
    taus = taus or {}
    for n in range(1, len(time)):
        bit = index[n] - len(preamble)
        tau = taus.get(bit, rise_tau if target[n] > current[n - 1] else fall_tau)
        current[n] = current[n - 1] + (target[n] - current[n - 1]) * (1 - numpy.exp(-STEP / tau))
    return time, current, period, first


def write_table(path, time, **columns):
    names = " ".join(["time", *columns])
    rows = numpy.column_stack([time, *columns.values()])
    numpy.savetxt(path, rows, header=names, comments="")


def follow(time, bits, start, one=4.65e-3, zero=1.35e-3, latency=1.3, tau=50e-12, period=prbs.BIT_PERIOD):
    """A current that follows bits sent from start, through a one-pole filter; before start it holds the first bit."""
    index = numpy.clip(((time - start - latency * period) // period).astype(int), 0, len(bits) - 1)
    target = numpy.where(numpy.array(bits)[index] == 1, one, zero)
    current = numpy.empty_like(time)
    current[0] = target[0]
    decay = numpy.exp(-numpy.diff(time) / tau)
    for n in range(1, len(time)):
        current[n] = target[n] + (current[n - 1] - target[n]) * decay[n - 1]
    return current
