"""The model's conversion gain at LO 0.9 GHz with ideal 25 % phases, from this corner's Ron and TIAs."""

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.block_runs import environment, simulate  # noqa: E402
from measurement import MeasurementError  # noqa: E402
from measurement.posts import emit  # noqa: E402
from measurement.tone import phasor  # noqa: E402
from model import params as model_params  # noqa: E402
from model import run as model_run  # noqa: E402

FLO = 9e8
FIF = 5e6


def ideal_edges():
    """lo_k high from k/4 to (k + 1)/4 of the LO period, with edges that cost no on-time."""
    edges = {}
    for k in range(4):
        edges[f"rise{k}"] = k / 4
        edges[f"fall{k}"] = (k + 1) / 4 % 1.0
        edges[f"ramp{k}"] = 0.0
    return edges


def channel_gains(values, waves):
    """I and Q gain from the available source voltage; needs no I/Q error, which is zero here."""
    available = values["tone_v"] / 2
    start, stop = values["t_start"], values["t_stop"]
    return [20 * math.log10(abs(phasor(waves.time, waves[name], FIF, start, stop)) / available)
            for name in ("vi", "vq")]


def main():
    try:
        header, netlist, folder = environment()
        folder = Path(folder)
        simulate("swquad_ron", header, netlist, folder / "swquad_ron", {})
        simulate("tia_pair", header, netlist, folder / "tia_pair", {})
        values = {"flo": FLO, **model_params.DESIGN, **ideal_edges()}
        values["ron"] = model_params.printed(folder / "swquad_ron" / "run.log", ["ron_ohm"])["ron_ohm"]
        values.update(model_params.tia_values(folder / "tia_pair" / "run.log", values["c_bb"]))
        model_params.write(folder / "model_params.txt", values)
        values, waves = model_run.simulate(values, folder / "model", fif=FIF)
        for gain in channel_gains(values, waves):
            emit("gain_db", gain)
    except (MeasurementError, OSError) as error:
        print(f"model_ideal failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
