"""Whole chain at LO 0.9 GHz, then the real-number model against it, its parameters from this corner's blocks."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.block_runs import (deck_parameters, environment, header_settings, phase_settle,  # noqa: E402
                                post_figures, simulate, tolerance_setting)
from measurement import MeasurementError  # noqa: E402
from measurement.posts import emit, rx  # noqa: E402
from model import params as model_params  # noqa: E402
from model import run as model_run  # noqa: E402

FLO = "9e8"


def run_overrides(header, names):
    """The run's own settings (--at) that the header carries for parameters of the deck, over
    the chain's LO."""
    return {"flo": FLO, **header_settings(header, names)}


def model_parameters(header, netlist, folder, corner):
    """Run phase_short, swquad_ron and tia_pair in folder and write the model's parameter file."""
    simulate("phase_short", header, netlist, folder / "phase_short",
             {"flo": FLO, "settle": phase_settle(corner), **tolerance_setting(header)})
    simulate("swquad_ron", header, netlist, folder / "swquad_ron", {})
    simulate("tia_pair", header, netlist, folder / "tia_pair", {})
    values = model_params.collect(folder / "phase_short", folder / "swquad_ron" / "run.log",
                                  folder / "tia_pair" / "run.log")
    model_params.write(folder / "model_params.txt", values)
    return values


def gain_errors(model_gains, chain_gains):
    """Absolute gain difference of each channel, I then Q."""
    if len(model_gains) != 2 or len(chain_gains) != 2:
        raise MeasurementError("both the model and the chain must give an I and a Q gain")
    return [abs(model - chain) for model, chain in zip(model_gains, chain_gains)]


def main():
    try:
        header, netlist, folder = environment()
        folder = Path(folder)

        overrides = run_overrides(header, deck_parameters(ROOT / "benches" / "rx.sp"))
        simulate("rx", header, netlist, folder / "rx", overrides)
        chain_gains = post_figures(rx, folder / "rx", echo=True).get("gain_db", [])

        values = model_parameters(header, netlist, folder, os.environ.get("SIGNOFF_CORNER"))
        values, waves = model_run.simulate(values, folder / "model")
        model_gains = model_run.figures(values, waves)["gain_db"]

        for name, gains in (("model_gain_db", model_gains), ("model_gain_err_db", gain_errors(model_gains, chain_gains))):
            for value in gains:
                emit(name, value)
    except (MeasurementError, OSError) as error:
        print(f"rx_mid failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
