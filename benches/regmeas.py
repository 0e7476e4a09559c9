# ---------------------------------------------------------------------------
# regmeas.py           measurements of the regulated ring and its regulator
# ---------------------------------------------------------------------------

import cmath
import math


class MeasureError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Period by period
# ---------------------------------------------------------------------------

def instant_frequency(edges, phases=8):
    """(time, frequency) of every whole ring period in merged rising edges of
    all phases, each period from one edge to the same phase's next edge,
    timed at its middle."""
    if len(edges) <= phases:
        raise MeasureError("fewer edges than one ring period")
    samples = []
    for i in range(len(edges) - phases):
        period = edges[i + phases] - edges[i]
        if period <= 0:
            raise MeasureError("edges out of order")
        samples.append((0.5 * (edges[i] + edges[i + phases]), 1.0 / period))
    return samples


def window_frequency(edges, span, begin, phases=8):
    """(end, frequency) over each window of length span that ends on an edge
    after begin + span, the frequency from the whole periods inside it, so
    that a disturbance repeating every span averages out."""
    if len(edges) <= phases:
        raise MeasureError("fewer edges than one ring period")
    samples = []
    first = 0
    for last in range(phases, len(edges)):
        end = edges[last]
        if end < begin + span:
            continue
        while edges[first] < end - span:
            first += 1
        if last - phases < first:
            raise MeasureError("no whole ring period in the window")
        periods = [edges[k + phases] - edges[k] for k in range(first, last - phases + 1)]
        if min(periods) <= 0:
            raise MeasureError("edges out of order")
        samples.append((end, len(periods) / sum(periods)))
    return samples


def phase_pattern(samples, begin, period):
    """Frequency against the phase of a periodic disturbance (the reference
    cycle), from the samples of [begin, begin + period)."""
    pattern = sorted(((t - begin) % period, f) for t, f in samples
                     if begin <= t < begin + period)
    if len(pattern) < 4:
        raise MeasureError("too few periods in the pattern's cycle")
    return pattern


def pattern_at(pattern, phase, period):
    phase %= period
    points = [(pattern[-1][0] - period, pattern[-1][1])] + pattern + \
        [(pattern[0][0] + period, pattern[0][1])]
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 <= phase <= x1:
            if x1 == x0:
                return y0
            return y0 + (phase - x0) / (x1 - x0) * (y1 - y0)
    raise MeasureError("phase outside the pattern")


def deviations(samples, pattern, origin, period, begin, end):
    """Each sample of [begin, end] less the pattern at its phase, where the
    pattern's phase 0 lies at origin."""
    found = [(t, f - pattern_at(pattern, t - origin, period)) for t, f in samples
             if begin <= t <= end]
    if not found:
        raise MeasureError("no period in the window")
    return found


def mean_deviation(devs, begin, end):
    inside = [d for t, d in devs if begin <= t < end]
    if not inside:
        raise MeasureError("no period in the window")
    return sum(inside) / len(inside)


def step_response(devs, change, initial, final, tail_after):
    """Time from change until the deviation first makes 90 % of its way from
    initial to final, and the largest residual from tail_after on, as a
    share of the step."""
    size = final - initial
    if size == 0:
        raise MeasureError("the step has no size")
    share = [(t, (d - initial) / size) for t, d in devs if t >= change]
    t90 = None
    previous = None
    for t, s in share:
        if s >= 0.9:
            if previous is None or previous[1] >= 0.9:
                t90 = t
            else:
                t90 = previous[0] + (0.9 - previous[1]) / (s - previous[1]) * (t - previous[0])
            break
        previous = (t, s)
    if t90 is None:
        raise MeasureError("the step never made 90 % of its change")
    tail = [abs(s - 1.0) for t, s in share if t >= change + tail_after]
    if not tail:
        raise MeasureError("no period after the tail's start")
    return t90 - change, max(tail)


def settle_into(samples, final, tolerance, begin):
    """First time from which every sample after begin stays within
    tolerance (a share) of final. None if the last sample is outside."""
    settled = None
    for t, f in samples:
        if t < begin:
            continue
        if abs(f / final - 1.0) > tolerance:
            settled = None
        elif settled is None:
            settled = t
    return settled


# ---------------------------------------------------------------------------
# Averages over whole periods
# ---------------------------------------------------------------------------

def whole_periods(edges, begin, end):
    """First and last rising edge of one phase inside [begin, end], so that
    an average between them spans whole ring periods."""
    inside = [t for t in edges if begin <= t <= end]
    if len(inside) < 2:
        raise MeasureError("less than one ring period in the window")
    return inside[0], inside[-1]


def load_line(low, high):
    """Conductance and the current at 0 V of a straight line through two
    (voltage, current) points."""
    (v1, i1), (v2, i2) = low, high
    if v2 == v1:
        raise MeasureError("both load points at one voltage")
    conductance = (i2 - i1) / (v2 - v1)
    if conductance <= 0:
        raise MeasureError("the load's current does not rise with its voltage")
    return conductance, i1 - conductance * v1


# ---------------------------------------------------------------------------
# Small signal
# ---------------------------------------------------------------------------

def middlebrook(v_driver, v_load, i_source, i_injected):
    """Loop gain by Middlebrook's double injection at one frequency. The
    voltage run gives the driver's and the load's side of the series source,
    the current run the current through the series source, from the driver
    side to the load side, with i_injected flowing into the load side's
    node. The closed loop is 1 / (1 + T)."""
    if v_load == 0 or i_injected == 0:
        raise MeasureError("no signal at the break")
    t_voltage = -v_driver / v_load
    i_driver = -i_source
    i_load = i_injected + i_source
    if i_load == 0:
        raise MeasureError("no current into the load side")
    t_current = i_driver / i_load
    denominator = t_voltage + t_current + 2
    if denominator == 0:
        raise MeasureError("the injections do not define a loop gain")
    return (t_voltage * t_current - 1) / denominator


def unwrapped_degrees(values):
    phases = []
    offset = 0.0
    previous = None
    for value in values:
        phase = math.degrees(cmath.phase(value))
        if previous is not None:
            while phase + offset - previous > 180:
                offset -= 360
            while phase + offset - previous < -180:
                offset += 360
        phases.append(phase + offset)
        previous = phase + offset
    return phases


def phase_margin(freqs, gains):
    """Unity-gain frequency and phase margin of a loop gain T whose closed
    loop is 1 / (1 + T). T must start above 1 with its phase near 0."""
    if len(freqs) != len(gains) or len(freqs) < 2:
        raise MeasureError("garbled loop gain")
    if abs(gains[0]) <= 1:
        raise MeasureError("the loop gain is below 1 at the lowest frequency")
    if abs(gains[0].imag) > abs(gains[0].real) or gains[0].real < 0:
        raise MeasureError("the loop's feedback is not negative at the lowest frequency")
    phases = unwrapped_degrees(gains)
    for i in range(1, len(freqs)):
        a, b = abs(gains[i - 1]), abs(gains[i])
        if a > 1 >= b:
            share = math.log(a) / math.log(a / b)
            crossing = math.exp(math.log(freqs[i - 1]) + share *
                                (math.log(freqs[i]) - math.log(freqs[i - 1])))
            phase = phases[i - 1] + share * (phases[i] - phases[i - 1])
            return crossing, 180.0 + phase
    raise MeasureError("the loop gain never falls to 1")


def bandwidth(freqs, gains):
    """First frequency where the magnitude falls 3 dB below its value at the
    lowest frequency."""
    if len(freqs) != len(gains) or len(freqs) < 2:
        raise MeasureError("garbled response")
    reference = abs(gains[0])
    if reference == 0:
        raise MeasureError("no response at the lowest frequency")
    level = reference / math.sqrt(2)
    for i in range(1, len(freqs)):
        a, b = abs(gains[i - 1]), abs(gains[i])
        if a > level >= b:
            share = math.log(a / level) / math.log(a / b)
            return math.exp(math.log(freqs[i - 1]) + share *
                            (math.log(freqs[i]) - math.log(freqs[i - 1])))
    raise MeasureError("the response never falls 3 dB")


def log_interpolate(freqs, values, at):
    for i in range(1, len(freqs)):
        if freqs[i - 1] <= at <= freqs[i]:
            if values[i - 1] <= 0 or values[i] <= 0:
                raise MeasureError("a density that is not positive")
            share = math.log(at / freqs[i - 1]) / math.log(freqs[i] / freqs[i - 1])
            return math.exp(math.log(values[i - 1]) + share *
                            (math.log(values[i]) - math.log(values[i - 1])))
    raise MeasureError(f"{at:g} Hz is outside the sweep")


# ---------------------------------------------------------------------------
# Ring node over whole periods
# ---------------------------------------------------------------------------

def period_means(time, wave, edges):
    """(middle, mean) of a waveform over each period between consecutive
    rising edges of one phase."""
    if len(edges) < 2:
        raise MeasureError("less than one ring period")
    found = []
    index = 0
    for begin, end in zip(edges, edges[1:]):
        if end <= begin:
            raise MeasureError("edges out of order")
        while index + 1 < len(time) and time[index + 1] <= begin:
            index += 1
        total = 0.0
        i = index
        while i + 1 < len(time) and time[i] < end:
            low, high = max(time[i], begin), min(time[i + 1], end)
            if high > low:
                span = time[i + 1] - time[i]
                at_low = wave[i] + (wave[i + 1] - wave[i]) * (low - time[i]) / span
                at_high = wave[i] + (wave[i + 1] - wave[i]) * (high - time[i]) / span
                total += 0.5 * (at_low + at_high) * (high - low)
            i += 1
        found.append((0.5 * (begin + end), total / (end - begin)))
    return found


def disturbance(samples, change, baseline, final, band):
    """Peak deviation from baseline after change (signed, the largest in
    size), and the time from change until every later sample stays within
    band of final. The time is None if the last sample is outside."""
    after = [(t, v) for t, v in samples if t >= change]
    if not after:
        raise MeasureError("no period after the change")
    peak = max((v - baseline for _, v in after), key=abs)
    settled = None
    for t, v in after:
        if abs(v - final) > band:
            settled = None
        elif settled is None:
            settled = t
    return peak, None if settled is None else settled - change
