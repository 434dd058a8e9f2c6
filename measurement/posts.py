"""Figures of the whole-chain benches, computed from what each deck wrote in its run folder."""

import math
from pathlib import Path

import numpy as np

from .errors import MeasurementError, NotSettled
from .iq import iq_errors, irr_db
from .rf import average_power, s11_db
from .timing import (crossings, duty_series, high_times, pulse_spread, release_time, settling_time,
                     stationary_time)
from .tone import phasor, phasor_detrended
from .waveform import read_wrdata

SOURCE_OHMS = 50.0

# An upper-sideband tone comes out with Q leading I, because the Q phases lag the I phases.
UPPER_SIDEBAND_Q_LAGS = False

# dcc's averager moves by 11/15 of the supply per unit of duty (its 11-unit pull-up against the
# 4-unit series resistor), so an averaged error divides by that to read as duty.
AVERAGER_GAIN = 11 / 15

# A run's final values are its last 20 LO periods.
STATIONARY_FINAL_PERIODS = 20


def read_params(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no parameter file {path}")
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise MeasurementError(f"{path}:{number}: expected 'name value'")
        try:
            params[fields[0]] = float(fields[1])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: {fields[1]!r} is not a number") from None
    return params


def need(params, *names):
    missing = [name for name in names if name not in params]
    if missing:
        raise MeasurementError(f"missing parameters: {', '.join(missing)}")
    return [params[name] for name in names]


def emit(name, value):
    if value is None or not math.isfinite(value):
        raise MeasurementError(f"{name} is not a finite number")
    print(f"{name} = {value:.6g}")


def analysis_seconds(folder):
    """ngspice's own analysis time, from the 'rusage all' report in the run's log."""
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise MeasurementError(f"no simulator log {log}")
    for line in log.read_text(errors="replace").splitlines():
        if line.startswith("Total analysis time (seconds) ="):
            return float(line.split("=")[1])
    raise MeasurementError(f"{log} has no analysis time; the deck must call 'rusage all'")


def rx(folder, enable_at=5e-9):
    """The tone figures, then those of the switch gates and the loop of the same run."""
    folder = Path(folder)
    waves = rx_tone(folder)
    flo, start, stop, volts = need(read_params(folder / "rx.param"), "flo", "tstart", "tstop", "vdd")

    # saved from t = 0, read over the gain window and its two halves
    gates = read_wrdata(folder / "gates.dat", required=LOOP_NODES)
    middle = (start + stop) / 2
    gate_figures(gates, volts, 1 / flo, enable_at, gates.time[-1], (start, stop), ((start, middle), (middle, stop)))
    return waves


def rx_tone(folder):
    folder = Path(folder)
    params = read_params(folder / "rx.param")
    flo, fif, vrf, start, stop, volts = need(params, "flo", "fif", "vrf1", "tstart", "tstop", "vdd")
    waves = read_wrdata(folder / "rx.dat", required=[
        "v(rfin)", "v(rfsrc)", "v(bbip)", "v(bbin)", "v(bbqp)", "v(bbqn)", "i(vdd)"])
    time = waves.time
    available = vrf / 2

    # The baseband may still creep through the window, and a one-period fit turns a drift into
    # gain and phase error, so the drift is fitted out with the tone.
    i_tone = phasor_detrended(time, waves["v(bbip)"] - waves["v(bbin)"], fif, start, stop)
    q_tone = phasor_detrended(time, waves["v(bbqp)"] - waves["v(bbqn)"], fif, start, stop)
    emit("gain_db", 20 * math.log10(abs(i_tone) / available))
    emit("gain_db", 20 * math.log10(abs(q_tone) / available))

    frf = flo + fif
    port = phasor(time, waves["v(rfin)"], frf, start, stop)
    current = phasor(time, (waves["v(rfsrc)"] - waves["v(rfin)"]) / SOURCE_OHMS, frf, start, stop)
    emit("s11_db", s11_db(port, current, SOURCE_OHMS))
    emit("rin_ohm", (port / current).real)

    # the supply source's current is negative while it delivers power
    supply = np.full(time.size, volts)
    emit("power_mw", -1e3 * average_power(time, supply, waves["i(vdd)"], start, stop))

    ratio, error = iq_errors(i_tone, q_tone, q_lags=UPPER_SIDEBAND_Q_LAGS)
    emit("iq_phase_err_deg", error)
    emit("iq_gain_err_db", 20 * math.log10(ratio))
    emit("iq_irr_db", irr_db(ratio, error))
    return waves


def recovery_time(time, values, target, band, start):
    """Time after start from which values stay within band of target; raises if never."""
    inside = np.abs(np.asarray(values) - np.asarray(target)) <= band
    if not inside[-1]:
        raise NotSettled("the waveform is outside its band at the end of the run")
    outside = np.nonzero(~inside & (time >= start))[0]
    if outside.size == 0:
        return 0.0
    return float(time[outside[-1] + 1] - start)


def rx_stuck(folder, band=0.05, enable_at=5e-9):
    """The rx figures of a run started with the baseband nodes at VDD, and how long the outputs
    took to come back to the common-mode reference."""
    waves = rx_tone(folder)
    for plus, minus in (("v(bbip)", "v(bbin)"), ("v(bbqp)", "v(bbqn)")):
        common = (waves[plus] + waves[minus]) / 2
        try:
            emit("recover_ns", 1e9 * recovery_time(waves.time, common, waves["v(xdut.vcm)"], band, enable_at))
        except NotSettled:
            emit("recover_ns", 1e9 * (waves.time[-1] - enable_at))
            emit("recovered", 0)
        else:
            emit("recovered", 1)


GATES = [f"v(xdut.lo{k})" for k in range(4)]
CONTROLS = [f"v(xdut.vc{k})" for k in range(4)]
AVERAGES = [f"v(xdut.xdcc.avg{k})" for k in range(4)]
TAP = "v(xdut.xdcc.tap)"
RELEASE = "v(xdut.xdcc.rel)"
LOOP_NODES = GATES + CONTROLS + AVERAGES + [TAP, RELEASE]


def mean_duty(series, start, stop):
    late = [duty for rise, duty in series if start <= rise < stop]
    return float(np.mean(late)) if late else None


def gate_figures(waves, volts, period, enable_at, stop, window, halves, low=24.0, high=26.0):
    """Figures of the four switch gates and the duty loop, read over window (start, end), and
    each high time's move from the first of two windows (halves) to the second. The run ends at
    stop."""
    time = waves.time
    start, end = window
    series = [duty_series(time, waves[name], volts / 2, period, enable_at, stop) for name in GATES]
    wanted = int(round((end - start) / period))
    for one in series:
        late = [duty for rise, duty in one if start <= rise < end]
        if len(late) < wanted - 2:
            raise MeasurementError(f"only {len(late)} pulses in a window of {wanted} periods")
        emit("high_pct", float(np.mean(late)))
    emit("spread_pct", pulse_spread(series, start, end))
    for one in series:
        earlier, later = (mean_duty(one, *half) for half in halves)
        if earlier is None or later is None:
            raise MeasurementError("a window for the high time's move holds no pulse")
        emit("high_move_pct", later - earlier)
    # A run that never settles prints its own length after en, a lower bound that fails the row.
    try:
        emit("settle_ns", 1e9 * settling_time(series, low, high, enable_at, stop, period))
        emit("settled", 1)
    except NotSettled:
        emit("settle_ns", 1e9 * (stop - enable_at))
        emit("settled", 0)
    # dcc's release of its averagers and integrators; one that never comes prints the run's
    # length after en, which fails the row
    try:
        emit("release_ns", 1e9 * (release_time(time, waves[RELEASE], volts / 2, enable_at) - enable_at))
        emit("released", 1)
    except NotSettled:
        emit("release_ns", 1e9 * (stop - enable_at))
        emit("released", 0)
    emit("iq_centre_err_deg", quadrature_centre_error(series, period, start))
    after = time >= enable_at
    emit("overlap_ps", 1e12 * longest_overlap(time[after], [waves[name][after] for name in GATES], volts / 2))

    inside = (time >= start) & (time <= end)
    tap = float(np.mean(waves[TAP][inside]))
    for average, control in zip(AVERAGES, CONTROLS):
        preset = float(np.interp(enable_at, time, waves[control]))
        settled = float(np.mean(waves[control][inside]))
        emit("vc_start_v", preset)
        level = float(np.mean(waves[average][inside]))
        emit("avg_pct", 100 * level / volts)
        emit("avg_err_mv", 1e3 * (level - tap))
        emit("avg_err_pct", 100 * (level - tap) / (AVERAGER_GAIN * volts))
        emit("vc_v", settled)
        emit("vc_move_v", settled - preset)
    emit("tap_pct", 100 * tap / volts)
    least, greatest = control_range(time, [waves[control] for control in CONTROLS], enable_at)
    emit("vc_min_v", least)
    emit("vc_max_v", greatest)
    final_start = stop - STATIONARY_FINAL_PERIODS * period
    emit("stationary_ns", 1e9 * (stationary_time(
        series, [(time, waves[control]) for control in CONTROLS], period, final_start, stop) - enable_at))
    return series


def phase(folder, window_periods=20, low=24.0, high=26.0, enable_at=5e-9):
    folder = Path(folder)
    params = read_params(folder / "phase.param")
    flo, stop, volts = need(params, "flo", "tstop", "vdd")
    enable_at = params.get("enable", enable_at)
    period = 1 / flo
    waves = read_wrdata(folder / "phase.dat", required=LOOP_NODES)
    start = stop - window_periods * period
    halves = ((start - window_periods * period, start), (start, stop))
    gate_figures(waves, volts, period, enable_at, stop, (start, stop), halves, low, high)
    return params, waves


# leading and trailing input of each phase path
PATH_INPUTS = (("i", "qb"), ("q", "i"), ("ib", "q"), ("qb", "ib"))


def pulse_extremes(time, values, threshold, high):
    """Extreme of every pulse between its own crossings (the highest value of a high pulse, the
    lowest of a low one)."""
    rising, falling = crossings(time, values, threshold)
    starts, stops = (rising, falling) if high else (falling, rising)
    extremes = []
    for begin in starts:
        later = stops[stops > begin]
        if not later.size:
            break
        inside = (time >= begin) & (time <= later[0])
        if inside.any():
            part = values[inside]
            extremes.append((begin, float(part.max() if high else part.min())))
    return extremes


def window_step(folder):
    """Each phase's width and centre against its window (both div2 inputs high), and the
    share of the rail that each path node reaches within its own pulse."""
    folder = Path(folder)
    params = read_params(folder / "window.param")
    flo, begin, stop, volts = need(params, "flo", "tbeg", "tstop", "vdd")
    period = 1 / flo
    # the path's pulse nodes, each high (True) or low during its pulse, and the inner nodes of
    # its stacks, which are only held to the rails
    nodes = {"nd": False, "x": True, "s1": False, "s2": True, "y": False}
    inner = ("nm", "fe", "mu")
    names = [f"v(lo{k})" for k in range(4)] + [f"v(xcore.{n})" for n in ("i", "ib", "q", "qb")]
    names += [f"v(xcore.xphasegen_xpath{k}_{n})" for n in (*nodes, *inner) for k in range(4)]
    waves = read_wrdata(folder / "window.dat", required=names)
    keep = waves.time >= begin
    time = waves.time[keep]
    half = volts / 2
    for k, (lead, trail) in enumerate(PATH_INPUTS):
        window = np.minimum(waves[f"v(xcore.{lead})"][keep], waves[f"v(xcore.{trail})"][keep])
        windows = high_times(time, window, half, begin, stop)
        pulses = high_times(time, waves[f"v(lo{k})"][keep], half, begin, stop)
        pairs = []
        for rise, width in windows:
            match = [p for p in pulses if rise < p[0] < rise + period]
            if match:
                pairs.append((rise, width, *match[0]))
        if len(pairs) < 4:
            raise MeasurementError(f"lo{k}: only {len(pairs)} pulses follow their windows")
        pairs = np.array(pairs)
        emit("window_pct", 100 * float(np.mean(pairs[:, 1])) / period)
        emit("width_pct", 100 * float(np.mean(pairs[:, 3])) / period)
        centre = (pairs[:, 2] + pairs[:, 3] / 2) - (pairs[:, 0] + pairs[:, 1] / 2)
        emit("delay_ps", 1e12 * float(np.mean(centre)))
        emit("lead_ps", 1e12 * float(np.mean(pairs[:, 2] - pairs[:, 0])))
        emit("trail_ps", 1e12 * float(np.mean(pairs[:, 2] + pairs[:, 3] - pairs[:, 0] - pairs[:, 1])))
        for node, high in nodes.items():
            values = waves[f"v(xcore.xphasegen_xpath{k}_{node})"][keep]
            # the pulse and the rest between pulses, each against its own rail
            reach = []
            for side in (high, not high):
                extremes = [value for _, value in pulse_extremes(time, values, half, side)]
                if not extremes:
                    raise MeasurementError(f"path {k}: node {node} has no whole pulse")
                reach += [value / volts if side else 1 - value / volts for value in extremes]
            emit(f"{node}_peak_pct", 100 * min(reach))
        # how far any node of the path is pushed beyond either rail
        beyond = 0.0
        for node in (*nodes, *inner):
            values = waves[f"v(xcore.xphasegen_xpath{k}_{node})"][keep]
            beyond = max(beyond, float(values.max()) - volts, -float(values.min()))
        emit("beyond_rail_mv", 1e3 * beyond)
        lo = [value / volts for _, value in pulse_extremes(time, waves[f"v(lo{k})"][keep], half, True)]
        emit("lo_peak_pct", 100 * min(lo))


def control_range(time, controls, after):
    """Least and greatest value of any control voltage from time after on."""
    late = np.asarray(time) >= after
    if not late.any():
        raise MeasurementError("no sample after the enable")
    values = np.concatenate([np.asarray(control)[late] for control in controls])
    return float(values.min()), float(values.max())


DIVIDER = [f"v(xdut.xlo.{name})" for name in ("i", "ib", "q", "qb")]


def phase_toggle(folder):
    """The phase figures from the last rise of en on, then the longest gate overlap from en's
    fall on and from its second rise on, and the divider's swing after the second rise."""
    folder = Path(folder)
    params, waves = phase(folder)
    fall, rise, volts = need(params, "disable", "enable", "vdd")
    time = waves.time
    for name, start in (("overlap_fall_ps", fall), ("overlap_after_ps", rise)):
        after = time >= start
        emit(name, 1e12 * longest_overlap(time[after], [waves[gate][after] for gate in GATES], volts / 2))
    divider = read_wrdata(folder / "divider.dat", required=DIVIDER)
    for name in DIVIDER:
        emit("div_high_min_v", swing_end(divider.time, divider[name], volts / 2, rise, True))
    for name in DIVIDER:
        emit("div_low_max_v", swing_end(divider.time, divider[name], volts / 2, rise, False))


def swing_end(time, values, threshold, start, high):
    """Least peak of the high pulses (or greatest trough of the low ones) from start on. A line
    that never crosses the threshold gives its extreme on that side, which fails any bound."""
    after = np.asarray(time) >= start
    time, values = np.asarray(time)[after], np.asarray(values)[after]
    if not values.size:
        raise MeasurementError("no sample after the enable")
    extremes = [value for _, value in pulse_extremes(time, values, threshold, high)]
    if not extremes:
        return float(values.max() if high else values.min())
    return float(min(extremes) if high else max(extremes))


def longest_overlap(time, gates, threshold):
    """Longest time for which any two gates are above the threshold together."""
    time = np.asarray(time, dtype=float)
    if len(gates) < 2:
        raise MeasurementError("at least two gates are needed")
    # Interpolated crossings, because the simulator's steps (up to 20 ps) are as long as the
    # overlaps that matter.
    edges, count = [], 0
    for gate in gates:
        count += int(np.asarray(gate, dtype=float)[0] > threshold)
        rising, falling = crossings(time, gate, threshold)
        edges += [(when, 1) for when in rising] + [(when, -1) for when in falling]
    longest, begin = 0.0, time[0] if count >= 2 else None
    for crossing, step in sorted(edges):
        count += step
        if count >= 2 and begin is None:
            begin = crossing
        elif count < 2 and begin is not None:
            longest = max(longest, crossing - begin)
            begin = None
    if begin is not None:
        longest = max(longest, time[-1] - begin)
    return float(longest)


def pulse_centre_angle(series, period, start):
    """Circular mean of the pulse centres after start, in radians of the LO period."""
    angles = [2 * np.pi * ((rise + duty / 100 * period / 2) % period) / period
              for rise, duty in series if rise >= start]
    if not angles:
        raise MeasurementError("no pulse after the start of the window")
    return float(np.angle(np.mean(np.exp(1j * np.array(angles)))))


def quadrature_centre_error(series, period, start):
    """Error from 90 degrees between the I pair's (lo0, lo2) and the Q pair's (lo1, lo3) centres."""
    if len(series) != 4:
        raise MeasurementError("four phases are needed")
    theta = [pulse_centre_angle(one, period, start) for one in series]
    i_centre = np.angle(np.exp(1j * theta[0]) + np.exp(1j * (theta[2] - np.pi)))
    q_centre = np.angle(np.exp(1j * theta[1]) + np.exp(1j * (theta[3] - np.pi)))
    error = np.degrees(q_centre - i_centre) - 90.0
    return float((error + 180.0) % 360.0 - 180.0)


def offset(folder):
    folder = Path(folder)
    params = read_params(folder / "offset.param")
    start, stop = need(params, "tstart", "tstop")
    waves = read_wrdata(folder / "offset.dat", required=["v(bbip)", "v(bbin)", "v(bbqp)", "v(bbqn)"])
    for plus, minus in (("v(bbip)", "v(bbin)"), ("v(bbqp)", "v(bbqn)")):
        mean = phasor(waves.time, waves[plus] - waves[minus], 0, start, stop).real
        emit("offset_mv", abs(1e3 * mean))


def offset_step(folder):
    """Signed I output offset, for the noise-gain run with a DC step at one input."""
    folder = Path(folder)
    params = read_params(folder / "offset.param")
    start, stop, step = need(params, "tstart", "tstop", "vstep")
    waves = read_wrdata(folder / "offset.dat", required=["v(bbip)", "v(bbin)"])
    mean = phasor(waves.time, waves["v(bbip)"] - waves["v(bbin)"], 0, start, stop).real
    emit("vstep_mv", 1e3 * step)
    emit("offset_i_mv", 1e3 * mean)


def available_dbm(amplitude):
    return 10 * math.log10(amplitude**2 / (2 * SOURCE_OHMS) / 1e-3)


def iip3(folder, fif=5e6):
    folder = Path(folder)
    params = read_params(folder / "iip3.param")
    vtone, vpilot, start, stop = need(params, "vtone", "vpilot", "tstart", "tstop")
    waves = read_wrdata(folder / "iip3.dat", required=["v(bbip)", "v(bbin)", "v(bbqp)", "v(bbqn)"])
    i_tone = phasor(waves.time, waves["v(bbip)"] - waves["v(bbin)"], fif, start, stop)
    q_tone = phasor(waves.time, waves["v(bbqp)"] - waves["v(bbqn)"], fif, start, stop)

    # I + jQ at +fif and -fif: one sideband holds the product, the other the pilot
    positive = 0.5 * (i_tone + 1j * q_tone)
    negative = 0.5 * (np.conj(i_tone) + 1j * np.conj(q_tone))
    upper, lower = (positive, negative) if UPPER_SIDEBAND_Q_LAGS else (negative, positive)
    if abs(lower) == 0 or abs(upper) == 0:
        raise MeasurementError("no pilot or no product at the IF")

    gain = abs(lower) / (vpilot / 2)
    tone_dbm = available_dbm(vtone / 2)
    product_dbm = available_dbm(abs(upper) / gain)
    emit("pilot_gain_db", 20 * math.log10(gain))
    emit("im3_in_dbm", product_dbm)
    emit("iip3_dbm", tone_dbm + (tone_dbm - product_dbm) / 2)


BENCHES = {"rx": rx, "rx_stuck": rx_stuck, "phase": phase, "phase_toggle": phase_toggle, "offset": offset,
           "offset_step": offset_step, "iip3": iip3, "window_step": window_step}
