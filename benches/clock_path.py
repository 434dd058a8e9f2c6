"""Figures of the clock_path bench: ck duty and skew, and the ideal AND phases of div2's outputs."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measurement import MeasurementError  # noqa: E402
from measurement.posts import emit, need, quadrature_centre_error, read_params  # noqa: E402
from measurement.rf import average_power  # noqa: E402
from measurement.timing import crossings, duty_series  # noqa: E402
from measurement.waveform import read_wrdata  # noqa: E402

WINDOW_PERIODS = 10


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    params = read_params(folder / "clock.param")
    flo, stop, volts = need(params, "flo", "tstop", "vdd")
    period = 1 / flo
    start = stop - WINDOW_PERIODS * period
    names = ["v(ck)", "v(ckb)", "v(i)", "v(ib)", "v(q)", "v(qb)", "i(vdd)"]
    waves = read_wrdata(folder / "clock.dat", required=names)
    time = waves.time
    half = volts / 2

    # ck duty and crossing skew
    clock = duty_series(time, waves["v(ck)"], half, period / 2, start, stop)
    emit("ck_duty_pct", float(np.mean([duty for _, duty in clock])))
    ck_rise, ck_fall = crossings(time, waves["v(ck)"], half)
    ckb_rise, ckb_fall = crossings(time, waves["v(ckb)"], half)
    emit("skew_rise_ps", 1e12 * nearest_gap(ck_rise, ckb_fall, start))
    emit("skew_fall_ps", 1e12 * nearest_gap(ck_fall, ckb_rise, start))
    cross = duty_series(time, waves["v(ck)"] - waves["v(ckb)"], 0.0, period / 2, start, stop)
    emit("cross_duty_pct", float(np.mean([duty for _, duty in cross])))

    # Latch delays from the ck/ckb crossings, master to i and slave to q
    up, down = crossings(time, waves["v(ck)"] - waves["v(ckb)"], 0.0)
    i_edges = np.sort(np.concatenate(crossings(time, waves["v(i)"], half)))
    q_edges = np.sort(np.concatenate(crossings(time, waves["v(q)"], half)))
    emit("master_ps", 1e12 * following_gap(up, i_edges, start))
    emit("slave_ps", 1e12 * following_gap(down, q_edges, start))

    # Ideal AND phases, lo0 = i and qb, lo1 = q and i, lo2 = ib and q, lo3 = qb and ib
    # A 0.1 ps grid, so that the AND edges keep the crossings' interpolated times
    grid = np.arange(start - period, stop, 1e-13)
    above = {name: np.interp(grid, time, waves[f"v({name})"]) > half for name in ("i", "ib", "q", "qb")}
    pairs = [("i", "qb"), ("q", "i"), ("ib", "q"), ("qb", "ib")]
    series = []
    for first, second in pairs:
        gate = volts * (above[first] & above[second]).astype(float)
        one = duty_series(grid, gate, half, period, start - period, stop)
        if len([rise for rise, _ in one if rise >= start]) < WINDOW_PERIODS - 2:
            raise MeasurementError("the divider skips cycles in the window")
        series.append(one)
        emit("and_high_pct", float(np.mean([duty for rise, duty in one if rise >= start])))
    emit("and_centre_err_deg", quadrature_centre_error(series, period, start))

    supply = np.full(time.size, volts)
    emit("power_mw", -1e3 * average_power(time, supply, waves["i(vdd)"], start, stop))


def following_gap(first, second, start):
    """Mean time from each crossing of first after start to the next crossing of second."""
    gaps = [second[second > when][0] - when for when in first[first >= start] if (second > when).any()]
    if not gaps:
        raise MeasurementError("no crossing in the window")
    return float(np.mean(gaps))


def nearest_gap(first, second, start):
    """Mean time from each crossing of first after start to the nearest crossing of second."""
    gaps = [second[np.argmin(abs(second - when))] - when for when in first[first >= start]]
    if not gaps:
        raise MeasurementError("no crossing in the window")
    return float(np.mean(gaps))


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"clock_path: {error}", file=sys.stderr)
        sys.exit(1)
