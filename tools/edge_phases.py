#!/usr/bin/env python3
"""Edge phases of every node of probe runs (tools/probe_deck.py) against the first run given."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measurement.posts import quadrature_centre_error  # noqa: E402
from measurement.timing import crossings, duty_series, pulse_spread  # noqa: E402
from measurement.waveform import read_wrdata  # noqa: E402

GATES = [f"v(xdut.lo{k})" for k in range(4)]


def mean_phase(edges, period, start, stop):
    """Circular mean of the edges inside the window, as a time within one period."""
    inside = edges[(edges >= start) & (edges < stop)]
    if inside.size == 0:
        return float("nan")
    angle = np.angle(np.mean(np.exp(2j * np.pi * inside / period)))
    return float(angle % (2 * np.pi) / (2 * np.pi) * period)


def read_run(folder, period, volts, start, stop):
    gates = read_wrdata(folder / "phase.dat", required=GATES)
    probe = read_wrdata(folder / "probe.dat")
    series = [duty_series(gates.time, gates[name], volts / 2, period, start, stop) for name in GATES]
    summary = {
        "high": [float(np.mean([duty for _, duty in one])) for one in series],
        "spread": pulse_spread(series, start, stop),
        "centre": quadrature_centre_error(series, period, start),
    }
    edges = {}
    for waves, names in ((gates, GATES), (probe, probe.names())):
        for name in names:
            values = waves[name]
            late = values[waves.time >= start]
            # nodes that never cross half supply (biases, controls) have no edges
            if late.max() - late.min() < volts / 2:
                continue
            rising, falling = crossings(waves.time, values, volts / 2)
            edges[name] = (mean_phase(rising, period, start, stop), mean_phase(falling, period, start, stop))
    return summary, edges, probe


def step_lists(probe, period, volts, start, path):
    """Time steps from x's first fall after start to s1's next rise through half supply."""
    time = probe.time
    x = probe[f"v(xdut.xlo.xphasegen_xpath{path}_x)"]
    s1 = probe[f"v(xdut.xlo.xphasegen_xpath{path}_s1)"]
    _, falls = crossings(time, x, volts / 2)
    rises, _ = crossings(time, s1, volts / 2)
    fall = falls[falls > start][0]
    rise = rises[rises > fall][0]
    inside = (time >= fall - 20e-12) & (time <= rise + 30e-12)
    return fall % period, rise - fall, np.diff(time[inside])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--flo", type=float, required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--window", type=float, nargs=2, required=True, metavar=("START", "STOP"))
    parser.add_argument("--steps", action="store_true", help="print the steps of each path's s1 rise")
    parser.add_argument("runs", type=Path, nargs="+", help="probe folders, the first one the reference")
    args = parser.parse_args()

    period = 1 / args.flo
    start, stop = args.window
    runs = [read_run(folder, period, args.vdd, start, stop) for folder in args.runs]
    for folder, (summary, _, _) in zip(args.runs, runs):
        print(f"{folder}: high {' '.join(f'{value:.3f}' for value in summary['high'])} %, "
              f"spread up to {summary['spread']:.3f} %, centre {summary['centre']:+.3f} deg")

    # Differences are taken modulo the LO period, so a node at twice the LO rate reads alike.
    print("node, rise and fall of the first run (ps), then each other run less it (ps)")
    wrap = lambda value: (value + period / 2) % period - period / 2
    reference = runs[0][1]
    for name, (rise, fall) in reference.items():
        cells = []
        for _, edges, _ in runs[1:]:
            other = edges.get(name, (float("nan"), float("nan")))
            cells.append(f"{1e12 * wrap(other[0] - rise):+7.2f} {1e12 * wrap(other[1] - fall):+7.2f}")
        print(f"{name:40s} {1e12 * rise:8.2f} {1e12 * fall:8.2f}   " + "   ".join(cells))

    if args.steps:
        for folder, (_, _, probe) in zip(args.runs, runs):
            for path in range(4):
                fall, delay, steps = step_lists(probe, period, args.vdd, start, path)
                print(f"{folder} path {path}: x falls at {1e12 * fall:.1f} ps of the LO period, "
                      f"s1 crosses {1e12 * delay:.2f} ps later; steps (ps) "
                      + " ".join(f"{1e12 * step:.1f}" for step in steps))


if __name__ == "__main__":
    main()
