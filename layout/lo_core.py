#!/usr/bin/env python3
"""lo_core layout for SKY130, drawn with gdstk from the device sizes in ip/."""

import argparse
import math
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
SCHEMATICS = ["ip/lo_core.spice", "ip/clkbuf.spice", "ip/div2.spice", "ip/enretime.spice",
              "ip/phasegen.spice", "ip/swquad.spice"]

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "polyres": (66, 13), "rpm": (86, 20),
}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# row section heights, from the bottom of every row
VSS_RAIL = (0.0, 0.48)
VDD_RAIL = (0.68, 1.16)
VDD_VIA = 0.92
BAR = 1.40
DIFF = BAR + 0.55
# gate bar just over the diffusion, under the channel
GATE_BAR = 0.22
TRACK_PITCH = 0.5

# device pitches
SD = 0.36
# met1 on a source or drain stripe, two contacts long
STRIPE_END = 0.65
DIFF_X = 0.75
GATE_IN = 0.25
# diffusion after diffusion, of one type and of two types (the nwell's space to ndiff)
SAME_TYPE = 0.5
OTHER_TYPE = 0.6
# longest run of PMOS that shares one n-tap
TAP_RUN = 8.0
RES_PITCH = 0.85
RES_HEAD = 2.1
RES_FOLD = 9.0
STRAP = 0.5
CAP_GAP = 1.7
# capacitors over the devices: inset, top plate landing and clearance to the next
CAP_INSET = 0.5
CAP_LANDING = 1.65
CAP_CLEAR = 1.6

# Floorplan. The quadrature lines climb through a gap in every phase path row, each beside
# its complement, which kept the I and Q halves together in the extracted phase runs, and
# 1 um left of the divider's middle, where their four extracted loads agree within 1 fF. The
# static lines run outside the rows, left of the supply spines.
QUAD_NETS = ["i", "ib", "q", "qb"]
# 3 um between the lines, because at 2 um their coupling left the drawn core's ib 1.3 % of duty
# wider than i at ss_cold
QUAD_PITCH = 3.0
QUAD_SHIFT = -1.0
STATIC_NETS = ["en", "vref", "vbias", "enb", "enpg"]
STATIC_X = -6.0
STATIC_PITCH = 1.0
COLUMN_PITCH = 2.0
# other columns keep clear of the quadrature lines, whose loads must match
QUAD_CLEAR = 3.0
ROW_GAP = 0.4
CENTRE_RES = (RES_FOLD, 8.0)


def gap_width(count, pitch):
    return 0.6 + count * pitch


def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, layer, x0, y0, x1, y1):
    layer, datatype = LAYER[layer]
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer, datatype=datatype))


def square(cell, layer, x, y, size):
    x, y = snap(x), snap(y)
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, layer, text, x, y):
    layer, texttype = TEXT[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer, texttype=texttype))


def column(start, stop, size, pitch):
    """Centres of contacts of one size at one pitch, centred in [start, stop]."""
    count = max(1, int((stop - start - size) / pitch + 1e-6) + 1)
    # on the grid, so that snapping keeps every contact its size and its pitch
    first = snap((start + stop) / 2 - (count - 1) * pitch / 2)
    return [first + k * pitch for k in range(count)]


def mim(cell, x, y, width, length):
    """MIM body: capm with met3 below, met4 above and the via3 array between the plates."""
    rect(cell, "capm", x, y, x + width, y + length)
    rect(cell, "met3", x - 0.2, y - 0.2, x + width + 0.2, y + length + 0.2)
    rect(cell, "met4", x + 0.195, y + 0.195, x + width - 0.195, y + length - 0.195)
    for vx in column(x + 0.285, x + width - 0.285, 0.2, 0.4):
        for vy in column(y + 0.285, y + length - 0.285, 0.2, 0.4):
            square(cell, "via3", vx, vy, 0.2)


# Vias
def via1(cell, x, y):
    square(cell, "via", x, y, 0.15)
    rect(cell, "met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    rect(cell, "met2", x - 0.16, y - 0.15, x + 0.16, y + 0.15)


def via2(cell, x, y):
    square(cell, "via2", x, y, 0.2)
    rect(cell, "met2", x - 0.2, y - 0.15, x + 0.2, y + 0.15)
    square(cell, "met3", x, y, 0.5)


def via3(cell, x, y):
    square(cell, "via3", x, y, 0.2)
    square(cell, "met3", x, y, 0.5)
    square(cell, "met4", x, y, 0.5)


# Netlist
class Element:
    def __init__(self, words):
        self.name = words[0].lower()
        self.params = {}
        nodes = []
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                self.params[key.lower()] = float(value)
            else:
                nodes.append(word.lower())
        self.model = nodes.pop()
        self.nodes = nodes

    def size(self, key, default=None):
        return self.params.get(key, default)


def read_subckts(files):
    subckts = {}
    for name in files:
        lines = []
        for raw in (ROOT / name).read_text().splitlines():
            text = raw.split(";")[0].strip()
            if not text or text.startswith("*"):
                continue
            if text.startswith("+"):
                lines[-1] += " " + text[1:]
            else:
                lines.append(text)
        current = None
        for text in lines:
            words = text.split()
            key = words[0].lower()
            if key == ".subckt":
                current = {"ports": [w.lower() for w in words[2:]], "elements": {}}
                subckts[words[1].lower()] = current
            elif key == ".ends":
                current = None
            elif key.startswith("cw_"):
                continue
            elif current is not None and key[0] in "xrc":
                element = Element(words)
                current["elements"][element.name] = element
    return subckts


# Row of devices over one routing channel
class Row:
    """One row of devices above two supply rails, with a routing channel over the devices and
    the MIM capacitors in a strip over the channel, at the start of the row, or over the
    devices that follow them in the row (caps_over)."""

    def __init__(self, name, items, finger=2.5, ports=(), right_ports=(), res_height=RES_FOLD,
                 reach=None, band=None, caps_left=False, caps_over=False, quiet=(), first=(),
                 short_stripes=True):
        self.cell = gdstk.Cell(name)
        self.short_stripes = short_stripes
        self.caps_left = caps_left
        self.caps_over = caps_over
        self.reach = reach or {}
        self.band = band or {}
        self.finger = finger
        self.ports = set(ports)
        self.right_ports = set(right_ports)
        self.res_height = res_height
        self.quiet = set(quiet)
        self.x = 0.4
        self.top = 0
        self.terminals = []
        self.caps = []
        self.nwells = []
        self.lvt = []
        self.gaps = []
        self.channel = DIFF + finger + GATE_BAR + 0.33 + 0.1

        if caps_left:
            # capacitors at the start of the row, then one drop column a plate
            caps = [i for i in items if isinstance(i, Element) and "cap_mim" in i.model]
            self.drops = 0.8 + sum(c.size("w") + CAP_GAP for c in caps)
            self.x = self.drops + 2 * len(caps) + 0.4
        self.start = self.x
        self.origin = {}
        self.over_x = {}
        self.over_next = 0.0
        self.previous = None
        for k, item in enumerate(items):
            if not isinstance(item, Element):
                self.gaps.append((self.x, self.x + item))
                self.x += item
                self.previous = None
                continue
            self.origin[item.name] = self.x
            if "cap_mim" in item.model:
                self.caps.append((item, item.nodes[0], item.nodes[1]))
                if caps_over:
                    self.over_x[item.name] = max(self.x + CAP_INSET, self.over_next)
                    self.over_next = self.landing(item) + CAP_CLEAR
            elif "res_" in item.model:
                self.resistor(item)
                self.previous = None
            else:
                self.mos(item, items[k + 1] if k + 1 < len(items) else None)
        self.assign_tracks(first)
        self.finish()

    def extent(self, net):
        """Horizontal run of a net's track before it is drawn."""
        xs = [x for x, n, _, _ in self.terminals if n == net] + list(self.reach.get(net, []))
        if net in self.band:
            xs += [self.gaps[self.band[net]][0] + 0.3, self.gaps[self.band[net]][1]]
        xs += [x for n, x in self.plate_columns() if n == net]
        x0 = 0 if net in self.ports else min(xs) - 0.2
        x1 = max(self.x + 0.4, max(xs) + 0.2) if net in self.right_ports else max(xs) + 0.2
        return x0, x1

    def plate_columns(self):
        """Where each capacitor plate comes down to its track, as drawn in finish."""
        columns, count, x = [], len(self.caps), 1.0
        for k, (element, top_net, bottom_net) in enumerate(self.caps):
            if self.caps_over:
                columns.append((top_net, self.landing(element)))
            elif self.caps_left:
                for kind, net in enumerate((bottom_net, top_net)):
                    columns.append((net, self.drops + 0.5 + ((count - 1 - k) * 2 + kind) * 1.0))
            else:
                cx = x + 0.2
                columns += [(bottom_net, cx + 0.5), (top_net, cx + element.size("w") - 0.5)]
                x = cx + element.size("w") + 1.5
        return columns

    def assign_tracks(self, first):
        """Tracks by the left-edge rule, the given nets first. A quiet net keeps the tracks
        either side of it empty along its run, so that it couples to nothing beside it."""
        nets = []
        for _, net, _, _ in self.terminals:
            if net not in nets and net not in ("vdd", "vss"):
                nets.append(net)
        for element, top_net, bottom_net in self.caps:
            for net in (top_net, bottom_net):
                if net not in nets and net not in ("vdd", "vss"):
                    nets.append(net)
        spans = {net: self.extent(net) for net in nets}
        ordered = [n for n in first if n in spans]
        ordered += sorted((n for n in nets if n not in ordered), key=lambda n: spans[n][0])
        placed = []
        self.track = {}
        for net in ordered:
            level = 0
            while not self.fits(net, level, placed, spans):
                level += 1
            placed.append((net, level))
            self.track[net] = self.channel + 0.25 + level * TRACK_PITCH
        self.tracks = 1 + max((k for _, k in placed), default=0)

    def fits(self, net, level, placed, spans):
        x0, x1 = spans[net]
        for other, k in placed:
            u0, u1 = spans[other]
            near = k == level or (abs(k - level) == 1 and (
                net in self.quiet or other in self.quiet))
            if near and not (x1 + 0.4 < u0 or u1 + 0.4 < x0):
                return False
        return True

    # Transistors
    def mos(self, element, following):
        drain, gate, source, body = element.nodes
        model = element.model
        pmos = "pfet" in model
        kind = "p" if pmos else "n"
        assert body == ("vdd" if pmos else "vss"), element.name
        length = element.size("l")
        # the schematic gives each finger's width and the count in m
        fingers = int(element.size("m", 1))
        fw = snap(element.size("w"))
        assert fw <= self.finger + 1e-9, element.name
        cell = self.cell
        top = DIFF + self.finger
        bottom = top - fw
        pitch = length + SD

        # A device shares its first stripe with the last one of the device before it when
        # both are of one model and carry that net, and then takes its gate contact at its
        # right end. Between diffusions of two widths the gate keeps 0.08 from the step.
        last = self.last if self.previous == kind else None
        shared = last and last["model"] == model and not last["pad_right"] and (
            last["net"] in (source, drain))
        if shared:
            if last["net"] == drain:
                source, drain = drain, source
            x0 = snap(last["x1"] - SD + (0 if last["fw"] == fw else 0.08))
        else:
            x0 = snap(self.x + (DIFF_X if self.previous is None else
                                SAME_TYPE if self.previous == kind else OTHER_TYPE))
            # face the stripe that the next device can share
            if isinstance(following, Element) and following.model == model:
                ends = set(following.nodes[0:3:2])
                last_net = drain if fingers % 2 else source
                if last_net not in ends and fingers % 2 and source in ends:
                    source, drain = drain, source
        x1 = x0 + fingers * pitch + SD
        gx = x1 + GATE_IN if shared else x0 - GATE_IN
        if pmos and self.previous != "p":
            self.run_start = x0
        # one n-tap at the end of a run of PMOS
        tap = pmos and not (isinstance(following, Element) and "pfet" in following.model
                            and x1 - self.run_start < TAP_RUN)

        rect(cell, "diff", x0, bottom, x1, top)
        # an implant runs on from the one before it, being too close to stand apart
        joined = self.previous == kind or (self.previous == "tap" and not pmos)
        rect(cell, "psdm" if pmos else "nsdm", min(self.x, x0 - 0.125) if joined else x0 - 0.125,
             bottom - 0.125, x1 + (0.17 if tap else 0.125), top + 0.125)
        bar = top + GATE_BAR
        if shared:
            rect(cell, "poly", x0 + SD, bar, gx + 0.165, bar + 0.33)
        else:
            rect(cell, "poly", gx - 0.165, bar, x0 + SD + (fingers - 1) * pitch + length,
                 bar + 0.33)
        for k in range(fingers):
            gate_left = x0 + SD + k * pitch
            rect(cell, "poly", gate_left, bottom - 0.13, gate_left + length, bar)

        # gate contact, its npc 0.1 um past the licon on every side (licon.15)
        contact_y = bar + 0.165
        square(cell, "licon", gx, contact_y, 0.17)
        square(cell, "npc", gx, contact_y, 0.17 + 2 * 0.1)
        rect(cell, "li", gx - 0.165, bar, gx + 0.165, bar + 0.33)
        square(cell, "mcon", gx, contact_y, 0.17)
        self.terminals.append((gx, gate, bar + 0.02, bar + 0.31))

        # Source and drain stripes, less the one shared with the device before. Each stripe
        # runs on li and meets met1 only at the end towards its rail or track, so that no met1
        # lies alongside the next stripe over the diffusion. The switches keep met1 along
        # their whole stripes, because li there would add to the switch resistance.
        for k in range(1 if shared else 0, fingers + 1):
            cx = x0 + SD / 2 + k * pitch
            net = source if k % 2 == 0 else drain
            for cy in column(bottom + 0.06, top - 0.06, 0.17, 0.34):
                square(cell, "licon", cx, cy, 0.17)
            rect(cell, "li", cx - 0.165, bottom, cx + 0.165, top)
            if not self.short_stripes:
                lo, hi = bottom, top
            elif net in ("vdd", "vss"):
                lo, hi = bottom, min(top, bottom + STRIPE_END)
            else:
                lo, hi = max(bottom, top - STRIPE_END), top
            for cy in column(lo + 0.06, hi - 0.06, 0.17, 0.36):
                square(cell, "mcon", cx, cy, 0.17)
            self.terminals.append((cx, net, lo, hi))

        end = max(x1, gx + 0.4) if shared else x1
        if pmos:
            nwell_right = x1 + 0.18
            tap_bottom = bottom
            if tap:
                tx0 = x1 + 0.34
                tx1 = tx0 + 0.41
                tap_bottom = top - max(fw, 0.41)
                rect(cell, "tap", tx0, tap_bottom, tx1, top)
                rect(cell, "nsdm", x1 + 0.17, tap_bottom - 0.125, tx1 + 0.125, top + 0.125)
                tcx = (tx0 + tx1) / 2
                for cy in column(tap_bottom + 0.06, top - 0.06, 0.17, 0.36):
                    square(cell, "licon", tcx, cy, 0.17)
                    square(cell, "mcon", tcx, cy, 0.17)
                rect(cell, "li", tcx - 0.165, tap_bottom, tcx + 0.165, top)
                self.terminals.append((tcx, "vdd", tap_bottom, top))
                nwell_right = tx1 + 0.18
                end = max(end, tx1)
                kind = "tap"
            # a lone narrow PMOS still needs the 0.84 um least nwell width
            self.nwells.append((x0 - 0.18, min(tap_bottom - 0.18, top + 0.18 - 0.84), nwell_right,
                                top + 0.18))
        if "lvt" in model:
            self.lvt.append((x0 - 0.18, bottom - 0.18, x1 + 0.18, top + 0.18))
        self.last = {"x1": x1, "net": drain if fingers % 2 else source, "fw": fw,
                     "model": model, "pad_right": bool(shared)}
        self.x = end
        self.previous = kind

    # res_high_po, w = 0.35, drawn as equal straight pieces in series
    def resistor(self, element):
        end_a, end_b, _ = element.nodes
        width, length = element.size("w"), element.size("l")
        height = self.res_height
        pieces = max(1, math.ceil(length / (height - 2 * RES_HEAD)))
        body = snap(length / pieces)
        cell = self.cell
        x0 = snap(self.x + 0.9)
        lo, hi = BAR, BAR + body + 2 * RES_HEAD
        xs = [x0 + k * RES_PITCH for k in range(pieces)]
        x1 = xs[-1] + width
        rect(cell, "rpm", x0 - 0.46, lo - 0.2, x1 + 0.46, hi + 0.2)
        rect(cell, "psdm", x0 - 0.11, lo - 0.11, x1 + 0.11, hi + 0.11)
        rect(cell, "npc", x0 - 0.095, lo - 0.095, x1 + 0.095, hi + 0.095)
        heads = []
        for x in xs:
            rect(cell, "poly", x, lo, x + width, hi)
            rect(cell, "polyres", x, lo + RES_HEAD, x + width, hi - RES_HEAD)
            for head_lo in (lo, hi - RES_HEAD):
                rect(cell, "licon", x + width / 2 - 0.095, head_lo + 0.08,
                     x + width / 2 + 0.095, head_lo + 2.08)
            heads.append(((x, lo, lo + RES_HEAD), (x, hi - RES_HEAD, hi)))
        # series links on li, alternately at the top and the bottom
        for k in range(pieces - 1):
            (xa, lo_a, hi_a), (xb, _, _) = heads[k][1 - k % 2], heads[k + 1][1 - k % 2]
            rect(cell, "li", xa, lo_a, xb + width, hi_a)
        ends = [(heads[0][0], end_a), (heads[-1][pieces % 2 if pieces > 1 else 1], end_b)]
        for (x, head_lo, head_hi), net in ends:
            rect(cell, "li", x, head_lo, x + width, head_hi)
            cx = x + width / 2
            for cy in column(head_lo + 0.1, head_hi - 0.1, 0.17, 0.36):
                square(cell, "mcon", cx, cy, 0.17)
            self.terminals.append((cx, net, head_lo + 0.04, head_hi - 0.04))
        self.top = max(self.top, hi + 0.2)
        self.x = x1 + 0.9

    # Geometry
    def channel_top(self):
        return self.channel + self.tracks * TRACK_PITCH

    def target(self, net):
        if net == "vss":
            return sum(VSS_RAIL) / 2
        if net == "vdd":
            return VDD_VIA
        return self.track[net]

    def finish(self):
        cell = self.cell
        spans = {net: [] for net in self.track}

        # terminals to their rail or track
        for x, net, lo, hi in self.terminals:
            y = self.target(net)
            if net == "vss":
                rect(cell, "met1", x - 0.13, VSS_RAIL[1] - 0.1, x + 0.13, hi)
                continue
            rect(cell, "met1", x - 0.13, min(lo, y - 0.16), x + 0.13, max(hi, y + 0.16))
            via1(cell, x, y)
            if net in spans:
                spans[net].append(x)

        if self.caps_left:
            self.caps_at_start(spans)
        if self.caps_over:
            self.caps_over_devices(spans)
        # capacitor strip
        strip = max(self.channel_top(), self.top) + 0.8
        x = 1.0
        height = 0
        for element, top_net, bottom_net in self.caps if not (self.caps_left or
                                                               self.caps_over) else []:
            side_w, side_l = element.size("w"), element.size("l")
            cx = x + 0.2
            cy = strip + 0.2
            mim(cell, cx, cy, side_w, side_l)
            # bottom plate strap on met3, top plate strap on met4
            bx, tx = cx + 0.5, cx + side_w - 0.5
            by, ty = self.target(bottom_net), self.target(top_net)
            rect(cell, "met3", bx - STRAP / 2, by - 0.25, bx + STRAP / 2, cy)
            self.drop(bx, bottom_net)
            rect(cell, "met4", tx - STRAP / 2, ty - 0.25, tx + STRAP / 2, cy + 0.6)
            via3(cell, tx, ty)
            self.drop(tx, top_net)
            for net, sx in ((bottom_net, bx), (top_net, tx)):
                if net in spans:
                    spans[net].append(sx)
            x = cx + side_w + 1.5
            height = max(height, side_l + 0.6)
            self.x = max(self.x, x)
        self.width = self.x + 0.4
        if self.caps and not (self.caps_left or self.caps_over):
            self.height = strip + height
        else:
            self.height = max(self.channel_top(), self.top) + 0.2

        # tracks
        self.span = {}
        for net, y in self.track.items():
            x0, x1 = self.extent(net)
            if spans[net]:
                x0, x1 = min(x0, min(spans[net]) - 0.2), max(x1, max(spans[net]) + 0.2)
            if net in self.right_ports:
                x1 = self.width
            rect(cell, "met2", x0, y - 0.15, x1, y + 0.15)
            self.span[net] = (x0, x1)
        # a shared track must not short its nets once sizes change
        for net, (x0, x1) in self.span.items():
            for other, (u0, u1) in self.span.items():
                if other != net and self.track[other] == self.track[net]:
                    assert x1 + 0.3 < u0 or u1 + 0.3 < x0, f"{self.cell.name}: {net} meets {other}"

        # rails and substrate taps
        rect(cell, "met1", 0, VSS_RAIL[0], self.width, VSS_RAIL[1])
        if any(net == "vdd" for _, net, _, _ in self.terminals) or any(
                "vdd" in c[1:3] for c in self.caps):
            rect(cell, "met2", 0, VDD_RAIL[0], self.width, VDD_RAIL[1])
        rect(cell, "tap", 0.1, 0.1, self.width - 0.1, 0.38)
        rect(cell, "psdm", -0.025, -0.025, self.width + 0.025, 0.505)
        rect(cell, "li", 0.1, 0.065, self.width - 0.1, 0.415)
        for cx in column(0.35, self.width - 0.35, 0.17, 0.36):
            square(cell, "licon", cx, 0.24, 0.17)
            square(cell, "mcon", cx, 0.24, 0.17)

        # wells and low-Vt implant, merged where devices sit close
        for layer, boxes, gap in (("nwell", self.nwells, 1.27), ("lvtn", self.lvt, 0.38)):
            merged = []
            for box in sorted(boxes):
                if merged and box[0] - merged[-1][2] < gap:
                    last = merged[-1]
                    merged[-1] = (last[0], min(last[1], box[1]), box[2], max(last[3], box[3]))
                else:
                    merged.append(box)
            for box in merged:
                rect(cell, layer, *box)

    def caps_at_start(self, spans):
        """Capacitors side by side above the rails at the start of the row. Every plate is
        strapped up over the capacitors and along to its own drop column: the leftmost capacitor
        takes the highest run and the farthest column, so that no two straps cross."""
        cell, count = self.cell, len(self.caps)
        cy = VDD_RAIL[1] + 0.45
        top = cy + max(c[0].size("l") for c in self.caps)
        # runs past the 1.34 um that capm.11 asks of unrelated met3, and clear of every pad in
        # the drop columns
        targets = [self.target(n) for c in self.caps for n in c[1:3]]
        base = max(top + 1.6, max(targets) + 0.85)
        cx = 0.8
        for k, (element, top_net, bottom_net) in enumerate(self.caps):
            side_w, side_l = element.size("w"), element.size("l")
            mim(cell, cx, cy, side_w, side_l)
            run = base + (count - 1 - k) * 0.8
            for kind, (layer, net, sx) in enumerate((("met3", bottom_net, cx + 0.5),
                                                     ("met4", top_net, cx + side_w - 0.5))):
                column_x = self.drops + 0.5 + ((count - 1 - k) * 2 + kind) * 1.0
                y = self.target(net)
                rect(cell, layer, sx - STRAP / 2, cy + side_l - 0.6, sx + STRAP / 2, run + 0.25)
                rect(cell, layer, sx - STRAP / 2, run - 0.25, column_x + STRAP / 2, run + 0.25)
                rect(cell, layer, column_x - STRAP / 2, y - 0.25, column_x + STRAP / 2, run + 0.25)
                if layer == "met4":
                    via3(cell, column_x, y)
                self.drop(column_x, net)
                if net in spans:
                    spans[net].append(column_x)
            self.top = max(self.top, run + 0.25)
            cx += side_w + CAP_GAP

    def landing(self, element):
        """Where a capacitor over the devices takes its top plate down to its track: past its
        right edge by the 1.34 um that capm.11 asks of the track's unrelated met3 pad."""
        return snap(self.over_x[element.name] + element.size("w") + CAP_LANDING)

    def caps_over_devices(self, spans):
        """Capacitors just above the rails, over the devices and the tracks that follow them.
        Every bottom plate is on vss and drops straight to the rail, and every top plate runs
        on met4 to a via stack on its track beside the capacitor."""
        cell = self.cell
        cy = VDD_RAIL[1] + 0.45
        for element, top_net, bottom_net in self.caps:
            assert bottom_net == "vss", element.name
            side_w, side_l = element.size("w"), element.size("l")
            cx = self.over_x[element.name]
            mim(cell, cx, cy, side_w, side_l)
            bx = cx + 0.5
            rect(cell, "met3", bx - STRAP / 2, self.target("vss") - 0.25, bx + STRAP / 2, cy)
            self.drop(bx, "vss")
            tx, ty = self.landing(element), self.target(top_net)
            strap_y = min(max(ty, cy + 0.6), cy + side_l - 0.6)
            rect(cell, "met4", cx + side_w - 0.6, strap_y - STRAP / 2, tx + STRAP / 2,
                 strap_y + STRAP / 2)
            rect(cell, "met4", tx - STRAP / 2, min(ty, strap_y) - 0.25, tx + STRAP / 2,
                 max(ty, strap_y) + 0.25)
            via3(cell, tx, ty)
            self.drop(tx, top_net)
            spans[top_net].append(tx)
            self.top = max(self.top, cy + side_l + 0.2)

    def drop(self, x, net):
        """From a met3 strap down to the net's track or rail."""
        y = self.target(net)
        via2(self.cell, x, y)
        if net == "vss":
            via1(self.cell, x, y)


# Blocks
def pick(subckt, names):
    """Elements in the order given, then any the order does not name (new devices)."""
    elements = subckt["elements"]
    items = []
    for name in names:
        if isinstance(name, str):
            if name in elements:
                items.append(elements[name])
        else:
            items.append(name)
    named = set(names)
    return items + [e for n, e in elements.items()
                    if n not in named and e.model.startswith("sky130_fd_pr__")]


def instance(subckts, parent, name):
    """The elements of one instance, its inner nets and device names prefixed with its own."""
    element = subckts[parent]["elements"][name]
    child = subckts[element.model]
    nets = dict(zip(child["ports"], element.nodes))
    elements = {}
    for key, original in child["elements"].items():
        copy = Element([f"{name}.{key}", original.model])
        copy.params = original.params
        copy.nodes = [nets.get(n, f"{name}.{n}") for n in original.nodes]
        elements[key] = copy
    return {"ports": element.nodes, "elements": elements}


def path_row(subckts, lines, lead=0.0):
    subckt = subckts["phasegen_path"]
    # Steering first and the quadrature lines just before the NAND, so that the NAND, the
    # starved stage and the driver sit together and only the static gp, gd and enb lines
    # cross the row. The lead puts the quadrature lines over the middle of the divider.
    order = ["xtr", "xtc", "xrd", "xsr", "xsc", "xdd", "xgk", "xdu", "xgf", "xgs",
             lead, gap_width(len(QUAD_NETS), QUAD_PITCH),
             "xna", "xnb", "xpa", "xpb", "xsu", "xfe", "xxoff", "xfn", "xfp", "xxk", "xcu",
             "xs1n", "xs1p", "xs1c", "xs2n", "xs2p", "xyn", "xyp", "xon", "xop", "xcgp", "xcgd"]
    fast = ("a", "b", "nd", "x", "s1", "s2", "y", "lo")
    return Row("phasegen_path", pick(subckt, order), finger=2.8, right_ports=("lo",),
               caps_left=True, reach={net: [lines[net]] for net in ("vref", "vbias", "enb")},
               band={"a": 1, "b": 1}, quiet=fast, first=fast)


def bias_row(subckts, reach):
    subckt = subckts["phasegen"]
    order = ["xpgn", "xenn", "xenp", "xpgp", "xrefoff", "xrlow", "xrsw", "xrref", "xrbias", "xbsw", "xbias",
             "xbiasoff", "xcref", "xcbias"]
    return Row("phasegen_bias", pick(subckt, order), res_height=10, reach=reach)


def centre_levels(subckts):
    """Clock buffer and divider in two rows, the clock buffer's chain running towards the
    divider. The master latch is drawn below and the slave above, each storage node with its
    own devices and the clocked devices of both nodes side by side."""
    blocks = {"xclkbuf": instance(subckts, "lo_core", "xclkbuf"),
              "xdiv2": instance(subckts, "lo_core", "xdiv2")}
    # The whole clock chain runs along the lower row into the master latch. The hold
    # resistors and the enable complement sit above the input stage, the resistors' n1 ends
    # together over it.
    orders = [
        [("xclkbuf", ["xcin", "xrf", "xn1e", "xn1", "xp1", "xp1h", "xp2h", "xp2", "xn2",
                      "xn2e", "xn2off", "xn3", "xp3", "xpa", "xna", "xno1", "xpo1", "xtgn",
                      "xtgp", "xno2", "xpo2", "xpx1", "xnx1", "xpx2", "xnx2"]),
         ("xdiv2", ["xrst1", "xmp1", "xmn1", "xmk1", "xmd1", "xmd2", "xmk2",
                    "xmk4", "xmd4", "xmd3", "xmk3", "xmn2", "xmp2", "xrst"])],
        [("xclkbuf", ["xhp", "xrh1", "xrh2", "xhn", "xenp", "xenn"]),
         ("xdiv2", ["xenn", "xenp", "xrst2", "xsp1", "xsn1", "xsk1", "xsd1", "xsd2", "xsk2",
                    "xsk4", "xsd4", "xsd3", "xsk3", "xsn2", "xsp2", "xrst3"])]]
    levels, named = [], {("xclkbuf", n) for n in SERVO_LEFT + SERVO_RIGHT}
    for order in orders:
        items = []
        for block, names in order:
            elements = blocks[block]["elements"]
            items += [elements[n] for n in names if n in elements]
            named |= {(block, n) for n in names}
        levels.append(items)
    # devices that the orders do not name go at the end of the upper row
    for block, subckt in blocks.items():
        levels[-1] += [e for n, e in subckt["elements"].items()
                       if (block, n) not in named and e.model.startswith("sky130_fd_pr__")]
    return levels


# Duty servo of the clock buffer, in a row of its own under the lower centre row. The injector
# comes first, next to the input's column, and the averagers last before the quadrature lines,
# under the clock columns. Each capacitor stands over the resistors that follow it.
SERVO_LEFT = ["xnl", "xnr", "xia", "xib", "xnit", "xrta", "xrtb", "xcint", "xrdeg",
              "xml", "xmr", "xma", "xmb", "xmt", "xrt", "xcv", "xrsl", "xca", "xrsr", "xcb",
              "xsn", "xsp", "xrv1", "xrb", "xra"]
SERVO_RIGHT = ["xomh", "xtn1", "xtp1", "xtp2", "xtn2", "xrv2", "xrv3", "xrv4", "xcd", "xrd1",
               "xrd2", "xdn", "xrp", "xrn", "xrp2", "xrn2"]
# The resistors set this row's height, so a 4 um diffusion costs nothing and keeps the
# integrator pair and the injector mirror in their 4 um fingers.
SERVO_FINGER = 4.0
# Resistor pieces of up to 10 um. Shorter pieces add one to most resistors, and the row then
# runs past the phase paths into the switch quad.
SERVO_RES = 14.2
# The channel has room for twice the tracks under the resistors' tops, so the nodes that the
# servo compares and the clock buffer's own nets keep a free track either side. Beside rel,
# vref took 6 fF from the release edge.
SERVO_QUIET = ("xclkbuf.vref", "xclkbuf.vctl", "xclkbuf.avp", "xclkbuf.avn", "xclkbuf.in",
               "ck", "ckb")


def servo_row(subckts, band, reach=None):
    """The injector, integrator and averagers left of the quadrature lines' band, the rest of
    the reference string and the release delay right of it, with no device under the lines."""
    elements = instance(subckts, "lo_core", "xclkbuf")["elements"]
    left = [elements[n] for n in SERVO_LEFT]
    right = [elements[n] for n in SERVO_RIGHT]
    options = dict(finger=SERVO_FINGER, res_height=SERVO_RES, caps_over=True,
                   quiet=SERVO_QUIET, reach={net: [x] for net, x in (reach or {}).items()})
    end = Row("probe", left, **options).x
    assert end < band[0], "servo row runs into the quadrature lines"
    return Row("servo", left + [band[1] - end] + right, **options)


# local nodes on the lowest tracks, then the clocks and the quadrature lines
CENTRE_QUIET = ("xdiv2.sm", "xdiv2.tm", "xdiv2.ss", "xdiv2.ts", "xclkbuf.in", "xclkbuf.n1",
                "xclkbuf.n2", "xclkbuf.n3", "xclkbuf.a1", "xclkbuf.b0", "ckb", "ck",
                "i", "ib", "q", "qb")


def centre_rows(levels, reach=None):
    reach = reach or {}
    rows = []
    for k, items in enumerate(levels):
        rows.append(Row(f"centre{k}", items, caps_left=(k == 0), ports=("lo2x",),
                        res_height=CENTRE_RES[k], reach={net: [x] for net, x in reach.items()},
                        quiet=CENTRE_QUIET, first=CENTRE_QUIET))
    return rows


def align(levels):
    """Spacer before the divider in the row where it starts sooner, so that both latches
    start at one column and the clock lines between the rows stay short."""
    probe = centre_rows(levels)
    starts = [row.origin[divider(items).name] for row, items in zip(probe, levels)]
    late = max(starts)
    for items, start in zip(levels, starts):
        if start < late - 0.01:
            items.insert(items.index(divider(items)), late - start)
    return levels


def divider(items):
    """First latch device of a centre row (the divider's enable complement stands apart)."""
    return next(e for e in items if isinstance(e, Element) and e.name.startswith("xdiv2.")
                and e.name not in ("xdiv2.xenn", "xdiv2.xenp"))


def columns(rows, lines, floor):
    """A met3 column for every net with terminals in more than one row, near the middle of
    its terminals, kept a pitch from every other column and line."""
    where = {}
    for k, row in enumerate(rows):
        for x, net, _, _ in row.terminals:
            if net not in ("vdd", "vss"):
                where.setdefault(net, {}).setdefault(k, []).append(x)
    taken = list(lines.values())
    chosen = {net: x for net, x in lines.items() if net in where}
    shared = sorted((n for n, levels in where.items() if len(levels) > 1 and n not in lines),
                    key=lambda n: -len(where[n]))
    steps = [0.5 * (k // 2) * (1 if k % 2 == 0 else -1) for k in range(800)]
    for net in shared:
        xs = [x for level in where[net].values() for x in level]
        want = max(floor, sum(xs) / len(xs))
        x = next(want + d for d in steps if want + d >= floor
                 and all(abs(want + d - t) >= COLUMN_PITCH for t in taken)
                 and all(abs(want + d - lines[n]) >= QUAD_CLEAR for n in QUAD_NETS if n in lines))
        chosen[net] = snap(x)
        taken.append(chosen[net])
    return chosen


def swquad_row(subckts, levels):
    """Switches level with the given heights, a dummy against each outer one, and the rail and
    taps over the whole length. Returns the row and the height of its start."""
    subckt = subckts["swquad"]
    elements = subckt["elements"]
    finger = max(2.5, *(elements[name].size("w") for name in levels))
    slot = {name: Row("probe", [elements[name]], finger=finger).x - 0.4 for name in levels}
    dummy_slot = Row("probe", [elements["xdum0"]], finger=finger).x - 0.4
    highest = max(levels, key=levels.get)
    offset = levels[highest] + slot[highest] / 2 + dummy_slot + 0.4
    centres = {name: offset - y for name, y in levels.items()}
    switches = sorted(centres, key=centres.get)
    items = [0.0, elements["xdum0"]]
    x = 0.4 + dummy_slot
    for name in switches:
        assert centres[name] - slot[name] / 2 >= x, "switches wider than the path pitch"
        items.append(centres[name] - slot[name] / 2 - x)
        items.append(elements[name])
        x = centres[name] + slot[name] / 2
    items.append(elements["xdum1"])
    # each gate track reaches out to where its driver's line comes in
    reach = {f"lo{name[-1]}": [centres[name]] for name in switches}
    return Row("swquad", items, finger=finger, reach=reach, first=("rf",), short_stripes=False), offset


# Enable retimer
# The gates on the quadrature lines come first, so that their runs end at the retimer's start.
RETIMER_ORDERS = [
    ["xna2", "xng2", "xpg2", "xpa2", "xng3", "xnc2", "xnc3", "xng1", "xig1", "xpg1", "xpc2",
     "xpc3", "xpg3", "xig2", "xna3", "xna1", "xia1", "xpa3", "xpa1", "xia2", "xenn", "xenp",
     "xc3n1", "xc3n2", "xc3n3", "xc3n4", "xc3p1", "xc3p2", "xc3p3", "xc3p4", "xc3p5", "xc3r"],
    ["xnb3", "xtn1", "xtp1", "xpb3", "xnb4", "xnb2", "xnb1", "xib1", "xpb1", "xpb2", "xpb4",
     "xib2", "xon", "xop", "xtn2", "xtp2",
     "xc1n1", "xc1n2", "xc1n3", "xc1n4", "xc1p1", "xc1p2", "xc1p3", "xc1p4", "xc1p5", "xc1r",
     "xc2n1", "xc2n2", "xc2n3", "xc2n4", "xc2p1", "xc2p2", "xc2p3", "xc2p4", "xc2p5", "xc2r"]]
# nets that leave the retimer rows, each on a met3 column of its own
RETIMER_NETS = ["i", "ib", "q", "qb", "xenretime.a", "xenretime.en", "reset", "enpg",
                "xenretime.na", "xenretime.o2"]
RETIMER_PITCH = 1.0
# Centre row and height of each run from the end of a divider track, over the devices. The
# quadrature runs start there, because runs from the quadrature lines added 7 fF to each.
QUAD_RUNS = {"i": (0, 2.7), "ib": (0, 4.6), "q": (1, 2.7), "qb": (1, 4.6)}
RESET_RUN = (0, 1.5)


def retimer_rows(subckts, reach=None):
    """The enable retimer in two short rows beyond the divider's end, the i stage and the qb
    dummy beside the master latch, the q stage, the ib dummy and the driver beside the slave."""
    elements = instance(subckts, "lo_core", "xenretime")["elements"]
    reach = reach or {}
    return [Row(f"enretime{k}", [elements[name] for name in order],
                reach={net: [x] for net, x in reach.items()}, quiet=QUAD_NETS)
            for k, order in enumerate(RETIMER_ORDERS)]


def retimer_columns(rows):
    """Local x of each outgoing net's column, near its terminals and a pitch apart. A
    quadrature net's column stands at its first terminal, nearest the lines."""
    chosen = {}
    width = min(row.width for row in rows)
    steps = [0.5 * (k // 2) * (1 if k % 2 == 0 else -1) for k in range(80)]
    for net in RETIMER_NETS:
        xs = [x for row in rows for x, n, _, _ in row.terminals if n == net]
        want = min(xs) if net in QUAD_NETS else sum(xs) / len(xs)
        want = min(max(want, 0.8), width - 0.8)
        x = next(want + d for d in steps if 0.8 <= want + d <= width - 0.8
                 and all(abs(want + d - t) >= RETIMER_PITCH for t in chosen.values()))
        chosen[net] = snap(x)
    return chosen


def retimer(top, subckts, rows, centre, xs):
    """Draws the retimer beside the centre rows, on their rails, and wires it with met4 runs
    that cross the lines below square and run beside no track. Each quadrature net drops from
    the end of its track in the centre rows to a run over the divider's devices. All four runs
    span one length, so each carries the same wire. div2's reset comes the same way from the
    master row, and enpg goes along the slave row's top edge to its static line. Returns the
    runs."""
    local = retimer_columns(retimer_rows(subckts))
    built = retimer_rows(subckts, local)
    x0 = snap(max(row.width for row in rows) + 0.5)
    placed = [Placed(row, x0, c.y) for row, c in zip(built, centre)]
    for one, row, c in zip(placed, rows, centre):
        assert one.row.height <= row.height, "retimer row taller than its centre row"
        top.add(one.ref)

        # rails, tap and implant carried across the gap
        x1 = x0 + 0.2
        rect(top, "met1", row.width - 0.2, c.at(VSS_RAIL[0]), x1, c.at(VSS_RAIL[1]))
        rect(top, "met2", row.width - 0.2, c.at(VDD_RAIL[0]), x1, c.at(VDD_RAIL[1]))
        rect(top, "tap", row.width - 0.2, c.at(0.1), x1, c.at(0.38))
        rect(top, "li", row.width - 0.2, c.at(0.065), x1, c.at(0.415))
        rect(top, "psdm", row.width - 0.2, c.at(-0.025), x1, c.at(0.505))

    runs = {"enpg": (xs["enpg"], centre[1].y + rows[1].height - 0.1)}
    x_from, y = runs["enpg"]
    via3(top, x_from, y)
    rect(top, "met4", x_from, y - 0.15, x0 + local["enpg"], y + 0.15)
    via3(top, x0 + local["enpg"], y)
    starts = QUAD_RUNS | {"reset": RESET_RUN}
    drops = {net: snap(rows[level].span[net][1] - 0.25) for net, (level, _) in starts.items()}
    quad_from = min(drops[net] for net in QUAD_NETS) - 0.5
    quad_to = x0 + max(local[net] for net in QUAD_NETS) + 0.6
    for net, (level, height) in starts.items():
        y, track = centre[level].at(height), centre[level].track(net)
        via2(top, drops[net], track)
        rect(top, "met3", drops[net] - 0.2, y - 0.25, drops[net] + 0.2, track + 0.25)
        via3(top, drops[net], y)
        if net == "reset":
            rect(top, "met4", drops[net] - 0.25, y - 0.15, x0 + local[net] + 0.25, y + 0.15)
        else:
            rect(top, "met4", quad_from, y - 0.15, quad_to, y + 0.15)
        via3(top, x0 + local[net], y)
        runs[net] = (drops[net], y)

    # columns
    for net in RETIMER_NETS:
        x = x0 + local[net]
        ys = [one.track(net) for one in placed if net in one.row.track]
        for y in ys:
            via2(top, x, y)
        if net in runs:
            ys.append(runs[net][1])
        rect(top, "met3", x - 0.2, min(ys) - 0.25, x + 0.2, max(ys) + 0.25)
    return runs


# Top level
class Placed:
    def __init__(self, row, x, y, mirror=False):
        x, y = snap(x), snap(y)
        self.row, self.x, self.y, self.mirror = row, x, y, mirror
        self.ref = gdstk.Reference(row.cell, (x, y), x_reflection=mirror)

    def at(self, local_y):
        return self.y - local_y if self.mirror else self.y + local_y

    def track(self, net):
        return self.at(self.row.track[net])


def build():
    subckts = read_subckts(SCHEMATICS)
    lines = {net: STATIC_X - k * STATIC_PITCH for k, net in enumerate(STATIC_NETS)}
    bias = bias_row(subckts, {net: [lines[net]] for net in STATIC_NETS})

    # quadrature lines over the middle of the divider, whichever row has to give way
    levels = align(centre_levels(subckts))
    probe = centre_rows(levels)
    middle = sum((row.origin[divider(items).name] + row.x) / 2
                 for row, items in zip(probe, levels)) / len(levels)
    natural = path_row(subckts, lines).gaps[1][0]
    lead = middle + QUAD_SHIFT - gap_width(len(QUAD_NETS), QUAD_PITCH) / 2 - natural
    if lead < 0:
        for items in levels:
            items.insert(items.index(divider(items)), -lead)
        lead = 0.0
    path = path_row(subckts, lines, lead)
    quad_gap = path.gaps[1]
    lines |= {net: quad_gap[0] + 0.8 + k * QUAD_PITCH for k, net in enumerate(QUAD_NETS)}

    # centre rows: a first build finds the shared nets, the second runs them to their columns
    probe = centre_rows(levels)
    floor = max(r.start for r in probe) + 0.5
    column = columns(probe, lines, floor)
    # the servo's nets that it shares with the centre rows, leaving their own columns in place
    servo_probe = servo_row(subckts, quad_gap)
    column |= {net: x for net, x in columns([servo_probe] + probe, lines | column, floor).items()
               if net not in lines}
    rows = centre_rows(levels, column)
    servo = servo_row(subckts, quad_gap, column)
    own = {net: x for net, x in column.items() if net not in lines}
    gap = ROW_GAP

    # I half below the divider, the servo and the centre rows, the Q half mirrored above them,
    # the bias row at the top
    p2 = Placed(path, 0, 0)
    p0 = Placed(path, 0, path.height + gap)
    below = Placed(servo, 0, p0.y + path.height + gap)
    centre = [Placed(rows[0], 0, below.y + servo.height + gap)]
    centre.append(Placed(rows[1], 0, centre[0].y + rows[0].height + gap))
    axis = (below.y + centre[1].y + rows[1].height) / 2
    p1 = Placed(path, 0, 2 * axis - p0.y, mirror=True)
    p3 = Placed(path, 0, 2 * axis - p2.y, mirror=True)
    # the bias row's rails face those of path 3, so their implants need the wider space
    above = Placed(bias, 0, p3.y + 1.0)
    paths = {"xpath0": p0, "xpath1": p1, "xpath2": p2, "xpath3": p3}
    pins = subckts["phasegen_path"]["ports"]
    wiring = {name: dict(zip(pins, subckts["phasegen"]["elements"][name].nodes)) for name in paths}
    switch = {e.nodes[1]: name for name, e in subckts["swquad"]["elements"].items()
              if name.startswith("xsw")}
    width = max(path.width, rows[0].width, rows[1].width, servo.width)

    # switch quad turned upright beside the drivers, each switch level with its driver's output
    lo_y = {switch[wiring[name]["lo"]]: placed.track("lo") for name, placed in paths.items()}
    quad, offset = swquad_row(subckts, lo_y)
    quad_x = snap(width + 2.0)
    offset = snap(offset)
    quad_ref = gdstk.Reference(quad.cell, (quad_x, offset), rotation=-math.pi / 2)

    phasegen = gdstk.Cell("phasegen")
    for placed in (p0, p1, p2, p3, above):
        phasegen.add(placed.ref)
    top = gdstk.Cell("lo_core")
    top.add(gdstk.Reference(phasegen), quad_ref, below.ref, *(placed.ref for placed in centre))
    placed_rows = [p2, p0, below, *centre, p1, p3, above]

    # supply spines on met3 at the left, where every row's rails run out to them
    spine_x = {"vdd": -3.0, "vss": -2.0}
    pin_x = -4.5
    reach = {net: [] for net in spine_x}
    y = centre[0].track("lo2x")
    rect(top, "met2", pin_x - 0.25, y - 0.15, 0, y + 0.15)
    label(top, "met2", "lo2x", pin_x, y)
    for placed in placed_rows:
        vss_y, vdd_y = placed.at(sum(VSS_RAIL) / 2), placed.at(VDD_VIA)
        rect(top, "met1", spine_x["vss"] - 0.3, placed.at(VSS_RAIL[0]), 0, placed.at(VSS_RAIL[1]))
        via1(top, spine_x["vss"], vss_y)
        via2(top, spine_x["vss"], vss_y)
        reach["vss"].append(vss_y)
        rect(top, "met2", spine_x["vdd"] - 0.3, placed.at(VDD_RAIL[0]), 0, placed.at(VDD_RAIL[1]))
        via2(top, spine_x["vdd"], vdd_y)
        reach["vdd"].append(vdd_y)
    for net, ys in reach.items():
        rect(top, "met3", spine_x[net] - 0.3, min(ys) - 0.25, spine_x[net] + 0.3, max(ys) + 0.25)
        label(top, "met3", net, spine_x[net], max(ys))

    # Vertical lines: the quadrature lines through the path rows' gap, the static lines left
    # of the spines and the centre rows' own columns, each landing on every track of its net.
    landings = {net: [] for net in list(lines) + list(own)}
    for name, placed in paths.items():
        for pin in ("a", "b"):
            landings[wiring[name][pin]].append(placed.track(pin))
        for net in ("vref", "vbias", "enb"):
            landings[net].append(placed.track(net))
    for placed in [below] + centre + [above]:
        for net in landings:
            if net in placed.row.track:
                landings[net].append(placed.track(net))
    xs = lines | own
    # every quadrature line runs the whole height of the paths, so all four carry one length
    quad_ys = [y for net in QUAD_NETS for y in landings[net]]
    for net, ys in landings.items():
        for y in ys:
            via2(top, xs[net], y)
        if net in QUAD_NETS:
            ys = quad_ys
        rect(top, "met3", xs[net] - 0.2, min(ys) - 0.25, xs[net] + 0.2, max(ys) + 0.25)
    label(top, "met3", "en", lines["en"], max(landings["en"]))
    runs = retimer(top, subckts, rows, centre, xs)
    rect(top, "met3", xs["enpg"] - 0.2, runs["enpg"][1] - 0.25, xs["enpg"] + 0.2,
         min(landings["enpg"]))
    for name, placed in paths.items():
        x0 = placed.row.span["vc"][0]
        label(top, "met2", wiring[name]["vc"], x0 + 0.2, placed.track("vc"))

    # gate lines from each driver to its switch, and the switch row's ground
    for name, placed in paths.items():
        y, gate = placed.track("lo"), wiring[name]["lo"]
        x_track = quad_x + quad.track[gate]
        rect(top, "met2", path.width - 0.2, y - 0.15, path.width + 0.8, y + 0.15)
        via2(top, path.width + 0.6, y)
        rect(top, "met3", path.width + 0.6, y - 0.2, x_track, y + 0.2)
        via2(top, x_track, y)
        label(top, "met3", gate, path.width + 1.2, y)
        rect(top, "met1", path.width - 0.2, placed.at(VSS_RAIL[0]), quad_x + VSS_RAIL[1],
             placed.at(VSS_RAIL[1]))
    for name, y in lo_y.items():
        drain, _, source, _ = subckts["swquad"]["elements"][name].nodes
        label(top, "met2", source, quad_x + quad.track[source], y)
    label(top, "met2", drain, quad_x + quad.track[drain], y)

    library = gdstk.Library("lo_core")
    for cell in top.dependencies(True) + [top]:
        if cell.name not in [c.name for c in library.cells]:
            library.add(cell)
    return library, top


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "build/gds/lo_core.gds"))
    args = parser.parse_args()
    library, top = build()
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"lo_core {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")


if __name__ == "__main__":
    main()
