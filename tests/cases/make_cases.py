"""Writes the waveform cases in this folder (python3 tests/cases/make_cases.py)."""

from pathlib import Path

import numpy as np

here = Path(__file__).parent

# 1 GHz clock, 25 % high, 10 ps edges, 0 to 1.8 V
time = np.linspace(0, 4e-9, 401)
period = 1e-9
phase = (time % period) / period
clock = np.clip(np.minimum(phase / 0.01, (0.25 - phase) / 0.01 + 1), 0, 1) * 1.8
lines = ["time v(lo0) v(vdd)"] + [f"{t:.6e} {v:.6e} {1.8:.6e}" for t, v in zip(time, clock)]
(here / "clock_25pct.dat").write_text("\n".join(lines) + "\n")

# damaged copies
(here / "clock_nan.dat").write_text("\n".join(lines[:50] + ["1.0e-10 nan 1.8"] + lines[51:]) + "\n")
(here / "clock_short_row.dat").write_text("\n".join(lines[:50] + ["1.0e-10 0.5"] + lines[51:]) + "\n")
(here / "no_header.dat").write_text("\n".join(lines[1:]) + "\n")
(here / "empty.dat").write_text("")

# Synthetic whole-chain run: I gain 15, Q gain 14 leading I by 92 degrees, Zin = 45 + j10 ohm
# at the RF tone, 5 mA from a 1.8 V supply. Sampled 12 times per RF period over the window.
flo, fif, emf = 9e8, 5e6, 4e-3
start, stop = 300e-9, 500e-9
frf = flo + fif
time = np.linspace(start - 1e-9, stop, int((stop - start + 1e-9) * frf * 12) + 1)
available = emf / 2
omega_if = 2 * np.pi * fif
i_channel = 15 * available * np.cos(omega_if * time + 0.3)
q_channel = 14 * available * np.cos(omega_if * time + 0.3 + np.radians(92))
impedance = 45 + 10j
source = emf * np.exp(2j * np.pi * frf * time)
port = source * impedance / (impedance + 50)
common = 0.45
supply = -5e-3 + 1e-3 * np.sin(2 * np.pi * flo * time)
folder = here / "rx_run"
folder.mkdir(exist_ok=True)
rows = ["time v(rfin) v(rfsrc) v(bbip) v(bbin) v(bbqp) v(bbqn) i(vdd)"]
for values in zip(time, port.real, source.real, common + i_channel / 2, common - i_channel / 2,
                  common + q_channel / 2, common - q_channel / 2, supply):
    rows.append(" ".join(f"{value:.9e}" for value in values))
(folder / "rx.dat").write_text("\n".join(rows) + "\n")
(folder / "rx.param").write_text(
    f"flo {flo}\nfif {fif}\nvrf1 {emf}\ntstart {start}\ntstop {stop}\nvdd 1.8\n")
