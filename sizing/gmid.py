#!/usr/bin/env python3
"""gm/ID tables for the SKY130 1.8 V nfet and pfet, swept in VGS with ngspice."""

import argparse
import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

import numpy as np

CORNERS = {
    "tt": ("tt", 1.8, 27),
    "ss_cold": ("ss", 1.62, -40),
    "ff_hot": ("ff", 1.98, 85),
}
# The low-Vt PMOS has no bin below L = 0.35 um.
DEVICES = ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt")
LENGTHS = {
    "nfet_01v8": (0.15, 0.5, 1.0, 2.0),
    "pfet_01v8": (0.15, 0.5, 1.0, 2.0),
    "nfet_01v8_lvt": (0.15, 0.5, 1.0, 2.0),
    "pfet_01v8_lvt": (0.35, 0.5, 1.0, 2.0),
}
WIDTH = 5.0
DIFFUSION = 0.29
QUANTITIES = ("id", "gm", "gds", "cgg")


def instance_name(device, index):
    suffix = "l" if device.endswith("lvt") else ""
    return f"x{device[0]}{suffix}{index}"


def probe(device, index, quantity):
    return f"@m.{instance_name(device, index)}.msky130_fd_pr__{device}[{quantity}]"


def build_deck(corner, vds, data_file):
    process, vdd, temp = CORNERS[corner]
    library = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                           "sky130A/libs.tech/combined/sky130.lib.spice")
    area = WIDTH * DIFFUSION
    perimeter = 2 * (WIDTH + DIFFUSION)
    geometry = f"w={WIDTH} ad={area:.4f} as={area:.4f} pd={perimeter:.4f} ps={perimeter:.4f}"
    lines = [
        f"* gm/ID sweep, {corner}",
        f'.lib "{library}" {process}',
        f".temp {temp}",
        "vg gn 0 0",
        "egp gp 0 gn 0 -1",
        f"vdn dn 0 {vds}",
        f"vdp dp 0 {-vds}",
    ]
    for device in DEVICES:
        drain, gate = ("dn", "gn") if device.startswith("n") else ("dp", "gp")
        for index, length in enumerate(LENGTHS[device]):
            lines.append(f"{instance_name(device, index)} {drain} {gate} 0 0 "
                         f"sky130_fd_pr__{device} l={length} {geometry}")
    probes = [probe(device, index, quantity)
              for device in DEVICES
              for index in range(len(LENGTHS[device]))
              for quantity in QUANTITIES]
    lines += [
        ".control",
        "set num_threads=1",
        "save " + " ".join(probes),
        f"dc vg 0 {vdd:.3f} 0.01",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data_file} " + " ".join(probes),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", probes


def run_corner(corner, vds, work):
    folder = os.path.join(work, corner)
    os.makedirs(folder, exist_ok=True)
    data_file = os.path.join(folder, "sweep.dat")
    deck, probes = build_deck(corner, vds, data_file)
    deck_file = os.path.join(folder, "gmid.sp")
    with open(deck_file, "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", deck_file], cwd=folder,
                            capture_output=True, text=True, timeout=170)
    if result.returncode != 0 or not os.path.exists(data_file):
        sys.stderr.write(result.stdout[-2000:] + result.stderr[-2000:])
        raise RuntimeError(f"ngspice failed at {corner}")
    data = np.loadtxt(data_file, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(probes) + 1:
        raise RuntimeError(f"unexpected sweep data at {corner}")
    return data


def tables(data, device):
    """Rows of (L, VGS, ID, gm/ID, ID/W, fT, gm/gds) for one device type."""
    offset = 1 + len(QUANTITIES) * sum(
        len(LENGTHS[other]) for other in DEVICES[:DEVICES.index(device)])
    vgs = data[:, 0]
    rows = []
    for index, length in enumerate(LENGTHS[device]):
        column = offset + index * len(QUANTITIES)
        drain = np.abs(data[:, column])
        gm = np.abs(data[:, column + 1])
        gds = np.abs(data[:, column + 2])
        cgg = np.abs(data[:, column + 3])
        keep = drain > 1e-12
        with np.errstate(divide="ignore", invalid="ignore"):
            ft = gm / (2 * np.pi * cgg)
            intrinsic = gm / gds
        for k in np.flatnonzero(keep):
            rows.append((length, vgs[k], drain[k], gm[k] / drain[k],
                         drain[k] / WIDTH, ft[k], intrinsic[k]))
    return rows


def write_csv(path, rows):
    header = "l_um,vgs_v,id_a,gm_id_per_v,id_w_a_per_um,ft_hz,gm_gds"
    with open(path, "w") as handle:
        handle.write(header + "\n")
        for row in rows:
            handle.write("%g,%.3f,%.6e,%.4f,%.6e,%.6e,%.4f\n" % row)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--vds", type=float, default=0.9,
                        help="|VDS| of every device in V")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS),
                        choices=list(CORNERS))
    arguments = parser.parse_args()

    os.makedirs(arguments.out, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix="gmid_") as work:
        # two ngspice runs at a time, one thread each
        with ThreadPoolExecutor(max_workers=2) as pool:
            sweeps = dict(zip(arguments.corners, pool.map(
                lambda corner: run_corner(corner, arguments.vds, work),
                arguments.corners)))

    for corner, data in sweeps.items():
        for device in DEVICES:
            path = os.path.join(arguments.out, f"{device}_{corner}.csv")
            write_csv(path, tables(data, device))
            print(path)


if __name__ == "__main__":
    main()
