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

# Synthetic sign-off run for the datasheet plots: every row that they read at the five corners,
# the 0.9 GHz rx_mid folders, and a start-up at ss_cold and 0.96 GHz in which every phase opens
# at 20 % and closes on 25 % with a 4 ns time constant after en at 5 ns.
run = here / "plots_run" / "spec"
corners = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
records = ["row,where,value,unit,netlist"]
for number, corner in enumerate(corners):
    for flo in (7e8, 9.6e8):
        where = f"{corner} flo={flo}"
        records += [f"gain,{where},{23 + 0.5 * number + 0.01 * k:g},dB,extracted" for k in range(2)]
        records += [f"s11,{where},{-11 + 0.3 * number:g},dB,extracted"]
        records += [f"high_time,{where},{25 + 0.1 * k:g},%,extracted" for k in range(4)]
        records += [f"startup,{where},{15 + 5 * number:g},ns,extracted"]
    records += [f"function,{corner},{23.2 + 0.5 * number + 0.01 * k:g},dB,extracted" for k in range(2)]
    point = run / "rx_mid" / corner
    (point / "rx").mkdir(parents=True, exist_ok=True)
    (point / "rx" / "rx.param").write_text("flo 9E+08\nfif 5E+06\nvrf1 0.004\ntstart 2.5E-07\ntstop 4.5E-07\nvdd 1.8\n")
    (point / "command.log").write_text(f"gain_db = 23.2\ngain_db = 23.21\ns11_db = {-11.2 + 0.3 * number:g}\n")
for corner in ("tt", "ss_cold"):
    records += [f"irr,{corner} sample {sample},{40 - sample},dB,extracted" for sample in range(1, 4)]
(run / "values.csv").write_text("\n".join(records) + "\n")

flo, supply, enable, stop = 9.6e8, 1.62, 5e-9, 25e-9
period, edge = 1 / flo, 40e-12
# Sampled at 10 ps, so that the four samples around every crossing lie on its linear ramp
# and the cubic crossings read the widths exactly
time = np.arange(0, stop + 1e-15, 10e-12)
columns = []
for k in range(4):
    wave = np.zeros_like(time)
    rise = enable + k * period / 4
    while rise + period < stop:
        width = period * (0.25 - 0.05 * np.exp(-(rise - enable) / 4e-9))
        up = np.clip((time - rise) / edge + 0.5, 0, 1)
        down = np.clip((time - rise - width) / edge + 0.5, 0, 1)
        wave += supply * (up - down)
        rise += period
    columns.append(wave)
point = run / "rx" / f"ss_cold_flo_{flo}"
point.mkdir(parents=True, exist_ok=True)
rows = ["time v(xdut.lo0) v(xdut.lo1) v(xdut.lo2) v(xdut.lo3)"]
rows += [" ".join(f"{value:.5e}" for value in values) for values in zip(time, *columns)]
(point / "gates.dat").write_text("\n".join(rows) + "\n")
(point / "rx.param").write_text(f"flo {flo}\nfif 5E+06\nvrf1 0.004\ntstart 5E-09\ntstop {stop}\nvdd {supply}\n")
