#!/usr/bin/env python3
# Armwake signal path layout

import argparse
import dataclasses
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
GRID = 0.005

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20), "rpm": (86, 20),
    "polyres": (66, 13),
}
TEXT = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# cut between two conductors: name, size, space, enclosure below, enclosure above
METALS = ["li1", "met1", "met2", "met3", "met4"]
CUT = {
    "li1": ("mcon", 0.17, 0.19, 0.0, 0.06),
    "met1": ("via", 0.15, 0.17, 0.085, 0.085),
    "met2": ("via2", 0.2, 0.2, 0.085, 0.085),
    "met3": ("via3", 0.2, 0.2, 0.09, 0.09),
}

# implant and threshold layers of each device kind
MOS = {
    "nfet_01v8_lvt": ("nsdm", "lvtn"),
    "pfet_01v8_lvt": ("psdm", "lvtn"),
    "nfet_01v8": ("nsdm", None),
    "pfet_01v8": ("psdm", None),
}
SD = 0.35  # contacted source or drain between two gates
BREAK = 0.3  # between diffusion islands of a row
CLEAR = 0.65  # from a row's diffusion to any other diffusion or tap, on either side
STRIP = 0.26  # met1 over a source or drain, wide enough for a via
RES_SPACE = 0.48  # between a res_high_po and its dummy
HEAD = 2.08  # res_high_po poly beyond the body at each end

# current limits at Tj 90 C from the hd library's technology LEF, mA a cut or mA per um of width
LIMIT = {"mcon": 0.36, "via": 0.29, "via2": 0.48, "via3": 0.48, "met1": 2.8, "met2": 2.8, "met3": 6.8, "met4": 6.8}
CUTS = {"mcon", "via", "via2", "via3"}

# Gain-inverter current per um of NMOS finger width at ff_hot. The operating point of the three stages
# (schematic) gives 0.147 in both stages.
GAIN_DENSITY = 0.15

# Each gain drain keeps about two thirds of its licons, centred, which takes the gate's fringe to them off
# IN to V1. The p+ licons are 585 Ohm each in the kit's resistance extraction, so fewer cost bandwidth at ff_hot.
DRAIN_LICONS = {"n": 4, "p": 11}


@dataclasses.dataclass
class Device:
    nodes: list
    model: str
    params: dict


def devices(name):
    """The instances of subcircuit name in cells/NAME.spice, by instance name, with numeric parameters."""
    path = ROOT / "cells" / f"{name}.spice"
    found, inside = {}, False
    # join continuation lines to the line they continue
    text = re.sub(r"\n\s*\+", " ", path.read_text())
    for line in text.splitlines():
        words = line.split("*", 1)[0].split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1] == name
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            nets = [word for word in words[1:] if "=" not in word]
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            found[words[0]] = Device(nets[:-1], nets[-1].removeprefix("sky130_fd_pr__"),
                                     {key: float(value) for key, value in params.items()})
    if not found:
        raise ValueError(f"{path}: no devices in subcircuit {name}")
    return found


def snap(value):
    return round(value / GRID) * GRID


def inward(value):
    return math.floor(value / GRID + 1e-6) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    x0, y0, x1, y1 = snap(x0), snap(y0), snap(x1), snap(y1)
    if x1 - x0 < GRID / 2 or y1 - y0 < GRID / 2:
        raise ValueError(f"empty {layer} box {x0, y0, x1, y1}")
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=LAYER[layer][0], datatype=LAYER[layer][1]))
    return (x0, y0, x1, y1)


def places(low, high, size, space):
    """Lower edges of as many cuts as fit in [low, high], centred."""
    count = int((high - low + space) / (size + space) + 1e-6)
    if count < 1:
        raise ValueError(f"no room for a {size} um cut in {low:.3f} to {high:.3f}")
    start = low + inward((high - low - count * size - (count - 1) * space) / 2)
    return [snap(start + i * (size + space)) for i in range(count)]


def cuts(cell, layer, x0, y0, x1, y1, size, space):
    for x in places(x0, x1, size, space):
        for y in places(y0, y1, size, space):
            rect(cell, layer, x, y, x + size, y + size)


def via_stack(cell, x0, y0, x1, y1, bottom="li1", top="met1"):
    """Fill a box with cuts from bottom up to top, each conductor covering the box. Returns the box."""
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    for low in levels[:-1]:
        name, size, space, below, above = CUT[low]
        margin = max(below, above)
        cuts(cell, name, x0 + margin, y0 + margin, x1 - margin, y1 - margin, size, space)
    for level in levels:
        rect(cell, level, x0, y0, x1, y1)
    return (snap(x0), snap(y0), snap(x1), snap(y1))


def label(cell, text, layer, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


@dataclasses.dataclass
class Row:
    diff: tuple  # extent of the diffusion
    centers: list  # x of every source or drain, left to right
    strips: list  # met1 box over each source or drain
    gates: list  # (group, met1 bar box) for each run of neighbouring fingers of one group
    outward: int  # +1 when the dummy gates' side is above the row, -1 when below

    @property
    def gate(self):
        return self.gates[0][1]


def row_length(l, fingers, gap=BREAK):
    islands = [fingers] if isinstance(fingers, int) else list(fingers)
    gates = sum(islands) + 2
    return gates * l + (gates + len(islands)) * SD + (len(islands) - 1) * gap


def mos_row(cell, kind, x, y, w, l, fingers, bar="top", groups=None, partial=None, confine=None, strip=STRIP,
            gap=BREAK):
    """A row of fingers with a shorted dummy at each end, lower left diffusion corner at (x, y).

    fingers is a count, or a list of counts for diffusion islands gap apart. groups names each active finger's
    gate (default: one group); a run of neighbouring fingers of one group shares a contacted poly bar under a
    met1 bar on the bar side. Each dummy gate is tied on li1 to the outer source or drain beside it, on the other
    side. Every source and drain has a met1 strip: strips 0 and -1 are the dummies' outer ones, and strips 1 and
    -2 must be joined to them. partial, (indices, y0, y1), keeps the met1 of those sources or drains to y0..y1
    (li1 still runs their full length), which takes capacitance off an output. confine, (y0, y1) around that
    window, keeps their licon and li1 to y0..y1 as well, which takes the gate's fringe to the contacts off the
    output. strip is the width of every met1 strip, and gap the space between diffusion islands.
    """
    implant, vt = MOS[kind]
    islands = [fingers] if isinstance(fingers, int) else list(fingers)
    groups = groups or [0] * sum(islands)
    flip = bar == "bottom"

    def put(layer, x0, y0, x1, y1):
        if flip:
            y0, y1 = w - y1, w - y0
        return rect(cell, layer, x + x0, y + y0, x + x1, y + y1)

    # place islands and gates
    centers, actives, dummies, edge = [], [], [], 0.0
    for k, count in enumerate(islands):
        slots = list(range(len(actives), len(actives) + count))
        slots = ["dummy"] * (k == 0) + slots + ["dummy"] * (k == len(islands) - 1)
        rect(cell, "diff", x + edge, y, x + edge + len(slots) * l + (len(slots) + 1) * SD, y + w)
        for i, slot in enumerate(slots + [None]):
            centers.append(edge + i * (SD + l) + SD / 2)
            if slot == "dummy":
                dummies.append((edge + i * (SD + l) + SD, len(centers) - 1 if k == 0 and i == 0 else len(centers)))
            elif slot is not None:
                actives.append(edge + i * (SD + l) + SD)
        edge += len(slots) * l + (len(slots) + 1) * SD + gap
    length = edge - gap

    # mark implant, threshold and well
    rect(cell, implant, x - 0.125, y - 0.125, x + length + 0.125, y + w + 0.125)
    if vt:
        rect(cell, vt, x + SD - 0.18, y - 0.18, x + length - SD + 0.18, y + w + 0.18)
    if implant == "psdm":
        rect(cell, "nwell", x - 0.18, y - 0.18, x + length + 0.18, y + w + 0.18)

    # contact sources and drains
    strips = []
    outer = {0, len(centers) - 1}
    short, low, high = partial or ((), y - 0.03, y + w + 0.03)
    for i, center in enumerate(centers):
        y0, y1 = (low, high) if i in short else (y - 0.03, y + w + 0.03)
        if confine and i in short:
            low_cut, high_cut = confine[0] + 0.06, confine[1] - 0.06
            cuts(cell, "licon", x + center - 0.085, low_cut, x + center + 0.085, high_cut, 0.17, 0.17)
            rect(cell, "li1", x + center - 0.085, confine[0] - 0.02, x + center + 0.085, confine[1] + 0.02)
        else:
            cuts(cell, "licon", x + center - 0.085, y + 0.06, x + center + 0.085, y + w - 0.06, 0.17, 0.17)
            put("li1", center - 0.085, -0.405 if i in outer else -0.02, center + 0.085, w + 0.02)
        cuts(cell, "mcon", x + center - 0.085, y0 + 0.06, x + center + 0.085, y1 - 0.06, 0.17, 0.19)
        strips.append(rect(cell, "met1", x + center - strip / 2, y0, x + center + strip / 2, y1))

    # join each run of one group in a bar
    for left in actives:
        put("poly", left, -0.13, left + l, w + 0.2)
    licons = [left + l / 2 - 0.085 for left in actives]
    put("npc", licons[0] - 0.1, w + 0.135, licons[-1] + 0.27, w + 0.505)
    gates, first = [], 0
    for i in range(1, len(actives) + 1):
        if i < len(actives) and groups[i] == groups[first]:
            continue
        run, contacts = actives[first:i], licons[first:i]
        put("poly", min(run[0], contacts[0] - 0.05), w + 0.145, max(run[-1] + l, contacts[-1] + 0.22), w + 0.495)
        for left in contacts:
            put("licon", left, w + 0.235, left + 0.17, w + 0.405)
        put("li1", contacts[0] - 0.08, w + 0.235, contacts[-1] + 0.25, w + 0.405)
        for left in places(x + contacts[0] - 0.02, x + contacts[-1] + 0.19, 0.17, 0.19):
            put("mcon", left - x, w + 0.235, left - x + 0.17, w + 0.405)
        gates.append((groups[first], put("met1", contacts[0] - 0.08, w + 0.205, contacts[-1] + 0.25, w + 0.465)))
        first = i

    # tie dummy gates to their outer neighbours
    pad = max(0.27, l)
    for left, neighbour in dummies:
        center = left + l / 2
        put("poly", left, -0.145, left + l, w + 0.13)
        put("poly", center - pad / 2, -0.495, center + pad / 2, -0.145)
        put("licon", center - 0.085, -0.405, center + 0.085, -0.235)
        put("npc", center - 0.185, -0.505, center + 0.185, -0.135)
        reach = centers[neighbour]
        put("li1", min(center - 0.165, reach), -0.405, max(center + 0.165, reach), -0.235)

    return Row((snap(x), snap(y), snap(x + length), snap(y + w)), [snap(x + c) for c in centers], strips, gates,
               1 if flip else -1)


def extend(cell, row, indices, to):
    """Run the met1 strips of the given sources or drains out to the height to."""
    for i in indices:
        x0, y0, x1, y1 = row.strips[i]
        rect(cell, "met1", x0, min(y0, to), x1, max(y1, to))


def bus(cell, row, indices, y0, y1, top="met2"):
    """A horizontal bar on met2 or met3 over the given strips, with vias down to each. Returns the bar.

    A met3 bar lands on a met2 pad no wider than the strip, to keep its fringe off the neighbours.
    """
    for i in indices:
        sx0, sy0, sx1, sy1 = row.strips[i]
        low, high = max(y0, sy0), min(y1, sy1)
        cuts(cell, "via", sx0 + 0.055, low + 0.085, sx1 - 0.055, high - 0.085, 0.15, 0.17)
        if top == "met3":
            center = (sx0 + sx1) / 2
            rect(cell, "met2", center - 0.14, low, center + 0.14, high)
            cuts(cell, "via2", center - 0.1, low + 0.085, center + 0.1, high - 0.085, 0.2, 0.2)
    strips = [row.strips[i] for i in indices]
    return rect(cell, top, min(s[0] for s in strips) - 0.05, y0, max(s[2] for s in strips) + 0.05, y1)


def tap(cell, kind, x0, y0, x1, y1):
    """A substrate ("p") or n-well ("n") tap filling the box, contacted up to a met1 rail of the same box."""
    rect(cell, "tap", x0, y0, x1, y1)
    if kind == "p":
        rect(cell, "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    else:
        rect(cell, "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        rect(cell, "nwell", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)
    cuts(cell, "licon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, 0.17, 0.17)
    return via_stack(cell, x0, y0, x1, y1, "li1", "met1")


def resistor(cell, x, y, w, l, vertical=False, dummies=False):
    """A straight res_high_po of body w by l, lower left poly corner at (x, y), heads at its ends.

    With dummies, a dummy segment of the same size lies on each side at RES_SPACE. Returns a dict of met1
    head boxes: "a" (left or bottom), "b" (right or top), "dummies" (four, to be tied to ground), and "extent".
    """
    total = l + 2 * HEAD

    def put(layer, u0, v0, u1, v1):
        if vertical:
            return rect(cell, layer, x + v0, y + u0, x + v1, y + u1)
        return rect(cell, layer, x + u0, y + v0, x + u1, y + v1)

    def segment(v):
        put("poly", 0, v, total, v + w)
        put("polyres", HEAD, v, HEAD + l, v + w)
        slots = int((w - 0.39) / 0.7 + 1e-6) + 1
        offset = inward((w - 0.19 - (slots - 1) * 0.7) / 2)
        heads = []
        for u in (0, HEAD + l - 0.08):
            for k in range(slots):
                put("licon", u + 0.08, v + offset + 0.7 * k, u + 2.08, v + offset + 0.7 * k + 0.19)
            put("li1", u, v, u + 2.16, v + w)
            head = put("met1", u + 0.03, v + 0.05, u + 2.13, v + w - 0.05)
            for s in places(u + 0.09, u + 2.07, 0.17, 0.19):
                for t in places(v + 0.08, v + w - 0.08, 0.17, 0.19):
                    put("mcon", s, t, s + 0.17, t + 0.17)
            heads.append(head)
        return heads

    offsets = [-(w + RES_SPACE), 0.0, w + RES_SPACE] if dummies else [0.0]
    heads = {"dummies": []}
    for v in offsets:
        found = segment(v)
        if v == 0.0:
            heads["a"], heads["b"] = found
        else:
            heads["dummies"].extend(found)
    low, high = offsets[0], offsets[-1] + w
    margin = max(0.2, (1.27 - (high - low)) / 2)
    heads["extent"] = put("rpm", -0.2, low - margin, total + 0.2, high + margin)
    put("psdm", -0.11, low - 0.11, total + 0.11, high + 0.11)
    put("npc", -0.095, low - 0.095, total + 0.095, high + 0.095)
    return heads


def via1(cell, cx, cy):
    """One via from met1 to met2 at (cx, cy), with landing pads on both metals."""
    rect(cell, "via", cx - 0.075, cy - 0.075, cx + 0.075, cy + 0.075)
    rect(cell, "met1", cx - 0.16, cy - 0.13, cx + 0.16, cy + 0.13)
    return rect(cell, "met2", cx - 0.16, cy - 0.16, cx + 0.16, cy + 0.16)


def finger(device):
    """Finger width, length and count of a MOSFET instance."""
    count = device.params.get("nf", 1)
    width = snap(device.params["w"] / count)
    if count != int(count) or count < 1 or abs(width * count - device.params["w"]) > GRID / 2:
        raise ValueError(f"{device.model} w={device.params['w']} nf={count}: no whole fingers on the grid")
    return width, device.params["l"], int(count)


def upward(value, step=2 * GRID):
    return math.ceil(value / step - 1e-6) * step


def needed(current, layer):
    """Cuts of layer, or um of its width, that carry current at the kit's limit."""
    return max(1, math.ceil(current / LIMIT[layer] - 1e-6)) if layer in CUTS else upward(current / LIMIT[layer])


def column(count, size, space, enclosure):
    """Length of metal that holds a column of count cuts."""
    return snap(count * size + (count - 1) * space + 2 * enclosure)


def licon_column(count):
    return column(count, 0.17, 0.17, 0.06)


def around(center, length):
    return snap(center - length / 2), snap(center + length / 2)


def terminals(count, split=False):
    """Sources and drains of a row of an even count of fingers, or with split of a row of [count, 0]."""
    tail = [count + 2, count + 3] if split else [count + 2]
    return [0] + list(range(1, count + 2, 2)) + tail, list(range(2, count + 2, 2))


def small_row(cell, device, x, y, group, bar="top"):
    width, length, count = finger(device)
    return mos_row(cell, device.model, x, y, width, length, [count, 0], bar, [group] * count)


def stage(library, name):
    """A feedback inverter stage: enable inverter, header, gain inverter, feedback resistor and clamp.

    Every size comes from cells/NAME.spice. The gain inverter's gate bars join on the left, beside the
    resistor's near head; the output leaves on the right, above the far head.
    """
    parts = devices(name)
    n_w, n_l, count = finger(parts["xn"])
    p_w, p_l, p_count = finger(parts["xp"])
    head_w, head_l, head_count = finger(parts["xhead"])
    rf_w, rf_l = parts["xrf"].params["w"], parts["xrf"].params["l"]
    out_net, gate_net = parts["xn"].nodes[:2]
    far_net = next(net for net in parts["xrf"].nodes[:2] if net != gate_net)
    if p_count != count or count % 2 or head_count % 2:
        raise ValueError(f"{name}: gain rows need one even finger count and the header an even count")
    cell = library.new_cell(name)
    print(f"drawing {name}: {count} gain fingers of {n_w}/{n_l} and {p_w}/{p_l} um, {head_count} header fingers "
          f"of {head_w}/{head_l} um, feedback {rf_w} x {rf_l} um")

    # size metal for the current at ff_hot
    current = GAIN_DENSITY * n_w * count
    drain = 2 * GAIN_DENSITY * n_w
    width = max(STRIP, needed(drain, "met1"))
    head_width = max(STRIP, needed(2 * current / head_count, "met1"))
    if width > min(n_l, p_l) + SD - 0.14 or head_width > head_l + SD - 0.14:
        raise ValueError(f"{name}: met1 strips of {width} and {head_width} um do not fit between the gates")
    window = max(column(needed(drain, "via"), 0.15, 0.17, 0.085), column(needed(drain, "mcon"), 0.17, 0.19, 0.06),
                 column(needed(drain, "via2"), 0.2, 0.2, 0.085))
    trunk = max(window, needed(current, "met3"))
    rail_height = max(1.6, needed(current, "met1"))
    inner_height = max(1.2, needed(current, "met1"))
    print(f"{name}: {current:.2f} mA at ff_hot, {drain:.2f} mA a drain on {needed(drain, 'via')} via1, "
          f"{needed(drain, 'mcon')} mcon and {needed(drain, 'via2')} via2 in {window} um, {width} um strips, "
          f"{trunk} um met3 trunk, rails {rail_height} and {inner_height} um")

    # Align the rows on the far head, or leave room left of them for the gate node's drop to the near head.
    _, clamp_l, clamp_count = finger(parts["xoff"])
    length = rf_l + 2 * HEAD
    span = max(row_length(clamp_l, [clamp_count, 0]) + CLEAR + row_length(n_l, count), row_length(p_l, count))
    right = snap(max(length - 0.55, span + 2.0))
    sources, drains = terminals(count)
    head_sources, head_drains = terminals(head_count)
    clamp_sources, clamp_drains = terminals(clamp_count, split=True)
    enable_sources, enable_drains = terminals(finger(parts["xen_n"])[2], split=True)
    upper_sources, upper_drains = terminals(finger(parts["xen_p"])[2], split=True)

    # place NMOS rows over the VSS rail
    clamp_x = right - row_length(clamp_l, [clamp_count, 0])
    n_center = n_w / 2
    n_contacts = max(window, min(n_w, licon_column(DRAIN_LICONS["n"])))
    n_row = mos_row(cell, parts["xn"].model, clamp_x - CLEAR - row_length(n_l, count), 0, n_w, n_l, count,
                    partial=(drains, *around(n_center, window)), confine=around(n_center, n_contacts), strip=width)
    clamp = small_row(cell, parts["xoff"], clamp_x, 0, "enb")
    column_x = right + 1.0
    enable_n = small_row(cell, parts["xen_n"], column_x, 0, "EN")
    left = min(n_row.diff[0], right - row_length(p_l, count), right - row_length(head_l, head_count)) - 0.5
    rail = tap(cell, "p", min(-1.0, left), -CLEAR - rail_height, enable_n.diff[2] + 0.5, -CLEAR)
    extend(cell, n_row, sources, rail[3])
    extend(cell, clamp, clamp_sources, rail[3])
    extend(cell, enable_n, enable_sources, rail[3])

    # place gain PMOS under the vddi rail
    p_y = max(n_w, clamp.diff[3]) + 1.3
    p_center = p_y + p_w / 2
    p_contacts = max(window, min(p_w, licon_column(DRAIN_LICONS["p"])))
    p_row = mos_row(cell, parts["xp"].model, right - row_length(p_l, count), p_y, p_w, p_l, count, bar="bottom",
                    partial=(drains, *around(p_center, window)), confine=around(p_center, p_contacts), strip=width)
    vddi = tap(cell, "n", left, p_row.diff[3] + CLEAR, right + 0.3, p_row.diff[3] + CLEAR + inner_height)
    rect(cell, "nwell", left - 0.18, p_row.diff[1] - 0.18, right + 0.48, vddi[3] + 0.18)
    extend(cell, p_row, sources, vddi[1])

    # place header and enable PMOS under VDD
    top = vddi[3] + 1.65
    head = mos_row(cell, parts["xhead"].model, right - row_length(head_l, head_count), top, head_w, head_l,
                   head_count, bar="bottom", strip=head_width)
    enable_p = small_row(cell, parts["xen_p"], column_x, top, "EN", bar="bottom")
    ceiling = max(head.diff[3], enable_p.diff[3])
    vdd = tap(cell, "n", left, ceiling + CLEAR, enable_p.diff[2] + 0.5, ceiling + CLEAR + rail_height)
    rect(cell, "nwell", left - 0.18, top - 0.18, enable_p.diff[2] + 0.68, vdd[3] + 0.18)
    extend(cell, head, head_sources, vdd[1])
    extend(cell, enable_p, upper_sources, vdd[1])

    # drop header drains to vddi
    plate = bus(cell, head, head_drains, top + 0.4, top + min(3.4, head_w - 0.4))
    rect(cell, "met2", plate[0], vddi[1], plate[2], plate[3])
    cuts(cell, "via", plate[0] + 0.085, vddi[1] + 0.085, plate[2] - 0.085, vddi[3] - 0.085, 0.15, 0.17)
    if len(places(plate[1] + 0.085, plate[3] - 0.085, 0.15, 0.17)) < needed(2 * current / head_count, "via"):
        raise ValueError(f"{name}: too few via1 on each header drain")

    # join output drains on met3
    low = bus(cell, n_row, drains, n_center - trunk / 2, n_center + trunk / 2, top="met3")
    high = bus(cell, p_row, drains, p_center - trunk / 2, p_center + trunk / 2, top="met3")
    off = bus(cell, clamp, clamp_drains, 0.1, clamp.diff[3] - 0.1, top="met3")
    foot = min(off[1], low[1])
    joiner = rect(cell, "met3", right - 0.65, foot, right - 0.65 + trunk, high[3])
    rect(cell, "met3", low[2] - 0.1, foot, joiner[2], max(off[3], low[3]))
    rect(cell, "met3", high[2] - 0.1, high[1], joiner[2], high[3])
    label(cell, out_net, "met3", (joiner[0] + joiner[2]) / 2, (p_row.diff[1] + high[1]) / 2)

    # join gate bars on the left
    joint = snap(min(n_row.diff[0], p_row.diff[0]) - 0.8)
    rect(cell, "met1", joint, n_row.gate[1], n_row.gate[0] + 0.1, n_row.gate[3])
    rect(cell, "met1", joint, p_row.gate[1], p_row.gate[0] + 0.1, p_row.gate[3])
    rect(cell, "met1", joint, n_row.gate[1], joint + 0.4, p_row.gate[3])

    # place feedback resistor between VSS rails
    res_y = rail[1] - CLEAR - 2 * rf_w - RES_SPACE
    res = resistor(cell, 0, res_y, rf_w, rf_l, dummies=True)
    bottom = res_y - rf_w - RES_SPACE - CLEAR
    floor = tap(cell, "p", -1.0, bottom - 0.6, length + 0.3, bottom)
    lower, upper = res["dummies"][:2], res["dummies"][2:]
    for head_box in upper:
        rect(cell, "met1", head_box[0], head_box[1], head_box[2], rail[1])
    for head_box in lower:
        rect(cell, "met1", head_box[0], floor[3], head_box[2], head_box[3])
    rect(cell, "met1", -1.0, floor[1], -0.4, rail[3])
    label(cell, far_net, "met1", (res["b"][0] + res["b"][2]) / 2, (res["b"][1] + res["b"][3]) / 2)

    # run gate node to the near head
    drop = (0.6, 1.2)
    middle = (n_row.gate[3] + p_row.gate[1]) / 2
    via1(cell, joint + 0.2, middle)
    rect(cell, "met2", drop[0], middle - 0.2, joint + 0.36, middle + 0.2)
    rect(cell, "met2", drop[0], (res["a"][1] + res["a"][3]) / 2 - 0.16, drop[1], middle + 0.2)
    via1(cell, sum(drop) / 2, (res["a"][1] + res["a"][3]) / 2)
    label(cell, gate_net, "met2", sum(drop) / 2, middle)

    # wire enable inverter
    en_bar, en_top = enable_n.gate, enable_p.gate
    rect(cell, "met1", en_bar[0], en_bar[1], en_bar[2], en_top[3])
    label(cell, "EN", "met1", (en_bar[0] + en_bar[2]) / 2, (en_bar[3] + en_top[1]) / 2)
    bus(cell, enable_n, enable_drains, 0.1, enable_n.diff[3] - 0.1)
    upper_bus = bus(cell, enable_p, upper_drains, top + 0.2, enable_p.diff[3] - 0.2)
    strip = enable_n.strips[enable_drains[0]]
    enb = rect(cell, "met2", strip[0] - 0.17, 0.1, strip[2] + 0.17, upper_bus[3])
    cg = clamp.gate
    rect(cell, "met1", cg[0], cg[1], right + 0.51, cg[3])
    via1(cell, right + 0.35, (cg[1] + cg[3]) / 2)
    rect(cell, "met2", right + 0.19, (cg[1] + cg[3]) / 2 - 0.16, enb[2], (cg[1] + cg[3]) / 2 + 0.16)
    hg = head.gate
    rect(cell, "met1", hg[0], hg[1], right + 0.51, hg[3])
    via1(cell, right + 0.35, (hg[1] + hg[3]) / 2)
    rect(cell, "met2", right + 0.19, (hg[1] + hg[3]) / 2 - 0.16, enb[2], (hg[1] + hg[3]) / 2 + 0.16)

    # Double the supply rails on met2 for the stage current, clear of the gate node's crossing.
    for x0, box in ((drop[1] + 1.0, rail), (vdd[0], vdd)):
        rect(cell, "met2", x0, box[1], box[2], box[3])
        cuts(cell, "via", x0 + 0.085, box[1] + 0.085, box[2] - 0.085, box[3] - 0.085, 0.15, 0.17)
    label(cell, "VSS", "met1", rail[0] + 0.3, (rail[1] + rail[3]) / 2)
    label(cell, "VDD", "met1", vdd[0] + 0.3, (vdd[1] + vdd[3]) / 2)
    return cell


CAPM = (89, 44)


def mim(cell, x, y, side):
    """Square cap_mim_m3_1 with its capm corner at (x, y); returns the bottom (met3) and top (met4) plates."""
    side = snap(side)
    cell.add(gdstk.rectangle((x, y), (x + side, y + side), layer=CAPM[0], datatype=CAPM[1]))
    bottom = rect(cell, "met3", x - 0.2, y - 0.2, x + side + 0.2, y + side + 0.2)

    # Contact the top plate through a strip of three via3 columns: Magic counts all met4 over the bottom
    # plate as extra coupling, which a full via3 field would add to the coupling capacitors. The cuts stay
    # 0.26 inside capm, since Magic grows each by 0.06 and wants 0.08 of capm around that.
    rows = int((side - 0.32) / 0.4 + 1e-6)
    margin = snap((side - 0.4 * rows + 0.2) / 2)
    left = snap(x + side / 2 - 0.5)
    for i in range(3):
        for j in range(rows):
            u, v = left + 0.4 * i, y + margin + 0.4 * j
            rect(cell, "via3", u, v, u + 0.2, v + 0.2)
    top = rect(cell, "met4", left - 0.065, y + margin - 0.065, left + 1.065, y + side - margin + 0.065)
    return bottom, top


def via(cell, x, y, bottom, top, size=None):
    """A via stack centred on (x, y), large enough for the minimum area of met3 and met4 pads."""
    half = (size or (0.5 if top in ("met3", "met4") else 0.32)) / 2
    return via_stack(cell, x - half, y - half, x + half, y + half, bottom, top)


def wire(cell, layer, x0, y0, x1, y1, width=0.3):
    """A straight horizontal or vertical wire between two points."""
    half = width / 2
    return rect(cell, layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def middle(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def cover(cell, x0, y0, x1, y1):
    """Merge the implants of neighbouring res_high_po segments, poly box given."""
    rect(cell, "rpm", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    rect(cell, "psdm", x0 - 0.11, y0 - 0.11, x1 + 0.11, y1 + 0.11)
    rect(cell, "npc", x0 - 0.095, y0 - 0.095, x1 + 0.095, y1 + 0.095)


# HP and replica quarter current per um of NMOS width at ff_hot with every finger on (code 7), and the LF
# current per um of PMOS width with 55 uA of photocurrent at IN. An operating point of the front end
# (schematic) gives 0.123 and 0.0122.
QUARTER_DENSITY = 0.125
LF_DENSITY = 0.013

ROW_GAP = 1.3  # between a quarter row and its switch row, where the dummy ties of both sit
LINE = 0.6  # pitch of the lines beside a switch row and in the channel
RISER = 0.8  # pitch of the vertical lines beside the logic


@dataclasses.dataclass
class Column:
    """One quarter inverter by instance name: NMOS and PMOS quarters and the rail switch of each."""
    n: str
    n_switch: str
    p: str
    p_switch: str
    drain: str


def quarter_columns(parts, lf_n):
    """Every HP finger and bias replica of the CTLE, in netlist order."""
    def switch(quarter):
        return next(name for name, part in parts.items() if part is not quarter and part.nodes[0] == quarter.nodes[2])

    columns = []
    for name, part in parts.items():
        if part.model == lf_n.model and not name.startswith("xlf"):
            partner = name.replace("_n", "_p", 1)
            columns.append(Column(name, switch(part), partner, switch(parts[partner]), part.nodes[0]))
    return columns


def pairs(columns, what):
    if len(columns) % 2:
        raise ValueError(f"ctle: {len(columns)} {what} columns; the rows share drains in pairs")
    return [columns[i:i + 2] for i in range(0, len(columns), 2)]


def link(cell, upper, lower, y):
    """Join the met1 strip box upper to the strip box lower below it, with a jog at height y."""
    rect(cell, "met1", upper[0], y - STRIP / 2, upper[2], upper[1])
    rect(cell, "met1", lower[0], lower[3], lower[2], y + STRIP / 2)
    rect(cell, "met1", min(upper[0], lower[0]), y - STRIP / 2, max(upper[2], lower[2]), y + STRIP / 2)


def stub(cell, bar, y):
    """A met1 drop from the middle of a gate bar to a met2 line at height y, with its via."""
    x = (bar[0] + bar[2]) / 2
    rect(cell, "met1", x - STRIP / 2, min(bar[1], y), x + STRIP / 2, max(bar[3], y))
    via1(cell, x, y)


def reach(cell, row, indices, y0, y1):
    """The row with the met1 strips of the given sources or drains run out over y0..y1, for a bus there."""
    stretched = dataclasses.replace(row, strips=list(row.strips))
    for i in indices:
        x0, sy0, x1, sy1 = row.strips[i]
        stretched.strips[i] = rect(cell, "met1", x0, min(sy0, y0), x1, max(sy1, y1))
    return stretched


def line(cell, x0, x1, y, layer="met2", width=0.3):
    return rect(cell, layer, min(x0, x1), y - width / 2, max(x0, x1), y + width / 2)


def fits(length, size, space, enclosure):
    """Cuts of one column that a piece of metal length long holds."""
    return max(0, int((length - 2 * enclosure + space) / (size + space) + 1e-6))


def ctle(library):
    """The CTLE: LF pair, HP quarter fingers with their bias replicas and rail switches, headers and logic.

    Every size comes from cells/ctle.spice. The HP fingers and the replicas share one NMOS and one PMOS row,
    two columns to an island with their drain between them, and each switch sits under its own quarter in a
    row beside them. Both quarter rows turn their gate bars to one channel, where biasn, biasp and gp run.
    """
    parts = devices("ctle")
    lf_n, lf_sink, lf_p = parts["xlf_n"], parts["xlf_sink"], parts["xlf_p"]
    outp, v1, srcn, vss = lf_n.nodes
    srcp, srcsink = lf_p.nodes[2], lf_sink.nodes[2]
    coupling, decoupling, gate_bias = parts["xcc"], parts["xcdec"], parts["xrb"]
    gp = coupling.nodes[1]
    vdd = parts["xhead"].nodes[2]
    en, enb = parts["xen_n"].nodes[1], parts["xen_n"].nodes[0]

    # sort quarter columns into HP fingers and replicas
    columns = quarter_columns(parts, lf_n)
    hp = [entry for entry in columns if entry.drain == outp]
    biasn = parts[hp[0].n].nodes[1]
    replicas = {}
    for entry in columns:
        if entry.drain != outp:
            replicas.setdefault(entry.drain, []).append(entry)
    biasp = next(net for net in replicas if net != biasn)
    size = {}
    for role in ("n", "n_switch", "p", "p_switch"):
        found = {finger(parts[getattr(entry, role)]) for entry in columns}
        if len(found) != 1 or next(iter(found))[2] != 1:
            raise ValueError(f"ctle: the {role} devices differ or have more than one finger: {found}")
        size[role] = next(iter(found))

    # Put the replicas between the HP fingers, the NMOS-bias pairs on both sides of the PMOS-bias pairs.
    hp_pairs, rn_pairs, rp_pairs = pairs(hp, "HP"), pairs(replicas[biasn], biasn), pairs(replicas[biasp], biasp)
    half, split = (len(hp_pairs) + 1) // 2, len(rn_pairs) // 2
    order = hp_pairs[:half] + rn_pairs[:split] + rp_pairs + rn_pairs[split:] + hp_pairs[half:]
    ordered = [entry for pair in order for entry in pair]
    count = len(order)
    islands = [0] + [2] * count + [0]
    drains = {}
    for j, pair in enumerate(order):
        drains.setdefault(pair[0].drain, []).append(3 + 3 * j)
    sources = [index for j in range(count) for index in (2 + 3 * j, 4 + 3 * j)]
    ends = [0, 1, 3 * count + 2, 3 * count + 3]
    cell = library.new_cell("ctle")
    print(f"drawing ctle: {len(hp)} HP fingers, {len(replicas[biasn])} {biasn} and {len(replicas[biasp])} {biasp} "
          f"replicas in {count} islands of {'/'.join(str(size[role][:2]) for role in size)} um")

    # size metal for the current at ff_hot, every finger on
    quarter = QUARTER_DENSITY * size["n"][0]
    total = quarter * len(columns)
    lf = LF_DENSITY * finger(lf_p)[0] * finger(lf_p)[2]
    head_w, head_l, head_count = finger(parts["xhead_hp"])
    head_strip = max(STRIP, needed(2 * total / head_count, "met1"))
    rail_height = max(0.8, needed(total + lf, "met1"))
    supply_bus = max(0.7, needed(total, "met2"), column(-(-needed(total / 2, "via") // 2), 0.15, 0.17, 0.085))
    trunk = max(0.37, needed(len(hp) * quarter + lf, "met3"))
    window = fits(trunk, 0.15, 0.17, 0.085), fits(trunk, 0.2, 0.2, 0.085), fits(trunk, 0.17, 0.19, 0.06)
    bus_vias = fits(supply_bus, 0.15, 0.17, 0.085)
    plate = 2 * ((head_count + 1) // 2 - 1) * (SD + head_l) + head_strip + 0.1
    plate_vias = fits(rail_height, 0.15, 0.17, 0.085) * fits(plate, 0.15, 0.17, 0.085)
    table = [
        ("HP drain, two quarters", 2 * quarter, f"{window[2]} mcon, {window[0]} via1, {window[1]} via2, {STRIP} um met1",
         min(window[2] * LIMIT["mcon"], window[0] * LIMIT["via"], window[1] * LIMIT["via2"], STRIP * LIMIT["met1"])),
        ("quarter source to its switch", quarter, f"{fits(size['n'][0], 0.17, 0.19, 0.03)} mcon, {STRIP} um met1",
         min(fits(size["n"][0], 0.17, 0.19, 0.03) * LIMIT["mcon"], STRIP * LIMIT["met1"])),
        ("switch rail strip, two quarters", 2 * quarter, f"{bus_vias} via1, {STRIP} um met1",
         min(bus_vias * LIMIT["via"], STRIP * LIMIT["met1"])),
        ("OUTP trunks and joiner", len(hp) * quarter + lf, f"{trunk} um met3", trunk * LIMIT["met3"]),
        ("VSS and vddh buses over the switches", total, f"{supply_bus} um met2", supply_bus * LIMIT["met2"]),
        ("each end of those buses", total / 2, f"{2 * bus_vias} via1, two {STRIP} um met1 strips",
         min(2 * bus_vias * LIMIT["via"], 2 * STRIP * LIMIT["met1"])),
        ("VSS, vddh and VDD rails", total + lf, f"{rail_height} um met1", rail_height * LIMIT["met1"]),
        ("HP header strip, two fingers", 2 * total / head_count, f"{head_strip} um met1", head_strip * LIMIT["met1"]),
        ("HP header plate onto vddh", total, f"{plate_vias} via1", plate_vias * LIMIT["via"]),
        ("LF drain and sources", lf, f"{window[0]} via1, {STRIP} um met1", min(window[0] * LIMIT["via"],
                                                                               STRIP * LIMIT["met1"])),
    ]
    for name, current, drawn, limit in table:
        print(f"ctle: {name}: {current:.3f} mA at ff_hot on {drawn}, {limit:.2f} mA at the kit's limits")
        if limit < current:
            raise ValueError(f"ctle: {name} carries {current:.3f} mA, more than its {limit:.2f} mA")

    # place the quarter and switch rows, island centres aligned
    n_w, n_l, _ = size["n"]
    p_w, p_l, _ = size["p"]
    ns_w, ns_l, _ = size["n_switch"]
    ps_l = size["p_switch"][1]
    pitch = max(2 * length + 3 * SD for length in (n_l, p_l, ns_l, ps_l)) + BREAK
    lf_w, lf_l, n_count = finger(lf_n)
    lfp_w, lfp_l, lf_count = finger(lf_p)
    if finger(lf_sink) != (lf_w, lf_l, lf_count - n_count) or lf_sink.nodes[1] != biasn:
        raise ValueError("ctle: the LF sink must be fingers of the LF NMOS on biasn, one row with the LF NMOS as "
                         "long as the LF PMOS")
    side = snap(coupling.params["w"])
    joint = side + 2.2
    lf_center = joint + 0.8 + max(length + 2 * SD + BREAK + (lf_count * length + (lf_count + 1) * SD) / 2
                                  for length in (lf_l, lfp_l))
    lf_right = lf_center + max((lf_count * length + (lf_count + 1) * SD) / 2 + BREAK + length + 2 * SD
                               for length in (lf_l, lfp_l))
    first = snap(lf_right + 2.6 + pitch + SD / 2)

    def place(role, y, bar, partial=None, confine=None):
        device = parts[getattr(ordered[0], role)]
        w, l, _ = finger(device)
        island = 2 * l + 3 * SD
        x = first - (l + 2 * SD) - pitch + island / 2
        groups = [parts[getattr(c, role)].nodes[1] for c in ordered]
        return mos_row(cell, device.model, x, y, w, l, islands, bar, groups, partial=partial, confine=confine,
                       gap=pitch - island)

    print("ctle: quarter and switch rows")
    n_switch = place("n_switch", 0.0, "bottom")
    n_y = ns_w + ROW_GAP
    n_row = place("n", n_y, "top", partial=(drains[outp], *around(n_y + n_w / 2, trunk)))
    channel = n_y + n_w + 0.335
    p_y = snap(channel + 3 * LINE + 0.335)
    p_bus = (p_y + p_w - 0.1 - trunk, p_y + p_w - 0.1)
    p_contacts = (p_y + p_w - max(trunk + 0.1, licon_column(2)), p_y + p_w)
    p_row = place("p", p_y, "bottom", partial=(drains[outp], *p_bus), confine=p_contacts)
    ps_y = p_y + p_w + ROW_GAP
    p_switch = place("p_switch", ps_y, "top")
    right = n_row.diff[2]

    # join each quarter's source to its switch, and the dummies to theirs
    for index in sources:
        link(cell, n_row.strips[index], n_switch.strips[index], (ns_w + n_y) / 2)
        link(cell, p_switch.strips[index], p_row.strips[index], (p_y + p_w + ps_y) / 2)
    for row, y in ((n_row, n_row.diff[1] - 0.6), (p_row, p_row.diff[3] + 0.6)):
        for pair in (ends[:2], ends[2:]):
            a, b = (row.strips[i] for i in pair)
            rect(cell, "met1", a[0], y - STRIP / 2, b[2], y + STRIP / 2)
            for box in (a, b):
                rect(cell, "met1", box[0], min(box[1], y), box[2], max(box[3], y))
    for index in (0, -1):
        link(cell, n_row.strips[index], n_switch.strips[index], n_row.diff[1] - 0.6)
        link(cell, p_switch.strips[index], p_row.strips[index], p_row.diff[3] + 0.6)

    # drop switch gates to select lines under the NMOS switches and over the PMOS switches
    peaks = sorted({net for net in (parts[c.n_switch].nodes[1] for c in hp)} - {vdd})
    logic_n = [name for name, part in parts.items() if part.model == "nfet_01v8" and part.nodes[0] not in
               {parts[c.n_switch].nodes[0] for c in columns}]
    logic_p = [name for name, part in parts.items() if part.model == "pfet_01v8" and part.nodes[3] == vdd
               and name not in ("xhead", "xhead_hp")]
    bits = [parts[name].nodes[0] for name in logic_p if parts[name].nodes[0] != enb]
    low_nets = [vdd] + peaks + [en, enb]
    high_nets = [vss] + bits
    low = {net: -(0.945 + k * LINE) for k, net in enumerate(low_nets)}
    high = {net: p_switch.diff[3] + 0.945 + k * LINE for k, net in enumerate(high_nets)}
    for row, lines in ((n_switch, low), (p_switch, high)):
        for group, bar in row.gates:
            stub(cell, bar, lines[group])

    # join switch rails on buses over their rows, which reach the rails down the dummy strips
    rail_top = min(low.values()) - 0.6
    vddh_bottom = max(high.values()) + 0.6
    for row, level in ((n_switch, rail_top), (p_switch, vddh_bottom)):
        middle_y = (row.diff[1] + row.diff[3]) / 2
        shared = [3 + 3 * j for j in range(count)]
        bus(cell, row, shared + ends, middle_y - supply_bus / 2, middle_y + supply_bus / 2)
        extend(cell, row, ends, level)
    vddh_rail = tap(cell, "n", n_switch.diff[0] - 0.5, vddh_bottom, right + 0.5, vddh_bottom + rail_height)
    rect(cell, "nwell", n_switch.diff[0] - 0.68, p_y - 0.18, right + 0.68, vddh_rail[3] + 0.18)

    # tie replica drains to their gate bars across the channel
    print("ctle: channel")
    for net in (biasn, biasp):
        for index in drains[net]:
            low_strip, high_strip = n_row.strips[index], p_row.strips[index]
            rect(cell, "met1", low_strip[0], low_strip[1], low_strip[2], high_strip[3])

    # Run biasn a line clear of the NMOS bars, so that it stays off the OUTP bus over their row.
    bias_n_y, bias_p_y, gate_y = channel + LINE, channel + 2 * LINE, channel + 3 * LINE
    for group, bar in n_row.gates:
        if group == biasn:
            stub(cell, bar, bias_n_y)
    for group, bar in p_row.gates:
        if group == gp:
            via1(cell, (bar[0] + bar[2]) / 2, gate_y)
    for index in drains[biasp]:
        via1(cell, n_row.centers[index], bias_p_y)
    gate_bars = [bar for group, bar in p_row.gates if group == gp]
    bias_bars = [bar for group, bar in n_row.gates if group == biasn]

    # place LF rows beside the quarter rows, gate bars in the channel
    print("ctle: LF pair")
    lf_island = lambda length: lf_count * length + (lf_count + 1) * SD
    n_bus = around(n_y + n_w / 2, trunk)
    lf_drains, lf_sources = list(range(3, lf_count + 3, 2)), list(range(2, lf_count + 3, 2))

    # Put the NMOS row's V1 fingers before its sink fingers, so that no source is shared between the two.
    kinds = [srcn] * n_count + [srcsink] * (lf_count - n_count)
    source_of = {}
    for index in lf_sources:
        found_here = {kinds[i] for i in (index - 3, index - 2) if 0 <= i < lf_count}
        if len(found_here) != 1:
            raise ValueError(f"ctle: LF NMOS source {index} is shared by the V1 and sink fingers")
        source_of[index] = found_here.pop()
    lf_low = mos_row(cell, lf_n.model, lf_center - lf_island(lf_l) / 2 - BREAK - lf_l - 2 * SD, n_y + n_w - lf_w,
                     lf_w, lf_l, [0, lf_count, 0], "top", [v1] * n_count + [biasn] * (lf_count - n_count),
                     partial=(lf_drains, *n_bus),
                     confine=(n_y + n_w - max(trunk + 0.13, licon_column(2)), n_y + n_w))
    lf_high = mos_row(cell, lf_p.model, lf_center - lf_island(lfp_l) / 2 - BREAK - lfp_l - 2 * SD, p_y, lfp_w, lfp_l,
                      [0, lf_count, 0], "bottom", partial=(lf_drains, *p_bus), confine=p_contacts)
    lf_ends = [0, 1, lf_count + 3, lf_count + 4]

    # Join OUTP drains on met3, and tie the buses between the LF pair and the quarters, so that neither runs
    # past the last HP drain.
    print("ctle: OUTP")
    low_bus = bus(cell, n_row, drains[outp], *n_bus, top="met3")
    high_bus = bus(cell, p_row, drains[outp], *p_bus, top="met3")
    lf_low_bus = bus(cell, lf_low, lf_drains, *n_bus, top="met3")
    lf_high_bus = bus(cell, lf_high, lf_drains, *p_bus, top="met3")
    rect(cell, "met3", lf_low_bus[0], n_bus[0], low_bus[2], n_bus[1])
    rect(cell, "met3", lf_high_bus[0], p_bus[0], high_bus[2], p_bus[1])
    joiner = snap((lf_right + n_switch.diff[0] - trunk) / 2)
    rect(cell, "met3", joiner, n_bus[0], joiner + trunk, p_bus[1])
    label(cell, outp, "met3", joiner + trunk / 2, (n_bus[1] + p_bus[0]) / 2)

    # join LF sources on met2, dummies to VSS and vddi
    # The sink's sources take a second bus under that of the V1 fingers.
    sources_n = {net: [index for index in lf_sources if source_of[index] == net] for net in (srcn, srcsink)}
    source_window = (lf_low.diff[1] - 0.81, lf_low.diff[1] - 0.45)
    source_n = bus(cell, reach(cell, lf_low, sources_n[srcn], *source_window), sources_n[srcn], *source_window)
    source_window = (lf_low.diff[1] - 1.41, lf_low.diff[1] - 1.05)
    source_sink = bus(cell, reach(cell, lf_low, sources_n[srcsink], *source_window), sources_n[srcsink],
                      *source_window)
    extend(cell, lf_low, lf_ends, rail_top)
    source_window = (lf_high.diff[3] + 0.45, lf_high.diff[3] + 0.81)
    source_p = bus(cell, reach(cell, lf_high, lf_sources, *source_window), lf_sources, *source_window)
    vddi_tap = tap(cell, "n", lf_high.diff[0] - 0.3, source_p[3] + 0.45, lf_high.diff[2] + 0.3, source_p[3] + 1.05)
    extend(cell, lf_high, lf_ends, vddi_tap[1])
    rect(cell, "nwell", lf_high.diff[0] - 0.48, p_y - 0.18, lf_high.diff[2] + 0.48, vddi_tap[3] + 0.18)

    # drop the sink's gate bar to the biasn line
    for group, bar in lf_low.gates:
        if group == biasn:
            stub(cell, bar, bias_n_y)
            bias_bars.append(bar)

    # join LF gates on the left, V1 up to met4
    left = joint
    for row in (lf_low, lf_high):
        bar = row.gate
        rect(cell, "met1", left, bar[1], bar[0] + 0.1, bar[3])
    rect(cell, "met1", left, lf_low.gate[1], left + 0.4, lf_high.gate[3])
    v1_via = via(cell, left + 0.2, channel, "met1", "met4")

    # place the coupling capacitor left of the LF pair, V1 on its top plate
    print("ctle: coupling capacitor and gate bias")
    centre = (n_y + n_w + p_y) / 2
    plate, top = mim(cell, 0.0, snap(centre - side / 2), side)
    wire(cell, "met4", middle(v1_via)[0], channel, middle(top)[0], channel)
    if channel - 0.15 < top[1]:
        rect(cell, "met4", top[0], channel - 0.15, top[2], top[3])
    label(cell, v1, "met4", middle(top)[0], middle(top)[1])
    tab = rect(cell, "met3", plate[2] - 0.1, gate_y - 0.25, plate[2] + 0.5, gate_y + 0.25)
    via(cell, tab[2] - 0.25, gate_y, "met2", "met3")
    line(cell, tab[2] - 0.25, max(bar[2] for bar in gate_bars), gate_y)

    # Place the gate bias resistor under the capacitor. Its biasp end rises on met3 1.2 um clear of the
    # capacitor's bottom plate, as the kit requires of other met3.
    riser = side + 1.6
    rb_w, rb_l = gate_bias.params["w"], gate_bias.params["l"]
    rb_y = source_sink[1] - 0.3 - rb_w
    rb_x = riser - HEAD - rb_l - 1.0
    rb = resistor(cell, rb_x, rb_y, rb_w, rb_l)
    low_end = via(cell, *middle(rb["a"]), "met1", "met3")
    rect(cell, "met3", low_end[0], low_end[1], low_end[2], plate[1] + 0.3)
    rect(cell, "met3", min(low_end[0], plate[0]), plate[1], max(low_end[2], plate[0] + 0.5), plate[1] + 0.3)
    high_end = via(cell, riser, middle(rb["b"])[1], "met1", "met3")
    rect(cell, "met3", riser - 0.15, high_end[1], riser + 0.15, bias_p_y + 0.25)
    via(cell, riser, bias_p_y, "met2", "met3")

    # Place the degeneration resistors on the far left, tops aligned, with a dummy of each outer length beside
    # them.
    print("ctle: degeneration resistors")
    rs_w = parts["xrs_p"].params["w"]
    if {parts[name].params["w"] for name in ("xrs_p", "xrs_sink", "xrs_n")} != {rs_w}:
        raise ValueError("ctle: the degeneration resistors must share one width")
    n_len, p_len, sink_len = (parts[name].params["l"] for name in ("xrs_n", "xrs_p", "xrs_sink"))
    res_x = min(plate[0], rb_x - 0.2) - 1.3 - 5 * rs_w - 4 * RES_SPACE
    res_top = snap(middle(source_n)[1] + 1.08)
    stack = [("dummy", p_len), (srcp, p_len), (srcsink, sink_len), (srcn, n_len), ("dummy", n_len)]
    found = {}
    for k, (net, length) in enumerate(stack):
        found.setdefault(net, []).append(resistor(cell, res_x + k * (rs_w + RES_SPACE),
                                                  snap(res_top - length - 2 * HEAD), rs_w, length, vertical=True))
    res_y = snap(res_top - max(length for _, length in stack) - 2 * HEAD)
    cover(cell, res_x, res_y, res_x + 5 * rs_w + 4 * RES_SPACE, res_top)

    # short the dummies and tie the VSS heads to a floor under the stack
    floor = res_y - 0.8
    for heads in found["dummy"]:
        rect(cell, "met1", heads["a"][0], heads["a"][1], heads["a"][2], heads["b"][3])
    for heads in found["dummy"] + [found[srcn][0], found[srcsink][0]]:
        rect(cell, "met1", heads["a"][0], floor, heads["a"][2], heads["a"][3])
    rect(cell, "met1", found["dummy"][0]["a"][0], floor - 0.4, found["dummy"][1]["a"][2] + 1.4, floor)
    rect(cell, "met1", found["dummy"][1]["a"][2] + 0.8, floor - 0.4, found["dummy"][1]["a"][2] + 1.4, rail_top)

    # run source ends to the LF source buses, and the vddi end round the far left
    head_n, head_sink = found[srcn][0]["b"], found[srcsink][0]["b"]
    head_p, vddi_end = found[srcp][0]["b"], found[srcp][0]["a"]
    via1(cell, *middle(head_n))
    line(cell, middle(head_n)[0], source_n[2], middle(source_n)[1])
    via1(cell, *middle(head_sink))
    rect(cell, "met2", middle(head_sink)[0] - 0.15, middle(source_sink)[1] - 0.15, middle(head_sink)[0] + 0.15,
         middle(head_sink)[1])
    line(cell, middle(head_sink)[0], source_sink[2], middle(source_sink)[1])
    via1(cell, *middle(head_p))
    rect(cell, "met2", middle(head_p)[0] - 0.15, middle(head_p)[1], middle(head_p)[0] + 0.15, source_p[3])
    rect(cell, "met2", middle(head_p)[0] - 0.15, source_p[1], source_p[2], source_p[3])
    via1(cell, *middle(vddi_end))
    outside = res_x - 1.0
    line(cell, outside, middle(vddi_end)[0], middle(vddi_end)[1])
    rect(cell, "met2", outside - 0.15, middle(vddi_end)[1], outside + 0.15, middle(vddi_tap)[1] + 0.15)
    line(cell, outside, vddi_tap[2], middle(vddi_tap)[1])

    # place clamps, enable and bit inverters, gates on the select lines
    print("ctle: logic")
    logic_x = right + 2.4
    order_n = [name for name in logic_n if parts[name].nodes[0] in (biasn, biasp)]
    order_n += [name for name in logic_n if name not in order_n]
    n_size = {finger(parts[name]) for name in logic_n}
    p_size = {finger(parts[name]) for name in logic_p}
    if len(n_size) != 1 or len(p_size) != 1:
        raise ValueError("ctle: the logic devices of each kind must share one size")
    (ln_w, ln_l, _), (lp_w, lp_l, _) = n_size.pop(), p_size.pop()
    spread = 1.2
    logic_low = mos_row(cell, "nfet_01v8", logic_x, 0.0, ln_w, ln_l, [0] + [1] * len(order_n) + [0], "bottom",
                        [parts[name].nodes[1] for name in order_n], gap=spread)
    outputs = {parts[name].nodes[0]: logic_low.strips[3 + 2 * k] for k, name in enumerate(order_n)}
    inverters = logic_p
    p_x = logic_low.diff[2] + 2.0
    logic_high = mos_row(cell, "pfet_01v8", p_x, 0.0, lp_w, lp_l, [0] + [1] * len(inverters) + [0], "bottom",
                         [parts[name].nodes[1] for name in inverters], gap=spread)
    for row in (logic_low, logic_high):
        for group, bar in row.gates:
            stub(cell, bar, low[group])

    # join logic outputs on met2 over the rows
    names = [enb] + bits
    level = {net: logic_high.diff[3] + 0.5 + k * LINE for k, net in enumerate(names)}
    risers = logic_high.diff[2] + 1.5
    columns_x = {net: risers + k * RISER for k, net in enumerate([vdd, vss] + names)}
    for net in names:
        low_strip = outputs[net]
        high_strip = logic_high.strips[3 + 2 * [parts[name].nodes[0] for name in inverters].index(net)]
        for box in (low_strip, high_strip):
            rect(cell, "met1", box[0], box[1], box[2], level[net] + 0.13)
            via1(cell, (box[0] + box[2]) / 2, level[net])
        line(cell, low_strip[0], columns_x[net] + 0.15, level[net])

    # run clamp drains up to the bias lines
    for net, y in ((biasn, bias_n_y), (biasp, bias_p_y)):
        box = outputs[net]
        rect(cell, "met1", box[0], box[1], box[2], y + 0.13)
        via1(cell, (box[0] + box[2]) / 2, y)
        line(cell, min(bar[0] for bar in bias_bars) if net == biasn else riser, (box[0] + box[2]) / 2, y)

    # tie logic sources to VSS over the NMOS row and down its dummies, and to VDD up to a tap
    low_sources = [2 + 2 * k for k in range(len(order_n))] + [0, 1, 2 * len(order_n) + 2, 2 * len(order_n) + 3]
    bus(cell, logic_low, low_sources, 0.3, ln_w - 0.3)
    extend(cell, logic_low, [0, 1, 2 * len(order_n) + 2, 2 * len(order_n) + 3], rail_top)
    high_sources = [2 + 2 * k for k in range(len(inverters))] + [0, 1, 2 * len(inverters) + 2, 2 * len(inverters) + 3]
    logic_tap = tap(cell, "n", logic_high.diff[0] - 0.3, max(level.values()) + 0.6, columns_x[vdd] + 0.5,
                    max(level.values()) + 1.2)
    extend(cell, logic_high, high_sources, logic_tap[1])
    rect(cell, "nwell", logic_high.diff[0] - 0.48, -0.38, columns_x[vdd] + 0.68, logic_tap[3] + 0.18)

    # extend the VSS rail under everything and the lines to the risers
    rail_left = found["dummy"][1]["a"][2] + 0.8
    vss_rail = tap(cell, "p", rail_left, rail_top - rail_height, columns_x[names[-1]] + 0.5, rail_top)
    for net, y in low.items():
        line(cell, min(bar[0] for _, bar in n_switch.gates) - 0.1, columns_x.get(net, logic_high.diff[2]) + 0.15, y)
    for net, y in high.items():
        line(cell, min(bar[0] for _, bar in p_switch.gates) - 0.1, columns_x[net] + 0.15, y)
    label(cell, vss, "met1", rail_left + 1.0, middle(vss_rail)[1])
    for net in peaks + [en]:
        label(cell, net, "met2", logic_high.diff[2] - 0.2, low[net])

    # place headers over the vddi tap and the vddh rail, gates joined
    print("ctle: headers")
    head_y = vddh_rail[3] + 1.65
    lf_head = parts["xhead"]
    lh_w, lh_l, lh_count = finger(lf_head)
    small = mos_row(cell, lf_head.model, lf_high.diff[0], head_y, lh_w, lh_l, [0, lh_count, 0], "bottom")
    large = mos_row(cell, parts["xhead_hp"].model, right - row_length(head_l, [0, head_count, 0]), head_y, head_w,
                    head_l, [0, head_count, 0], "bottom", strip=head_strip)
    ceiling = max(small.diff[3], large.diff[3]) + CLEAR
    vdd_rail = tap(cell, "n", small.diff[0] - 0.3, ceiling, columns_x[vdd] + 0.5, ceiling + rail_height)
    for row in (small, large):
        rect(cell, "nwell", row.diff[0] - 0.48, head_y - 0.18, row.diff[2] + 0.48, vdd_rail[3] + 0.18)
    label(cell, vdd, "met1", small.diff[0] + 0.3, middle(vdd_rail)[1])
    for row, count_here, rail in ((small, lh_count, vddi_tap), (large, head_count, vddh_rail)):
        outer = [0, 1, count_here + 3, count_here + 4]
        supply = [2 + 2 * k for k in range((count_here + 2) // 2)]
        drains_here = [3 + 2 * k for k in range((count_here + 1) // 2)]
        extend(cell, row, outer + supply, vdd_rail[1])
        plate_box = bus(cell, row, drains_here, head_y + 0.4, head_y + min(3.4, row.diff[3] - head_y - 0.4))
        rect(cell, "met2", plate_box[0], rail[1], plate_box[2], plate_box[3])
        cuts(cell, "via", plate_box[0] + 0.085, rail[1] + 0.085, plate_box[2] - 0.085, rail[3] - 0.085, 0.15, 0.17)
    rect(cell, "met1", small.gate[0], small.gate[1], columns_x[enb] + 0.25, small.gate[3])
    rect(cell, "met1", large.gate[0], large.gate[1], columns_x[enb] + 0.25, large.gate[3])

    # run risers on met3 beside the logic
    print("ctle: risers")
    ends_y = {vdd: (low[vdd], middle(vdd_rail)[1]), vss: (middle(vss_rail)[1], high[vss]),
              enb: (low[enb], middle(large.gate)[1])}
    for net in bits:
        ends_y[net] = (level[net], high[net])
    for net, (y0, y1) in ends_y.items():
        x = columns_x[net]
        rect(cell, "met3", x - 0.15, y0 - 0.25, x + 0.15, y1 + 0.25)
    via(cell, columns_x[vdd], low[vdd], "met2", "met3")
    via(cell, columns_x[vdd], middle(logic_tap)[1], "met1", "met3")
    via(cell, columns_x[vdd], middle(vdd_rail)[1], "met1", "met3")
    via(cell, columns_x[vss], middle(vss_rail)[1], "met1", "met3")
    via(cell, columns_x[vss], high[vss], "met2", "met3")
    via(cell, columns_x[enb], low[enb], "met2", "met3")
    via(cell, columns_x[enb], level[enb], "met2", "met3")
    via(cell, columns_x[enb], middle(large.gate)[1], "met1", "met3")
    for net in bits:
        via(cell, columns_x[net], level[net], "met2", "met3")
        via(cell, columns_x[net], high[net], "met2", "met3")

    # place the decoupling capacitor under the quarter rows, biasn on its top plate
    print("ctle: decoupling capacitor")
    dec_side = snap(decoupling.params["w"])
    dec_x = snap((n_switch.diff[0] + right) / 2 - dec_side / 2)
    dec_y = snap(vss_rail[1] - 1.5 - dec_side)
    dec_plate, dec_top = mim(cell, dec_x, dec_y, dec_side)
    rect(cell, "met3", dec_x + 1.0, dec_plate[3] - 0.1, dec_x + 1.6, vss_rail[1] + 0.3)
    via(cell, dec_x + 1.3, middle(vss_rail)[1], "met1", "met3")
    drop = right + 1.2
    via(cell, drop, bias_n_y, "met2", "met4")
    wire(cell, "met4", drop, bias_n_y, drop, dec_top[3] - 0.2)
    wire(cell, "met4", drop, dec_top[3] - 0.2, middle(dec_top)[0], dec_top[3] - 0.2)
    return cell


# Render with KLayout's own module, in whichever interpreter has it.
RENDER = """
import sys
import klayout.lay as lay
gds, lyp, png = sys.argv[1:4]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1400, 560)
"""


def render(gds, png):
    if not os.environ.get("PDK_ROOT"):
        sys.exit("signal_path: PDK_ROOT is not set, so the kit's layer properties cannot be found")
    lyp = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    try:
        import klayout.lay  # noqa: F401
        python = sys.executable
    except ImportError:
        python = os.environ["PYTHON_EXE"]
    subprocess.run([python, "-c", RENDER, str(gds), str(lyp), str(png)], check=True)
    print(f"wrote {png} ({png.stat().st_size // 1024} kB)")


def main():
    parser = argparse.ArgumentParser(description="Draw the Armwake signal path cells.")
    parser.add_argument("--out", type=Path, required=True, help="folder for the GDS files")
    parser.add_argument("--png", type=Path, help="render the signal_path view to this PNG")
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)

    # draw stages and CTLE
    written = {}
    for name in ("first_stage", "final_stage"):
        library = gdstk.Library()
        stage(library, name)
        written[name] = args.out / f"{name}.gds"
        library.write_gds(written[name])
    library = gdstk.Library()
    ctle(library)
    written["ctle"] = args.out / "ctle.gds"
    library.write_gds(written["ctle"])
    for path in written.values():
        print(f"wrote {path}")

    # place cells side by side
    view = gdstk.Library()
    top = view.new_cell("signal_path")
    x = 0.0
    for name in ("first_stage", "ctle", "final_stage"):
        found = gdstk.read_gds(written[name])
        view.add(*found.cells)
        cell = next(cell for cell in found.cells if cell.name == name)
        (x0, y0), (x1, _) = cell.bounding_box()
        top.add(gdstk.Reference(cell, (x - x0, -y0)))
        x += x1 - x0 + 5.0
    view.write_gds(args.out / "signal_path.gds")
    print(f"wrote {args.out / 'signal_path.gds'}")
    if args.png:
        render(args.out / "signal_path.gds", args.png)


if __name__ == "__main__":
    main()
