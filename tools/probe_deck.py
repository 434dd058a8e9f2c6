#!/usr/bin/env python3
"""Probe copy of a phase_short run folder from signoff sim, with the path and clock nodes saved."""

import argparse
import re
import shutil
from pathlib import Path

DUTY_LOOP = "xdcc lo0 lo1 lo2 lo3 ibias_dcc en vc0 vc1 vc2 vc3 vdd vss dcc"
PULSE_SOURCE = re.compile(r"^vlo losrc lobase pulse\(.*\)$", re.M)


def probe_nodes():
    nodes = ["ck", "ckb", "i", "q", "ib", "qb"]
    nodes += [f"xclkbuf_{name}" for name in ("in", "n1", "n2", "n3", "a1", "b0", "vctl", "avp", "avn")]
    for path in range(4):
        nodes += [f"xphasegen_xpath{path}_{name}" for name in ("nd", "nm", "x", "fe", "mu", "s1", "s2", "y", "gp", "gd")]
    nodes += ["xphasegen_vref", "xphasegen_vbias"]
    return [f"v(xdut.xlo.{node})" for node in nodes]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="a phase_short point folder that holds run.sp and cells.spice")
    parser.add_argument("probe", type=Path, help="new folder for the copy")
    parser.add_argument("--spiceinit", type=Path, required=True, help="signoff's start-up file (its spice/.spiceinit)")
    parser.add_argument("--vc", help="four forced control voltages, comma-separated, in place of dcc's outputs")
    parser.add_argument("--smooth-clock", action="store_true",
                        help="a breakpoint-free 2xLO, 0.5 + 0.5 tanh(5 sin) of lo_amp, in place of the PULSE")
    parser.add_argument("overrides", nargs="*", help="NAME=VALUE parameters put at the deck's end")
    args = parser.parse_intermixed_args()

    args.probe.mkdir(parents=True, exist_ok=True)
    shutil.copy(args.run / "cells.spice", args.probe / "cells.spice")
    shutil.copy(args.spiceinit, args.probe / ".spiceinit")
    text = (args.run / "run.sp").read_text()

    # open loop
    if args.vc:
        controls = args.vc.split(",")
        if DUTY_LOOP not in text or len(controls) != 4:
            raise SystemExit("needs phase_short's dcc line and four control voltages")
        forced = "".join(f"vforce{k} vc{k} vss {value}\n" for k, value in enumerate(controls))
        text = text.replace(DUTY_LOOP, DUTY_LOOP.replace("vc0 vc1 vc2 vc3", "vx0 vx1 vx2 vx3") + "\n" + forced)

    # clock source
    if args.smooth_clock:
        if not PULSE_SOURCE.search(text):
            raise SystemExit("no PULSE 2xLO source in the deck")
        text = PULSE_SOURCE.sub("blo losrc lobase v = {lo_amp}*(0.5+0.5*tanh(5*sin(2*pi*2*{flo}*time)))", text)

    # saved nodes
    vectors = " ".join(probe_nodes())
    if ".options klu" not in text or "wrdata phase.dat" not in text:
        raise SystemExit("not a phase_short deck")
    text = text.replace(".options klu", f".save {vectors}\n.options klu", 1)
    text = text.replace("wrdata phase.dat", f"wrdata probe.dat {vectors}\nwrdata phase.dat", 1)

    # A .param after the deck's own takes effect, as signoff's --at does.
    body = text.rstrip()
    if not body.endswith(".end"):
        raise SystemExit("the deck does not end with .end")
    settings = "".join(f".param {item}\n" for item in args.overrides)
    (args.probe / "run.sp").write_text(body[:-4] + settings + ".end\n")


if __name__ == "__main__":
    main()
