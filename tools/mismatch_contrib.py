#!/usr/bin/env python3
"""Mismatch contributions to the I/Q centre error and the high times, device by device.

phase_short on the schematic cells, with every vc forced (the duty loop's outputs cut) and no
mismatch drawn. Each MOSFET of clkbuf, div2, phasegen's shared part and one phase path (path 1,
whose three siblings are alike) gets a source in series with its gate, and each run steps one of
them by a number of the kit's one-device threshold sigmas (the matching constants of
models_global.spice over the root of W L mult). The change in the centre error and in each
high time against the unstepped run, per sigma, is that device's contribution. A path device's
sum of squares counts four times, once for each path.

The duty loop holds each width at 25 % by moving its vc, so an open-loop centre shift is the
closed-loop one only where the trim keeps the centre. A run with vc1 alone stepped gives the
trim's centre movement per width, and the table's looped column takes every path's share off.
"""

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.block_runs import deck_text, run_deck  # noqa: E402
from measurement.posts import quadrature_centre_error  # noqa: E402
from measurement.timing import duty_series  # noqa: E402
from measurement.waveform import read_wrdata  # noqa: E402

KIT = "sky130A/libs.tech/combined"
# one-device threshold sigma times the root of the gate area, V um (models_global.spice)
MATCHING = {
    "sky130_fd_pr__nfet_01v8": 3.356e-3,
    "sky130_fd_pr__nfet_01v8_lvt": 5.456e-3,
    "sky130_fd_pr__pfet_01v8": 5.856e-3,
    "sky130_fd_pr__pfet_01v8_lvt": 10.89e-3,
}
# the sign-off's corners: process, temperature, supply and the passives' corner
CORNERS = {"tt": ("tt", 27, 1.8, "nom"), "ss_cold": ("ss", -40, 1.62, "high"), "ss_hot": ("ss", 85, 1.62, "high"),
           "ff_cold": ("ff", -40, 1.98, "low"), "ff_hot": ("ff", 85, 1.98, "low")}
CELLS = ["lo_core", "clkbuf", "div2", "enretime", "phasegen", "swquad", "rfin", "dcc", "bias"]
# the cells whose devices are stepped; the path is phasegen_path's copy used by path 1
STEPPED = {"clkbuf": "c", "div2": "d", "phasegen": "g", "phasegen_path": "p"}
# enable and release switches, whose thresholds move no running edge
STATIC_GATES = {"en", "enb", "enoff", "rel", "relb", "ed", "enpg", "reset"}
# except the leading trim's enable switch, which is in series with the fixed pull-up
RUNNING = {"xfe"}
DUTY_LOOP = "xdcc lo0 lo1 lo2 lo3 ibias_dcc en vc0 vc1 vc2 vc3 vdd vss dcc"
GATES = [f"v(xdut.lo{k})" for k in range(4)]
MOS = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_01v8(?:_lvt)?)\s+(.*)$", re.I)


def header(corner, pdk):
    process, temp, vdd, passive = CORNERS[corner]
    kit = Path(pdk) / KIT
    rescap = "typical" if passive == "nom" else passive
    lines = [f"* {corner}, no mismatch", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{passive}.spice",
             f"continuous/parameters_cap_{passive}.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
             "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
             f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
             f"rescap/res_{rescap}__cap_{rescap}.spice", f"rescap/res_{rescap}__cap_{rescap}__lin.spice"]
    lines += [f".include {kit / name}" for name in files]
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def size(words, key):
    for word in words:
        if word.lower().startswith(key + "="):
            return float(word.split("=", 1)[1])
    return 1.0


def split_subckts(text):
    """Subcircuit name to its lines, .subckt to .ends."""
    cells, name = {}, None
    for line in text.splitlines():
        low = line.strip().lower()
        if low.startswith(".subckt"):
            name = low.split()[1]
            cells[name] = []
        if name:
            cells[name].append(line)
        if low.startswith(".ends"):
            name = None
    return cells


def stepped_copy(lines, tag, new_name=None):
    """The cell with a gate source on each MOSFET; returns its lines and the devices' sigmas."""
    out, devices = [], []
    for line in lines:
        match = MOS.match(line.strip())
        if line.strip().lower().startswith(".subckt") and new_name:
            words = line.split()
            words[1] = new_name
            line = " ".join(words)
        if match:
            name, drain, gate, source, body, model, rest = match.groups()
            if gate.lower() in STATIC_GATES and name.lower() not in RUNNING:
                out.append(line)
                continue
            words = rest.split()
            area = size(words, "w") * size(words, "l") * size(words, "mult")
            sigma = MATCHING[model.lower()] / math.sqrt(area)
            param = f"mm_{tag}_{name.lower()}"
            out.append(f"vmm_{name} {gate} {gate}__mm_{name} {{{param}}}")
            out.append(f"{name} {drain} {gate}__mm_{name} {source} {body} {model} {rest}")
            devices.append((param, f"{tag}:{name}", model, sigma))
        else:
            out.append(line)
    return out, devices


def netlist():
    text = "\n".join((ROOT / "ip" / f"{cell}.spice").read_text() for cell in CELLS)
    cells = split_subckts(text)
    devices, body = [], []
    for name, lines in cells.items():
        if name in STEPPED and name != "phasegen_path":
            lines, found = stepped_copy(lines, STEPPED[name])
            devices += found
        body += lines
    path, found = stepped_copy(cells["phasegen_path"], "p", new_name="phasegen_path_mm")
    devices += found
    body += path
    text = "\n".join(body) + "\n"
    # path 1 takes the stepped copy
    line = "xpath1 q i vc1 vref vbias enb lo1 vdd vss phasegen_path"
    if line not in text:
        raise SystemExit("phasegen's path 1 line not found")
    text = text.replace(line, line + "_mm")
    params = "".join(f".param {param}=0\n" for param, *_ in devices)
    return params + text, devices


def deck(header_file, cells_file, vc, settle, reltol, tmax):
    settings = {**{f"vc{k}": vc for k in range(4)}, "settle": settle, "reltol": reltol, "tmax": tmax}
    text = deck_text("phase_short", header_file, cells_file, settings)
    if DUTY_LOOP not in text:
        raise SystemExit("phase_short's duty loop line not found")
    # dcc is replaced by its slicers' loads on the gates and its bias diodes on the bias cell's
    # output (dcc with its outputs cut stopped ngspice on its own floating nodes)
    forced = "".join(f"vforce{k} vc{k} vss {{vc{k}}}\n" for k in range(4))
    forced += "".join(f"xslp{k} sl{k} lo{k} vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15\n"
                      f"xsln{k} sl{k} lo{k} vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n" for k in range(4))
    forced += "xbd ibias_dcc ibias_dcc vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 m=2 mult=2\n"
    text = text.replace(DUTY_LOOP, forced)
    text = re.sub(r"(?m)^shell python3 \S+/measurement/cpu\.py\n", "", text)
    # ngspice's own sparse solver: with KLU some stepped runs stopped at their first time point
    text = text.replace(".options klu reltol", ".options reltol")
    saved = " ".join([f"v(xdut.lo{k})" for k in range(4)] + [f"v(xdut.vc{k})" for k in range(4)])
    text = re.sub(r"(?m)^\.save v\(xdut\.xdcc.*$", "", text)
    text = re.sub(r"(?m)^wrdata phase\.dat .*$", f"wrdata phase.dat {saved}", text)
    if not text.endswith(".end\n"):
        raise SystemExit("phase_short does not end with .end")
    return text


def run(folder, base, settings):
    """One stepped run; a .param after the deck's own takes effect."""
    tail = "".join(f".param {key}={value}\n" for key, value in settings.items())
    run_deck(folder.name, base[:-len(".end\n")] + tail + ".end\n", folder)
    return figures(folder)


def figures(folder):
    params = dict(line.split() for line in (folder / "phase.param").read_text().splitlines())
    period, stop, volts = 1 / float(params["flo"]), float(params["tstop"]), float(params["vdd"])
    start = stop - 16 * period
    waves = read_wrdata(folder / "phase.dat", required=GATES)
    series = [duty_series(waves.time, waves[name], volts / 2, period, start, stop) for name in GATES]
    high = [float(np.mean([duty for _, duty in one])) for one in series]
    # the same figures over the window's first and second halves, to see that nothing moves
    half = start + 8 * period
    early = quadrature_centre_error([[p for p in one if p[0] < half] for one in series], period, start)
    late = quadrature_centre_error(series, period, half)
    return {"high": high, "centre": quadrature_centre_error(series, period, start), "drift": late - early}


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="ss_cold", choices=sorted(CORNERS))
    parser.add_argument("--vc", type=float, default=0.93, help="every vc, V")
    parser.add_argument("--sigmas", type=float, default=3.0, help="the step, in sigmas")
    # phase_short's run without the duty loop at ss_cold holds its centre error within 0.02
    # degree from 56 ns after en, and its window is the last 16 of 20 periods after this
    parser.add_argument("--settle", default="64n")
    parser.add_argument("--reltol", default="1e-4")
    parser.add_argument("--tmax", default="20p")
    parser.add_argument("--jobs", type=int, default=7)
    parser.add_argument("--only", help="a regular expression on the device names (cell:device)")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "runs" / "mismatch_contrib")
    args = parser.parse_args()

    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "header.spice").write_text(header(args.corner, os.environ["PDK_ROOT"]))
    text, devices = netlist()
    (args.out / "cells.spice").write_text(text)
    base = deck(args.out / "header.spice", args.out / "cells.spice", args.vc, args.settle, args.reltol, args.tmax)
    if args.only:
        devices = [d for d in devices if re.search(args.only, d[1])]

    jobs = [("base", {}), ("vc1", {"vc1": args.vc + 0.01})]
    jobs += [(label.replace(":", "_"), {param: f"{args.sigmas * sigma:.6g}"}) for param, label, _, sigma in devices]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = dict(zip([name for name, _ in jobs],
                           pool.map(lambda job: run(args.out / job[0], base, job[1]), jobs)))

    base_fig = results["base"]
    # the trim's centre movement per unit of lo1's width, from the vc1 step
    dc_vc = results["vc1"]["centre"] - base_fig["centre"]
    dw_vc = results["vc1"]["high"][1] - base_fig["high"][1]
    keep = dc_vc / dw_vc if dw_vc else float("nan")
    print(f"base: high {' '.join(f'{h:.3f}' for h in base_fig['high'])} %, centre {base_fig['centre']:+.3f} deg, "
          f"drift over the window {base_fig['drift']:+.3f} deg")
    print(f"vc1 +10 mV: lo1 width {dw_vc:+.4f} %, centre {dc_vc:+.4f} deg ({keep:+.3f} deg per % of width)")
    print(f"{'device':24s} {'model':28s} {'sigma mV':>8s} {'dcentre':>8s} {'looped':>8s} "
          f"{'dh0':>7s} {'dh1':>7s} {'dh2':>7s} {'dh3':>7s}   (per sigma; deg, %)")
    rows = []
    for param, label, model, sigma in devices:
        fig = results[label.replace(":", "_")]
        dcen = (fig["centre"] - base_fig["centre"]) / args.sigmas
        dh = [(a - b) / args.sigmas for a, b in zip(fig["high"], base_fig["high"])]
        # the loop restores every width, and with it each trim's share of the centre (the Q
        # pair's with the sign of lo1's, the I pair's with the other)
        looped = dcen - keep * (dh[1] + dh[3] - dh[0] - dh[2])
        rows.append((label, model, sigma, dcen, looped, dh))
    for label, model, sigma, dcen, looped, dh in sorted(rows, key=lambda r: -abs(r[4])):
        print(f"{label:24s} {model:28s} {1e3 * sigma:8.2f} {dcen:+8.4f} {looped:+8.4f} "
              + " ".join(f"{d:+7.4f}" for d in dh))
    for tag, name in (("c", "clkbuf"), ("d", "div2"), ("g", "phasegen shared"), ("p", "paths (x4)")):
        share = [r[4] ** 2 for r in rows if r[0].startswith(tag + ":")]
        factor = 4 if tag == "p" else 1
        print(f"rss {name}: {math.sqrt(factor * sum(share)):.3f} deg")
    print(f"rss all: {math.sqrt(sum((4 if r[0].startswith('p:') else 1) * r[4] ** 2 for r in rows)):.3f} deg")


if __name__ == "__main__":
    main()
