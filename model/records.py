"""Long records on the real-number model, from the block simulations of make model-records."""

import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from measurement import MeasurementError  # noqa: E402
from measurement.tone import phasor  # noqa: E402
from model import params, run  # noqa: E402

FIF = 5e6


def phase_runs(folder):
    """phase_short run folders under folder, each with its LO frequency and 2xLO duty."""
    runs = []
    for path in sorted((Path(folder) / "spec" / "phase_short").glob("tt*")):
        flo = re.search(r"flo_([0-9.eE+]+)", path.name)
        duty = re.search(r"lo_duty_([0-9.eE+]+)", path.name)
        if not flo:
            raise MeasurementError(f"{path} names no LO frequency")
        runs.append((float(flo.group(1)), float(duty.group(1)) if duty else 0.5, path))
    if not runs:
        raise MeasurementError(f"no phase_short runs under {folder}")
    return runs


def block_parameters(runs, phase_folder):
    return params.collect(phase_folder, runs / "ron" / "spec" / "swquad_ron" / "tt" / "run.log",
                          runs / "tia" / "spec" / "tia_pair" / "tt" / "run.log")


def show(title, header, rows):
    print(f"\n{title}")
    print("  ".join(f"{name:>12}" for name in header))
    for row in rows:
        print("  ".join(f"{value:>12.5g}" if isinstance(value, float) else f"{value:>12}" for value in row))


def irr_sweep(runs, folder, image, key):
    rows = []
    for flo, duty, path in phase_runs(runs / key):
        values = block_parameters(runs, path)
        high = [100 * ((values[f"fall{k}"] - values[f"rise{k}"]) % 1) for k in range(4)]
        model_values, waves = run.simulate(values, folder / f"{key}_{flo:.4g}_{duty:g}", image=image)
        figures = run.figures(model_values, waves, FIF)
        rows.append((flo / 1e9, 100 * duty, min(high), max(high), *figures["gain_db"],
                     figures["iq_phase_err_deg"], figures["iq_gain_err_db"], figures["irr_db"], figures["s11_db"]))
    return rows


def main(argv):
    if len(argv) != 2:
        print("usage: python3 model/records.py RUNS", file=sys.stderr)
        return 2
    runs = Path(argv[1])
    folder = runs / "model"
    try:
        folder.mkdir(parents=True, exist_ok=True)
        image = run.compile_model(folder)
        mid = next(path for flo, duty, path in phase_runs(runs / "flo") if flo == 9e8 and duty == 0.5)
        values = block_parameters(runs, mid)
        params.write(folder / "tt_0.9GHz.par", values)
        print("model parameters, tt, 0.9 GHz")
        for name in params.NAMES:
            print(f"  {name} {values[name]:.6g}")

        # IRR against LO frequency and against 2xLO duty
        header = ["flo_ghz", "duty_pct", "high_min", "high_max", "gain_i_db", "gain_q_db", "phase_deg",
                  "ratio_db", "irr_db", "s11_db"]
        show("IRR against LO frequency", header, irr_sweep(runs, folder, image, "flo"))
        show("IRR against 2xLO duty, 0.9 GHz", header, irr_sweep(runs, folder, image, "duty"))

        # gain against IF, and against the step
        rows = []
        for fif in (1e6, 2e6, 5e6, 10e6, 15e6, 20e6):
            model_values, waves = run.simulate(values, folder / f"if_{fif:g}", fif=fif, image=image)
            figures = run.figures(model_values, waves, fif)
            rows.append((fif / 1e6, *figures["gain_db"], figures["iq_phase_err_deg"], figures["s11_db"]))
        show("Gain against IF, 0.9 GHz", ["fif_mhz", "gain_i_db", "gain_q_db", "phase_deg", "s11_db"], rows)
        rows = []
        for steps in (128, 256, 512):
            model_values, waves = run.simulate(values, folder / f"steps_{steps}", steps=steps, image=image)
            figures = run.figures(model_values, waves, FIF)
            rows.append((steps, *figures["gain_db"], figures["irr_db"], figures["s11_db"]))
        show("Gain against the model's step, 0.9 GHz, 5 MHz", ["steps", "gain_i_db", "gain_q_db", "irr_db",
                                                             "s11_db"], rows)

        # spectrum over the LO harmonics with the tone at flo + 5 MHz
        model_values, waves = run.simulate(values, folder / "spectrum", steps=512, image=image)
        start, stop, flo = model_values["t_start"], model_values["t_stop"], model_values["flo"]
        available = model_values["tone_v"] / 2
        rows = []
        lines = [("if", FIF)] + [(f"{n}lo{sign}if", n * flo + (FIF if sign == "+" else -FIF))
                                 for n in range(1, 6) for sign in "-+"]
        for name, frequency in lines:
            rows.append((name, frequency / 1e6,
                         *(20 * math.log10(max(abs(phasor(waves.time, waves[column], frequency, start, stop)),
                                               1e-30) / available)
                           for column in ("vi", "vq", "vport", "vrf"))))
        show("Spectrum with a tone at flo + 5 MHz, dB from the available source voltage",
             ["line", "f_mhz", "vi", "vq", "vport", "vrf"], rows)

        # down-conversion of tones at the 3rd and 5th LO harmonics, against the fundamental
        rows = []
        for harmonic in (1, 3, 5):
            model_values, waves = run.simulate(values, folder / f"harmonic_{harmonic}", harmonic=harmonic,
                                               steps=512, image=image)
            i_tone = phasor(waves.time, waves["vi"], FIF, model_values["t_start"], model_values["t_stop"])
            q_tone = phasor(waves.time, waves["vq"], FIF, model_values["t_start"], model_values["t_stop"])
            upper = abs(i_tone - 1j * q_tone) / 2
            lower = abs(i_tone + 1j * q_tone) / 2
            turn = math.degrees(np.angle(q_tone / i_tone))
            rows.append((harmonic, 20 * math.log10(abs(i_tone) / available), 20 * math.log10(abs(q_tone) / available),
                         turn, 20 * math.log10(upper / available), 20 * math.log10(lower / available)))
        show("Tone at n flo + 5 MHz: gain of I and Q, Q's turn from I, and the two sidebands of I + jQ",
             ["harmonic", "gain_i_db", "gain_q_db", "q_turn_deg", "upper_db", "lower_db"], rows)
    except (MeasurementError, OSError, StopIteration) as error:
        print(f"model records failed: {error!r}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
