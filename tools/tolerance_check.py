#!/usr/bin/env python3
"""High times and centre errors at the sign-off's setting, or at a candidate setting, against a reltol 1e-4
reference, point by point."""

import argparse
import math
import re
import sys
from pathlib import Path

from compare_phase import FIGURE

HIGH_BOUND_PCT = 0.05
CENTRE_BOUND_DEG = 0.1
REFERENCE = "reltol 0.0001"
SETTING = re.compile(r"_(reltol|tmax)_([^_]+)")


def figures(log):
    """The point's figures, or the reason that it has none."""
    values = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                return f"{log}: {match.group(1)} = {match.group(2)} is not a number"
            values.setdefault(match.group(1), []).append(value)
    for name, count in (("high_pct", 4), ("iq_centre_err_deg", 1), ("spread_pct", 1)):
        if len(values.get(name, [])) != count:
            return f"{log}: expected {count} values of {name}"
    return values


def cpu_seconds(point):
    """User CPU of every simulation of a point (a command bench's block runs add up)."""
    total, found = 0.0, False
    for log in point.rglob("run.log"):
        for line in log.read_text(errors="replace").splitlines():
            if line.startswith("cpu_s = "):
                total += float(line.split("=")[1])
                found = True
    return total if found else float("nan")


def setting_of(name):
    """The simulator setting that a point's name gives, "" for the sign-off's own."""
    return ", ".join(f"{match.group(1)} {match.group(2)}" for match in SETTING.finditer(name))


def points(folders):
    """Figures and CPU of every point under the folders, keyed by bench and point less its
    setting, with the point's setting."""
    found = {}
    for folder in folders:
        for log in sorted(Path(folder).glob("spec/*/*/*.log")):
            if log.name not in ("post.log", "command.log"):
                continue
            point = log.parent
            key = (point.parent.name, SETTING.sub("", point.name))
            setting = setting_of(point.name)
            if (key, setting) in found:
                raise SystemExit(f"{key[0]} {key[1]} at {setting or 'the sign-off setting'} is run twice")
            found[key, setting] = (figures(log), cpu_seconds(point))
    if not found:
        raise SystemExit(f"no post.log or command.log under {', '.join(folders)}")
    return found


def natural(key):
    """Sort order with sample 2 ahead of sample 10."""
    return [(int(part) if part.isdigit() else 0, part) for part in re.split(r"(\d+)", " ".join(key))]


def row(name, own, reference, digits):
    cells = lambda values: " ".join(f"{value:.{digits}f}" for value in values)
    difference = [a - b for a, b in zip(own, reference)]
    return f"  {name:<18} {cells(own):<32} {cells(reference):<32} {cells(difference)}"


def compared(key, setting, own, reference, misses):
    """Prints one point at one setting beside the reference and adds its misses."""
    label = f"{key[0]} {key[1]}" + (f" at {setting}" if setting else "")
    if reference is None:
        misses.append(f"{label}: not compared, no reference run")
        return
    (mine, cpu), (theirs, reference_cpu) = own, reference
    broken = [values for values in (mine, theirs) if isinstance(values, str)]
    if broken:
        misses += [f"{label}: not compared, {reason}" for reason in broken]
        return
    print(label)
    print(row("high_pct", mine["high_pct"], theirs["high_pct"], 3))
    print(row("iq_centre_err_deg", mine["iq_centre_err_deg"], theirs["iq_centre_err_deg"], 3))
    print(row("spread_pct", mine["spread_pct"], theirs["spread_pct"], 3))
    print(row("cpu_s", [cpu], [reference_cpu], 1))
    for phase, (a, b) in enumerate(zip(mine["high_pct"], theirs["high_pct"])):
        if not abs(a - b) <= HIGH_BOUND_PCT:
            misses.append(f"{label}: lo{phase} high time {a:.3f} against {b:.3f} %")
    a, b = mine["iq_centre_err_deg"][0], theirs["iq_centre_err_deg"][0]
    if not abs(a - b) <= CENTRE_BOUND_DEG:
        misses.append(f"{label}: centre error {a:.3f} against {b:.3f} degrees")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folders", nargs="+", help="signoff sim --out folders, the reference and one or more settings")
    args = parser.parse_args()

    found = points(args.folders)
    keys = sorted({key for key, _ in found}, key=natural)
    misses = []
    print(f"{'':<20} {'setting':<32} {'reltol 1e-4':<32} difference")
    for key in keys:
        reference = found.get((key, REFERENCE))
        settings = sorted(setting for point, setting in found if point == key and setting != REFERENCE)
        if not settings:
            misses.append(f"{key[0]} {key[1]}: not compared, run at the reference setting only")
        for setting in settings:
            compared(key, setting, found[key, setting], reference, misses)
    print(f"bounds: high time within {HIGH_BOUND_PCT} % and centre error within {CENTRE_BOUND_DEG} degree "
          "of the reference")
    for miss in misses:
        print(f"miss: {miss}")
    print(f"tolerance_misses = {len(misses)}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
