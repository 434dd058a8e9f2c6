"""Datasheet plots from a sign-off run (python3 doc/plots/make_plots.py COMMIT RUN_FOLDER)."""

import argparse
import csv
import math
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.ticker import MaxNLocator

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "doc"))
sys.path.insert(0, str(Path(__file__).parent))
from make_results import CORNERS, configuration, netlist_label
from measurement import MeasurementError, duty_series, read_wrdata
from measurement.posts import read_params
import layout_plot

CONFIG = "nextquadmixer"
PHASES = 4
ENABLE_AT = 5e-9
SIZE = (6, 4)
STARTUP_TOP = 50
DPI = 100
COLOURS = dict(zip(CORNERS, ["black", "tab:blue", "tab:red", "tab:cyan", "tab:orange"]))


class PlotError(Exception):
    pass


def corner_supplies():
    supplies = {}
    path = ROOT / "signoff" / f"{CONFIG}.toml"
    while path:
        data = tomllib.loads(path.read_text())
        supplies.update({corner["name"]: float(corner["vdd"]) for corner in data.get("corner", [])})
        path = ROOT / data["include"] if "include" in data else None
    return supplies


def parse_where(where):
    """Corner, parameters and sample number of a values.csv 'where' ("tt flo=7e8", "tt sample 3")."""
    words = where.split()
    if not words:
        raise PlotError("an empty 'where' in values.csv")
    params, sample = {}, None
    rest = words[1:]
    while rest:
        word = rest.pop(0)
        if word == "sample" and rest:
            sample = int(rest.pop(0))
        elif "=" in word:
            name, value = word.split("=", 1)
            params[name] = float(value)
        else:
            raise PlotError(f"cannot read where {where!r}")
    return words[0], params, sample


class Run:
    def __init__(self, folder):
        self.folder = Path(folder)
        path = self.folder / "spec" / "values.csv"
        if not path.is_file():
            raise PlotError(f"no {path}")
        self.records = defaultdict(list)
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            missing = {"row", "where", "value", "unit", "netlist"} - set(reader.fieldnames or [])
            if missing:
                raise PlotError(f"{path} has no column {', '.join(sorted(missing))}")
            for number, record in enumerate(reader, start=2):
                try:
                    value = float(record["value"])
                except (TypeError, ValueError):
                    raise PlotError(f"{path}:{number}: value {record['value']!r} is not a number") from None
                self.records[record["row"]].append((record["where"], value, record["netlist"]))
        self.rows = configuration(CONFIG)[0]
        self.supplies = corner_supplies()

    def values(self, row):
        """Values of a row grouped by where, in file order, at each corner's own supply.

        A design run with --at vdd= also holds the crossed supplies under the same rows, and
        these are left out so that every plot shows the corners as they are defined."""
        if not self.records.get(row):
            raise PlotError(f"row {row} is not in {self.folder / 'spec' / 'values.csv'}")
        grouped = defaultdict(list)
        for where, value, _ in self.records[row]:
            corner, params, _ = parse_where(where)
            own = self.supplies.get(corner)
            if "vdd" in params and own is not None and not math.isclose(params["vdd"], own):
                continue
            grouped[where].append(value)
        return grouped

    def label(self, *rows):
        labels = set()
        for row in rows:
            kinds = {netlist for _, _, netlist in self.records[row]}
            labels.add(netlist_label(CONFIG, row, kinds))
        return ", ".join(sorted(labels))

    def limits(self, row):
        spec = self.rows.get(row)
        if spec is None:
            raise PlotError(f"row {row} is not in signoff/{CONFIG}.toml")
        return spec.get("min"), spec.get("max")

    def corners(self, row):
        return self.rows.get(row, {}).get("corners", CORNERS)

    def point(self, bench, where):
        folder = self.folder / "spec" / bench / where.replace(" ", "_").replace("=", "_")
        if not folder.is_dir():
            raise PlotError(f"no run folder {folder} for {bench} at {where}")
        return folder


def check_corners(run, row, found, partial):
    missing = [corner for corner in run.corners(row) if corner not in found]
    if missing and not partial:
        raise PlotError(f"row {row} has no value at {', '.join(missing)}")
    for corner in missing:
        print(f"make_plots: row {row} has no value at {corner}, left out", file=sys.stderr)


def post_figure(folder, name, log_name="post.log"):
    log = folder / log_name
    if not log.is_file():
        raise PlotError(f"no {log}")
    values = []
    for line in log.read_text().splitlines():
        fields = line.split("=")
        if len(fields) == 2 and fields[0].strip() == name:
            try:
                values.append(float(fields[1]))
            except ValueError:
                raise PlotError(f"{log}: {line.strip()!r} is not a number") from None
    if not values:
        raise PlotError(f"{log} prints no {name}")
    return values


def bench_flo(run, bench, where, params, file):
    """A point's LO frequency, from its name or else from the parameter file that its deck
    wrote (file may name a subfolder, as the command bench rx_mid keeps its chain run in rx/)."""
    if "flo" in params:
        return params["flo"]
    settings = read_params(run.point(bench, where) / file)
    if "flo" not in settings:
        raise PlotError(f"{run.point(bench, where) / file} has no flo")
    return settings["flo"]


# where each bench's run keeps its deck's parameters
RX_PARAM = {"rx": "rx.param", "rx_mid": "rx/rx.param"}


# data

def gain_data(run, partial):
    curves = defaultdict(list)
    for row, bench in (("gain", "rx"), ("function", "rx_mid")):
        found = set()
        for where, values in run.values(row).items():
            corner, params, _ = parse_where(where)
            flo = bench_flo(run, bench, where, params, RX_PARAM[bench])
            curves[corner].append((flo, min(values), max(values)))
            found.add(corner)
        check_corners(run, row, found, partial)
    return {"curves": curves, "limits": run.limits("gain"), "label": run.label("gain", "function")}


def high_time_data(run, partial):
    points = defaultdict(dict)
    for where, values in run.values("high_time").items():
        corner, params, _ = parse_where(where)
        if len(values) != PHASES:
            raise PlotError(f"row high_time has {len(values)} values at {where}, expected one a phase")
        if "flo" not in params:
            raise PlotError(f"row high_time at {where} names no LO frequency")
        if params["flo"] in points[corner]:
            raise PlotError(f"row high_time holds {corner} at LO {params['flo']:g} Hz twice")
        points[corner][params["flo"]] = values
    check_corners(run, "high_time", points, partial)
    return {"points": points, "limits": run.limits("high_time"), "label": run.label("high_time")}


def irr_data(run, partial, row):
    samples = defaultdict(list)
    for where, values in run.values(row).items():
        corner, _, sample = parse_where(where)
        if sample is None:
            raise PlotError(f"row {row} at {where} is not a mismatch sample")
        samples[corner] += [(sample, value) for value in values]
    check_corners(run, row, samples, partial)
    return {"samples": samples, "row": row, "limits": run.limits(row), "label": run.label(row)}


def s11_data(run, partial):
    curves = defaultdict(list)
    for where, values in run.values("s11").items():
        corner, params, _ = parse_where(where)
        curves[corner] += [(bench_flo(run, "rx", where, params, "rx.param"), value) for value in values]
    check_corners(run, "s11", curves, partial)

    # rx_mid has no S11 row at the five corners, so its 0.9 GHz point is read from the command's
    # output in each run folder of the function row
    rows = ["s11"]
    if run.records.get("function"):
        rows.append("function")
        for where in run.values("function"):
            corner, params, _ = parse_where(where)
            flo = bench_flo(run, "rx_mid", where, params, RX_PARAM["rx_mid"])
            curves[corner] += [(flo, value) for value in post_figure(run.point("rx_mid", where), "s11_db",
                                                                     "command.log")]
    return {"curves": curves, "limits": run.limits("s11"), "label": run.label(*rows)}


def startup_data(run, corner, flo):
    chosen = []
    for where, values in run.values("startup").items():
        here, params, _ = parse_where(where)
        if here == corner and math.isclose(params.get("flo", 0.0), flo, rel_tol=1e-6):
            chosen.append((where, values))
    if len(chosen) != 1:
        raise PlotError(f"row startup has {len(chosen)} points at {corner} and LO {flo:g} Hz, expected one")
    where, (settle_ns, *_) = chosen[0]

    folder = run.point("rx", where)
    settings = read_params(folder / "rx.param")
    for name in ("flo", "vdd", "tstop"):
        if name not in settings:
            raise PlotError(f"{folder / 'rx.param'} has no {name}")
    if not math.isclose(settings["flo"], flo, rel_tol=1e-6):
        raise PlotError(f"{folder / 'rx.param'} holds flo {settings['flo']:g}, not {flo:g}")
    enable = settings.get("enable", ENABLE_AT)
    names = [f"v(xdut.lo{k})" for k in range(PHASES)]
    waves = read_wrdata(folder / "gates.dat", required=names)
    series = [duty_series(waves.time, waves[name], settings["vdd"] / 2, 1 / flo, enable, settings["tstop"])
              for name in names]
    return {"series": series, "enable": enable, "settle_ns": settle_ns, "corner": corner, "flo": flo,
            "limits": run.limits("high_time"), "label": run.label("startup")}


# drawing

def caption(axes, title, label, commit):
    axes.set_title(f"{title}\n{label}, sign-off run at {commit}", fontsize=9)


def limit_lines(axes, limits):
    for limit in limits:
        if limit is not None:
            axes.axhline(limit, color="0.5", linestyle="--", linewidth=1)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def draw_gain(data, commit, path):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        points = sorted(data["curves"].get(corner, []))
        if not points:
            continue
        ghz = [flo / 1e9 for flo, _, _ in points]
        lows = [low for _, low, _ in points]
        highs = [high for _, _, high in points]
        middles = [(low + high) / 2 for low, high in zip(lows, highs)]
        axes.plot(ghz, middles, "o-", color=COLOURS[corner], label=corner)
        axes.vlines(ghz, lows, highs, color=COLOURS[corner])
    limit_lines(axes, data["limits"])
    axes.set_xlabel("LO frequency (GHz)")
    axes.set_ylabel("conversion gain, I and Q (dB)")
    axes.legend(fontsize=8, ncol=5)
    caption(axes, "Conversion gain, 5 MHz IF", data["label"], commit)
    save(figure, path)


def draw_high_time(data, commit, path):
    figure, axes = plt.subplots(figsize=SIZE)
    corners = [corner for corner in CORNERS if corner in data["points"]]
    frequencies = sorted({flo for points in data["points"].values() for flo in points})
    width = 0.6 / max(1, len(frequencies))
    markers = ["o", "s", "^", "v"]
    labelled = set()
    for position, corner in enumerate(corners):
        for index, flo in enumerate(frequencies):
            values = data["points"][corner].get(flo)
            if values is None:
                continue
            x = position - 0.3 + width * (index + 0.5)
            for phase, value in enumerate(values):
                label = None if phase in labelled else f"lo{phase}"
                labelled.add(phase)
                axes.plot(x, value, markers[phase], color=f"C{phase}", label=label)
    limit_lines(axes, data["limits"])
    axes.set_xticks(range(len(corners)), corners)
    axes.set_ylabel("high time at half supply (% of LO period)")
    ends = " and ".join(f"{flo / 1e9:.2f}" for flo in frequencies)
    axes.set_xlabel(f"corner, LO {ends} GHz left to right")
    axes.legend(fontsize=8, ncol=4)
    caption(axes, "High time of each phase", data["label"], commit)
    save(figure, path)


def draw_irr(data, commit, path):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        points = sorted(data["samples"].get(corner, []))
        if points:
            sets, values = zip(*points)
            axes.plot(sets, values, "o", color=COLOURS[corner], label=corner)
    limit_lines(axes, data["limits"])
    axes.xaxis.set_major_locator(MaxNLocator(integer=True))
    axes.set_xlabel("mismatch set")
    axes.set_ylabel("image rejection (dB)")
    axes.legend(fontsize=8)
    title = "IRR at LO 0.9 GHz" if data["row"] == "irr" else f"IRR at LO 0.9 GHz ({data['row']})"
    caption(axes, title, data["label"], commit)
    save(figure, path)


def draw_s11(data, commit, path):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        points = sorted(data["curves"].get(corner, []))
        if points:
            frequencies, values = zip(*points)
            ghz = [flo / 1e9 for flo in frequencies]
            axes.plot(ghz, values, "o-", color=COLOURS[corner], label=corner)
    limit_lines(axes, data["limits"])
    axes.set_xlabel("LO frequency (GHz), tone 5 MHz above")
    axes.set_ylabel("S11 (dB)")
    axes.legend(fontsize=8, ncol=5)
    caption(axes, "Input reflection, 50 ohm source, 1 pF pad", data["label"], commit)
    save(figure, path)


def draw_startup(data, commit, path):
    figure, axes = plt.subplots(figsize=SIZE)
    for phase, series in enumerate(data["series"]):
        times = [1e9 * (rise - data["enable"]) for rise, _ in series]
        duties = [duty for _, duty in series]
        axes.plot(times, duties, ".-", markersize=3, linewidth=0.8, color=f"C{phase}", label=f"lo{phase}")

        # The first pulses after en can be far wider than the LO period (two gates high
        # together), which would squash the settling, so they are pinned to the top edge.
        over = [(time, duty) for time, duty in zip(times, duties) if duty > STARTUP_TOP]
        for time, duty in over:
            axes.plot(time, STARTUP_TOP, "^", color=f"C{phase}", clip_on=False)
            axes.annotate(f"{duty:.0f} %", (time, STARTUP_TOP), textcoords="offset points",
                          xytext=(4, -10), fontsize=7, color=f"C{phase}")
    axes.set_ylim(0, STARTUP_TOP)
    axes.axhspan(*data["limits"], color="0.9", zorder=0)
    axes.axvline(data["settle_ns"], color="0.3", linestyle=":", label=f"start-up {data['settle_ns']:.0f} ns")
    axes.set_xlabel("time after en rises (ns)")
    axes.set_ylabel("high time (% of LO period)")
    axes.legend(fontsize=8, ncol=5, loc="lower right")
    title = f"Duty loop start-up, {data['corner']}, LO {data['flo'] / 1e9:.2f} GHz"
    caption(axes, title, data["label"], commit)
    save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("commit", help="commit of the sign-off run, for the captions")
    parser.add_argument("run", help="run folder of signoff/nextquadmixer.toml (build/signoff/nextquadmixer)")
    parser.add_argument("--gds", default=ROOT / "build/gds/lo_core.gds", type=Path)
    parser.add_argument("--out", default=Path(__file__).parent, type=Path)
    parser.add_argument("--startup-corner", default="ss_cold")
    parser.add_argument("--startup-flo", default=9.6e8, type=float)
    parser.add_argument("--irr-row", default="irr")
    parser.add_argument("--partial", action="store_true", help="allow corners without values (design runs)")
    args = parser.parse_args(argv)

    # every input is read before the first plot is written
    try:
        run = Run(args.run)
        plots = [
            (draw_gain, gain_data(run, args.partial), "gain.png"),
            (draw_high_time, high_time_data(run, args.partial), "high_time.png"),
            (draw_irr, irr_data(run, args.partial, args.irr_row), "irr.png"),
            (draw_s11, s11_data(run, args.partial), "s11.png"),
            (draw_startup, startup_data(run, args.startup_corner, args.startup_flo), "startup.png"),
        ]
        layout_plot.top_cell(args.gds)
    except (PlotError, MeasurementError, LookupError) as error:
        sys.exit(f"make_plots: {error}")

    args.out.mkdir(parents=True, exist_ok=True)
    for draw, data, name in plots:
        draw(data, args.commit, args.out / name)
    layout_plot.draw(args.gds, args.out / "lo_core_layout.png", f"layout at {args.commit}")


if __name__ == "__main__":
    main()
