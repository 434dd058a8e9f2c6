#!/usr/bin/env python3
"""Inverter and latch delay tables for the LO path.

Every corner is one ngspice run that holds all the test circuits side by side, so the
kit's model files are read once per corner. The inverter table gives FO1 and FO4 delay and
the switching input capacitance against size, P/N ratio and stack. The latch table runs the
divider itself (two pass-gate latches in a ring, as in ip/div2.spice) at the top 2xLO
frequency, clocked through drivers like clkbuf's and loaded like phasegen's inputs, and
gives clock-to-Q of the master and the slave against a size scale.
"""

import argparse
import csv
import os
import re
import subprocess
import sys
import tempfile
import time

import numpy as np

CORNERS = {
    "tt": dict(fet="tt", res="nom", cap="nom", rescap="res_typical__cap_typical", vdd=1.8, temp=27),
    "ss_cold": dict(fet="ss", res="high", cap="high", rescap="res_high__cap_high", vdd=1.62, temp=-40),
    "ff_hot": dict(fet="ff", res="low", cap="low", rescap="res_low__cap_low", vdd=1.98, temp=85),
}

# Inverter sweep, NMOS widths in um and PMOS/NMOS width ratios; the NAND2 uses ratio 2
INVERTER_SIZES = [0.42, 0.84, 1.68, 3.36]
RATIOS = [2, 3]
STACKS = [1, 2]
FANOUTS = [1, 4]

# Latch sweep. Scale 1.0 is ip/div2.spice: inverters 2 / 4 um, data gates 1.5 / 2 um,
# keeper gates 1 / 1 um (NMOS / PMOS).
LATCH_SCALES = [0.5, 1.0, 1.5]
LATCH_BASE = dict(inv_wn=2.0, inv_wp=4.0, data_wn=1.5, data_wp=2.0, keep_wn=1.0, keep_wp=1.0)
LATCH_F2 = 1.92e9
WIRE_FF = 10.0
NAND_INPUTS = 2
CLOCK_WIRE_FF = 6.0
LATCH_START = 0.5e-9
LATCH_STOP = 4.0e-9
LATCH_WINDOW = 2.2e-9

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


def fet(name, d, g, s, b, model, w, l=0.15):
    ad = w * 0.29
    pd = 2 * (w + 0.29)
    return (f"{name} {d} {g} {s} {b} {model} w={w:.3f} l={l} "
            f"ad={ad:.4f} as={ad:.4f} pd={pd:.3f} ps={pd:.3f}")


def header(corner):
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined")
    c = CORNERS[corner]
    lines = [
        f"* delay tables at {corner}",
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
    ]
    for name in (f"continuous/parameters_fet_{c['fet']}.spice",
                 f"continuous/parameters_res_{c['res']}.spice",
                 f"continuous/parameters_cap_{c['cap']}.spice",
                 "continuous/models_global.spice",
                 "continuous/models_fet.spice",
                 "continuous/models_resistors.spice",
                 "continuous/models_capacitors.spice",
                 f"corners/{c['fet']}.spice",
                 f"corners/{c['fet']}/specialized_cells.spice",
                 f"rescap/{c['rescap']}.spice",
                 f"rescap/{c['rescap']}__lin.spice"):
        lines.append(f".include {os.path.join(kit, name)}")
    lines += [f".temp {c['temp']}", f".param vdd={c['vdd']}"]
    return lines


def param_fet(name, d, g, s, b, model, w):
    """MOSFET whose width is a SPICE expression."""
    return (f"{name} {d} {g} {s} {b} {model} w={{{w}}} l=0.15 ad={{0.29*({w})}} as={{0.29*({w})}} "
            f"pd={{2*({w})+0.58}} ps={{2*({w})+0.58}}")


def subcircuits():
    lines = []

    # Inverter with a P/N ratio, and NAND2 with the second input tied high
    lines.append(".subckt gate1 a y vdd vss wn=1 ratio=2")
    lines.append(param_fet("xp", "y", "a", "vdd", "vdd", PFET, "ratio*wn"))
    lines.append(param_fet("xn", "y", "a", "vss", "vss", NFET, "wn"))
    lines.append(".ends gate1")
    lines.append(".subckt gate2 a y vdd vss wn=1 ratio=2")
    lines.append(param_fet("xp", "y", "a", "vdd", "vdd", PFET, "2*wn"))
    lines.append(param_fet("xp2", "y", "vss", "vdd", "vdd", PFET, "2*wn"))
    lines.append(param_fet("xn", "y", "a", "m", "vss", NFET, "2*wn"))
    lines.append(param_fet("xn2", "m", "vdd", "vss", "vss", NFET, "2*wn"))
    lines.append(".ends gate2")

    # Divider ring as in ip/div2.spice, every width scaled by s
    b = LATCH_BASE
    lines.append(".subckt divider ck ckb en i ib q qb vdd vss s=1")
    ring = []
    for tag, clk_n, clk_p, keep_n, keep_p, a, a_b, o, o_b, d, d_b in (
            ("m", "ck", "ckb", "ckb", "ck", "sm", "tm", "i", "ib", "q", "qb"),
            ("s", "ckb", "ck", "ck", "ckb", "ss", "ts", "q", "qb", "ib", "i")):
        ring += [
            (f"x{tag}d1", a, clk_n, d, "vss", NFET, f"s*{b['data_wn']}"),
            (f"x{tag}d2", a, clk_p, d, "vdd", PFET, f"s*{b['data_wp']}"),
            (f"x{tag}d3", a_b, clk_n, d_b, "vss", NFET, f"s*{b['data_wn']}"),
            (f"x{tag}d4", a_b, clk_p, d_b, "vdd", PFET, f"s*{b['data_wp']}"),
            (f"x{tag}k1", a, keep_n, o_b, "vss", NFET, f"s*{b['keep_wn']}"),
            (f"x{tag}k2", a, keep_p, o_b, "vdd", PFET, f"s*{b['keep_wp']}"),
            (f"x{tag}k3", a_b, keep_n, o, "vss", NFET, f"s*{b['keep_wn']}"),
            (f"x{tag}k4", a_b, keep_p, o, "vdd", PFET, f"s*{b['keep_wp']}"),
            (f"x{tag}n1", o, a, "vss", "vss", NFET, f"s*{b['inv_wn']}"),
            (f"x{tag}p1", o, a, "vdd", "vdd", PFET, f"s*{b['inv_wp']}"),
            (f"x{tag}n2", o_b, a_b, "vss", "vss", NFET, f"s*{b['inv_wn']}"),
            (f"x{tag}p2", o_b, a_b, "vdd", "vdd", PFET, f"s*{b['inv_wp']}"),
        ]
    for name, d, g, s, bulk, model, w in ring:
        lines.append(param_fet(name, d, g, s, bulk, model, w))
    lines.append(fet("xenp", "enb", "en", "vdd", "vdd", PFET, 0.84))
    lines.append(fet("xenn", "enb", "en", "vss", "vss", NFET, 0.42))
    lines.append(fet("xrst", "tm", "enb", "vss", "vss", NFET, 1.0))
    for k, node in enumerate(("sm", "ss", "ts"), start=1):
        lines.append(fet(f"xrst{k}", node, "vss", "vss", "vss", NFET, 1.0))
    lines.append(".ends divider")

    # One phasegen NAND input, as a gate load with its own output load
    lines.append(".subckt nandin a vdd vss")
    lines.append(fet("xn", "x", "a", "vss", "vss", NFET, 1.5))
    lines.append(fet("xp", "x", "a", "vdd", "vdd", PFET, 2.0))
    lines.append("cx x vss 3f")
    lines.append(".ends nandin")
    return lines


def testbench(corner):
    vdd = CORNERS[corner]["vdd"]
    period = 1.2e-9
    lines = header(corner) + subcircuits()
    lines += ["vvdd vdd 0 {vdd}",
              f"vin src 0 pulse(0 {{vdd}} 0.5n 60p 60p {period / 2 - 60e-12:.4g} {period:.4g})"]
    meas = []
    probes = []

    # Inverter and NAND2 chains: shaper, device under test, fanout load, and a dummy after
    # the load so that it sees its own fanout too.
    for stack in STACKS:
        for ratio in (RATIOS if stack == 1 else [2]):
            for wn in INVERTER_SIZES:
                for fo in FANOUTS:
                    tag = f"g{stack}_{ratio}_{int(wn * 100)}_{fo}"
                    p = f"wn={wn} ratio={ratio}"
                    lines.append(f"xs1{tag} src s{tag} vdd 0 gate1 {p}")
                    lines.append(f"xs2{tag} s{tag} a{tag} vdd 0 gate1 {p}")
                    lines.append(f"vi{tag} a{tag} ai{tag} 0")
                    lines.append(f"xd{tag} ai{tag} y{tag} vdd 0 gate{stack} {p}")
                    for j in range(fo):
                        lines.append(f"xl{tag}_{j} y{tag} z{tag}_{j} vdd 0 gate{stack} {p}")
                        lines.append(f"xm{tag}_{j} z{tag}_{j} w{tag}_{j} vdd 0 gate{stack} {p}")
                    half = vdd / 2
                    meas.append(f"meas tran hl{tag} trig v(ai{tag}) val={half} rise=2 targ v(y{tag}) val={half} fall=2")
                    meas.append(f"meas tran lh{tag} trig v(ai{tag}) val={half} fall=2 targ v(y{tag}) val={half} rise=2")
                    meas.append(f"meas tran q{tag} integ i(vi{tag}) from={period + 0.4e-9:.4g} to={period + 1.0e-9:.4g}")
                    probes.append(("gate", stack, ratio, wn, fo, tag))

    # Divider rings. The complementary clocks come through two matched driver chains
    # and a cross-coupled pair, as in clkbuf, and en rises with the clock running.
    t2 = 1 / LATCH_F2
    lines.append(f"vck ckx 0 pulse(0 {{vdd}} 0 40p 40p {t2 / 2 - 40e-12:.4g} {t2:.4g})")
    lines.append(f"vckb ckbx 0 pulse({{vdd}} 0 0 40p 40p {t2 / 2 - 40e-12:.4g} {t2:.4g})")
    lines.append(f"ven en 0 pwl(0 0 {LATCH_START:.3g} 0 {LATCH_START + 0.1e-9:.3g} {{vdd}})")
    traces = []
    for scale in LATCH_SCALES:
        tag = f"l{int(scale * 100)}"
        for clock, src in (("ck", "ckx"), ("ckb", "ckbx")):
            lines.append(f"xa{clock}{tag} {src} {clock}a{tag} vdd 0 gate1 wn={1.2 * scale:.3g} ratio=3.5")
            lines.append(f"xb{clock}{tag} {clock}a{tag} {clock}{tag} vdd 0 gate1 wn={3.0 * scale:.3g} ratio=3")
            lines.append(f"cw{clock}{tag} {clock}{tag} 0 {CLOCK_WIRE_FF}f")
        lines.append(f"xxa{tag} ck{tag} ckb{tag} vdd 0 gate1 wn={1.5 * scale:.3g} ratio=3")
        lines.append(f"xxb{tag} ckb{tag} ck{tag} vdd 0 gate1 wn={1.5 * scale:.3g} ratio=3")
        outs = [f"{n}{tag}" for n in ("i", "ib", "q", "qb")]
        lines.append(f"xdiv{tag} ck{tag} ckb{tag} en {' '.join(outs)} vdd 0 divider s={scale}")
        for o in outs:
            for j in range(NAND_INPUTS):
                lines.append(f"xn{j}{o} {o} vdd 0 nandin")
            lines.append(f"cw{o} {o} 0 {WIRE_FF}f")
        traces += [f"v(ck{tag})", f"v(i{tag})", f"v(q{tag})"]
        probes.append(("latch", 0, 0, scale, 0, tag))

    data = "latch_traces.txt"
    lines.append(f".tran 2p {LATCH_STOP:.4g}")
    lines.append(".control")
    lines.append("set num_threads=1")
    lines.append(".save " + " ".join(traces))
    lines.append("run")
    lines += meas
    lines.append(f"linearize {' '.join(traces)}")
    lines.append(f"wrdata {data} {' '.join(traces)}")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n", probes, data


def crossings(t, v, level):
    above = v > level
    k = np.where(above[1:] != above[:-1])[0]
    tc = t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
    return tc[above[k + 1]], tc[~above[k + 1]]


def clock_to_q(clock, out):
    """Mean delay from each clock edge to the output edge that follows it, rise and fall."""
    result = []
    for edges in out:
        delays = [e - clock[clock < e][-1] for e in edges if np.any(clock < e)]
        result.append(float(np.mean(delays)) if delays else np.nan)
    return result


def latch_figures(path, probes, vdd):
    d = np.loadtxt(path)
    t = d[:, 0]
    keep = t > LATCH_STOP - LATCH_WINDOW
    t = t[keep]
    level = vdd / 2
    figures = {}
    k = 0
    for kind, _, _, scale, _, tag in probes:
        if kind != "latch":
            continue
        ck, i, q = (d[keep, 2 * (k + j) + 1] for j in range(3))
        k += 3
        ck_rise, ck_fall = crossings(t, ck, level)
        i_edges = crossings(t, i, level)
        q_edges = crossings(t, q, level)
        master = clock_to_q(ck_rise, i_edges)
        slave = clock_to_q(ck_fall, q_edges)
        toggles = len(i_edges[0]) >= 2 and abs(np.mean(np.diff(i_edges[0])) * LATCH_F2 - 2) < 0.02
        figures[tag] = master + slave + [toggles]
    return figures


def run_corner(corner, workdir):
    deck, probes, data = testbench(corner)
    path = os.path.join(workdir, f"delay_{corner}.sp")
    with open(path, "w") as f:
        f.write(deck)
    result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=workdir)
    values = {}
    for line in result.stdout.splitlines():
        m = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", line)
        if m:
            values[m.group(1).lower()] = float(m.group(2))
    trace_path = os.path.join(workdir, data)
    if result.returncode != 0 or not values or not os.path.exists(trace_path):
        sys.stderr.write(result.stdout[-2000:] + result.stderr[-2000:])
        raise RuntimeError(f"ngspice failed at {corner}")
    latches = latch_figures(trace_path, probes, CORNERS[corner]["vdd"])
    os.remove(trace_path)
    return probes, values, latches


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)

    gate_rows = []
    latch_rows = []
    start = time.time()
    with tempfile.TemporaryDirectory(prefix="delay_", dir=os.path.abspath(args.out)) as workdir:
        for corner in args.corners:
            probes, values, latches = run_corner(corner, workdir)
            vdd = CORNERS[corner]["vdd"]
            for kind, stack, ratio, wn, fo, tag in probes:
                if kind == "gate":
                    tag = tag.lower()
                    hl = values.get(f"hl{tag}", np.nan)
                    lh = values.get(f"lh{tag}", np.nan)
                    charge = values.get(f"q{tag}", np.nan)
                    # The current into the source is negative while it charges the gate
                    cin = abs(charge) / vdd
                    wp = ratio * wn if stack == 1 else 2 * wn
                    gate_rows.append([corner, "inv" if stack == 1 else "nand2", stack, wn, wp, fo,
                                      round(hl * 1e12, 2), round(lh * 1e12, 2),
                                      round(0.5 * (hl + lh) * 1e12, 2), round(cin * 1e15, 2)])
                else:
                    scale = wn
                    mr, mf, sr, sf, toggles = latches[tag]
                    # A ring that fails to divide has no meaningful delay, so it keeps blanks
                    delays = [round(x * 1e12, 2) for x in (mr, mf, sr, sf)] if toggles else [""] * 4
                    size = {k: round(v * scale, 3) for k, v in LATCH_BASE.items()}
                    latch_rows.append([corner, scale, size["inv_wn"], size["inv_wp"], size["data_wn"],
                                       size["data_wp"], size["keep_wn"], size["keep_wp"],
                                       NAND_INPUTS, WIRE_FF, LATCH_F2 / 1e9,
                                       *delays, int(toggles)])

    with open(os.path.join(args.out, "inverter_delay.csv"), "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["corner", "cell", "stack", "wn_um", "wp_um", "fanout",
                    "tphl_ps", "tplh_ps", "tp_ps", "cin_ff"])
        w.writerows(gate_rows)
    with open(os.path.join(args.out, "latch_delay.csv"), "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["corner", "scale", "inv_wn_um", "inv_wp_um", "data_wn_um", "data_wp_um",
                    "keep_wn_um", "keep_wp_um", "nand_inputs", "wire_ff", "f2_ghz",
                    "master_rise_ps", "master_fall_ps", "slave_rise_ps", "slave_fall_ps", "toggles"])
        w.writerows(latch_rows)
    bad = [r for r in gate_rows + latch_rows if any(isinstance(x, float) and np.isnan(x) for x in r)]
    slow = sum(1 for r in latch_rows if not r[-1])
    print(f"{len(gate_rows)} gate rows, {len(latch_rows)} latch rows ({slow} not dividing) in "
          f"{args.out}, {time.time() - start:.0f} s")
    if bad:
        print(f"{len(bad)} rows with a failed measurement", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
