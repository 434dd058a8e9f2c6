import math
from pathlib import Path

import numpy as np
import pytest

from measurement import posts
from measurement.posts import control_range, longest_overlap, quadrature_centre_error
from measurement.timing import crossings, pulse_spread, stationary_time
from measurement import (MeasurementError, NotSettled, average_power, duty_series, high_times, iq_errors,
                         irr_db, irr_from_phasors, phasor, phasor_detrended, read_wrdata, s11_db, settling_time,
                         worst)

CASES = Path(__file__).parent / "cases"


# tone phasors

def dense(stop, points=20001):
    return np.linspace(0.0, stop, points)


def test_phasor_amplitude_and_phase():
    time = dense(200e-9)
    values = 0.3 * np.cos(2 * np.pi * 25e6 * time + 0.7) + 0.1 * np.cos(2 * np.pi * 5e6 * time - 1.0)
    tone = phasor(time, values, 25e6, 0.0, 200e-9)
    assert abs(tone) == pytest.approx(0.3, rel=1e-4)
    assert math.atan2(tone.imag, tone.real) == pytest.approx(0.7, abs=1e-3)
    other = phasor(time, values, 5e6, 0.0, 200e-9)
    assert abs(other) == pytest.approx(0.1, rel=1e-4)
    assert math.atan2(other.imag, other.real) == pytest.approx(-1.0, abs=1e-3)


def test_phasor_sine_lags_cosine():
    time = dense(100e-9)
    tone = phasor(time, np.sin(2 * np.pi * 50e6 * time), 50e6, 0.0, 100e-9)
    assert tone.imag == pytest.approx(-1.0, abs=1e-3)
    assert tone.real == pytest.approx(0.0, abs=1e-3)


def test_phasor_mean_is_not_doubled():
    time = dense(10e-9, 101)
    assert phasor(time, np.full(time.size, 0.45), 0, 0.0, 10e-9).real == pytest.approx(0.45)


def test_phasor_late_window_on_uneven_grid():
    rng = np.random.default_rng(7)
    time = np.sort(np.concatenate(([0.0, 600e-9], rng.uniform(0, 600e-9, 60000))))
    values = 2e-3 * np.cos(2 * np.pi * 905e6 * time + 2.0)
    tone = phasor(time, values, 905e6, 400e-9, 600e-9)
    assert abs(tone) == pytest.approx(2e-3, rel=2e-3)
    assert math.atan2(tone.imag, tone.real) == pytest.approx(2.0, abs=2e-3)


def test_phasor_rejects_partial_periods_and_outside_windows():
    time = dense(200e-9)
    values = np.cos(2 * np.pi * 5e6 * time)
    with pytest.raises(MeasurementError):
        phasor(time, values, 5e6, 0.0, 150e-9)
    with pytest.raises(MeasurementError):
        phasor(time, values, 5e6, 100e-9, 300e-9)


# high time and settling

def test_high_time_of_a_25_percent_clock():
    waves = read_wrdata(CASES / "clock_25pct.dat", required=["v(lo0)"])
    series = duty_series(waves.time, waves["v(lo0)"], 0.9, 1e-9, 0.0, 4e-9)
    assert len(series) == 4
    for rise, duty in series:
        assert duty == pytest.approx(25.0, abs=0.05)


def test_high_time_is_not_low_time():
    waves = read_wrdata(CASES / "clock_25pct.dat")
    inverted = 1.8 - waves["v(lo0)"]
    series = duty_series(waves.time, inverted, 0.9, 1e-9, 0.0, 4e-9)
    assert all(duty == pytest.approx(75.0, abs=0.05) for _, duty in series)


def test_high_times_drop_a_pulse_cut_by_the_window():
    waves = read_wrdata(CASES / "clock_25pct.dat")
    pulses = high_times(waves.time, waves["v(lo0)"], 0.9, 0.0, 3.1e-9)
    assert len(pulses) == 3


def test_no_pulse_fails():
    time = dense(5e-9, 51)
    with pytest.raises(MeasurementError):
        duty_series(time, np.zeros(time.size), 0.9, 1e-9, 0.0, 5e-9)


def make_series(duties, period=1e-9, start=0.0):
    return [(start + index * period, duty) for index, duty in enumerate(duties)]


def test_settling_is_the_end_of_the_last_bad_pulse():
    good = make_series([25.0] * 10)
    late = make_series([20.0, 22.0, 23.9, 25.0, 24.5, 25.5, 25.0, 25.0, 25.0, 25.0])
    # last bad pulse rises at 2 ns and ends at 3 ns; reference 0.5 ns
    assert settling_time([good, late], 24, 26, 0.5e-9, 10e-9, 1e-9) == pytest.approx(2.5e-9)
    assert settling_time([late, good], 24, 26, 0.5e-9, 10e-9, 1e-9) == pytest.approx(2.5e-9)


def test_settling_fails_when_a_phase_ends_out_of_range():
    ends_bad = make_series([25.0] * 9 + [26.5])
    with pytest.raises(NotSettled):
        settling_time([make_series([25.0] * 10), ends_bad], 24, 26, 0.0, 10e-9, 1e-9)


def test_settling_fails_when_a_phase_stops():
    stopped = make_series([25.0] * 4)
    with pytest.raises(MeasurementError) as caught:
        settling_time([stopped], 24, 26, 0.0, 10e-9, 1e-9)
    # a dead phase is a broken run, not a slow loop
    assert not isinstance(caught.value, NotSettled)


def test_settling_counts_a_missing_pulse():
    gap = [(index * 1e-9, 25.0) for index in (0, 1, 2, 5, 6, 7, 8, 9)]
    assert settling_time([gap], 24, 26, 0.0, 10e-9, 1e-9) == pytest.approx(5e-9)


# crossings of sampled edges

LO_PERIOD = 1 / 9e8
SAMPLES_20PS = np.arange(0.0, 100e-9, 20e-12)


def edge(time, constant):
    """A tanh step from 0 to 1, half way at time 0."""
    return 0.5 * (1 + np.tanh(time / constant))


def tanh_clock(time, width, rise_constant, fall_constant, period=LO_PERIOD, start=0.2e-9):
    """1.8 V pulses every period from start, at half supply for exactly width, with tanh edges."""
    rise = start + np.round((time - start - width / 2) / period) * period
    return 1.8 * np.minimum(edge(time - rise, rise_constant), edge(rise + width - time, fall_constant))


def linear_crossings(time, values, threshold):
    """The straight line through the two samples that bracket each crossing."""
    above = values > threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    slope = (values[index + 1] - values[index]) / (time[index + 1] - time[index])
    when = time[index] + (threshold - values[index]) / slope
    return when[slope > 0], when[slope < 0]


@pytest.mark.parametrize("width", [0.25, 0.125])
def test_cubic_crossings_of_tanh_edges_at_20_ps(width):
    # rises of 40 ps and falls of 60 ps time constant, about two samples an edge
    values = tanh_clock(SAMPLES_20PS, width * LO_PERIOD, 40e-12, 60e-12)
    rising, falling = crossings(SAMPLES_20PS, values, 0.9)
    rises = 0.2e-9 + LO_PERIOD * np.arange(90)
    assert rising.size == falling.size == 90
    assert np.max(np.abs(rising - rises)) < 0.06e-12
    assert np.max(np.abs(falling - rises - width * LO_PERIOD)) < 0.06e-12
    duties = [duty for _, duty in duty_series(SAMPLES_20PS, values, 0.9, LO_PERIOD, 0.0, 100e-9)]
    assert len(duties) == 90
    assert np.max(np.abs(np.array(duties) - 100 * width)) < 0.005
    # the straight line is 0.16 ps off on the rises and 0.008 % on the widths
    line_rising, line_falling = linear_crossings(SAMPLES_20PS, values, 0.9)
    assert np.max(np.abs(line_rising - rises)) > 0.12e-12
    assert np.max(np.abs((line_falling - line_rising) / LO_PERIOD * 100 - 100 * width)) > 0.008


@pytest.mark.parametrize("constant", [60e-12, 120e-12])
def test_an_rc_edge_crosses_half_supply_after_its_time_constant_times_ln_2(constant):
    # The straight line reads every such edge late (by 0.06 to 0.83 ps at 60 ps), a bias that
    # does not average out over pulses.
    for start in np.linspace(0.5e-9, 0.52e-9, 11):
        values = 1.8 * (1 - np.exp(-np.clip(SAMPLES_20PS - start, 0, None) / constant))
        rising, falling = crossings(SAMPLES_20PS, values, 0.9)
        assert falling.size == 0
        assert rising == pytest.approx([start + constant * math.log(2)], abs=0.03e-12)
        assert linear_crossings(SAMPLES_20PS, values, 0.9)[0][0] > start + constant * math.log(2) + 0.01e-12


def test_an_inverted_clock_swaps_its_edges():
    values = tanh_clock(SAMPLES_20PS, LO_PERIOD / 4, 40e-12, 60e-12)
    rising, falling = crossings(SAMPLES_20PS, values, 0.9)
    inverted_rising, inverted_falling = crossings(SAMPLES_20PS, 1.8 - values, 0.9)
    assert inverted_rising == pytest.approx(falling, abs=1e-18)
    assert inverted_falling == pytest.approx(rising, abs=1e-18)
    duties = [duty for _, duty in duty_series(SAMPLES_20PS, 1.8 - values, 0.9, LO_PERIOD, 0.0, 100e-9)]
    assert np.max(np.abs(np.array(duties) - 75.0)) < 0.006


def test_a_crossing_at_an_end_of_the_record_is_linear():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * 1e-9
    rising, falling = crossings(time, np.array([0.0, 1.8, 1.8, 1.8, 0.0]), 0.9)
    assert rising == pytest.approx([0.5e-9])
    assert falling == pytest.approx([3.5e-9])


def test_a_step_written_twice_at_one_time_crosses_there():
    time = np.array([0.0, 1.0, 2.0, 2.0, 3.0, 4.0]) * 1e-9
    rising, _ = crossings(time, np.array([0.0, 0.0, 0.0, 1.8, 1.8, 1.8]), 0.9)
    assert rising == pytest.approx([2e-9])


def test_an_edge_that_its_samples_do_not_resolve_fails():
    # monotone samples whose cubic passes the threshold three times between the middle two
    time = np.array([0.0, 1.0, 2.0, 3.0]) * 1e-9
    with pytest.raises(MeasurementError, match="not resolved"):
        crossings(time, 0.9 + np.array([-3.24, -0.08, 0.08, 3.24]), 0.9)


def test_garbled_edges_fail():
    time = np.arange(0.0, 1e-9, 20e-12)
    values = 1.8 * edge(time - 0.5e-9, 40e-12)
    for bad_time, bad_values in [(time, values[:-1]), (time[:1], values[:1]), (time[::-1], values),
                                 (time, np.where(time > 0.6e-9, np.nan, values))]:
        with pytest.raises(MeasurementError):
            crossings(bad_time, bad_values, 0.9)
    with pytest.raises(MeasurementError):
        crossings(time, values, float("nan"))


# pulse-to-pulse spread of single high times

def alternating(low, high, count=40, period=1e-9):
    return [(index * period, low if index % 2 == 0 else high) for index in range(count)]


def test_spread_of_widths_that_alternate_pulse_to_pulse():
    # alternating between 24.7 and 25.2 % is 0.25 % about the mean, twice that for 24.45 and 25.45
    steady = alternating(25.0, 25.0)
    assert pulse_spread([steady, alternating(24.7, 25.2)], 0.0, 40e-9) == pytest.approx(0.25, abs=1e-9)
    assert pulse_spread([alternating(25.2, 24.7), steady], 0.0, 40e-9) == pytest.approx(0.25, abs=1e-9)
    assert pulse_spread([steady, alternating(24.45, 25.45)], 0.0, 40e-9) == pytest.approx(0.5, abs=1e-9)
    assert pulse_spread([steady, steady], 0.0, 40e-9) == 0.0


@pytest.mark.parametrize("order", [1, -1])
def test_spread_is_the_worst_phase_in_both_orders(order):
    phases = [alternating(24.9, 25.1), alternating(24.6, 25.4), alternating(24.8, 25.2)][::order]
    assert pulse_spread(phases, 0.0, 40e-9) == pytest.approx(0.4, abs=1e-9)


def test_spread_reads_only_its_window():
    # a start-up pulse of 20 % at 0 ns lies before the window
    jumped = [(0.0, 20.0)] + alternating(24.9, 25.1)[1:]
    assert pulse_spread([jumped], 1e-9, 40e-9) == pytest.approx(0.1, abs=2e-3)
    assert pulse_spread([jumped], 0.0, 40e-9) > 0.7


def test_spread_without_two_pulses_in_its_window_fails():
    with pytest.raises(MeasurementError):
        pulse_spread([alternating(24.7, 25.2), alternating(25.0, 25.0)[:1]], 0.0, 40e-9)
    with pytest.raises(MeasurementError):
        pulse_spread([alternating(24.7, 25.2)], 50e-9, 60e-9)
    with pytest.raises(MeasurementError):
        pulse_spread([], 0.0, 40e-9)


# S11 and power

def test_s11_of_matched_and_mismatched_ports():
    # 25 ohm load: gamma = -1/3
    assert s11_db(25.0 + 0j, 1.0 + 0j) == pytest.approx(20 * math.log10(1 / 3))
    # 100 ohm load: gamma = +1/3, same magnitude
    assert s11_db(100.0 + 0j, 1.0 + 0j) == pytest.approx(20 * math.log10(1 / 3))
    # 45 ohm: -25.6 dB
    assert s11_db(45.0, 1.0) == pytest.approx(20 * math.log10(5 / 95))


def test_s11_sign_of_current_matters():
    # current out of the port (a source) must not read as a match
    assert s11_db(50.0, -0.5) == pytest.approx(20 * math.log10(3))


def test_s11_reactive_load():
    # 50 ohm in series with -j50: |gamma| = |(-j50)/(100 - j50)| = 0.447
    assert s11_db(50 - 50j, 1.0) == pytest.approx(20 * math.log10(50 / math.hypot(100, 50)))


def test_average_power_of_a_square_current():
    time = np.array([0, 1e-9, 1e-9 + 1e-15, 2e-9, 2e-9 + 1e-15, 3e-9, 3e-9 + 1e-15, 4e-9])
    current = np.array([1e-3, 1e-3, 3e-3, 3e-3, 1e-3, 1e-3, 3e-3, 3e-3])
    voltage = np.full(time.size, 1.8)
    assert average_power(time, voltage, current, 0.0, 4e-9) == pytest.approx(1.8 * 2e-3, rel=1e-5)
    assert average_power(time, voltage, current, 1.5e-9, 2.5e-9) == pytest.approx(1.8 * 2e-3, rel=1e-5)


def test_average_power_window_outside_fails():
    with pytest.raises(MeasurementError):
        average_power(np.array([0, 1e-9]), np.ones(2), np.ones(2), 0.0, 2e-9)


# image rejection

def test_irr_phase_error_only():
    # 1 degree, no amplitude error: 20 log10(cot(0.5 deg)) = 41.18 dB
    assert irr_db(1.0, 1.0) == pytest.approx(41.18, abs=0.01)
    assert irr_db(1.0, -1.0) == pytest.approx(41.18, abs=0.01)


def test_irr_amplitude_error_only():
    ratio = 10 ** (0.1 / 20)
    # (1 + g) / (g - 1) with g = 1.01158: 44.79 dB
    assert irr_db(ratio, 0.0) == pytest.approx(44.79, abs=0.01)
    assert irr_db(1 / ratio, 0.0) == pytest.approx(44.79, abs=0.01)


def test_irr_both_errors():
    # 0.3 dB and 2 degrees: the small-error form 4 / (eps^2 + phi^2) gives 32.1 dB
    ratio = 10 ** (0.3 / 20)
    assert irr_db(ratio, 2.0) == pytest.approx(32.1, abs=0.15)
    assert irr_db(ratio, 2.0) < irr_db(ratio, 1.0) < irr_db(ratio, 0.0)


def test_irr_perfect_quadrature_fails():
    with pytest.raises(MeasurementError):
        irr_db(1.0, 0.0)


def test_irr_bad_inputs_fail():
    for ratio, phase in [(0.0, 1.0), (-1.0, 1.0), (float("nan"), 1.0), (1.0, float("inf"))]:
        with pytest.raises(MeasurementError):
            irr_db(ratio, phase)


def test_iq_errors_from_phasors():
    i_tone = 1.0 + 0j
    q_tone = 1.02 * np.exp(-1j * math.radians(88.0))
    ratio, error = iq_errors(i_tone, q_tone)
    assert ratio == pytest.approx(1.02)
    assert error == pytest.approx(-2.0)
    # a Q that leads reads as 180 degrees off
    _, swapped = iq_errors(i_tone, np.conj(q_tone))
    assert abs(swapped) == pytest.approx(178.0)
    assert irr_from_phasors(i_tone, q_tone) == pytest.approx(irr_db(1.02, 2.0))


def test_iq_errors_missing_channel_fails():
    with pytest.raises(MeasurementError):
        iq_errors(1.0 + 0j, 0j)


# worst of samples

@pytest.mark.parametrize("values", [[31.0, 29.5, 40.0], [40.0, 29.5, 31.0]])
def test_worst_of_a_lower_bound_in_both_orders(values):
    assert worst(values, "min") == 29.5


@pytest.mark.parametrize("values", [[12.0, 48.0, 3.0], [3.0, 48.0, 12.0]])
def test_worst_of_an_upper_bound_in_both_orders(values):
    assert worst(values, "max") == 48.0


@pytest.mark.parametrize("values", [[], [1.0, None], [1.0, float("nan")]])
def test_worst_of_missing_samples_fails(values):
    with pytest.raises(MeasurementError):
        worst(values, "max")


def test_worst_needs_a_sense():
    with pytest.raises(MeasurementError):
        worst([1.0], "mean")


# reading waveform files

@pytest.mark.parametrize("name", ["clock_nan.dat", "clock_short_row.dat", "no_header.dat",
                                  "empty.dat", "absent.dat"])
def test_damaged_waveform_files_fail(name):
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / name)


def test_missing_column_fails():
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / "clock_25pct.dat", required=["v(lo1)"])


# quadrature of the four phases

def four_phases(period=1e-9, skew=(0.0, 0.0, 0.0, 0.0), count=10):
    return [[(index * period + k * period / 4 + skew[k], 25.0) for index in range(count)]
            for k in range(4)]


def test_quadrature_centre_error_is_zero_for_ideal_phases():
    assert quadrature_centre_error(four_phases(), 1e-9, 0.0) == pytest.approx(0.0, abs=1e-9)


def test_quadrature_centre_error_sign_and_size():
    # Q pair 5 ps late at 1 GHz is +1.8 degrees; I pair late is -1.8
    late_q = four_phases(skew=(0.0, 5e-12, 0.0, 5e-12))
    assert quadrature_centre_error(late_q, 1e-9, 0.0) == pytest.approx(1.8, abs=1e-6)
    late_i = four_phases(skew=(5e-12, 0.0, 5e-12, 0.0))
    assert quadrature_centre_error(late_i, 1e-9, 0.0) == pytest.approx(-1.8, abs=1e-6)
    # one phase of a pair late moves its pair's centre by half
    assert quadrature_centre_error(four_phases(skew=(0, 0, 0, 10e-12)), 1e-9, 0.0) == pytest.approx(1.8, abs=1e-3)


# averaged error of the duty loop

def ramp_release(at=30e-9, rise=1e-9):
    """dcc's release rising through half supply at time at, with a linear edge of rise."""
    return lambda time, volts: volts * np.clip((time - at) / rise + 0.5, 0.0, 1.0)


def write_phase_run(folder, volts, offsets, flo=1e9, stop=40e-9, release=ramp_release(20e-9)):
    time = np.arange(0.0, stop + 1e-12, 5e-12)
    period = 1 / flo
    tap = 0.45 * volts
    columns = {}
    for k in range(4):
        columns[f"v(xdut.lo{k})"] = np.where(((time - k * period / 4) % period) < period / 4, volts, 0.0)
    for k in range(4):
        columns[f"v(xdut.xdcc.avg{k})"] = np.full(time.size, tap + offsets[k])
        columns[f"v(xdut.vc{k})"] = np.full(time.size, 0.7)
    columns["v(xdut.xdcc.tap)"] = np.full(time.size, tap)
    columns["v(xdut.xdcc.rel)"] = release(time, volts)
    names = list(columns)
    rows = np.column_stack([time] + [columns[name] for name in names])
    lines = ["time " + " ".join(names)] + [" ".join(f"{value:.9g}" for value in row) for row in rows]
    (folder / "phase.dat").write_text("\n".join(lines) + "\n")
    (folder / "phase.param").write_text(f"flo {flo}\ntstop {stop}\nvdd {volts}\n")


def test_averaged_error_reads_as_duty(tmp_path, capsys):
    # 1 % of duty is 11/15 of 1.8 V over 100, 13.2 mV, above the tap
    write_phase_run(tmp_path, 1.8, [13.2e-3, -6.6e-3, 0.0, 26.4e-3])
    posts.phase(tmp_path)
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures.setdefault(name, []).append(float(value))
    assert figures["avg_err_mv"] == pytest.approx([13.2, -6.6, 0.0, 26.4], abs=1e-6)
    assert figures["avg_err_pct"] == pytest.approx([1.0, -0.5, 0.0, 2.0], abs=1e-6)


# control voltage range after the enable

def test_control_range_ignores_the_preset_before_enable():
    time = np.linspace(0.0, 100e-9, 101)
    first = np.where(time < 5e-9, 1.5, 0.6 + 0.1 * np.sin(2e8 * time))
    second = np.where(time < 5e-9, -0.2, 0.8 - 0.3 * (time > 50e-9))
    least, greatest = control_range(time, [first, second], 5e-9)
    assert least == pytest.approx(0.5, abs=2e-3)
    assert greatest == pytest.approx(0.8)
    assert control_range(time, [second, first], 5e-9) == (least, greatest)


def test_control_range_without_samples_after_enable_fails():
    time = np.linspace(0.0, 4e-9, 5)
    with pytest.raises(MeasurementError):
        control_range(time, [np.zeros(5)], 5e-9)


# overlap of adjacent gates

def square_phases(time, width, period=1e-9):
    return [np.where(((time - k * period / 4) % period) < width, 1.8, 0.0) for k in range(4)]


def test_overlap_of_clean_quarter_phases_is_zero():
    time = np.linspace(0.0, 10e-9, 100001)
    assert longest_overlap(time, square_phases(time, 0.24e-9), 0.9) == 0.0


def test_overlap_of_wide_phases_and_a_stuck_pair():
    time = np.linspace(0.0, 10e-9, 100001)
    gates = square_phases(time, 0.27e-9)
    assert longest_overlap(time, gates, 0.9) == pytest.approx(20e-12, abs=0.2e-12)
    # two gates stuck high together for 3 ns, as at a bad restart
    for k in (1, 3):
        gates[k] = np.where((time > 4e-9) & (time < 7e-9), 1.8, gates[k])
    assert longest_overlap(time, gates, 0.9) == pytest.approx(3e-9, abs=1e-12)
    with pytest.raises(MeasurementError):
        longest_overlap(time, gates[:1], 0.9)


def test_overlap_between_coarse_samples():
    # 20 ps steps, as the phase bench writes them, and tanh edges of 40 ps time constant. The
    # gates are above half supply together from 515 to 525 ps, and the samples alone would read
    # the whole step.
    time = np.arange(0.0, 2e-9, 20e-12)
    first = 1.8 * np.minimum(edge(time - 0.2e-9, 40e-12), edge(0.525e-9 - time, 40e-12))
    second = 1.8 * np.minimum(edge(time - 0.515e-9, 40e-12), edge(0.8e-9 - time, 40e-12))
    assert longest_overlap(time, [first, second], 0.9) == pytest.approx(10e-12, abs=0.1e-12)



# Listed misses: the cubic reads piecewise-linear ramps whose corners fall among its four
# samples off their exact crossings. ngspice's edges are smooth, so these cases stay in as
# known misses of the crossing method (signoff/pending, measurement_linear_ramps).

@pytest.mark.xfail(strict=True, reason="the cubic reads 9.62 ps on 60 ps linear ramps at 20 ps steps")
def test_overlap_of_linear_ramps_between_coarse_samples():
    time = np.arange(0.0, 2e-9, 20e-12)
    ramp = lambda start: np.clip((time - start) / 60e-12, 0.0, 1.0) * 1.8
    first = ramp(0.2e-9) - ramp(0.495e-9)
    second = ramp(0.485e-9) - ramp(0.8e-9)
    assert longest_overlap(time, [first, second], 0.9) == pytest.approx(10e-12, abs=0.1e-12)


@pytest.mark.xfail(strict=True, reason="the cubic reads 24.98 to 25.05 % on 40 ps linear ramps at 25 ps steps")
def test_duty_of_linear_ramps_at_25_ps_steps():
    flo, volts, edge_time = 9.6e8, 1.62, 40e-12
    period = 1 / flo
    time = np.arange(0.0, 25e-9 + 1e-15, 25e-12)
    phase = time % period
    ramp = np.maximum(np.minimum(phase, 0.25 * period - phase), phase - period) / edge_time + 0.5
    wave = volts * np.clip(ramp, 0.0, 1.0)
    duties = [duty for _, duty in duty_series(time, wave, volts / 2, period, 2e-9, 24e-9)]
    assert duties == pytest.approx([25.0] * len(duties), abs=0.01)


# whole-chain figures from a synthetic run

def figures(text):
    found = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        found.setdefault(name, []).append(float(value))
    return found


def write_gates(folder, duties, stop=500e-9, flo=9e8, step=10e-12, volts=1.8, release=ramp_release()):
    """Switch gates from t = 0, each duties[k](t) in % of the period, and a loop at rest.
    release=None leaves out dcc's release column."""
    time = np.arange(0.0, stop + step / 2, step)
    period = 1 / flo
    columns = {}
    edge = 4 * step
    for k in range(4):
        phase = (time - k * period / 4) % period
        width = duties[k](time - phase) / 100 * period
        # linear ramps of four steps centred on each edge, so that the four samples around every
        # crossing lie on its ramp and the crossings are exact
        ramp = np.maximum(np.minimum(phase, width - phase), phase - period) / edge + 0.5
        columns[f"v(xdut.lo{k})"] = volts * np.clip(ramp, 0.0, 1.0)
    for k in range(4):
        columns[f"v(xdut.vc{k})"] = np.full(time.size, 0.7)
    for k in range(4):
        columns[f"v(xdut.xdcc.avg{k})"] = np.full(time.size, 0.45 * volts)
    columns["v(xdut.xdcc.tap)"] = np.full(time.size, 0.45 * volts)
    if release is not None:
        columns["v(xdut.xdcc.rel)"] = release(time, volts)
    names = list(columns)
    rows = np.column_stack([time] + [columns[name] for name in names])
    np.savetxt(folder / "gates.dat", rows, fmt="%.6g", header="time " + " ".join(names), comments="")


def rx_folder(tmp_path, duties, **options):
    for name in ("rx.dat", "rx.param"):
        (tmp_path / name).write_text((CASES / "rx_run" / name).read_text())
    write_gates(tmp_path, duties, **options)
    return tmp_path


def steady(value):
    return lambda rise: np.full(np.shape(rise), value)


def test_rx_figures_of_a_synthetic_run(tmp_path, capsys):
    # lo2 widens from 24.3 to 24.7 % over the gain window (300 to 500 ns), so its second half
    # reads 0.2 % above its first; lo3 narrows by the same
    ramp = lambda sign: lambda rise: 24.5 + sign * 0.2 * np.clip((rise - 400e-9) / 100e-9, -1, 1)
    posts.rx(rx_folder(tmp_path, [steady(25.0), steady(24.5), ramp(1), ramp(-1)]))
    found = figures(capsys.readouterr().out)
    assert found["high_pct"][:2] == pytest.approx([25.0, 24.5], abs=0.02)
    assert found["high_pct"][2:] == pytest.approx([24.5, 24.5], abs=0.02)
    assert found["high_move_pct"] == pytest.approx([0.0, 0.0, 0.2, -0.2], abs=0.01)
    assert found["settle_ns"] == [0.0]
    # the release rises through half supply 30 ns into the run, en 5 ns
    assert found["release_ns"] == pytest.approx([25.0], abs=0.01)
    assert found["released"] == [1]
    assert found["overlap_ps"] == [0.0]
    # lo1, lo2 and lo3 each 0.5 % narrow, so each centre comes 0.9 degrees early, the I pair's
    # by half that and the Q pair's by all of it
    assert found["iq_centre_err_deg"][0] == pytest.approx(-0.45, abs=0.02)
    # lo2 and lo3 move until the end of the run
    assert found["stationary_ns"][0] > 450
    assert found["gain_db"][0] == pytest.approx(20 * math.log10(15), abs=0.02)
    assert found["gain_db"][1] == pytest.approx(20 * math.log10(14), abs=0.02)
    gamma = abs((45 + 10j - 50) / (45 + 10j + 50))
    assert found["s11_db"][0] == pytest.approx(20 * math.log10(gamma), abs=0.1)
    assert found["rin_ohm"][0] == pytest.approx(45, abs=0.5)
    assert found["power_mw"][0] == pytest.approx(9.0, rel=1e-3)
    assert found["iq_phase_err_deg"][0] == pytest.approx(2.0, abs=0.05)
    assert found["iq_gain_err_db"][0] == pytest.approx(20 * math.log10(14 / 15), abs=0.01)


def test_rx_prints_the_spread_of_single_high_times(tmp_path, capsys):
    # lo1 alternates between 24.7 and 25.2 % pulse to pulse, lo3 between 24.9 and 25.0 %
    def alternate(low, high):
        return lambda rise: np.where(np.floor(rise * 9e8 + 1e-6) % 2 == 0, low, high)
    posts.rx(rx_folder(tmp_path, [steady(25.0), alternate(24.7, 25.2), steady(24.5), alternate(24.9, 25.0)]))
    found = figures(capsys.readouterr().out)
    assert found["spread_pct"] == pytest.approx([0.25], abs=1e-4)
    assert found["high_pct"][1] == pytest.approx(24.95, abs=3e-3)


def test_phase_prints_the_spread_of_its_window(tmp_path, capsys):
    # lo2 alternates between 24.8 and 25.0 % over the last 20 periods, and a 22 % start lies
    # before them
    late = lambda low, high: lambda rise: np.where(rise < 60e-9, 22.0,
                                                   np.where(np.floor(rise * 9e8 + 1e-6) % 2 == 0, low, high))
    write_gates(tmp_path, [steady(25.0), steady(25.0), late(24.8, 25.0), late(25.0, 25.0)], stop=100e-9)
    (tmp_path / "gates.dat").rename(tmp_path / "phase.dat")
    (tmp_path / "phase.param").write_text("flo 9e8\ntstop 100e-9\nvdd 1.8\n")
    posts.phase(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["spread_pct"] == pytest.approx([0.1], abs=1e-4)


def test_a_release_held_low_prints_the_run_length(tmp_path, capsys):
    # no release: the figure is the whole run after en (500 - 5 ns), which fails its row
    held = lambda time, volts: np.zeros(time.size)
    posts.rx(rx_folder(tmp_path, [steady(25.0)] * 4, release=held))
    found = figures(capsys.readouterr().out)
    assert found["release_ns"] == pytest.approx([495.0], abs=0.01)
    assert found["released"] == [0]


def test_a_release_before_en_is_not_counted(tmp_path, capsys):
    # a release that rises before en (here at 2 ns) and stays high is no release of this start
    posts.rx(rx_folder(tmp_path, [steady(25.0)] * 4, release=ramp_release(2e-9)))
    found = figures(capsys.readouterr().out)
    assert found["released"] == [0]


def test_rx_fails_without_its_release(tmp_path):
    with pytest.raises(MeasurementError):
        posts.rx(rx_folder(tmp_path, [steady(25.0)] * 4, release=None))


def test_rx_fails_without_its_gates(tmp_path):
    for name in ("rx.dat", "rx.param"):
        (tmp_path / name).write_text((CASES / "rx_run" / name).read_text())
    with pytest.raises(MeasurementError):
        posts.rx(tmp_path)


def test_rx_fails_without_its_parameters(tmp_path):
    (tmp_path / "rx.dat").write_text((CASES / "rx_run" / "rx.dat").read_text())
    (tmp_path / "rx.param").write_text("flo 9e8\nfif 5e6\n")
    with pytest.raises(MeasurementError):
        posts.rx(tmp_path)
    (tmp_path / "rx.param").write_text("flo 9e8 extra\n")
    with pytest.raises(MeasurementError):
        posts.rx(tmp_path)


def test_analysis_time_is_read_and_its_absence_fails(tmp_path):
    (tmp_path / "run.log").write_text("Transient timepoints = 10\nTotal analysis time (seconds) = 12.5\n")
    assert posts.analysis_seconds(tmp_path) == 12.5
    (tmp_path / "run.log").write_text("Transient timepoints = 10\n")
    with pytest.raises(MeasurementError):
        posts.analysis_seconds(tmp_path)


# recovery of a stuck node

def test_recovery_time_of_an_exponential():
    time = np.linspace(0.0, 200e-9, 20001)
    values = 0.45 + 1.35 * np.exp(-np.clip(time - 5e-9, 0, None) / 10e-9)
    # 1.35 exp(-t/tau) falls to 0.05 after tau ln(27)
    expected = 10e-9 * math.log(27)
    assert posts.recovery_time(time, values, 0.45, 0.05, 5e-9) == pytest.approx(expected, rel=1e-3)


def test_recovery_time_counts_the_last_excursion():
    time = np.linspace(0.0, 100e-9, 1001)
    values = np.full(time.size, 0.45)
    values[(time > 40e-9) & (time < 60e-9)] = 1.8
    assert posts.recovery_time(time, values, 0.45, 0.05, 0.0) == pytest.approx(60e-9, abs=0.2e-9)


def test_recovery_time_fails_on_a_node_left_at_the_rail():
    time = np.linspace(0.0, 100e-9, 1001)
    with pytest.raises(NotSettled):
        posts.recovery_time(time, np.full(time.size, 1.8), 0.45, 0.05, 0.0)


# CPU time of the simulator

def test_cpu_time_needs_an_ngspice_parent():
    from measurement import cpu
    with pytest.raises(RuntimeError):
        cpu.ngspice_user_seconds()


def test_cpu_time_is_printed_from_a_deck(tmp_path):
    import subprocess
    script = Path(__file__).resolve().parents[1] / "measurement" / "cpu.py"
    deck = tmp_path / "cpu.sp"
    deck.write_text("cpu time\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n"
                    f"shell python3 {script}\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    lines = [line for line in result.stdout.splitlines() if line.startswith("cpu_s = ")]
    assert len(lines) == 1
    assert 0.0 <= float(lines[0].split("=")[1]) < 60.0


# open-loop pulse widths against their windows

def trapezoid(time, period, start, duty, high, edge=20e-12):
    """A periodic trapezoid from 0 to high that starts rising at start, duty at half height."""
    phase = np.mod(time - start, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - duty * period) / edge, 0, 1)
    return high * (rise - fall)


def write_window_run(folder, volts=1.8, period=1e-9, lead=100e-12, width=0.23):
    time = np.arange(0, 131e-9, 2e-12)
    lines = {"i": trapezoid(time, period, 0, 0.5, volts), "q": trapezoid(time, period, period / 4, 0.5, volts)}
    lines["ib"] = volts - lines["i"]
    lines["qb"] = volts - lines["q"]
    columns = {}
    for k in range(4):
        start = k * period / 4 + lead
        columns[f"v(lo{k})"] = trapezoid(time, period, start, width, volts)
        columns[f"v(xcore.xphasegen_xpath{k}_x)"] = trapezoid(time, period, start, width, 0.9 * volts)
        columns[f"v(xcore.xphasegen_xpath{k}_y)"] = volts - trapezoid(time, period, start, width, volts)
        columns[f"v(xcore.xphasegen_xpath{k}_nd)"] = volts - trapezoid(time, period, start, width, 0.95 * volts)
        columns[f"v(xcore.xphasegen_xpath{k}_s1)"] = volts - trapezoid(time, period, start, width, volts)
        columns[f"v(xcore.xphasegen_xpath{k}_s2)"] = trapezoid(time, period, start, width, 0.97 * volts)
        # inner stack nodes: mu of path k overshoots the supply by 50 mV times k
        columns[f"v(xcore.xphasegen_xpath{k}_mu)"] = volts + 0.05 * k * trapezoid(time, period, start, width, 1.0)
        for inner in ("nm", "fe"):
            columns[f"v(xcore.xphasegen_xpath{k}_{inner})"] = np.full(time.size, 0.5 * volts)
    for name, values in lines.items():
        columns[f"v(xcore.{name})"] = values
    names = list(columns)
    data = np.column_stack([time] + [columns[name] for name in names])
    np.savetxt(folder / "window.dat", data, header="time " + " ".join(names), comments="", fmt="%.9e")
    (folder / "window.param").write_text(f"flo {1 / period}\ntbeg 120e-9\ntstop 130.5e-9\nvdd {volts}\n")


def test_window_step_of_a_synthetic_run(tmp_path, capsys):
    write_window_run(tmp_path)
    posts.window_step(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["window_pct"] == pytest.approx([25.0] * 4, abs=0.05)
    assert found["width_pct"] == pytest.approx([23.0] * 4, abs=0.05)
    assert found["lead_ps"] == pytest.approx([100.0] * 4, abs=1)
    assert found["trail_ps"] == pytest.approx([80.0] * 4, abs=1)
    assert found["x_peak_pct"] == pytest.approx([90.0] * 4, abs=0.1)
    assert found["nd_peak_pct"] == pytest.approx([95.0] * 4, abs=0.1)
    assert found["y_peak_pct"] == pytest.approx([100.0] * 4, abs=0.1)
    assert found["s1_peak_pct"] == pytest.approx([100.0] * 4, abs=0.1)
    assert found["s2_peak_pct"] == pytest.approx([97.0] * 4, abs=0.1)
    assert found["beyond_rail_mv"] == pytest.approx([0.0, 50.0, 100.0, 150.0], abs=0.1)


def test_window_step_fails_without_a_path_node(tmp_path):
    write_window_run(tmp_path)
    original = (tmp_path / "window.dat").read_text()
    for node in ("v(xcore.xphasegen_xpath2_x)", "v(xcore.xphasegen_xpath3_mu)"):
        (tmp_path / "window.dat").write_text(original.replace(node, "v(xcore.other)"))
        with pytest.raises(MeasurementError):
            posts.window_step(tmp_path)


def test_window_step_fails_when_no_pulse_follows_its_window(tmp_path):
    write_window_run(tmp_path, lead=2e-9)
    (tmp_path / "window.param").write_text("flo 1e9\ntbeg 120e-9\ntstop 122.5e-9\nvdd 1.8\n")
    with pytest.raises(MeasurementError):
        posts.window_step(tmp_path)


# stationary time of the loop

def stepped_series(step_at, before, after, period=1e-9, count=200, enable_at=5e-9):
    return [(enable_at + index * period, before if enable_at + index * period < step_at else after)
            for index in range(count)]


def test_stationary_time_of_a_step_in_one_phase():
    # lo1 steps from 24 to 25 % at 50 ns: the last 10-pulse average that holds a 24 % pulse
    # starts at the pulse at 49 ns and ends one period after the pulse at 58 ns
    series = [stepped_series(0, 25.0, 25.0) for _ in range(4)]
    series[1] = stepped_series(50e-9, 24.0, 25.0)
    controls = [(np.linspace(0, 205e-9, 2051), np.full(2051, 0.7))] * 4
    assert stationary_time(series, controls, 1e-9, 185e-9, 205e-9) == pytest.approx(59e-9)
    # a 0.04 % step is inside the band at once, and a 0.3 % one leaves it until the last
    # average that holds two of its pulses
    series[1] = stepped_series(50e-9, 24.96, 25.0)
    assert stationary_time(series, controls, 1e-9, 185e-9, 205e-9) == pytest.approx(5e-9)
    series[1] = stepped_series(50e-9, 24.7, 25.0)
    assert stationary_time(series, controls, 1e-9, 185e-9, 205e-9) == pytest.approx(58e-9)
    series[1] = stepped_series(50e-9, 25.3, 25.0)
    assert stationary_time(series, controls, 1e-9, 185e-9, 205e-9) == pytest.approx(58e-9)
    series[1] = stepped_series(0, 25.0, 25.0)
    assert stationary_time(series, controls, 1e-9, 185e-9, 205e-9) == pytest.approx(5e-9)


def test_stationary_time_takes_the_later_of_phases_and_controls():
    time = np.linspace(0, 205e-9, 2051)
    series = [stepped_series(50e-9, 24.0, 25.0) for _ in range(4)]
    late = [(time, np.where(time < 120e-9, 0.9, 0.7))] + [(time, np.full(time.size, 0.7))] * 3
    assert stationary_time(series, late, 1e-9, 185e-9, 205e-9) == pytest.approx(120e-9, abs=0.2e-9)
    early = [(time, np.where(time < 20e-9, 0.9, 0.7))] * 4
    assert stationary_time(series, early, 1e-9, 185e-9, 205e-9) == pytest.approx(59e-9)
    # a control 6 mV off is away, 4 mV off is not
    small = [(time, np.where(time < 120e-9, 0.704, 0.7))] * 4
    assert stationary_time(series, small, 1e-9, 185e-9, 205e-9) == pytest.approx(59e-9)
    off = [(time, np.where(time < 120e-9, 0.694, 0.7))] * 4
    assert stationary_time(series, off, 1e-9, 185e-9, 205e-9) == pytest.approx(120e-9, abs=0.2e-9)


def test_a_loop_still_moving_at_the_end_is_not_stationary():
    time = np.linspace(0, 205e-9, 2051)
    series = [stepped_series(0, 25.0, 25.0) for _ in range(4)]
    # 1 mV a ns leaves the last sample 10 mV from the mean of the last 20 ns
    drifting = [(time, 0.7 + 1e6 * time)] * 4
    assert stationary_time(series, drifting, 1e-9, 185e-9, 205e-9) == pytest.approx(205e-9)


def test_stationary_time_without_enough_pulses_fails():
    time = np.linspace(0, 205e-9, 2051)
    controls = [(time, np.full(time.size, 0.7))] * 4
    with pytest.raises(MeasurementError):
        stationary_time([stepped_series(0, 25.0, 25.0, count=5)] * 4, controls, 1e-9, 0, 205e-9)
    with pytest.raises(MeasurementError):
        stationary_time([stepped_series(0, 25.0, 25.0)] * 4, controls, 1e-9, 300e-9, 400e-9)


# tone fit with a linear drift removed

def drifting_tone(amplitude, angle, slope, start=300e-9, stop=500e-9, frequency=5e6):
    time = np.linspace(start, stop, 4001)
    return time, 0.45 + slope * (time - start) + amplitude * np.cos(2 * np.pi * frequency * time + angle)


def test_a_drift_is_fitted_out_of_the_tone():
    # 4 mV of drift over the window against a 30 mV tone: the plain fit is off by about 4 %
    for slope in (2e4, -2e4):
        time, values = drifting_tone(0.03, 0.7, slope)
        plain = phasor(time, values, 5e6, 300e-9, 500e-9)
        fitted = phasor_detrended(time, values, 5e6, 300e-9, 500e-9)
        assert fitted == pytest.approx(0.03 * np.exp(0.7j), abs=1e-6)
        assert abs(plain - 0.03 * np.exp(0.7j)) > 1e-3


def test_the_drift_fit_keeps_amplitude_and_sign_of_the_phase():
    time, values = drifting_tone(0.06, -0.7, 2e4)
    assert phasor_detrended(time, values, 5e6, 300e-9, 500e-9) == pytest.approx(0.06 * np.exp(-0.7j), abs=1e-6)
    time, values = drifting_tone(0.03, 0.7, 0.0)
    assert phasor_detrended(time, values, 5e6, 300e-9, 500e-9) == pytest.approx(
        phasor(time, values, 5e6, 300e-9, 500e-9), abs=1e-9)


def test_the_drift_fit_needs_a_tone_and_whole_periods():
    time, values = drifting_tone(0.03, 0.7, 2e4)
    with pytest.raises(MeasurementError):
        phasor_detrended(time, values, 0, 300e-9, 500e-9)
    with pytest.raises(MeasurementError):
        phasor_detrended(time, values, 5e6, 300e-9, 450e-9)


# the tolerance setting of the block runs

class Stop(Exception):
    pass


@pytest.mark.parametrize("setting, expected", [("", {}), (".param reltol=1e-4\n", {"reltol": "1e-4"}),
                                              (".param tmax=10p\n", {"tmax": "10p"})])
def test_irr_runs_phase_short_at_the_runs_own_tolerance(tmp_path, monkeypatch, setting, expected):
    from benches import irr
    header = tmp_path / "header.spice"
    header.write_text(f"* ss_cold\n.param vdd=1.62\n.param MC_MM_SWITCH=1\n{setting}")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold")
    runs = []

    def simulate(name, header, netlist, folder, overrides):
        runs.append((name, overrides))
        raise Stop

    monkeypatch.setattr(irr, "simulate", simulate)
    with pytest.raises(Stop):
        irr.main()
    assert runs == [("phase_short", {"flo": "9e8", "settle": "300n", **expected})]
