"""Compile and run the real-number model on one parameter file and print its figures."""

import argparse
import math
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measurement import MeasurementError  # noqa: E402
from measurement.iq import iq_errors, irr_db  # noqa: E402
from measurement.posts import UPPER_SIDEBAND_Q_LAGS, emit, read_params  # noqa: E402
from measurement.rf import s11_db  # noqa: E402
from measurement.tone import phasor  # noqa: E402
from measurement.waveform import read_wrdata  # noqa: E402
from model.params import NAMES  # noqa: E402

SOURCE = ROOT / "model" / "nqm_rx.sv"
COLUMNS = ["vi", "vq", "vport", "vsource", "vrf"]


def compile_model(folder):
    folder = Path(folder)
    image = folder / "nqm_rx.vvp"
    try:
        result = subprocess.run(["iverilog", "-g2012", "-s", "nqm_rx", "-o", str(image), str(SOURCE)],
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise MeasurementError("iverilog is not installed") from None
    if result.returncode != 0:
        raise MeasurementError(f"the model did not compile:\n{result.stderr.strip()}")
    return image


def simulate(params, folder, flo=None, fif=5e6, harmonic=1, amplitude=2e-3, settle=200e-9, window=None,
             steps=256, image=None):
    """Run the model with a tone at harmonic * flo + fif of the given EMF amplitude and return
    its waveforms from settle to settle + window (default one IF period)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    missing = [name for name in NAMES if name not in params]
    if missing:
        raise MeasurementError(f"missing parameters: {', '.join(missing)}")
    unknown = [name for name in params if name not in NAMES]
    if unknown:
        raise MeasurementError(f"unknown parameters: {', '.join(unknown)}")
    values = dict(params)
    if flo is not None:
        values["flo"] = flo
    window = window if window is not None else 1 / fif
    values.update({"tone_f": harmonic * values["flo"] + fif, "tone_v": amplitude, "t_start": settle,
                   "t_stop": settle + window, "steps": steps})
    parameter_file = folder / "model.par"
    parameter_file.write_text("".join(f"{name} {value:.12g}\n" for name, value in values.items()))

    image = image or compile_model(folder)
    output = folder / "model.dat"
    try:
        result = subprocess.run(["vvp", "-n", str(image), f"+params={parameter_file}", f"+out={output}"],
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise MeasurementError("vvp is not installed") from None
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise MeasurementError(f"the model run failed:\n{(result.stdout + result.stderr).strip()}")
    waves = read_wrdata(output, required=COLUMNS)
    return values, waves


def figures(values, waves, fif=5e6):
    """The whole-chain bench's figures from one model run: gain from the available source
    voltage to each differential output, I/Q errors, IRR and the port's match."""
    start, stop = values["t_start"], values["t_stop"]
    available = values["tone_v"] / 2
    i_tone = phasor(waves.time, waves["vi"], fif, start, stop)
    q_tone = phasor(waves.time, waves["vq"], fif, start, stop)
    port = phasor(waves.time, waves["vport"], values["tone_f"], start, stop)
    current = phasor(waves.time, (waves["vsource"] - waves["vport"]) / values["rs"], values["tone_f"], start, stop)
    ratio, error = iq_errors(i_tone, q_tone, q_lags=UPPER_SIDEBAND_Q_LAGS)
    return {
        "gain_db": [20 * math.log10(abs(i_tone) / available), 20 * math.log10(abs(q_tone) / available)],
        "iq_phase_err_deg": error,
        "iq_gain_err_db": 20 * math.log10(ratio),
        "irr_db": irr_db(ratio, error),
        "rin_ohm": (port / current).real,
        "s11_db": s11_db(port, current, values["rs"]),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="parameter file, 'name value' a line")
    parser.add_argument("folder", help="folder for the model's files; nothing is written elsewhere")
    parser.add_argument("--flo", type=float, help="LO frequency in Hz (default: the file's)")
    parser.add_argument("--fif", type=float, default=5e6, help="IF in Hz")
    parser.add_argument("--settle", type=float, default=200e-9, help="start of the window in s")
    parser.add_argument("--steps", type=int, default=256, help="steps a LO period")
    args = parser.parse_args(argv)
    try:
        values, waves = simulate(read_params(args.params), args.folder, flo=args.flo, fif=args.fif,
                                 settle=args.settle, steps=args.steps)
        for name, value in figures(values, waves, args.fif).items():
            for one in value if isinstance(value, list) else [value]:
                emit(name, one)
    except (MeasurementError, OSError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
