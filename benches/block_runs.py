"""Block simulations for the command benches: decks built from the sample's header and netlist."""

import contextlib
import io
import math
import os
import re
import subprocess
from pathlib import Path

from measurement import MeasurementError

ROOT = Path(__file__).resolve().parents[1]

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
PARAMETER = re.compile(r"(?i)^\.param\s+(.*)$")

# phase_short's start-up window at 0.9 GHz, the whole start-up limit at every corner. tt ran
# 110 ns while its loop settled in about 50 ns, but since the restoring path of 59fcf0e tt
# settles near vc 0.6 V, 0.2 V below the preset, in about 150 ns.
PHASE_SETTLE = "300n"


def phase_settle(corner):
    return PHASE_SETTLE


def deck_parameters(deck):
    """Names that a deck's .param lines define."""
    names = set()
    for line in Path(deck).read_text().splitlines():
        match = PARAMETER.match(line.strip())
        if match:
            names.update(name.lower() for name in re.findall(r"([A-Za-z_]\w*)\s*=", match.group(1)))
    return names


def header_settings(header, names):
    """The values that the sample's header gives to the named parameters (the run's --at
    settings). A deck defines its own after the header, so they must come again at its end."""
    found = {}
    for line in Path(header).read_text().splitlines():
        match = PARAMETER.match(line.strip())
        if match:
            for name, value in re.findall(r"([A-Za-z_]\w*)\s*=\s*(\S+)", match.group(1)):
                if name.lower() in names:
                    found[name.lower()] = value
    return found


def tolerance_setting(header):
    """The run's reltol and maximum step, if it sets them, for every transient block run that it
    makes."""
    return header_settings(header, {"reltol", "tmax"})


def environment():
    """SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR, or a MeasurementError naming the missing one."""
    try:
        return tuple(os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        raise MeasurementError(f"{missing} is not set") from None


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
    """Run one bench deck in its own folder and return the simulator's log."""
    return run_deck(name, deck_text(name, header, netlist, overrides), folder)


def run_deck(name, deck, folder):
    """Run a deck's text in its own folder and return the simulator's log; an error fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # The kit's mismatch expressions need the HSPICE-compatible parser, and every run gets one
    # thread, so ngspice reads its start-up file from this folder.
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    (folder / "run.sp").write_text(deck)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=env)
    text = (folder / "run.log").read_text(errors="replace")
    if result.returncode != 0 or re.search(r"(?im)^\s*error|simulation\(s\) aborted|timestep too small", text):
        raise MeasurementError(f"{name}: ngspice failed, see {folder / 'run.log'}")
    return text


def printed(text, names):
    """The named figures of a log, each a finite number; a missing or garbled one fails."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasurementError(f"{match.group(1)} = {match.group(2)} is not a number") from None
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise MeasurementError(f"not printed: {', '.join(missing)}")
    return figures


def post_figures(post, folder, echo=False):
    """Run a post function in-process and keep its figures, repeated names as lists. With echo,
    its lines are printed as well, as the calling bench's own."""
    out = io.StringIO()
    with contextlib.redirect_stdout(out):
        post(folder)
    figures = {}
    for line in out.getvalue().splitlines():
        if echo:
            print(line)
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures
