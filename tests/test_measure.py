import numpy as np
import pytest

from westwind import measure

VCM = 0.55
F0 = 2e6
T0 = 1 / F0
W0 = 2 * np.pi * F0


def grid(stop, step, seed=1):
    steps = step * np.random.default_rng(seed).uniform(0.3, 1.7, int(1.2 * stop / step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def sine(time, amplitude=0.2, phase_deg=0.0, frequency=F0):
    return VCM + amplitude * np.cos(2 * np.pi * frequency * time + np.radians(phase_deg))


# crossings and frequency

def test_frequency_on_nonuniform_grid():
    time = grid(10e-6, 5e-9)
    assert measure.frequency(time, sine(time)) / 1e6 == pytest.approx(2.000, abs=5e-4)
    assert measure.frequency(time, sine(time, frequency=1e6)) / 1e6 == pytest.approx(1.000, abs=5e-4)


def test_frequency_over_window():
    time = grid(20e-6, 5e-9)
    signal = np.where(time < 10e-6, sine(time, frequency=1e6), sine(time, frequency=3e6))
    assert measure.frequency(time, signal, 11e-6, 20e-6) / 1e6 == pytest.approx(3.000, abs=1e-3)
    assert measure.frequency(time, signal, 0, 9.5e-6) / 1e6 == pytest.approx(1.000, abs=1e-3)


def test_rising_crossings_take_the_rising_edge():
    time = grid(3e-6, 2e-9)
    edges = measure.rising_crossings(time, sine(time), VCM)
    expected = 0.75 * T0 + T0 * np.arange(edges.size)
    assert edges == pytest.approx(expected, abs=0.2e-9)


def test_hysteresis_rejects_ripple_at_the_crossing():
    time = grid(5e-6, 0.5e-9)
    signal = sine(time) + 0.01 * np.sin(50 * W0 * time)
    assert measure.rising_crossings(time, signal, VCM).size > 10
    assert measure.rising_crossings(time, signal, VCM, hysteresis=0.02).size == 10


def test_flat_signal_is_no_oscillation():
    time = grid(5e-6, 5e-9)
    signal = VCM + 1e-4 * np.sin(W0 * time)
    with pytest.raises(measure.MeasureError, match="no oscillation"):
        measure.frequency(time, signal, hysteresis=5e-3)


def test_bad_waveforms_raise():
    time = grid(5e-6, 5e-9)
    signal = sine(time)
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, np.where(time > 2e-6, np.nan, signal))
    with pytest.raises(measure.MeasureError):
        measure.frequency(time[::-1], signal)
    with pytest.raises(measure.MeasureError):
        measure.frequency(time[:3], signal[:3])
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, signal[:-1])
    with pytest.raises(measure.MeasureError):
        measure.frequency(time[time < 0.8e-6], signal[time < 0.8e-6])


# cycle peaks

def test_cycle_peaks_of_200_mv():
    time = grid(10e-6, 12e-9)
    times, peaks = measure.cycle_peaks(time, sine(time))
    assert peaks / 1e-3 == pytest.approx(np.full(peaks.size, 200.0), abs=0.5)
    assert times == pytest.approx(1.25 * T0 + T0 * np.arange(times.size), abs=1e-9)


def test_cycle_peaks_about_the_common_mode():
    time = grid(10e-6, 5e-9)
    level, edges = measure.whole_cycles(time, sine(time, 0.2) + 0.1)
    assert level == pytest.approx(VCM + 0.1, abs=1e-4)


def test_cycle_peaks_follow_a_step():
    time = grid(10e-6, 5e-9)
    amplitude = np.where(time < 5e-6, 0.1, 0.2)
    times, peaks = measure.cycle_peaks(time, VCM + amplitude * np.sin(W0 * time))
    assert peaks[times < 4.5e-6] / 1e-3 == pytest.approx(100.0, abs=0.5)
    assert peaks[times > 5.5e-6] / 1e-3 == pytest.approx(200.0, abs=0.5)


# spectrum

def test_thd_of_one_percent_third():
    time = grid(10e-6, 5e-9)
    signal = sine(time) + 0.002 * np.cos(3 * W0 * time + 0.7)
    assert measure.thd(time, signal, 1.3e-6, 9.1e-6) == pytest.approx(1.00, abs=0.02)


def test_thd_sums_harmonics():
    time = grid(10e-6, 5e-9)
    signal = sine(time) + 0.0012 * np.cos(2 * W0 * time) + 0.0016 * np.sin(5 * W0 * time)
    assert measure.thd(time, signal) == pytest.approx(1.00, abs=0.02)
    assert measure.thd(time, sine(time)) < 0.01


def test_thd_ignores_tenth_harmonic():
    time = grid(10e-6, 2e-9)
    signal = sine(time) + 0.002 * np.cos(10 * W0 * time)
    assert measure.thd(time, signal) < 0.02


# quadrature

@pytest.mark.parametrize("phase_q, error", [(90, 0), (-90, -180), (92, 2), (88, -2), (0, -90)])
def test_quadrature_error(phase_q, error):
    time = grid(10e-6, 5e-9)
    result = measure.quadrature_error(time, sine(time, phase_deg=30), sine(time, 0.15, 30 + phase_q))
    assert result == pytest.approx(error, abs=0.05)


def test_wrap_degrees():
    assert measure.wrap_degrees(np.array([180, -180, 190, -190, 540])) == pytest.approx([180, 180, -170, 170, 180])


# envelope

def envelope(start, stop, final, excess, tau):
    times = np.arange(start, stop, T0)
    return times, final * (1 + excess * np.exp(-(times - start) / tau))


def test_settling_after_overshoot_and_undershoot():
    for excess in (0.5, -0.5):
        times, peaks = envelope(5e-6, 45e-6, 0.2, excess, 2e-6)
        final, settle = measure.envelope_settling(times, peaks, 0.0, 30e-6)
        assert final == pytest.approx(0.2, rel=1e-4)
        assert settle == pytest.approx(8.5e-6, abs=1e-9)
        assert measure.envelope_settling(times, peaks, 1e-6, 30e-6)[1] == pytest.approx(7.5e-6, abs=1e-9)


def test_settling_from_first_cycle_when_always_inside():
    times, peaks = envelope(5e-6, 45e-6, 0.2, 0.05, 2e-6)
    assert measure.envelope_settling(times, peaks, 0.0, 30e-6)[1] == pytest.approx(5e-6)


def test_growing_envelope_does_not_settle():
    times = np.arange(5e-6, 45e-6, T0)
    peaks = 0.2 * np.exp((times - 30e-6) / 5e-6)
    with pytest.raises(measure.MeasureError, match="settle"):
        measure.envelope_settling(times, peaks, 0.0, 30e-6)


def test_highest_peak_after_release():
    times = np.arange(0, 10e-6, T0)
    for first, second in ((0.25, 0.23), (0.23, 0.25)):
        peaks = np.full(times.size, 0.2)
        peaks[2], peaks[9], peaks[15] = 0.4, first, second
        assert measure.highest_peak(times, peaks, 4e-6) == pytest.approx(0.25)
    with pytest.raises(measure.MeasureError):
        measure.highest_peak(times, peaks, 20e-6)


def stepped(before, after, bumps):
    times = np.arange(20e-6, 45e-6, T0) + 0.25e-6
    peaks = np.where(times < 30e-6, before, after)
    for moment, value in bumps:
        peaks[np.argmin(np.abs(times - moment))] = value
    return times, peaks


@pytest.mark.parametrize("before, after, bumps, overshoot", [
    (0.20, 0.22, [(31e-6, 0.224)], 20.0),
    (0.22, 0.20, [(31e-6, 0.196)], 20.0),
    (0.20, 0.22, [(31e-6, 0.223), (33e-6, 0.226)], 30.0),
    (0.20, 0.22, [(31e-6, 0.226), (33e-6, 0.223)], 30.0),
    (0.20, 0.22, [(31e-6, 0.21)], 0.0),
    (0.22, 0.20, [(31e-6, 0.21)], 0.0),
    (0.22, 0.20, [(31e-6, 0.204)], 0.0),
])
def test_step_overshoot(before, after, bumps, overshoot):
    times, peaks = stepped(before, after, bumps)
    level_before, level_after, result = measure.step_overshoot(times, peaks, 30e-6, 5e-6)
    assert (level_before, level_after) == pytest.approx((before, after))
    assert result == pytest.approx(overshoot, abs=1e-6)


def test_step_overshoot_needs_a_step():
    times, peaks = stepped(0.2, 0.2, [])
    with pytest.raises(measure.MeasureError, match="no step"):
        measure.step_overshoot(times, peaks, 30e-6, 5e-6)
    with pytest.raises(measure.MeasureError):
        measure.step_overshoot(times, peaks, 44e-6, 5e-6)


# supply and logic

def test_cycle_mean_over_whole_cycles():
    time = grid(10e-6, 5e-9)
    _, edges = measure.whole_cycles(time, sine(time), 0.3e-6, 9.7e-6)
    current = 300e-6 + 80e-6 * np.cos(W0 * time)
    assert measure.cycle_mean(time, current, edges) == pytest.approx(300e-6, rel=1e-4)


def logic(time, rise, fall, high=1.2, edge=2e-9):
    up = np.clip((time - rise) / edge, 0, 1)
    down = np.clip((time - fall) / edge, 0, 1)
    return high * (up - down) if rise < fall else high * (1 - down + up)


def test_logic_edges():
    time = grid(30e-6, 1e-9)
    ready = logic(time, 19e-6, 99e-6)
    clamp = logic(time, 99e-6, 4.2e-6)
    assert measure.logic_edge(time, ready, rising=True) == pytest.approx(19.001e-6, abs=1e-11)
    assert measure.logic_edge(time, clamp, rising=False) == pytest.approx(4.201e-6, abs=1e-11)
    with pytest.raises(measure.MeasureError):
        measure.logic_edge(time, ready, rising=False)
    with pytest.raises(measure.MeasureError):
        measure.logic_edge(time, np.zeros(time.size), rising=True)


def test_crossing_time_takes_the_asked_edge():
    time = grid(20e-6, 1e-9)
    pulse = logic(time, 10e-6, 5e-6)
    assert measure.crossing_time(time, pulse, 0.6, rising=True) == pytest.approx(10.001e-6, abs=1e-11)
    assert measure.crossing_time(time, pulse, 0.6, rising=False) == pytest.approx(5.001e-6, abs=1e-11)
    with pytest.raises(measure.MeasureError):
        measure.crossing_time(time, pulse, 0.6, rising=False, after=6e-6)


def test_value_before_edge():
    time = grid(10e-6, 1e-9)
    clamp = logic(time, 99e-6, 4.2e-6)
    difference = np.where(time < 4.202e-6, 0.2, -0.1 * np.sin(W0 * (time - 4.202e-6)))
    release = measure.logic_edge(time, clamp, rising=False)
    assert measure.value_before(time, difference, release) == pytest.approx(0.2)
    with pytest.raises(measure.MeasureError):
        measure.value_before(time, difference, -1.0)


def test_frequency_above_skips_small_cycles():
    time = np.linspace(0, 10e-6, 20001)
    amplitude = np.where(time < 4.875e-6, 0.2, 0.05)
    signal = VCM + amplitude * np.cos(2 * np.pi * 2e6 * time)
    assert measure.frequency_above(time, signal, 0.1) / 1e6 == pytest.approx(2.000, abs=5e-4)
    assert measure.frequency_above(time, signal, 0.01) / 1e6 == pytest.approx(2.000, abs=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.frequency_above(time, signal, 0.1, 5.5e-6, 10e-6)


def test_frequency_above_refuses_dying_oscillation():
    time = np.linspace(0, 10e-6, 20001)
    signal = VCM + 0.2 * np.exp(-time / 1e-6) * np.cos(2 * np.pi * 2e6 * time)
    with pytest.raises(measure.MeasureError):
        measure.frequency_above(time, signal, 0.1, 3e-6, 10e-6)
    assert measure.frequency_above(time, signal, 0.001, 3e-6, 10e-6) / 1e6 == pytest.approx(2.0, abs=0.01)


def test_envelope_drift_of_a_rising_and_a_falling_envelope():
    times = np.arange(0, 20e-6, 0.5e-6)
    rising = 0.2 * (1 + 0.001 * times / 1e-6)
    assert measure.envelope_drift(times, rising, 20e-6, 5e-6) > 0.4
    assert measure.envelope_drift(times, rising[::-1], 20e-6, 5e-6) < -0.4
    assert measure.envelope_drift(times, np.full_like(times, 0.2), 20e-6, 5e-6) == pytest.approx(0.0, abs=1e-9)


def test_envelope_drift_needs_two_windows_of_cycles():
    times = np.arange(3e-6, 6e-6, 0.5e-6)
    with pytest.raises(measure.MeasureError):
        measure.envelope_drift(times, np.full_like(times, 0.2), 6e-6, 5e-6)
