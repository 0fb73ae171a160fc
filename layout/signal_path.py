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


def row_length(l, fingers):
    islands = [fingers] if isinstance(fingers, int) else list(fingers)
    gates = sum(islands) + 2
    return gates * l + (gates + len(islands)) * SD + (len(islands) - 1) * BREAK


def mos_row(cell, kind, x, y, w, l, fingers, bar="top", groups=None, partial=None, confine=None, strip=STRIP):
    """A row of fingers with a shorted dummy at each end, lower left diffusion corner at (x, y).

    fingers is a count, or a list of counts for diffusion islands BREAK apart. groups names each active finger's
    gate (default: one group); a run of neighbouring fingers of one group shares a contacted poly bar under a
    met1 bar on the bar side. Each dummy gate is tied on li1 to the outer source or drain beside it, on the other
    side. Every source and drain has a met1 strip: strips 0 and -1 are the dummies' outer ones, and strips 1 and
    -2 must be joined to them. partial, (indices, y0, y1), keeps the met1 of those sources or drains to y0..y1
    (li1 still runs their full length), which takes capacitance off an output. confine, (y0, y1) around that
    window, keeps their licon and li1 to y0..y1 as well, which takes the gate's fringe to the contacts off the
    output. strip is the width of every met1 strip.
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
        edge += len(slots) * l + (len(slots) + 1) * SD + BREAK
    length = edge - BREAK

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


def draw_ctle(library):
    cell = library.new_cell("ctle")

    # substrate rail
    vss = tap(cell, "p", -0.3, -1.1, 46.0, -0.65)

    # enable inverter, clamp and header
    print("ctle: enable, clamp and header")
    enable = mos_row(cell, "nfet_01v8", 0.0, 1.0, 1.0, 0.15, [1, 1], "top", ["EN", "enb"])
    extend(cell, enable, [0, 1, 4, 5], vss[3] - 0.1)
    enable_p = mos_row(cell, "pfet_01v8", 0.0, 5.5, 2.0, 0.15, [1, 0], "bottom", ["EN"])
    head = mos_row(cell, "pfet_01v8", 3.5, 5.5, 3.5, 0.18, 12, "bottom", ["enb"] * 12)
    vdd = tap(cell, "n", -0.3, 9.65, 11.57, 10.1)
    rect(cell, "nwell", -0.48, 5.32, 11.75, 10.28)
    extend(cell, enable_p, [0, 1, 3, 4], vdd[1] + 0.1)
    extend(cell, head, [0] + list(range(1, 15, 2)) + [14], vdd[1] + 0.1)

    # LF, replica and HP units
    print("ctle: inverter units")
    nrow = mos_row(cell, "nfet_01v8_lvt", 14.1, 0.0, 2.0, 0.15, [0, 1, 1, 1, 1, 0], "top",
                      ["V1", "vrep", "gn", "V1"])
    prow = mos_row(cell, "pfet_01v8_lvt", 13.5, 5.5, 6.0, 0.35, [0, 1, 1, 1, 1, 0], "bottom",
                      ["V1", "vrep", "gp", "V1"])
    vddi = tap(cell, "n", 13.3, 12.15, 22.3, 12.6)
    rect(cell, "nwell", 13.12, 5.32, 22.48, 12.78)
    extend(cell, nrow, [0, 1, 4, 6, 10, 11], vss[3] - 0.1)
    extend(cell, prow, [0, 1, 4, 6, 10, 11], vddi[1] + 0.1)

    # Tie each replica drain to its own gate bar beside it.
    extend(cell, nrow, [5], nrow.gates[1][1][3])
    bar, strip = prow.gates[1][1], prow.strips[5]
    rect(cell, "met1", bar[0], bar[1], strip[2], bar[3])
    rect(cell, "met1", strip[0], bar[1], strip[2], strip[1] + 0.1)

    # join N and P gates of the LF and replica units
    jumpers = []
    for i in (0, 1, 3):
        low, high = nrow.gates[i][1], prow.gates[i][1]
        jumpers.append(rect(cell, "met1", min(low[0], high[0]), low[1], max(low[2], high[2]), high[3]))

    # source and drain buses
    srcn = bus(cell, nrow, [2, 8], 0.2, 0.55)
    outn = bus(cell, nrow, [3, 7, 9], 1.45, 1.77)
    srcp = bus(cell, prow, [2, 8], 10.5, 10.85)
    outp = bus(cell, prow, [3, 7, 9], 5.75, 6.07)
    supply = bus(cell, head, list(range(2, 13, 2)), 6.8, 7.15)
    rect(cell, "met2", srcn[0], srcn[1], 21.15, srcn[3])
    rect(cell, "met2", srcp[0], srcp[1], 22.2, srcp[3])
    rect(cell, "met2", 3.4, supply[1], prow.strips[1][2], supply[3])
    bus(cell, prow, [0, 1], 6.8, 7.15)

    # OUTP, between the enable block and the units
    rect(cell, "met2", 13.015, outn[1], outn[0] + 0.1, outn[3])
    rect(cell, "met2", 13.015, outp[1], outp[0] + 0.1, outp[3])
    via(cell, 13.2, middle(outn)[1], "met2", "met3", 0.37)
    via(cell, 13.2, middle(outp)[1], "met2", "met3", 0.37)
    wire(cell, "met3", 13.2, middle(outn)[1], 13.2, middle(outp)[1])
    label(cell, "OUTP", "met3", 13.2, 3.0)

    # channel: V1, vrep and the HP gates
    print("ctle: channel")
    for box in (jumpers[0], jumpers[2]):
        via(cell, box[0] + 0.165, 4.3, "met1", "met2")
    rect(cell, "met2", jumpers[0][0], 4.15, 20.35, 4.45)
    label(cell, "V1", "met2", jumpers[0][0] + 0.2, 4.3)
    via(cell, jumpers[1][0] + 0.165, 3.65, "met1", "met2")
    hp_n, hp_p = middle(nrow.gates[2][1]), middle(prow.gates[2][1])
    via(cell, *hp_n, "met1", "met2")
    via(cell, *hp_p, "met1", "met2")
    # Lift gn over the NMOS drains and drop it again past the row, away from OUTP and vrep.
    wire(cell, "met2", hp_n[0], hp_n[1], hp_n[0], 3.0)
    wire(cell, "met2", hp_n[0], 3.0, 21.3, 3.0)
    wire(cell, "met2", 21.3, 3.0, 21.3, hp_n[1])
    rect(cell, "met2", 21.15, 2.185, 34.2, 2.485)
    rect(cell, "met2", hp_p[0], 5.015, 34.2, 5.315)

    # enable wiring
    en_n, en_p = enable.gates[0][1], enable_p.gates[0][1]
    rect(cell, "met1", min(en_n[0], en_p[0]), en_n[1], max(en_n[2], en_p[2]), en_p[3])
    label(cell, "EN", "met1", en_n[0] + 0.165, 3.6)
    bus(cell, enable, [2], 1.3, 1.7)
    bus(cell, enable, [3], 1.3, 1.7)
    bus(cell, enable_p, [2], 6.0, 6.4)
    wire(cell, "met2", enable.centers[2], 1.5, enable.centers[2], 4.3)
    wire(cell, "met2", enable_p.centers[2], 6.2, enable_p.centers[2], 4.3)
    wire(cell, "met2", enable.centers[3], 1.5, enable.centers[3], 3.65)
    off = enable.gates[1][1]
    rect(cell, "met1", off[0], off[1], off[2], 4.45)
    via(cell, middle(off)[0], 4.3, "met1", "met2")
    gate = head.gates[0][1]
    rect(cell, "met1", gate[0], 4.15, gate[0] + 0.33, gate[3])
    via(cell, gate[0] + 0.165, 4.3, "met1", "met2")
    rect(cell, "met2", enable.centers[2] - 0.15, 4.15, gate[0] + 0.33, 4.45)
    rect(cell, "met2", enable.centers[3] - 0.15, 3.5, 31.7, 3.8)
    label(cell, "VDD", "met1", 5.0, middle(vdd)[1])

    # coupling capacitors, V1 on their top plates
    print("ctle: coupling capacitors")
    _, top_p = mim(cell, 24.0, 5.9, 6.86)
    _, top_n = mim(cell, 25.41, -2.74, 4.04)
    via(cell, 20.1, 4.3, "met2", "met4")
    wire(cell, "met4", 20.1, 4.3, 27.43, 4.3)
    wire(cell, "met4", 27.43, top_n[3] - 0.2, 27.43, top_p[1] + 0.2)
    via(cell, 25.4, 2.335, "met2", "met3")
    rect(cell, "met3", 25.21, 1.4, 25.65, 2.5)
    via(cell, 24.5, 5.165, "met2", "met3")
    rect(cell, "met3", 24.25, 5.2, 24.75, 5.75)
    via(cell, 31.5, 3.65, "met2", "met3")

    # gate bias and zero-leg resistors, gate heads on the left
    print("ctle: gate resistors")
    left = 33.0
    stack = [("zbn", 0.35, 1.275), ("zan", 0.35, 3.515), ("dummy", 0.69, 5.72), ("gn", 0.69, 5.72),
             ("gp", 0.69, 1.475), ("dummy", 0.69, 1.475), ("zap", 0.69, 2.465), ("zbp", 0.69, 0.675)]
    heads, y = {}, 0.5
    for name, width, length in stack:
        found = resistor(cell, left, y, width, length)
        heads.setdefault(name, []).append(found)
        y += width + RES_SPACE
    cover(cell, left, 0.5, left + 4.16 + 5.72, y - RES_SPACE)
    tie = tap(cell, "p", left + 10.6, -0.65, left + 11.05, 18.15)

    # gate trunks
    for names in (("zbn", "zan", "gn"), ("gp", "zap", "zbp")):
        near = [heads[name][0]["a"] for name in names]
        for head in near:
            via(cell, left + 1.05, middle(head)[1], "met1", "met2")
        wire(cell, "met2", left + 1.05, middle(near[0])[1], left + 1.05, middle(near[-1])[1], 0.32)

    # dummies to the tie
    for found in heads["dummy"]:
        rect(cell, "met1", found["a"][0], found["a"][1], tie[0] + 0.1, found["a"][3])

    # replica bias to the far heads
    bias_n, bias_p = middle(heads["gn"][0]["b"]), middle(heads["gp"][0]["b"])
    via(cell, *bias_n, "met1", "met4")
    via(cell, *bias_p, "met1", "met3")
    wire(cell, "met3", 31.5, 3.65, bias_n[0], 3.65)
    wire(cell, "met3", bias_p[0], 3.65, *bias_p)

    # zero-leg far heads up to met4
    ends = {name: middle(heads[name][0]["b"]) for name in ("zan", "zbn", "zap", "zbp")}
    for name, point in ends.items():
        via(cell, *point, "met1", "met4")

    # degeneration pair, sources on the right
    print("ctle: degeneration pair")
    right = 22.5
    pair = [("dummy", 8.325, -2.59), ("srcn", 8.325, -3.76), ("srcp", 16.19, -4.93), ("dummy", 16.19, -6.1)]
    degen = {}
    for name, length, y in pair:
        degen.setdefault(name, []).append(resistor(cell, right - length - 4.16, y, 0.69, length))
    cover(cell, right - 20.35, -6.1, right, -1.9)
    short, long = degen["dummy"]
    rect(cell, "met1", short["a"][0], short["a"][1], short["b"][2], short["a"][3])
    rect(cell, "met1", long["a"][0], long["a"][1], long["b"][2], long["a"][3])
    ground = degen["srcn"][0]["a"]
    rect(cell, "met1", ground[0] + 0.1, ground[1], ground[0] + 0.6, vss[1] + 0.1)
    via(cell, 6.0, middle(long["a"])[1], "met1", "met2")
    via(cell, 6.0, middle(vss)[1], "met1", "met2")
    wire(cell, "met2", 6.0, middle(long["a"])[1], 6.0, middle(vss)[1])
    head_n, head_p = degen["srcn"][0]["b"], degen["srcp"][0]["b"]
    via(cell, 21.0, middle(head_n)[1], "met1", "met2")
    wire(cell, "met2", 21.0, middle(head_n)[1], 21.0, 0.4)
    via(cell, 22.0, middle(head_p)[1], "met1", "met3")
    via(cell, 22.0, 10.675, "met2", "met3")
    wire(cell, "met3", 22.0, middle(head_p)[1], 22.0, 10.675)
    supply_end = degen["srcp"][0]["a"]
    via(cell, 3.6, middle(supply_end)[1], "met1", "met3")
    via(cell, 3.6, 6.975, "met2", "met3")
    wire(cell, "met3", 3.6, middle(supply_end)[1], 3.6, 6.975)
    label(cell, "VSS", "met1", 5.0, middle(vss)[1])

    # zero-leg switches of the N gate, leg B first
    print("ctle: zero-leg switches")
    lower = mos_row(cell, "nfet_01v8", 14.0, -10.6, 3.0, 0.15, 6, "top", ["ZSEL1"] * 4 + ["ZSEL0"] * 2)
    rail = tap(cell, "p", 13.5, -11.7, 18.85, -11.25)
    extend(cell, lower, [0, 1, 3, 5, 7, 8], rail[3] - 0.1)
    via(cell, 13.6, middle(rail)[1], "met1", "met2")
    via(cell, 13.6, middle(long["a"])[1], "met1", "met2")
    wire(cell, "met2", 13.6, middle(rail)[1], 13.6, middle(long["a"])[1])
    sbn = bus(cell, lower, [2, 4], -9.3, -8.95)
    san = bus(cell, lower, [6], -9.3, -8.95)
    rect(cell, "met2", san[0], san[1], 19.75, san[3])

    # zero-leg switches of the P gate, leg B first
    upper = mos_row(cell, "nfet_01v8", 24.0, 14.5, 3.0, 0.15, 18, "bottom", ["ZSEL1"] * 12 + ["ZSEL0"] * 6)
    tap(cell, "p", 23.5, 18.15, tie[2], 18.6)
    extend(cell, upper, [0] + list(range(1, 20, 2)) + [20], 18.25)
    sbp = bus(cell, upper, list(range(2, 13, 2)), 15.0, 15.35)
    sap = bus(cell, upper, [14, 16, 18], 15.0, 15.35)

    # leg capacitors
    print("ctle: leg capacitors")
    plate_bn, top_bn = mim(cell, 2.0, -26.7, 14.7)
    plate_an, top_an = mim(cell, 18.7, -26.7, 14.7)
    plate_dec, top_dec = mim(cell, 35.84, -24.0, 12.0)
    plate_bp, top_bp = mim(cell, 2.0, 19.5, 26.94)
    plate_ap, top_ap = mim(cell, 30.94, 19.5, 26.94)

    # switch drains down or up to the bottom plates
    for x, bus_box, plate in ((15.5, sbn, plate_bn), (19.5, san, plate_an), (26.0, sbp, plate_bp), (32.5, sap, plate_ap)):
        y = middle(bus_box)[1]
        via(cell, x, y, "met2", "met3")
        edge = plate[3] - 0.1 if plate[3] < y else plate[1] + 0.1
        wire(cell, "met3", x, y, x, edge)

    # decoupling capacitor to ground and the replica
    via(cell, 45.5, middle(vss)[1], "met1", "met3")
    wire(cell, "met3", 45.5, middle(vss)[1], 45.5, plate_dec[3] - 0.1)
    wire(cell, "met4", bias_n[0], bias_n[1], bias_n[0], top_dec[3] - 0.2)

    # zero-leg top plates, each on its own path
    print("ctle: zero-leg routes")
    for name, turn, top in (("zbn", -8.6, top_bn), ("zan", -9.4, top_an), ("zbp", 18.9, top_bp), ("zap", 18.9, top_ap)):
        x, y = ends[name]
        centre = middle(top)[0]
        edge = top[3] - 0.2 if top[3] < y else top[1] + 0.2
        wire(cell, "met4", x, y, x, turn)
        wire(cell, "met4", x, turn, centre, turn)
        wire(cell, "met4", centre, turn, centre, edge)

    # zero-select lines
    print("ctle: zero-select lines")
    for row, net, x_out in ((lower, "ZSEL1", 10.0), (lower, "ZSEL0", 19.1), (upper, "ZSEL1", 22.6), (upper, "ZSEL0", 34.7)):
        bar = dict(row.gates)[net]
        rect(cell, "met1", min(bar[0], x_out - 0.25), bar[1], max(bar[2], x_out + 0.25), bar[3])
        via(cell, x_out, middle(bar)[1], "met1", "met4")
    low_bar, high_bar = -7.265, 14.165
    wire(cell, "met4", 10.0, low_bar, 10.0, high_bar)
    wire(cell, "met4", 10.0, high_bar, 22.6, high_bar)
    wire(cell, "met4", 19.1, low_bar, 10.8, low_bar)
    wire(cell, "met4", 10.8, low_bar, 10.8, 13.4)
    wire(cell, "met4", 10.8, 13.4, 34.7, 13.4)
    wire(cell, "met4", 34.7, 13.4, 34.7, high_bar)
    label(cell, "ZSEL1", "met4", 10.0, 0.0)
    label(cell, "ZSEL0", "met4", 10.8, 0.0)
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
    lyp = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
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
    draw_ctle(library)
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
