"""Per mismatch sample: phase_short and tia_pair on the same draw, and an IRR estimate from them."""

import contextlib
import io
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measurement import MeasurementError, irr_db  # noqa: E402
from measurement.posts import emit, phase  # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def deck_text(name, header, netlist, overrides):
    """The bench's deck with the sample's models and cells in front and its parameters at the end."""
    lines = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()
    # A parent that the sample's netlist already holds (a drawn cell's extraction) is not read again.
    defined = {cell.lower() for cell in re.findall(r"(?im)^\.subckt\s+(\S+)", Path(netlist).read_text())}
    body = []
    for line in lines[1:]:
        own = re.match(r"^\.include\s+ip/(\S+)\.spice\s*$", line)
        if own and own.group(1).lower() in defined:
            continue
        line = re.sub(r"^\.include\s+(ip|benches)/", lambda match: f".include {ROOT}/{match.group(1)}/", line)
        line = line.replace("$ROOT", str(ROOT))
        if line.strip().lower() == ".end":
            continue
        body.append(line)
    tail = [f".param {key}={value}" for key, value in overrides.items()]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body, *tail, ".end", ""])


def simulate(name, header, netlist, folder, overrides):
    folder.mkdir(parents=True, exist_ok=True)
    # The kit's mismatch expressions need the HSPICE-compatible parser, and every run gets one
    # thread, so ngspice reads its start-up file from this folder.
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    (folder / "run.sp").write_text(deck_text(name, header, netlist, overrides))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=environment)
    text = (folder / "run.log").read_text(errors="replace")
    if result.returncode != 0 or re.search(r"(?im)^\s*error|simulation\(s\) aborted|timestep too small", text):
        raise MeasurementError(f"{name}: ngspice failed, see {folder / 'run.log'}")
    return text


def printed(text, names):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise MeasurementError(f"not printed: {', '.join(missing)}")
    return figures


def phase_figures(folder):
    """Run the phase post in-process and keep its figures, repeated names as lists."""
    out = io.StringIO()
    with contextlib.redirect_stdout(out):
        phase(folder)
    figures = {}
    for line in out.getvalue().splitlines():
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


def path_gain(high_pct):
    """Fundamental of a rectangular switching pulse, sin(pi d)/pi, for duty d."""
    return math.sin(math.pi * high_pct / 100) / math.pi


def estimate(high, lo_error_deg, tia_ratio_db, tia_phase_deg):
    """Worst image rejection over both signs of the TIA's errors against the LO chain's."""
    lo_ratio = (path_gain(high[1]) + path_gain(high[3])) / (path_gain(high[0]) + path_gain(high[2]))
    tia_ratio = 10 ** (tia_ratio_db / 20)
    lo_only = irr_db(lo_ratio, lo_error_deg)
    combined = min(irr_db(lo_ratio * tia_ratio ** sign, lo_error_deg + turn * tia_phase_deg)
                   for sign in (1, -1) for turn in (1, -1))
    return lo_only, combined


# The drawn core settles within about 50 ns at tt, but at ss_cold its mismatch sets take up to
# 230 ns, so every other corner runs the whole start-up limit.
SETTLE = {"tt": "110n"}


def main():
    try:
        header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        print(f"{missing} is not set", file=sys.stderr)
        return 2
    folder = Path(folder)
    try:
        simulate("phase_short", header, netlist, folder / "phase_short",
                 {"flo": "9e8", "settle": SETTLE.get(os.environ.get("SIGNOFF_CORNER"), "300n")})
        lo = phase_figures(folder / "phase_short")
        tia = printed(simulate("tia_pair", header, netlist, folder / "tia_pair", {}),
                      ["zt_i_db", "zt_i_deg", "zt_q_db", "zt_q_deg", "zt_ratio_db", "zt_phase_diff_deg"])
        high = lo["high_pct"]
        if len(high) != 4 or len(lo.get("iq_centre_err_deg", [])) != 1:
            raise MeasurementError("phase_short did not give four high times and one centre error")
        for value in high:
            emit("high_pct", value)
        for name in ("iq_centre_err_deg", "settled", "settle_ns"):
            emit(name, lo[name][0])
        for name, value in tia.items():
            emit(name, value)
        lo_only, combined = estimate(high, lo["iq_centre_err_deg"][0], tia["zt_ratio_db"], tia["zt_phase_diff_deg"])
        emit("irr_lo_est_db", lo_only)
        emit("irr_est_db", combined)
    except (MeasurementError, OSError) as error:
        print(f"irr_est failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
