"""Datasheet curves from bench run folders (python3 doc/plots/make_plots.py PHASE_DIR RX_DIR)."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from measurement import duty_series, read_wrdata
from measurement.posts import read_params

here = Path(__file__).parent


def startup(folder, output):
    params = read_params(Path(folder) / "phase.param")
    flo, volts = params["flo"], params["vdd"]
    waves = read_wrdata(Path(folder) / "phase.dat")
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    for k in range(4):
        series = duty_series(waves.time, waves[f"v(xdut.lo{k})"], volts / 2, 1 / flo, 5e-9, waves.time[-1])
        top.plot([1e9 * rise for rise, _ in series], [duty for _, duty in series], label=f"lo{k}")
        bottom.plot(1e9 * waves.time, waves[f"v(xdut.vc{k})"], label=f"vc{k}")
    top.axhspan(24, 26, color="0.9")
    top.set_ylabel("high time (%)")
    top.legend(ncol=4, fontsize=8)
    bottom.set_ylabel("vc (V)")
    bottom.set_xlabel("time (ns), en rises at 5 ns")
    top.set_title(f"Duty loop start-up, LO {flo / 1e9:.2f} GHz (schematic)")
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def baseband(folder, output):
    params = read_params(Path(folder) / "rx.param")
    waves = read_wrdata(Path(folder) / "rx.dat")
    time = 1e9 * waves.time
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.plot(time, 1e3 * (waves["v(bbip)"] - waves["v(bbin)"]), label="I")
    axis.plot(time, 1e3 * (waves["v(bbqp)"] - waves["v(bbqn)"]), label="Q")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("differential output (mV)")
    axis.set_title(f"Baseband, LO {params['flo'] / 1e9:.2f} GHz, tone 5 MHz above (schematic)")
    axis.legend()
    figure.tight_layout()
    figure.savefig(output, dpi=100)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    startup(sys.argv[1], here / "startup.png")
    baseband(sys.argv[2], here / "baseband.png")
