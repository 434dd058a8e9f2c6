"""Area estimate of the IP from its schematics and the drawn core (python3 doc/area_estimate.py)."""

import re
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ["rfin", "tia", "dcc", "bias"]
COUNT = {"rfin": 1, "tia": 2, "dcc": 1, "bias": 1}


def subcircuits():
    cells, name = {}, None
    for path in sorted((ROOT / "ip").glob("*.spice")):
        for line in path.read_text().splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                name = words[1]
                cells[name] = []
            elif keyword == ".ends":
                name = None
            elif name and keyword.startswith("x"):
                cells[name].append(words)
    return cells


def areas(cells, name):
    """MIM plate, transistor gate and poly resistor body area of one subcircuit, in um2."""
    mim = gate = resistor = 0.0
    for words in cells[name]:
        model = [word for word in words if "=" not in word][-1]
        params = dict(word.split("=", 1) for word in words if "=" in word)
        size = float(params.get("w", 0)) * float(params.get("l", 0))
        size *= float(params.get("m", 1)) * float(params.get("mult", 1))
        if "cap_mim" in model:
            mim += size
        elif "fet_01v8" in model:
            gate += size
        elif "res_" in model:
            resistor += size
        elif model in cells:
            inner = areas(cells, model)
            mim, gate, resistor = mim + inner[0], gate + inner[1], resistor + inner[2]
        else:
            sys.exit(f"{name}: unknown model {model}")
    return mim, gate, resistor


def main():
    gds = ROOT / "build/gds/lo_core.gds"
    if not gds.is_file():
        sys.exit(f"no {gds} (make gds)")
    top = next(cell for cell in gdstk.read_gds(str(gds)).top_level() if cell.name == "lo_core")
    (x0, y0), (x1, y1) = top.bounding_box()
    drawn = (x1 - x0) * (y1 - y0)

    cells = subcircuits()
    core = areas(cells, "lo_core")
    # The drawn core's transistors and resistors, placed and wired, take this many times their
    # gate and body area beside its MIM plates, and the other blocks are assumed to draw alike.
    density = (drawn - core[0]) / (core[1] + core[2])
    print(f"lo_core drawn {x1 - x0:.1f} x {y1 - y0:.1f} um = {drawn:.0f} um2, "
          f"mim {core[0]:.0f}, gate {core[1]:.0f}, resistor {core[2]:.0f} um2, density {density:.1f}")

    total_mim = total_devices = 0.0
    for block in BLOCKS:
        mim, gate, resistor = (COUNT[block] * value for value in areas(cells, block))
        devices = density * (gate + resistor)
        total_mim += mim
        total_devices += devices
        print(f"{block} x{COUNT[block]}: mim {mim:.0f}, gate {gate:.0f}, resistor {resistor:.0f}, "
              f"placed devices {devices:.0f} um2")
    placed = drawn + total_mim + total_devices
    print(f"mim {total_mim:.0f} um2, other devices {total_devices:.0f} um2, "
          f"estimate {placed:.0f} um2 before the routing between blocks")


if __name__ == "__main__":
    main()
