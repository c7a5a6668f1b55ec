# ===========================================================================
# measure.py   clock, jitter and loop measurements
# ===========================================================================
import math

import numpy as np


def _series(*arrays, minimum=1):
    result = [np.asarray(array, dtype=float) for array in arrays]
    for array in result:
        if array.ndim != 1:
            raise ValueError("expected a 1-D series, got shape %s" % (array.shape,))
        if not np.all(np.isfinite(array)):
            raise ValueError("series holds a non-finite value")
    if len({len(array) for array in result}) > 1:
        raise ValueError("series lengths differ: %s" % [len(array) for array in result])
    if len(result[0]) < minimum:
        raise ValueError("need at least %d points, got %d" % (minimum, len(result[0])))
    return result


# ---------------------------------------------------------------------------
# Edges and frequency
# ---------------------------------------------------------------------------

def crossings(time, value, level, edge="rise"):
    """Linearly interpolated times at which value crosses level."""
    if edge not in ("rise", "fall"):
        raise ValueError("edge must be 'rise' or 'fall', not %r" % (edge,))
    time, value = _series(time, value, minimum=2)
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase")

    # A sample exactly on the level belongs to the segment that ends on it,
    # so a crossing through a sample is counted once.
    before, after = value[:-1], value[1:]
    if edge == "rise":
        index = np.nonzero((before < level) & (after >= level))[0]
    else:
        index = np.nonzero((before > level) & (after <= level))[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def periods(edges):
    (edges,) = _series(edges, minimum=2)
    return np.diff(edges)


def fit_edges(edges):
    """Least-squares clock through the edges.

    Returns (period, first edge time, standard error of the period).
    """
    (edges,) = _series(edges, minimum=2)
    count = len(edges)
    index = np.arange(count, dtype=float)
    centre = index.mean()
    spread = np.sum((index - centre) ** 2)
    period = np.sum((index - centre) * (edges - edges.mean())) / spread
    start = edges.mean() - period * centre
    if count > 2:
        residual = edges - (start + period * index)
        error = math.sqrt(np.sum(residual ** 2) / (count - 2) / spread)
    else:
        error = math.inf
    if period <= 0:
        raise ValueError("edges do not increase")
    return period, start, error


def frequency(edges):
    """Frequency from the slope of edge time against edge index."""
    period, _, _ = fit_edges(edges)
    return 1.0 / period


def frequency_resolution(edges):
    """Standard error of frequency(edges), in hertz."""
    period, _, error = fit_edges(edges)
    return error / period ** 2


# ---------------------------------------------------------------------------
# Duty cycle
# ---------------------------------------------------------------------------

def duty_cycles(time, value, level):
    """High time as a percentage of each whole period, rise to next rise."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    if len(rises) < 2:
        raise ValueError("no whole period: %d rising edges" % len(rises))
    result = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if len(inside) != 1:
            raise ValueError("%d falling edges between rises at %.6g and %.6g s"
                             % (len(inside), start, stop))
        result.append(100.0 * (inside[0] - start) / (stop - start))
    return np.array(result)


def duty_cycle(time, value, level):
    """Mean duty cycle in percent over the whole periods of the record."""
    return float(np.mean(duty_cycles(time, value, level)))


def pulse_widths(time, value, level):
    """Widths of the complete high pulses and low pulses, in seconds."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    high = [falls[falls > rise][0] - rise for rise in rises if np.any(falls > rise)]
    low = [rises[rises > fall][0] - fall for fall in falls if np.any(rises > fall)]
    return np.array(high), np.array(low)


# ---------------------------------------------------------------------------
# Jitter
# ---------------------------------------------------------------------------

def tie(edges, period=None):
    """Time interval error against the least-squares ideal clock.

    With a period given, only the ideal clock's phase is fitted.
    """
    (edges,) = _series(edges, minimum=2)
    index = np.arange(len(edges), dtype=float)
    if period is None:
        period, start, _ = fit_edges(edges)
    else:
        start = np.mean(edges - period * index)
    return edges - (start + period * index)


def _tone_fit(time, value, frequency):
    """Least-squares offset, linear trend and tone: (series, basis, coefficients)."""
    time, value = _series(time, value, minimum=5)
    if frequency <= 0:
        raise ValueError("tone frequency must be positive")
    if (time[-1] - time[0]) * frequency < 1.0:
        raise ValueError("record holds less than one period of the %.6g Hz tone" % frequency)
    omega = 2 * math.pi * frequency
    basis = np.column_stack([np.ones_like(time), time - time.mean(),
                             np.cos(omega * time), np.sin(omega * time)])
    coefficients, _, _, _ = np.linalg.lstsq(basis, value, rcond=None)
    return value, basis, coefficients


def sine_amplitude(time, value, frequency):
    """Amplitude and phase of a tone of known frequency.

    The tone is fitted by least squares together with an offset and a
    linear trend, as value = A cos(2 pi f t + phase).
    """
    _, _, coefficients = _tone_fit(time, value, frequency)
    cosine, sine = coefficients[2], coefficients[3]
    return math.hypot(cosine, sine), math.atan2(-sine, cosine)


def tone_residual(time, value, frequency):
    """value less its least-squares offset, linear trend and tone at frequency."""
    value, basis, coefficients = _tone_fit(time, value, frequency)
    return value - basis @ coefficients


def jitter_transfer(edges_in, edges_out, jitter_frequency, settle=0):
    """Ratio of output to input sinusoidal TIE at the jitter tone.

    Edges are paired by order after the first settle edges of each list
    are dropped, so both lists must start at corresponding edges.
    """
    (edges_in,) = _series(edges_in)
    (edges_out,) = _series(edges_out)
    edges_in, edges_out = edges_in[settle:], edges_out[settle:]
    count = min(len(edges_in), len(edges_out))
    if count < 5:
        raise ValueError("only %d paired edges after settling" % count)
    edges_in, edges_out = edges_in[:count], edges_out[:count]

    period_in, _, _ = fit_edges(edges_in)
    period_out, _, _ = fit_edges(edges_out)
    if abs(period_out / period_in - 1) > 0.01:
        raise ValueError("periods differ (%.6g s in, %.6g s out), edges lost or extra"
                         % (period_in, period_out))

    amplitude_in, _ = sine_amplitude(edges_in, tie(edges_in), jitter_frequency)
    amplitude_out, _ = sine_amplitude(edges_out, tie(edges_out), jitter_frequency)
    if amplitude_in == 0:
        raise ValueError("no input jitter at %.6g Hz" % jitter_frequency)
    return amplitude_out / amplitude_in


# ---------------------------------------------------------------------------
# Tone gain at a loop's own jitter
# ---------------------------------------------------------------------------

def _lag_columns(value, noise, taps):
    """Columns noise[k - j] for j < taps beside each sample k of value.

    noise holds the input at each sample of value, preceded by its taps - 1
    earlier samples.
    """
    (value,) = _series(value, minimum=5)
    (noise,) = _series(noise)
    if taps < 1:
        raise ValueError("need at least one tap")
    count = len(value)
    if len(noise) != count + taps - 1:
        raise ValueError("noise holds %d samples, need %d for %d taps"
                         % (len(noise), count + taps - 1, taps))
    if count < 4 * (taps + 4):
        raise ValueError("only %d samples for %d taps" % (count, taps))
    return np.column_stack([noise[taps - 1 - j:taps - 1 - j + count] for j in range(taps)])


def _noise_fit(time, value, noise, taps, frequency=None):
    """Least-squares fit of value on the lagged noise input.

    Offset and linear trend are fitted alongside, and the tone at frequency
    too when one is given. Returns (lag columns, coefficients), the first
    taps coefficients being those of the lags.
    """
    time, value = _series(time, value, minimum=5)
    lags = _lag_columns(value, noise, taps)
    if not np.any(lags):
        raise ValueError("noise input is zero throughout")
    columns = [lags, np.ones((len(value), 1)), (time - time.mean())[:, None]]
    if frequency is not None:
        omega = 2 * math.pi * frequency
        columns.append(np.column_stack([np.cos(omega * time), np.sin(omega * time)]))
    basis = np.hstack(columns)
    coefficients, _, rank, _ = np.linalg.lstsq(basis, value, rcond=None)
    if rank < basis.shape[1]:
        raise ValueError("noise fit is rank deficient")
    return lags, coefficients


def noise_response(time, value, noise, taps):
    """Impulse response of value to a known noise input, taps samples long."""
    _, coefficients = _noise_fit(time, value, noise, taps)
    return coefficients[:taps]


def cancel_noise(time, value, noise, taps, frequency):
    """value less its least-squares response to a known noise input.

    The tone at frequency is fitted alongside, so it stays whole in the
    result. The noise must be drawn apart from the tone, otherwise part of
    the tone's response goes with it. A zero noise input leaves value as
    it is.
    """
    if not np.any(_lag_columns(value, noise, taps)):
        return np.array(value, dtype=float)
    lags, coefficients = _noise_fit(time, value, noise, taps, frequency)
    return np.asarray(value, dtype=float) - lags @ coefficients[:taps]


def segment_ratios(time, stimulus, response, frequency, segment, minimum=8):
    """Complex ratio of the response's tone to the stimulus's, segment by segment.

    The record is cut into runs of segment samples, which must each hold a
    whole number of tone periods, and the tone is fitted in each with its
    own offset and linear trend. A partial last segment is dropped.
    """
    time, stimulus, response = _series(time, stimulus, response, minimum=5)
    if frequency <= 0:
        raise ValueError("tone frequency must be positive")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase")
    periods = segment * float(np.median(np.diff(time))) * frequency
    if segment < 5 or periods < 0.98 or abs(periods - round(periods)) > 0.02:
        raise ValueError("a segment of %d samples holds %.3f tone periods, not a whole number"
                         % (segment, periods))
    count = len(time) // segment
    if count < minimum:
        raise ValueError("only %d segments of %d samples, need %d" % (count, segment, minimum))
    ratios = []
    for k in range(count):
        part = slice(k * segment, (k + 1) * segment)
        _, _, into = _tone_fit(time[part], stimulus[part], frequency)
        _, _, out = _tone_fit(time[part], response[part], frequency)
        into, out = complex(into[2], -into[3]), complex(out[2], -out[3])
        if into == 0:
            raise ValueError("no stimulus tone in segment %d" % k)
        ratios.append(out / into)
    return np.array(ratios)


def mean_gain(ratios, minimum=8):
    """Gain from segment ratios, with its standard error.

    The gain is the magnitude of the mean ratio. Its error is the scatter
    of the ratios along the mean's direction over the root of their count.
    """
    ratios = np.asarray(ratios, dtype=complex)
    if ratios.ndim != 1 or len(ratios) < minimum:
        raise ValueError("need at least %d segment ratios" % minimum)
    if not np.all(np.isfinite(ratios)):
        raise ValueError("segment ratio is not finite")
    mean = ratios.mean()
    if mean == 0:
        raise ValueError("segment ratios average to zero")
    along = np.real(ratios * np.conj(mean)) / abs(mean)
    return abs(mean), float(np.std(along, ddof=1) / math.sqrt(len(ratios)))


# ---------------------------------------------------------------------------
# Loop behaviour
# ---------------------------------------------------------------------------

def runs(decisions):
    """Runs of equal values as (value, first index, length)."""
    decisions = list(decisions)
    result = []
    start = 0
    for index in range(1, len(decisions) + 1):
        if index == len(decisions) or decisions[index] != decisions[start]:
            result.append((decisions[start], start, index - start))
            start = index
    return result


def longest_run(decisions):
    """Length of the longest run of equal values, 0 for an empty sequence."""
    return max((length for _, _, length in runs(decisions)), default=0)


def rises(flags):
    """Number of 0-to-1 changes of a flag series; a value other than 0 or 1 is refused.

    A series that starts at 1 counts that start as a rise, since the flag
    was raised before the first sample.
    """
    values = list(flags)
    if any(isinstance(value, str) or value not in (0, 1) for value in values):
        raise ValueError("flags must be 0 or 1")
    return sum(1 for index, value in enumerate(values)
               if value == 1 and (index == 0 or values[index - 1] == 0))


def limit_cycle_period(decisions):
    """Mean and longest limit-cycle period (cycles) of a decision series.

    A period runs from one change to the high decision to the next, so two
    such changes are needed. Values other than 0 and 1 are refused.
    """
    values = [int(value) for value in decisions]
    if any(value not in (0, 1) for value in values):
        raise ValueError("decisions must be 0 or 1")
    rising = [index for index in range(1, len(values)) if values[index - 1] == 0 and values[index] == 1]
    if len(rising) < 2:
        raise ValueError("fewer than two rising decisions, no limit-cycle period")
    gaps = np.diff(rising)
    return float(np.mean(gaps)), int(np.max(gaps))


def settle_index(error, band, hold=None):
    """First index from which |error| stays within band.

    With hold given it must stay there for hold samples, otherwise to the
    end of the record. Returns None when it never settles.
    """
    (error,) = _series(error)
    if band < 0:
        raise ValueError("band must not be negative")
    inside = np.abs(error) <= band
    count = len(error)
    if hold is not None and hold < 1:
        raise ValueError("hold must be at least 1")

    # length of the in-band run starting at each index
    length = np.zeros(count + 1, dtype=int)
    for index in range(count - 1, -1, -1):
        length[index] = length[index + 1] + 1 if inside[index] else 0
    for index in range(count):
        if hold is None:
            if length[index] == count - index:
                return index
        elif length[index] >= hold:
            return index
    return None


def limit_cycle_window(count, settle, step=None, resettle=None, minimum=12):
    """Window (start, stop) of a per-cycle series for the limit cycle.

    The window starts at the settle index and ends before a step that
    comes after it. When the loop has settled again after the step
    (resettle), the longer of the two quiet stretches is used.
    """
    if settle is None:
        raise ValueError("the loop never settled, no limit-cycle window")
    if not 0 <= settle <= count:
        raise ValueError("settle index %d outside 0..%d" % (settle, count))
    candidates = []
    if step is not None and settle < step < count:
        candidates.append((settle, step))
        if resettle is not None:
            if resettle < step:
                raise ValueError("resettle %d comes before the step at %d" % (resettle, step))
            candidates.append((resettle, count))
    else:
        candidates.append((settle, count))
    start, stop = max(candidates, key=lambda window: window[1] - window[0])
    if stop - start < minimum:
        raise ValueError("limit-cycle window %d..%d is shorter than %d cycles"
                         % (start, stop, minimum))
    return start, stop


def limit_cycle_pp(series, start=0, stop=None):
    """Peak-to-peak of a per-cycle series over [start, stop)."""
    (series,) = _series(series)
    stop = len(series) if stop is None else stop
    if not 0 <= start < stop <= len(series) or stop - start < 2:
        raise ValueError("window %s..%s does not fit %d samples" % (start, stop, len(series)))
    return float(np.ptp(series[start:stop]))


# ---------------------------------------------------------------------------
# Response to a reference phase step
# ---------------------------------------------------------------------------

def decision_threshold(values, decisions):
    """Offset at which a detector's decision turns, read from its own decisions.

    values are offsets and decisions 1 (late) or 0 (early) for each; late
    comes with the larger offset. The threshold is the midpoint between the
    largest offset decided early and the smallest decided late, returned
    with that gap. Decisions that overlap, or all of one kind, are refused.
    """
    (offsets,) = _series(values, minimum=2)
    decisions = list(decisions)
    if len(decisions) != len(offsets) or any(value not in (0, 1) for value in decisions):
        raise ValueError("need a decision of 0 or 1 for each offset")
    early = [value for value, decision in zip(offsets, decisions) if decision == 0]
    late = [value for value, decision in zip(offsets, decisions) if decision == 1]
    if not early or not late:
        raise ValueError("the decisions are all of one kind")
    gap = min(late) - max(early)
    if gap <= 0:
        raise ValueError("early decisions reach %.4g, above the lowest late one, %.4g"
                         % (max(early), min(late)))
    return (min(late) + max(early)) / 2, gap


def balance_crossing(phases, start, balance=0.0):
    """Cycle, interpolated, at which the phase first crosses balance after start.

    phases holds the offset of each cycle (ps). The side is that of the
    start cycle, which must lie off balance. The crossing is placed by
    linear interpolation between the last cycle on the start side and the
    first on or past balance, and counted from index 0 of phases.
    """
    (values,) = _series(phases, minimum=2)
    if not 0 <= start < len(values) - 1:
        raise ValueError("start %s outside %d cycles" % (start, len(values)))
    error = values - balance
    if error[start] == 0:
        raise ValueError("the start cycle sits on balance")
    side = math.copysign(1.0, error[start])
    for index in range(start + 1, len(values)):
        if error[index] * side <= 0:
            before, after = error[index - 1], error[index]
            return index - 1 + before / (before - after)
    raise ValueError("the phase does not cross balance within %d cycles" % len(values))


def integrated_phase(phases, start, crossing, balance=0.0):
    """Phase from balance summed over cycles from start to crossing (ps cycles).

    The trapezoid rule runs over whole cycles up to the last one before the
    crossing, and the part cycle to the crossing, where the phase is on
    balance, adds a triangle.
    """
    (values,) = _series(phases, minimum=2)
    error = values - balance
    if not 0 <= start <= crossing <= len(values) - 1:
        raise ValueError("crossing %s before start %s or past %d cycles"
                         % (crossing, start, len(values)))
    last = int(math.floor(crossing))
    total = float(np.sum((error[start:last] + error[start + 1:last + 1]) / 2))
    return total + error[last] * (crossing - last) / 2


def excursion(codes, start, scale=1.0):
    """Largest departure of codes from the one before start, signed, times scale."""
    (values,) = _series(codes, minimum=2)
    if not 1 <= start < len(values):
        raise ValueError("start %s leaves no code before it in %d" % (start, len(values)))
    moves = values[start:] - values[start - 1]
    return float(moves[int(np.argmax(np.abs(moves)))]) * scale


# ---------------------------------------------------------------------------
# Worst case
# ---------------------------------------------------------------------------

def worst(values, kind):
    """Worst value and its index (sequence) or key (mapping).

    kind is "max" or "min". Ties go to the first.
    """
    if kind not in ("max", "min"):
        raise ValueError("kind must be 'max' or 'min', not %r" % (kind,))
    if hasattr(values, "keys"):
        keys = list(values.keys())
        numbers = [float(values[key]) for key in keys]
    else:
        numbers = [float(value) for value in values]
        keys = list(range(len(numbers)))
    if not numbers:
        raise ValueError("no values")
    if any(math.isnan(number) for number in numbers):
        raise ValueError("a value is NaN")
    pick = max if kind == "max" else min
    position = pick(range(len(numbers)), key=lambda index: numbers[index])
    return numbers[position], keys[position]


def tone_amplitudes(edges, rising, frequencies, period):
    """Peak amplitude of each tone in the TIE of both edge types at once.

    Every tone is fitted jointly with a constant and a rise-fall offset, so
    tones on whole bins of the record do not leak into one another. Edges
    alternate rise and fall, half a period apart.
    """
    steps = np.round((edges - edges[0]) / (period / 2))
    error = edges - edges[0] - steps * period / 2
    columns = [np.ones_like(edges), rising.astype(float)]
    for frequency in frequencies:
        columns += [np.sin(2 * np.pi * frequency * edges), np.cos(2 * np.pi * frequency * edges)]
    basis = np.column_stack(columns)
    solution, _, rank, _ = np.linalg.lstsq(basis, error, rcond=None)
    if rank < basis.shape[1]:
        raise ValueError("tone fit is rank deficient")
    return np.hypot(solution[2::2], solution[3::2])
