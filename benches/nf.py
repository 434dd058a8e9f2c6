"""DSB noise figure estimate at LO 0.9 GHz from the TIA's .noise and the model."""

import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.block_runs import phase_settle, simulate  # noqa: E402
from measurement import MeasurementError  # noqa: E402
from measurement.posts import emit  # noqa: E402
from model import params, run  # noqa: E402

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
GAMMA = 2 / math.pi**2


def switch_resistance(values):
    """The model's switch as an equivalent resistance over the half-supply window: ron scaled by
    the share of the window that its gate's ramps leave conducting, averaged over the phases."""
    scaled = []
    for k in range(4):
        width = (values[f"fall{k}"] - values[f"rise{k}"]) % 1.0
        if not 0 <= values[f"ramp{k}"] < width:
            raise MeasurementError(f"phase {k} has a ramp loss of {values[f'ramp{k}']:g} in a width of {width:g}")
        scaled.append(values["ron"] * width / (width - values[f"ramp{k}"]))
    return sum(scaled) / 4


def noise_factor(rs, rsw, gain_db, tia_output_nv, kelvin=REFERENCE_KELVIN):
    """Noise factor of the passive mixer-first receiver in the form of "Integrated radio
    frequency circuits for wideband receivers", section 4.2: 1 + Rsw/Rs + the harmonic shunt's
    share + the TIA's share.

    gain_db is from the available source voltage to one differential output, so a tone of EMF
    E gives 10^(gain_db/20) E/2 there. Both sidebands of the source's noise reach the output
    (DSB), and the TIA's own output noise is divided by that."""
    if rs <= 0 or rsw < 0 or tia_output_nv < 0 or not math.isfinite(gain_db + tia_output_nv):
        raise MeasurementError("the noise factor needs rs > 0, rsw >= 0 and a finite gain and TIA noise")
    shunt = 4 * GAMMA / (1 - 4 * GAMMA) * (rs + rsw)
    emf_gain = 10 ** (gain_db / 20) / 2
    source_density = 4 * BOLTZMANN * REFERENCE_KELVIN * rs
    parts = {
        "switch": rsw / rs * kelvin / REFERENCE_KELVIN,
        "shunt": (rs + rsw) ** 2 / (rs * shunt),
        "tia": (1e-9 * tia_output_nv) ** 2 / (2 * emf_gain**2 * source_density),
    }
    return 1 + sum(parts.values()), parts


def main():
    try:
        header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        print(f"{missing} is not set", file=sys.stderr)
        return 2
    folder = Path(folder)
    corner = os.environ.get("SIGNOFF_CORNER")
    kelvin = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    try:
        simulate("phase_short", header, netlist, folder / "phase_short",
                 {"flo": "9e8", "settle": phase_settle(corner)})
        simulate("swquad_ron", header, netlist, folder / "swquad_ron", {})
        simulate("tia_pair", header, netlist, folder / "tia_pair", {})
        simulate("tia_noise", header, netlist, folder / "tia_noise", {})
        values = params.collect(folder / "phase_short", folder / "swquad_ron" / "run.log",
                                folder / "tia_pair" / "run.log")
        params.write(folder / "model.par", values)
        model_values, waves = run.simulate(values, folder / "model")
        gain_i, gain_q = run.figures(model_values, waves)["gain_db"]
        noise = params.printed(folder / "tia_noise" / "run.log", ["tia_onoise_nv"])["tia_onoise_nv"]

        rsw = switch_resistance(values)
        factor, parts = noise_factor(values["rs"], rsw, min(gain_i, gain_q), noise, kelvin)
        emit("model_gain_db", min(gain_i, gain_q))
        emit("rsw_ohm", rsw)
        emit("tia_onoise_nv", noise)
        for name, share in parts.items():
            emit(f"f_{name}", share)
        # an estimate: ngspice has no periodic noise analysis
        emit("nf_db", 10 * math.log10(factor))
    except (MeasurementError, OSError) as error:
        print(f"nf failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
