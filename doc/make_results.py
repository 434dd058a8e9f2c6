"""Writes doc/results.rst and doc/datasheet_table.rst from the spec/values.csv of sign-off runs.

python3 doc/make_results.py COMMIT build/signoff/nextquadmixer build/signoff/lo_core
python3 doc/make_results.py --readme build/signoff/nextquadmixer build/signoff/lo_core prints the README's table"""

import csv
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
ROWS = [
    ("nextquadmixer", "function_tt", "Gain at LO 0.9 GHz, tt", "dB"),
    ("nextquadmixer", "function", "Gain at LO 0.9 GHz", "dB"),
    ("nextquadmixer", "gain", "Gain, LO 0.7 and 0.96 GHz", "dB"),
    ("nextquadmixer", "s11", "S11, LO 0.7 and 0.96 GHz", "dB"),
    ("nextquadmixer", "power", "Supply power, LO 0.96 GHz", "mW"),
    ("nextquadmixer", "high_time", "High time of each phase", "%"),
    ("lo_core", "high_time", "High time of each phase, drawn core", "%"),
    ("nextquadmixer", "startup", "Start-up from en", "ns"),
    ("nextquadmixer", "offset", "Output offset, worst of 20", "mV"),
    ("nextquadmixer", "tia_pm", "TIA loop phase margin", "deg"),
    ("nextquadmixer", "tia_cm_pm", "TIA CMFB phase margin", "deg"),
    ("nextquadmixer", "bias_start", "Reference current after ramp", "uA"),
    ("nextquadmixer", "irr", "IRR at 0.9 GHz, model, worst of 20", "dB"),
    ("nextquadmixer", "model_gain", "Model gain against transistors", "dB"),
    ("nextquadmixer", "iip3", "Out-of-band IIP3 (stretch)", "dBm"),
    ("nextquadmixer", "nf", "DSB noise figure, estimate (stretch)", "dB"),
    ("nextquadmixer", "model_ideal_gain", "Model gain, ideal phases (own row)", "dB"),
    ("nextquadmixer", "gain_ss_cold_1v98", "Gain at 0.9 GHz, ss, 1.98 V, -40 C (own row)", "dB"),
    ("nextquadmixer", "gain_ff_hot_1v62", "Gain at 0.9 GHz, ff, 1.62 V, 85 C (own row)", "dB"),
    ("nextquadmixer", "s11_ss_cold_1v98", "S11 at 0.9 GHz, ss, 1.98 V, -40 C (own row)", "dB"),
    ("nextquadmixer", "s11_ff_hot_1v62", "S11 at 0.9 GHz, ff, 1.62 V, 85 C (own row)", "dB"),
    ("nextquadmixer", "high_time_ss_cold_1v98", "High time at 0.96 GHz, ss, 1.98 V, -40 C (own row)", "%"),
    ("nextquadmixer", "high_time_ff_hot_1v62", "High time at 0.96 GHz, ff, 1.62 V, 85 C (own row)", "%"),
    ("nextquadmixer", "dcc_ota_gain", "Duty-loop OTA gain at vc = 1.105 V (own row)", "dB"),
    ("nextquadmixer", "dcc_ota_gain_tt", "Duty-loop OTA gain, settled vc at tt (own row)", "dB"),
    ("nextquadmixer", "dcc_ota_gain_ss_cold", "Duty-loop OTA gain, settled vc at ss_cold (own row)", "dB"),
    ("nextquadmixer", "dcc_ota_gain_ss_hot", "Duty-loop OTA gain, settled vc at ss_hot (own row)", "dB"),
    ("nextquadmixer", "dcc_ota_gain_ff_cold", "Duty-loop OTA gain, settled vc at ff_cold (own row)", "dB"),
    ("nextquadmixer", "dcc_ota_gain_ff_hot", "Duty-loop OTA gain, settled vc at ff_hot (own row)", "dB"),
    ("nextquadmixer", "gate_overlap", "Adjacent gates above half supply together (own row)", "ps"),
    ("nextquadmixer", "gate_spread", "Spread of single high times (own row)", "%"),
    ("nextquadmixer", "toggle_overlap", "Adjacent gates together after an en toggle, ss_cold (own row)", "ps"),
    ("nextquadmixer", "loop_release", "Duty loop's release after en (own row)", "ns"),
    ("nextquadmixer", "centre_error", "I/Q pulse centre error, LO 0.7 and 0.96 GHz (own row)", "deg"),
    ("nextquadmixer", "range_small_ss_cold_high_time", "High time, 0.8 V square and sine 2xLO, ss_cold (own row)", "%"),
    ("nextquadmixer", "range_small_ss_cold_centre_error", "Centre error, 0.8 V square and sine 2xLO, ss_cold (own row)", "deg"),
    ("nextquadmixer", "range_large_ss_hot_high_time", "High time, 1.8 Vpp sine 2xLO, ss_hot (own row)", "%"),
    ("nextquadmixer", "range_large_ss_hot_centre_error", "Centre error, 1.8 Vpp sine 2xLO, ss_hot (own row)", "deg"),
    ("nextquadmixer", "range_duty_high_time", "High time, 48 and 52 % 2xLO (own row)", "%"),
    ("nextquadmixer", "range_duty_centre_error", "Centre error, 48 and 52 % 2xLO (own row)", "deg"),
    ("nextquadmixer", "tia_recovery", "TIA recovery from VDD (own row)", "ns"),
    ("nextquadmixer", "mismatch_high_time", "High time, 20 mismatch sets (own row)", "%"),
    ("nextquadmixer", "mismatch_centre_error", "I/Q centre error, 20 sets (own row)", "deg"),
    ("nextquadmixer", "mismatch_tia_ratio", "TIA I/Q ratio, 20 sets (own row)", "dB"),
    ("nextquadmixer", "mismatch_tia_phase", "TIA I/Q phase, 20 sets (own row)", "deg"),
]
DRAWN = "lo_core extracted, other blocks schematic"
# rows whose figure comes from the model, whatever netlists its block simulations ran on
MODEL_ROWS = {
    "irr": "model",
    "model_gain": "model against transistors",
    "nf": "estimate, model and TIA .noise",
    "model_ideal_gain": "model",
    "mismatch_tia_ratio": "schematic (tia_pair)",
    "mismatch_tia_phase": "schematic (tia_pair)",
}


def configuration(name):
    """Rows, benches and limits of one configuration and the locked file that it includes."""
    rows, benches = {}, {}
    path = ROOT / "signoff" / f"{name}.toml"
    while path:
        data = tomllib.loads(path.read_text())
        rows.update({row["name"]: row for row in data.get("spec", [])})
        benches.update({bench["name"]: bench for bench in data.get("bench", [])})
        path = ROOT / data["include"] if "include" in data else None
    return rows, benches


def holds_core(bench):
    """Whether a bench simulates the drawn core: its deck includes lo_core or the top level,
    or its command names lo_core among its cells."""
    if "deck" in bench:
        deck = (ROOT / bench["deck"]).read_text()
        return bool(re.search(r"(?im)^\.include\s+ip/(lo_core|nqm_rx)\.spice", deck))
    cells = bench.get("cell", [])
    return "lo_core" in ([cells] if isinstance(cells, str) else cells)


def netlist_label(name, row, kinds):
    if row in MODEL_ROWS:
        return MODEL_ROWS[row]
    rows, benches = configuration(name)
    bench = benches.get(rows[row]["figure"].split(".")[0], {})
    # signoff calls a run schematic while any cell on its bench is one
    if holds_core(bench):
        return DRAWN
    return ", ".join(sorted(kinds))


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f"at least {row['min']:g}"
    return f"at most {row['max']:g}"


def span(values):
    low, high = min(values), max(values)
    return f"{low:.4g}" if abs(high - low) < 1e-9 * max(1.0, abs(low)) else f"{low:.4g} to {high:.4g}"


def read_where(folder):
    """Each row's values with where they came from, for the README's least and greatest."""
    path = Path(folder) / "spec" / "values.csv"
    found = defaultdict(list)
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            found[record["row"]].append((float(record["value"]), record["where"]))
    return found


def statuses(folder):
    """Each spec item's status and pending reason from the run's report.json."""
    import json
    report = json.loads((Path(folder) / "report.json").read_text())
    items = report["checks"].get("spec", {}).get("items", [])
    return {item["name"]: (item["status"], item.get("pending")) for item in items}


def readme(folders):
    """The README's results table, in Markdown, printed for pasting."""
    lines = ["| Row (limit) | Least | Greatest | Netlist | Status |", "|---|---|---|---|---|"]
    for folder in folders:
        config = Path(folder).name
        where, state = read_where(folder), statuses(folder)
        rows = configuration(config)[0]
        kinds = read(folder)[1]
        for name, title, unit in [(row, title, unit) for owner, row, title, unit in ROWS if owner == config]:
            if name not in where:
                continue
            low, high = min(where[name]), max(where[name])
            status, pending = state.get(name, ("", None))
            label = {"pass": "met", "fail": "missed (pending)" if pending else "missed"}.get(status, status)
            if rows[name].get("stretch"):
                values = [value for value, _ in where[name]]
                inside = all(rows[name].get("min", value) <= value <= rows[name].get("max", value) for value in values)
                label = f"stretch, {'met' if inside else 'missed'}"
            lines.append(f"| {title} ({limit_text(rows[name])} {unit}) | {low[0]:.4g} ({low[1]}) | "
                         f"{high[0]:.4g} ({high[1]}) | {netlist_label(config, name, kinds[name])} | {label} |")
    print("\n".join(lines))


def read(folder):
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise SystemExit(f"no {path}")
    table = defaultdict(lambda: defaultdict(list))
    kinds = defaultdict(set)
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0]
            table[record["row"]][corner].append(float(record["value"]))
            kinds[record["row"]].add(record["netlist"])
    return table, kinds


def results(commit, runs):
    lines = [
        "..",
        f"   Generated by doc/make_results.py from the spec/values.csv of `signoff run` at {commit}.",
        "",
        "Results",
        "=======",
        "",
        "Every figure is from `signoff run` on signoff/nextquadmixer.toml and signoff/lo_core.toml at",
        f"commit {commit}. A cell gives the least and greatest value over its LO ends, phases,",
        "channels and mismatch samples. An empty cell is a corner that the row does not run at,",
        "and the netlist column says whether the row ran on the schematic or the extracted core.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Row",
        "     - Unit",
        "     - Netlist",
    ] + [f"     - {corner}" for corner in CORNERS]
    missing = []
    for config, row, title, unit in ROWS:
        if config not in runs or row not in runs[config][0]:
            missing.append(f"{config}:{row}")
            continue
        table, kinds = runs[config]
        lines += [f"   * - {title}", f"     - {unit}", f"     - {netlist_label(config, row, kinds[row])}"]
        lines += [f"     - {span(table[row][corner]) if table[row][corner] else ''}" for corner in CORNERS]
    if missing:
        lines += ["", f"Rows with no figure in this run: {', '.join(missing)}."]
    return lines


def status_text(row, limits, values, state):
    if limits.get("stretch"):
        inside = all(limits.get("min", value) <= value <= limits.get("max", value) for value in values)
        return f"stretch, {'met' if inside else 'missed'}"
    return {"pass": "met", "fail": "missed"}.get(state.get(row, ("",))[0], "not judged")


def datasheet(commit, runs, folders):
    """Least, typical (tt) and greatest of each row over the corners, beside its limit."""
    states = {Path(folder).name: statuses(folder) for folder in folders}
    lines = [
        "..",
        f"   Generated by doc/make_results.py from the spec/values.csv of `signoff run` at {commit}.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Quantity",
        "     - Min",
        "     - Typ (tt)",
        "     - Max",
        "     - Limit",
        "     - Unit",
        "     - Netlist",
        "     - Status",
    ]
    for config, row, title, unit in ROWS:
        if config not in runs or row not in runs[config][0]:
            continue
        table, kinds = runs[config]
        values = [value for corner in table[row].values() for value in corner]
        typical = table[row].get("tt", [])
        limits = configuration(config)[0][row]
        lines += [
            f"   * - {title}",
            f"     - {min(values):.4g}",
            f"     - {span(typical) if typical else ''}",
            f"     - {max(values):.4g}",
            f"     - {limit_text(limits)}",
            f"     - {unit}",
            f"     - {netlist_label(config, row, kinds[row])}",
            f"     - {status_text(row, limits, values, states[config])}",
        ]
    return lines


def main(commit, folders):
    runs = {Path(folder).name: read(folder) for folder in folders}
    here = Path(__file__).parent
    (here / "results.rst").write_text("\n".join(results(commit, runs)) + "\n")
    (here / "datasheet_table.rst").write_text("\n".join(datasheet(commit, runs, folders)) + "\n")


if __name__ == "__main__":
    if len(sys.argv) >= 3 and sys.argv[1] == "--readme":
        readme(sys.argv[2:])
    elif len(sys.argv) < 3:
        sys.exit(__doc__)
    else:
        main(sys.argv[1], sys.argv[2:])
