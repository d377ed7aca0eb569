import numpy as np
from scipy.integrate import trapezoid
from scipy.interpolate import CubicSpline

MIN_CYCLES = 2
POINTS_PER_CYCLE = 128
HARMONICS = range(2, 10)


class MeasureError(ValueError):
    pass


def window(time, signal, start=None, stop=None):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise MeasureError("time and signal must be 1-D arrays of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("waveform holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must increase strictly")

    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 4:
        raise MeasureError(f"too few samples between {start:.4g} s and {stop:.4g} s")
    return time[inside], signal[inside]


def time_mean(time, signal, start, stop):
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    return trapezoid(np.interp(points, time, signal), points) / (stop - start)


def rising_crossings(time, signal, level, hysteresis=0.0):
    below = signal < level
    index = np.flatnonzero(below[:-1] & ~below[1:])

    # a crossing counts only once the signal has been below level - hysteresis since the last one
    if hysteresis > 0:
        armed = np.flatnonzero(signal < level - hysteresis)
        kept, previous = [], -1
        for i in index:
            k = np.searchsorted(armed, previous, side="right")
            if k < armed.size and armed[k] <= i:
                kept.append(i)
                previous = i
        index = np.array(kept, dtype=int)

    t0, t1 = time[index], time[index + 1]
    s0, s1 = signal[index], signal[index + 1]
    return t0 + (level - s0) * (t1 - t0) / (s1 - s0)


def whole_cycles(time, signal, start=None, stop=None, hysteresis=0.0):
    time, signal = window(time, signal, start, stop)
    level = time_mean(time, signal, time[0], time[-1])
    for _ in range(2):
        edges = rising_crossings(time, signal, level, hysteresis)
        if edges.size < MIN_CYCLES + 1:
            raise MeasureError(f"no oscillation: fewer than {MIN_CYCLES} whole cycles")
        level = time_mean(time, signal, edges[0], edges[-1])
    return level, edges


def frequency(time, signal, start=None, stop=None, hysteresis=0.0):
    _, edges = whole_cycles(time, signal, start, stop, hysteresis)
    return (edges.size - 1) / (edges[-1] - edges[0])


def frequency_above(time, signal, min_peak, start=None, stop=None, hysteresis=0.0):
    # only cycles whose peak exceeds min_peak count, so a dying oscillation gives no frequency
    _, edges = whole_cycles(time, signal, start, stop, hysteresis)
    _, peaks = cycle_peaks(time, signal, start, stop, hysteresis)
    kept = peaks > min_peak
    if np.count_nonzero(kept) < MIN_CYCLES:
        raise MeasureError(f"fewer than {MIN_CYCLES} cycles above {min_peak:.4g} V peak")
    return np.count_nonzero(kept) / np.sum(np.diff(edges)[kept])


def vertex(time, signal, index):
    if index == 0 or index == signal.size - 1:
        return signal[index]
    t = time[index - 1:index + 2] - time[index]
    a, b, c = np.polyfit(t, signal[index - 1:index + 2], 2)
    return c - b * b / (4 * a) if a != 0 else signal[index]


def cycle_peaks(time, signal, start=None, stop=None, hysteresis=0.0):
    _, edges = whole_cycles(time, signal, start, stop, hysteresis)
    time, signal = window(time, signal)
    bounds = np.searchsorted(time, edges)
    times, peaks = [], []
    for k in range(edges.size - 1):
        lo, hi = bounds[k], bounds[k + 1]
        if hi - lo < 2:
            raise MeasureError("too few samples in a cycle")
        high = vertex(time, signal, lo + np.argmax(signal[lo:hi]))
        low = vertex(time, signal, lo + np.argmin(signal[lo:hi]))
        times.append((edges[k] + edges[k + 1]) / 2)
        peaks.append((high - low) / 2)
    return np.array(times), np.array(peaks)


def uniform_cycles(time, signal, edges):
    cycles = edges.size - 1
    count = cycles * POINTS_PER_CYCLE
    grid = edges[0] + (edges[-1] - edges[0]) * np.arange(count) / count
    lo = max(np.searchsorted(time, edges[0]) - 2, 0)
    hi = np.searchsorted(time, edges[-1]) + 2
    return CubicSpline(time[lo:hi], signal[lo:hi])(grid), cycles


def harmonic_phasors(time, signal, edges, orders):
    time, signal = window(time, signal)
    samples, cycles = uniform_cycles(time, signal, edges)
    spectrum = np.fft.rfft(samples) / samples.size
    return spectrum[cycles * np.asarray(orders)]


def thd(time, signal, start=None, stop=None, hysteresis=0.0):
    _, edges = whole_cycles(time, signal, start, stop, hysteresis)
    phasors = np.abs(harmonic_phasors(time, signal, edges, [1, *HARMONICS]))
    return 100 * np.sqrt(np.sum(phasors[1:] ** 2)) / phasors[0]


def wrap_degrees(angle):
    return angle - 360 * np.ceil((angle - 180) / 360)


def quadrature_error(time, in_phase, quadrature, start=None, stop=None, hysteresis=0.0):
    _, edges = whole_cycles(time, in_phase, start, stop, hysteresis)
    phase_i = np.angle(harmonic_phasors(time, in_phase, edges, [1])[0], deg=True)
    phase_q = np.angle(harmonic_phasors(time, quadrature, edges, [1])[0], deg=True)
    return wrap_degrees(phase_q - phase_i) - 90


def cycle_mean(time, signal, edges):
    time, signal = window(time, signal)
    return time_mean(time, signal, edges[0], edges[-1])


def final_amplitude(times, peaks, final_from):
    final = peaks[times >= final_from]
    if final.size < MIN_CYCLES:
        raise MeasureError("too few cycles in the final window")
    return np.mean(final)


def envelope_drift(times, peaks, stop, length):
    """Mean cycle peak over the last length before stop against the length before it, in percent."""
    last = peaks[(times > stop - length) & (times <= stop)]
    before = peaks[(times > stop - 2 * length) & (times <= stop - length)]
    if last.size < MIN_CYCLES or before.size < MIN_CYCLES:
        raise MeasureError("too few cycles to judge the drift of the envelope")
    return (np.mean(last) / np.mean(before) - 1) * 100


def envelope_settling(times, peaks, start, final_from, band=0.1):
    final = final_amplitude(times, peaks, final_from)
    outside = np.flatnonzero(np.abs(peaks - final) > band * final)
    if outside.size and outside[-1] == peaks.size - 1:
        raise MeasureError("envelope does not settle")

    # settled from the first cycle of the last run of cycles inside the band
    first = outside[-1] + 1 if outside.size else 0
    return final, times[first] - start


def highest_peak(times, peaks, after):
    later = peaks[times >= after]
    if later.size == 0:
        raise MeasureError("no cycle after release")
    return np.max(later)


def step_overshoot(times, peaks, step_time, settle):
    before = peaks[(times >= step_time - settle) & (times < step_time)]
    final_from = times[-1] - settle
    if before.size < MIN_CYCLES or final_from <= step_time:
        raise MeasureError("too few cycles before or after the step")
    level_before = np.mean(before)
    level_after = final_amplitude(times, peaks, final_from)

    step = level_after - level_before
    if abs(step) < 0.01 * level_before:
        raise MeasureError("no step seen in the envelope")
    excess = np.sign(step) * (peaks[times > step_time] - level_after)
    return level_before, level_after, max(0.0, 100 * np.max(excess) / abs(step))


def crossing_time(time, signal, level, rising=True, after=None):
    time, signal = window(time, signal)
    if rising:
        crossings = rising_crossings(time, signal, level)
    else:
        crossings = rising_crossings(time, -signal, -level)
    if after is not None:
        crossings = crossings[crossings >= after]
    if crossings.size == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g}")
    return crossings[0]


def logic_edge(time, signal, rising=True, min_swing=0.5, start=None):
    time, signal = window(time, signal, start)
    swing = signal[-1] - signal[0]
    if (swing if rising else -swing) < min_swing:
        raise MeasureError(f"logic signal does not {'rise' if rising else 'fall'}")
    return crossing_time(time, signal, (signal[0] + signal[-1]) / 2, rising)


def value_before(time, signal, moment):
    time, signal = window(time, signal)
    earlier = np.flatnonzero(time < moment)
    if earlier.size == 0:
        raise MeasureError("no sample before the edge")
    return signal[earlier[-1]]
