#!/usr/bin/env python3
"""Width change over window change of each phase, from window_step runs with the servo held and stepped."""

import argparse
import re
import sys
from pathlib import Path

from compare_phase import figures as printed

RATIO_BOUND = 1.2
PEAK_BOUND = 98.0
BEYOND_BOUND_MV = 100.0


def figures(post_log):
    values = printed(Path(post_log))
    for name in ("window_pct", "width_pct", "delay_ps", "x_peak_pct", "beyond_rail_mv"):
        if len(values.get(name, [])) != 4:
            raise SystemExit(f"{post_log}: expected four values of {name}")
    return values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folders", nargs="+", help="window_step runs of one corner (signoff sim --out)")
    args = parser.parse_args()
    runs, ends = {}, {}
    logs = [log for folder in args.folders for log in sorted(Path(folder).glob("spec/window_step/*/post.log"))]
    for log in logs:
        step = re.search(r"vstep_(-?[0-9.]+)", log.parent.name)
        flo = re.search(r"flo_([0-9.e+]+)", log.parent.name)
        vcs = "_".join(re.findall(r"(vc(?:all|s[0-3])_[0-9.]+)", log.parent.name))
        key = (flo.group(1) if flo else "", vcs)
        if step:
            runs.setdefault(key, {})[float(step.group(1))] = figures(log)
        else:
            # a trim end may leave no whole pulse, which is a figure of its own
            try:
                ends[key] = figures(log)
            except SystemExit as error:
                ends[key] = str(error)
    if not runs:
        raise SystemExit(f"no window_step runs under {', '.join(args.folders)}")
    failed = False
    for (flo, vcs), steps in sorted(runs.items()):
        if len(steps) < 2:
            raise SystemExit(f"flo {flo} {vcs}: two servo steps at least are needed")
        low, high = steps[min(steps)], steps[max(steps)]
        nodes = sorted(name for name in high if name.endswith("_peak_pct"))
        print(f"flo {flo} {vcs or 'vc as set'}, servo stepped by {min(steps):+g} and {max(steps):+g} V")
        print("phase  window_lo  window_hi  width_lo  width_hi  ratio  delay_shift_ps  beyond_mv  " +
              "  ".join(n.replace("_peak_pct", "") + "_peak" for n in nodes))
        for k in range(4):
            dwin = high["window_pct"][k] - low["window_pct"][k]
            dwid = high["width_pct"][k] - low["width_pct"][k]
            ratio = dwid / dwin if abs(dwin) > 1e-3 else float("nan")
            shift = high["delay_ps"][k] - low["delay_ps"][k]
            peaks = [min(d[n][k] for d in steps.values()) for n in nodes]
            beyond = max(d["beyond_rail_mv"][k] for d in steps.values())
            misses = [what for what, miss in (("ratio", not abs(ratio) <= RATIO_BOUND),
                                              ("rail", min(peaks) < PEAK_BOUND),
                                              ("beyond", beyond > BEYOND_BOUND_MV)) if miss]
            failed |= bool(misses)
            print(f"lo{k}    {low['window_pct'][k]:9.3f}  {high['window_pct'][k]:9.3f}  "
                  f"{low['width_pct'][k]:8.3f}  {high['width_pct'][k]:8.3f}  {ratio:5.2f}  "
                  f"{shift:14.2f}  {beyond:9.1f}  " + "  ".join(f"{p:6.1f}" for p in peaks) + ("  misses " + ", ".join(misses) if misses else ""))
    for (flo, vcs), one in sorted(ends.items()):
        if isinstance(one, str):
            print(f"flo {flo} vc {vcs}: no widths ({one})")
            continue
        print(f"flo {flo} vc {vcs}: widths " + "  ".join(f"{w:.3f}" for w in one["width_pct"]) + " %")
    print(f"bounds: ratio within {RATIO_BOUND}, every node within {100 - PEAK_BOUND:.0f} % of its rail, "
          f"none more than {BEYOND_BOUND_MV:.0f} mV beyond a rail")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
