"""Model parameters from the block simulations of one corner."""

import argparse
import cmath
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from measurement import MeasurementError  # noqa: E402
from measurement.posts import need, read_params  # noqa: E402
from measurement.timing import crossings  # noqa: E402
from measurement.waveform import read_wrdata  # noqa: E402

# Schematic values that no block simulation changes
DESIGN = {
    "rs": 50.0,
    # 1 pF pad and the DC block's bottom-plate load (rfin's cw_bottom)
    "c_pad": 1.3e-12,
    "c_block": 20e-12,
    # Estimate: rfin's and swquad's wire loads, the extracted rf wiring and the four switches'
    # junctions and overlaps (about 0.2 pF of it at ss_hot for the 63 um switches, an AC run of
    # the quad with one switch on). It barely moves the gain, but it costs S11 at 0.96 GHz.
    "c_rf": 0.29e-12,
    # tia_network's 20 pF baseband capacitor and its 30 fF wire load
    "c_bb": 20.03e-12,
}

NAMES = (["flo", "rs", "c_pad", "c_block", "c_rf", "ron"]
         + [f"{edge}{k}" for edge in ("rise", "fall", "ramp") for k in range(4)]
         + ["c_bb"] + [f"{name}_{channel}" for channel in "iq" for name in ("rf", "cf", "a0", "fp")])

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def printed(path, names):
    """Figures a bench printed as 'name = value' in its log; each name must appear once."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no log {path}")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in figures:
                raise MeasurementError(f"{path}: {match.group(1)} is printed twice")
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasurementError(f"{path}: {match.group(1)} = {match.group(2)} is not a number") from None
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise MeasurementError(f"{path}: not printed: {', '.join(missing)}")
    return figures


def deck_parameter(deck, name):
    match = re.search(rf"(?im)^\.param\b.*\b{name}\s*=\s*([0-9.eE+-]+)", Path(deck).read_text())
    if not match:
        raise MeasurementError(f"{deck} sets no {name}")
    return float(match.group(1))


def circular_fraction(times, period):
    """Mean position of a set of edge times within the period, as a fraction in [0, 1)."""
    angle = np.angle(np.mean(np.exp(2j * np.pi * np.asarray(times) / period)))
    return float((angle / (2 * np.pi)) % 1.0)


def phase_edges(folder, periods=20):
    """Half-supply rise and fall of lo0..lo3 over the last periods of a phase_short run, as
    fractions of the LO period from lo0's rise, the on-time each phase loses on its gate's
    ramps (ramp0..ramp3, also in periods), and the run's LO frequency."""
    folder = Path(folder)
    flo, stop, volts = need(read_params(folder / "phase.param"), "flo", "tstop", "vdd")
    names = [f"v(xdut.lo{k})" for k in range(4)]
    waves = read_wrdata(folder / "phase.dat", required=names)
    period = 1 / flo
    start = stop - periods * period
    if start < waves.time[0]:
        raise MeasurementError(f"the run is shorter than {periods} LO periods")

    edges = {}
    for k, name in enumerate(names):
        rising, falling = crossings(waves.time, waves[name], volts / 2)
        for edge, times in (("rise", rising), ("fall", falling)):
            late = times[times >= start]
            if late.size < periods - 1:
                raise MeasurementError(f"lo{k} has {late.size} {edge} edges in the last {periods} periods")
            edges[f"{edge}{k}"] = circular_fraction(late, period)

    origin = edges["rise0"]
    shifted = {name: (value - origin) % 1.0 for name, value in edges.items()}
    # a fall just before lo0's rise must not wrap to 1
    shifted = {name: 0.0 if value > 1 - 1e-12 else value for name, value in shifted.items()}

    # The switch conducts from about half supply (0.45 V at its source plus its threshold),
    # and its conductance grows with the overdrive up to VDD. The on-time lost on the gate's
    # ramps is the half-supply width less the integral of that normalized conductance.
    inside = waves.time >= start
    for k, name in enumerate(names):
        drive = np.clip((waves[name][inside] - volts / 2) / (volts / 2), 0.0, 1.0)
        conducting = float(np.sum(0.5 * (drive[1:] + drive[:-1]) * np.diff(waves.time[inside]))) / periods / period
        width = (shifted[f"fall{k}"] - shifted[f"rise{k}"]) % 1.0
        shifted[f"ramp{k}"] = max(width - conducting, 0.0)
    return flo, shifted


def tia_fit(zt_db, zt_deg, amp_db, amp_deg, rsource, c_bb, frequency):
    """Rf, Cf and a single-pole amplifier (a0, fp) that give a TIA's transimpedance and loaded
    gain at one frequency, as tia_pair measures them from a Norton source of rsource.

    Half circuit of the differential mode: each input carries 2/rsource and c_bb to ground and
    Yf = 1/Rf + jwCf to an output at -A v, so zt = 2A / (Ysh + (1 + A) Yf)."""
    omega = 2 * math.pi * frequency
    zt = 10 ** (zt_db / 20) * cmath.exp(1j * math.radians(zt_deg))
    gain = 10 ** (amp_db / 20) * cmath.exp(1j * math.radians(amp_deg))
    if not -90 < amp_deg < 0:
        raise MeasurementError(f"an amplifier phase of {amp_deg:g} degrees has no single-pole fit")
    shunt = 2 / rsource + 1j * omega * c_bb
    feedback = (2 * gain / zt - shunt) / (1 + gain)
    if feedback.real <= 0 or feedback.imag < 0:
        raise MeasurementError(f"the transimpedance gives a feedback admittance of {feedback:.4g} S")
    pole = frequency / math.tan(math.radians(-amp_deg))
    return {"rf": 1 / feedback.real, "cf": feedback.imag / omega,
            "a0": abs(gain) * math.hypot(1, frequency / pole), "fp": pole}


def tia_values(tia_log, c_bb, deck=ROOT / "benches" / "tia_pair.sp"):
    """rf, cf, a0 and fp of the I and Q TIAs, fitted to a tia_pair log."""
    names = [f"{figure}_{channel}_{unit}" for channel in "iq" for figure in ("zt", "amp") for unit in ("db", "deg")]
    figures = printed(tia_log, names)
    rsource, frequency = deck_parameter(deck, "rsource"), deck_parameter(deck, "fif")
    values = {}
    for channel in "iq":
        fit = tia_fit(*(figures[f"{figure}_{channel}_{unit}"] for figure in ("zt", "amp") for unit in ("db", "deg")),
                      rsource, c_bb, frequency)
        values.update({f"{name}_{channel}": value for name, value in fit.items()})
    return values


def collect(phase_folder, ron_log, tia_log, deck=ROOT / "benches" / "tia_pair.sp"):
    flo, edges = phase_edges(phase_folder)
    values = {"flo": flo, **DESIGN, **edges}
    values["ron"] = printed(ron_log, ["ron_ohm"])["ron_ohm"]
    values.update(tia_values(tia_log, values["c_bb"], deck))
    return values


def write(path, values):
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise MeasurementError(f"missing parameters: {', '.join(missing)}")
    Path(path).write_text("".join(f"{name} {values[name]:.9g}\n" for name in NAMES))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--phase", required=True, help="phase_short run folder (phase.dat, phase.param)")
    parser.add_argument("--ron", required=True, help="swquad_ron run log")
    parser.add_argument("--tia", required=True, help="tia_pair run log")
    parser.add_argument("--out", required=True, help="parameter file to write")
    args = parser.parse_args(argv)
    try:
        write(args.out, collect(args.phase, args.ron, args.tia))
    except (MeasurementError, OSError) as error:
        print(f"model parameters failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
