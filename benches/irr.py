"""Per mismatch sample: phase_short, swquad_ron and tia_pair on the same draw, then the model's IRR."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.block_runs import (environment, phase_settle, post_figures, printed, simulate,  # noqa: E402
                                tolerance_setting)
from measurement import MeasurementError, iq_errors, irr_db, phasor  # noqa: E402
from measurement.posts import emit, phase  # noqa: E402
from model import params as model_params  # noqa: E402
from model import run as model_run  # noqa: E402

FLO = "9e8"
IF = 5e6
TIA_FIGURES = ["zt_ratio_db", "zt_phase_diff_deg"]
PHASE_FIGURES = ("spread_pct", "iq_centre_err_deg", "settled", "settle_ns")


def sideband_irr(time, i_wave, q_wave, start, stop, upper):
    """IRR of one sideband from the I and Q outputs at the IF. Q leads I for a tone above the
    LO and lags it for a tone below."""
    i_tone = phasor(time, i_wave, IF, start, stop)
    q_tone = phasor(time, q_wave, IF, start, stop)
    ratio, error = iq_errors(i_tone, q_tone, q_lags=not upper)
    return irr_db(ratio, error)


def model_irr(values, folder):
    """The model's IRR with a tone above the LO, then one below."""
    result, image = [], None
    for upper in (True, False):
        run_values, waves = model_run.simulate(values, folder / ("upper" if upper else "lower"),
                                               fif=IF if upper else -IF, window=1 / IF, image=image)
        image = folder / "upper" / "nqm_rx.vvp"
        result.append(sideband_irr(waves.time, waves["vi"], waves["vq"], run_values["t_start"],
                                   run_values["t_stop"], upper))
    return result


def lo_figures(folder):
    """phase_short's high times, their spread, centre error and settling; four phases and one of each other."""
    lo = post_figures(phase, folder)
    if len(lo.get("high_pct", [])) != 4:
        raise MeasurementError("phase_short did not give four high times")
    for name in PHASE_FIGURES:
        if len(lo.get(name, [])) != 1:
            raise MeasurementError(f"phase_short did not give one {name}")
    return lo


def main():
    try:
        header, netlist, folder = environment()
        folder = Path(folder)

        simulate("phase_short", header, netlist, folder / "phase_short",
                 {"flo": FLO, "settle": phase_settle(os.environ.get("SIGNOFF_CORNER")),
                  **tolerance_setting(header)})
        lo = lo_figures(folder / "phase_short")
        tia = printed(simulate("tia_pair", header, netlist, folder / "tia_pair", {}), TIA_FIGURES)
        simulate("swquad_ron", header, netlist, folder / "swquad_ron", {})
        values = model_params.collect(folder / "phase_short", folder / "swquad_ron" / "run.log",
                                      folder / "tia_pair" / "run.log")
        model_params.write(folder / "model_params.txt", values)

        for value in lo["high_pct"]:
            emit("high_pct", value)
        for name in PHASE_FIGURES:
            emit(name, lo[name][0])
        for name in TIA_FIGURES:
            emit(name, tia[name])
        for value in model_irr(values, folder / "model"):
            emit("irr_db", value)
    except (MeasurementError, OSError) as error:
        print(f"irr failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
