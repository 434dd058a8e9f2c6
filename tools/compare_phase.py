"""phase_short against the whole-chain phase bench, point by point, from two signoff sim folders."""

import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def figures(post_log):
    values = {}
    for line in post_log.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            values.setdefault(match.group(1), []).append(float(match.group(2)))
    return values


def points(folder):
    """Figures of every point under a folder, keyed by the point's name less its tstop, which
    the whole-chain run sets to match phase_short's window."""
    found = {re.sub(r"_tstop_[^_]+", "", path.parent.name): figures(path)
             for path in sorted(Path(folder).rglob("post.log"))}
    if not found:
        raise SystemExit(f"no post.log under {folder}")
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("short")
    parser.add_argument("chain")
    parser.add_argument("--high-pct", type=float, default=0.1)
    parser.add_argument("--settle-ns", type=float, default=20.0)
    args = parser.parse_args()

    short = points(args.short)
    chain = points(args.chain)
    missing = sorted(set(short) ^ set(chain))
    if missing:
        print(f"points run on one bench only: {', '.join(missing)}", file=sys.stderr)
        return 1

    misses = 0
    for point in sorted(short):
        a, b = short[point], chain[point]
        if len(a.get("high_pct", [])) != 4 or len(b.get("high_pct", [])) != 4:
            print(f"{point}: four high times expected on each bench", file=sys.stderr)
            return 1
        high = max(abs(x - y) for x, y in zip(a["high_pct"], b["high_pct"]))
        settle = abs(a["settle_ns"][0] - b["settle_ns"][0])
        ok = high <= args.high_pct and settle <= args.settle_ns
        misses += not ok
        print(f"{point}: high_pct short {' '.join(f'{x:.3f}' for x in a['high_pct'])}"
              f" chain {' '.join(f'{x:.3f}' for x in b['high_pct'])}"
              f" worst difference {high:.3f} %; settle_ns {a['settle_ns'][0]:.1f} against"
              f" {b['settle_ns'][0]:.1f}; {'within' if ok else 'outside'}")
    print(f"short_vs_chain_misses = {misses}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
