"""crest_core layout"""

import math
import os
import sys
from collections import defaultdict

import gdstk

# Device table
# Sizes are per finger; fingers are drawn as one diffusion with shared source and drain strips.
DEVICES = {
    "xmt": dict(kind="n", w=8, l=1, fingers=4, d="t", g="vbnt", s="vss"),
    "xmtc": dict(kind="n", w=8, l=0.5, fingers=8, d="s", g="vct", s="t"),
    "xm3a": dict(kind="n", w=10, l=0.5, fingers=24, d="fr", g="in", s="da"),
    "xm3b": dict(kind="n", w=10, l=0.5, fingers=24, d="fl", g="inn", s="db"),
    "xpul": dict(kind="p", w=0.5, l=20, fingers=1, d="fl", g="vmid", s="vdd"),
    "xpur": dict(kind="p", w=0.5, l=20, fingers=1, d="fr", g="vmid", s="vdd"),
    "xpc1l": dict(kind="p", w=10, l=0.5, fingers=6, d="yl", g="vcp1", s="fl"),
    "xpc1r": dict(kind="p", w=10, l=0.5, fingers=6, d="yr", g="vcp1", s="fr"),
    "xpc2l": dict(kind="p", w=10, l=1, fingers=3, d="mt", g="vcp2", s="yl"),
    "xpc2r": dict(kind="p", w=10, l=1, fingers=3, d="o1", g="vcp2", s="yr"),
    "xncl": dict(kind="n", w=10, l=0.5, fingers=3, d="ml", g="mt", s="sl"),
    "xncr": dict(kind="n", w=10, l=0.5, fingers=3, d="o1", g="mt", s="sr"),
    "xtoff": dict(kind="n", w=1, l=0.15, fingers=1, d="vbnt", g="dis", s="vss"),
    "xoff": dict(kind="n", w=1, l=0.5, fingers=1, d="vcd", g="dis", s="vss"),
    "xcasl": dict(kind="n", w=2, l=0.5, fingers=1, d="cl", g="vcd", s="bl"),
    "xcasr": dict(kind="n", w=2, l=0.5, fingers=1, d="cr", g="vcd", s="br"),
    "xcaul": dict(kind="n", w=2, l=0.5, fingers=1, d="fl", g="vcn2", s="cl"),
    "xcaur": dict(kind="n", w=2, l=0.5, fingers=1, d="fr", g="vcn2", s="cr"),
    "xmtk": dict(kind="n", w=0.42, l=1, fingers=1, d="vmid", g="dis", s="t"),
    "xmbc": dict(kind="n", w=0.42, l=0.5, fingers=1, d="s", g="vcn2", s="bx"),
    "xmbs": dict(kind="n", w=0.42, l=0.5, fingers=1, d="bx", g="t", s="by"),
    "xmbl": dict(kind="n", w=0.42, l=8, fingers=1, d="by", g="vct", s="vss"),
    "xkpl": dict(kind="p", w=1, l=0.5, fingers=1, d="cl", g="vcd", s="vcn2"),
    "xkpr": dict(kind="p", w=1, l=0.5, fingers=1, d="cr", g="vcd", s="vcn2"),
}

# Matched groups: fingers per side over all rows (pair: per side and row, in units of two fingers)
PAIR = dict(w=8, l=4, units=2, d=("da", "db"), g=("in", "inn"), s="s")
FOLD_SOURCES = dict(kind="p", w=10, l=2, fingers=13, rows=1, d=("fl", "fr"), g="vbp", s="vdd")
MIRROR = dict(kind="n", w=8, l=12, fingers=6, rows=1, d=("sl", "sr"), g="ml", s="vss")

# Trim DAC: unit array with reference units and a ring of dummies
DAC = dict(w=1, l=20, bits=6, reference=144, columns=208, gate="iref", bit="a{}", dummy="vss")

# Steering pair of each bit
SWITCH = dict(w=0.42, l=0.15, d=("bl", "br"), g=("selb{}", "sel{}"), s="a{}")

# Resistors: name, end a, end b, width, length, straight segments joined in metal
RESISTORS = [
    ("xrtn", "vbn", "vbnt", 0.35, 490, 40),
    ("xrbl", "fl", "vmid", 0.35, 245, 20),
    ("xrbr", "fr", "vmid", 0.35, 245, 20),
    ("xryl", "yl", "vmid", 0.35, 980, 80),
    ("xryr", "yr", "vmid", 0.35, 980, 80),
    ("xrdd", "da", "db", 0.35, 980, 80),
    ("xrm", "mt", "ml", 0.69, 14, 2),
]

# MIM capacitors (cap_mim_m3_1): name, top plate, side; bottom plates on vss
MIMS = [("xctn", "vbnt", 22), ("xcfl", "fl", 32), ("xcfr", "fr", 32)]

# Channel order from the core outwards; a quiet net sits between the two sides of each pair
TRUNK_ORDER = ["vss", "fl", "vdd", "fr", "vmid", "yl", "vbnt", "yr", "iref", "da", "vcd", "db", "ml",
               "in", "s", "inn", "mt", "sl", "t", "sr", "o1"]

# Nets labelled in the top cell
LABELS = ["vdd", "vss", "in", "inn", "o1", "vbn", "vbp", "vct", "vcp1", "vcp2", "vmid", "dis", "iref",
          "vcd", "vcn2"] + [f"sel{b}" for b in range(6)] + [f"selb{b}" for b in range(6)] + [
          "s", "t", "da", "db", "fl", "fr", "yl", "yr", "mt", "ml", "vbnt"]

# Pitches and clearances (um)
SD = 0.29            # source and drain strip beside a gate
ENDCAP = 0.13
BAR_GAP = 0.34       # gate bar to diffusion
BAR_H = 0.33
TRACK_W = 0.3
TRACK_PITCH = 0.6
BAND_MARGIN = 1.0    # diffusion to the first track
STRIPE_GAP = 0.6
ITEM_GAP = 0.3
POCKET_GAP = 2.4     # between the contents of neighbouring p-well pockets
WELL_GAP = 2.6       # between n-wells of different nets
HOLE_MARGIN = 0.6
WELL_MARGIN = 0.5
DNWELL_HOLE = 1.03
DNWELL_RING = 0.4
DNWELL_TO_NWELL = 4.5
TAP_W = 0.41
TAP_REACH = 25.0     # longest diffusion between two body taps (latch-up rules allow 15 um to a tap)
TRUNK_W = 0.4
TRUNK_PITCH = 0.8
CHANNEL_GAP = 2.0
RES_PITCH = 0.83
RES_WIDE_PITCH = 1.1
MIM_GAP = 3.0

LAYERS = dict(nwell=(64, 20), dnwell=(64, 18), diff=(65, 20), tap=(65, 44), poly=(66, 20),
              polyres=(66, 13), licon=(66, 44), li=(67, 20), mcon=(67, 44), met1=(68, 20),
              via=(68, 44), met2=(69, 20), via2=(69, 44), met3=(70, 20), via3=(70, 44),
              met4=(71, 20), nsdm=(93, 44), psdm=(94, 20), npc=(95, 20), rpm=(86, 20),
              capm=(89, 44))
LABEL_LAYERS = dict(met1=(68, 5), met2=(69, 5), met3=(70, 5), met4=(71, 5))

shapes = defaultdict(list)
labels = []


def snap(value):
    return math.floor(value / 0.005 + 0.5) * 0.005


def rect(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    shapes[layer].append(gdstk.rectangle((x0, y0), (x1, y1), *LAYERS[layer]))


def square(layer, x, y, size):
    """Cut of the given size centred on (x, y)."""
    x0, y0 = snap(x - size / 2), snap(y - size / 2)
    rect(layer, x0, y0, x0 + size, y0 + size)


def cut_positions(start, end, size, space):
    """Centres of a row of cuts, centred in [start, end]."""
    count = max(1, int((end - start + space) // (size + space)))
    used = count * size + (count - 1) * space
    first = snap(start + (end - start - used) / 2) + size / 2
    return [first + k * (size + space) for k in range(count)]


def via1(x, y):
    square("via", x, y, 0.15)


def via2(x, y):
    square("via2", x, y, 0.2)


def via3(x, y):
    square("via3", x, y, 0.2)


# Stripes: a row of devices between two bands of met2 tracks
class Stripe:
    def __init__(self, y, height, bottom, top):
        self.diff_y = snap(y + len(bottom) * TRACK_PITCH + BAND_MARGIN)
        self.height = height
        top_y = self.diff_y + height + BAND_MARGIN
        self.track = {}
        for k, net in enumerate(bottom):
            self.track[(net, "b")] = snap(y + (len(bottom) - k - 0.5) * TRACK_PITCH)
        for k, net in enumerate(top):
            self.track[(net, "t")] = snap(top_y + (k + 0.5) * TRACK_PITCH)
        self.y1 = snap(top_y + len(top) * TRACK_PITCH)

    def hit(self, net, side, x):
        """Drop a via from a vertical met1 line at x onto the track of net."""
        y = self.track[(net, side)]
        via1(x, y)
        hits[(net, y)].append(x)
        return y


hits = defaultdict(list)          # (net, track y) -> x of vias
extra_trunk_points = defaultdict(list)   # net -> y of other trunk connections


def metal_line(x, y_from, y_to):
    rect("met1", x - 0.13, y_from, x + 0.13, y_to)


def run_to_track(stripe, x, y_low, y_high, net, side):
    """Vertical met1 from a contact column (y_low..y_high) to the track of net."""
    if side == "t":
        y = stripe.hit(net, side, x)
        metal_line(x, y_low, y + 0.16)
    else:
        y = stripe.hit(net, side, x)
        metal_line(x, y - 0.16, y_high)


def contact_column(x, y0, y1, margin):
    """Licons, li and mcons on a diffusion or tap column centred at x, from y0 to y1."""
    centres = cut_positions(y0 + margin, y1 - margin, 0.17, 0.17)
    for y in centres:
        square("licon", x, y, 0.17)
    li_low, li_high = centres[0] - 0.165, centres[-1] + 0.165
    rect("li", x - 0.085, li_low, x + 0.085, li_high)
    mcons = cut_positions(li_low, li_high, 0.17, 0.19)
    for y in mcons:
        square("mcon", x, y, 0.17)
    return mcons[0] - 0.145, mcons[-1] + 0.145


def implant(kind, x0, y0, x1, y1, tap=False):
    layer = "nsdm" if (kind == "n") != tap else "psdm"
    rect(layer, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)


def draw_tap(stripe, x, kind, net, up):
    """Substrate or well tap column at x, as tall as the stripe's devices."""
    y0, y1 = stripe.diff_y, stripe.diff_y + max(stripe.height, 0.41)
    rect("tap", x, y0, x + TAP_W, y1)
    implant(kind, x, y0, x + TAP_W, y1, tap=True)
    low, high = contact_column(x + TAP_W / 2, y0, y1, 0.12)
    run_to_track(stripe, x + TAP_W / 2, low, high, net, "t" if up else "b")
    return x + TAP_W


def gate_contact(x, y, net, stripe, side):
    """Licon, li, mcon and met1 from a gate bar at (x, y) to the track of net."""
    square("licon", x, y, 0.17)
    square("mcon", x, y, 0.17)
    if side == "t":
        track = stripe.hit(net, side, x)
        metal_line(x, y - 0.145, track + 0.16)
    else:
        track = stripe.hit(net, side, x)
        metal_line(x, track - 0.16, y + 0.145)


def draw_mos(stripe, x, kind, w, l, strips, gates, up):
    """Fingers with shared strips. Nets in up go to the top band, others to the bottom one."""
    y0, y1 = stripe.diff_y, stripe.diff_y + w
    pitch = l + SD
    x1 = x + len(gates) * pitch + SD
    rect("diff", x, y0, x1, y1)
    implant(kind, x, y0, x1, y1)
    side = {net: ("t" if net in up else "b") for net in set(strips) | set(gates)}
    centre = [x + j * pitch + SD / 2 for j in range(len(strips))]
    for j, net in enumerate(strips):
        low, high = contact_column(centre[j], y0, y1, 0.06)
        run_to_track(stripe, centre[j], low, high, net, side[net])

    # gate bars, one for each gate net; a gate equal to both its strips is a dummy tied to them
    gate_left = [x + SD + k * pitch for k in range(len(gates))]
    groups = defaultdict(list)
    for k, net in enumerate(gates):
        if net == strips[k] == strips[k + 1]:
            groups[("tie", k)].append(k)
        else:
            groups[net].append(k)
    pad_extent = {}
    for key, members in groups.items():
        net = strips[members[0]] if isinstance(key, tuple) else key
        bar_side = side[net]
        if bar_side == "t":
            bar_y0 = y1 + BAR_GAP
        else:
            bar_y0 = y0 - BAR_GAP - BAR_H
        bar_mid = bar_y0 + BAR_H / 2
        first, last = members[0], members[-1]
        if isinstance(key, tuple):
            contacts = [gate_left[first] + l / 2]
        else:
            contacts = [centre[j] for j in range(first, last + 2) if side[strips[j]] != bar_side]
            if not contacts:
                raise SystemExit(f"crest_core: no room for a gate contact of {net} at x {x:.2f}")
        bar_x0 = min(gate_left[first], contacts[0] - 0.165)
        bar_x1 = max(gate_left[last] + l, contacts[-1] + 0.165)
        rect("poly", bar_x0, bar_y0, bar_x1, bar_y0 + BAR_H)
        rect("li", contacts[0] - 0.165, bar_mid - 0.085, contacts[-1] + 0.165, bar_mid + 0.085)
        rect("npc", contacts[0] - 0.185, bar_mid - 0.185, contacts[-1] + 0.185, bar_mid + 0.185)
        for k in members:
            pad_extent[k] = bar_side
        if isinstance(key, tuple):
            square("licon", contacts[0], bar_mid, 0.17)
            square("mcon", contacts[0], bar_mid, 0.17)
            rect("met1", centre[first] - 0.13, bar_mid - 0.145, centre[first + 1] + 0.13, bar_mid + 0.145)
            rect("li", contacts[0] - 0.165, bar_mid - 0.165, contacts[0] + 0.165, bar_mid + 0.165)
        else:
            for cx in contacts:
                gate_contact(cx, bar_mid, net, stripe, bar_side)
    for k in range(len(gates)):
        low = y0 - BAR_GAP - BAR_H if pad_extent[k] == "b" else y0 - ENDCAP
        high = y1 + BAR_GAP + BAR_H if pad_extent[k] == "t" else y1 + ENDCAP
        rect("poly", gate_left[k], low, gate_left[k] + l, high)
    return x1


def simple(name):
    spec = DEVICES[name]
    strips = [spec["s"] if j % 2 == 0 else spec["d"] for j in range(spec["fingers"] + 1)]
    return dict(kind=spec["kind"], w=spec["w"], l=spec["l"], strips=strips,
                gates=[spec["g"]] * spec["fingers"])


def interdigitated(spec, row):
    """One row of two devices with a common source, fingers in the order A B B A A B B A ..."""
    count = 2 * spec["fingers"] // spec["rows"]
    order = [((k + 1) // 2 + row) % 2 for k in range(count)]
    strips = [spec["s"] if j % 2 else spec["d"][order[min(j, count - 1)]] for j in range(count + 1)]
    return dict(kind=spec["kind"], w=spec["w"], l=spec["l"], strips=strips, gates=[spec["g"]] * count)


def pair_row(row):
    """One row of the common-centroid pair with a dummy at each end."""
    strips, gates = [PAIR["s"], PAIR["s"]], [PAIR["s"]]
    for unit in range(2 * PAIR["units"]):
        side = ((unit + 1) // 2 + row) % 2
        gates += [PAIR["g"][side]] * 2
        strips += [PAIR["d"][side], PAIR["s"]]
    gates.append(PAIR["s"])
    strips.append(PAIR["s"])
    return dict(kind="n", w=PAIR["w"], l=PAIR["l"], strips=strips, gates=gates)


def split(dev, body):
    """Cut a row longer than TAP_REACH at the body strip nearest its middle, or at a drain strip
    where long fingers leave no body strip to cut at; the cut strip is drawn on both sides of the tap."""
    strips, gates = dev["strips"], dev["gates"]
    if len(gates) * (dev["l"] + SD) + SD <= TAP_REACH or len(gates) < 2:
        return [dev]
    cuts = [j for j in range(1, len(strips) - 1) if strips[j] == body] or list(range(1, len(strips) - 1))
    j = min(cuts, key=lambda j: abs(j - (len(strips) - 1) / 2))
    return (split(dict(dev, strips=strips[:j + 1], gates=gates[:j]), body)
            + split(dict(dev, strips=strips[j:], gates=gates[j:]), body))


def tapped(kind, net, up, *devices):
    """Devices of one well, pocket or substrate row with body taps at both ends and between."""
    tap = ("tap", kind, net, up)
    items = [tap]
    for dev, dev_up in devices:
        for part in split(dev, net):
            items += [("mos", part, dev_up), tap]
    return items


# Group placement: items are ("mos", device, up) or ("tap", kind, net, up)
holes = defaultdict(list)      # pocket net -> boxes
wells = defaultdict(list)      # n-well name -> boxes
ring_taps = []                 # n-taps of the deep n-well's own n-well


def place_stripe(y, groups):
    """groups: list of (well, items). well is ("hole", net), ("nwell", net), ("ring",) or None."""
    top, bottom = [], []
    height = 0
    for _, items in groups:
        for item in items:
            if item[0] == "mos":
                dev, up = item[1], item[2]
                height = max(height, dev["w"])
                for net in dev["strips"] + [g for k, g in enumerate(dev["gates"])
                                            if not g == dev["strips"][k] == dev["strips"][k + 1]]:
                    band = top if net in up else bottom
                    if net not in band:
                        band.append(net)
            else:
                band = top if item[3] else bottom
                if item[2] not in band:
                    band.append(item[2])
    stripe = Stripe(y, height, bottom, top)
    x = 0.0
    previous = None
    for well, items in groups:
        if previous is not None:
            x += WELL_GAP if "nwell" in (well[0], previous[0]) else POCKET_GAP
        start = x
        for k, item in enumerate(items):
            if k:
                x += ITEM_GAP
            if item[0] == "mos":
                dev = item[1]
                x = draw_mos(stripe, x, dev["kind"], dev["w"], dev["l"], dev["strips"], dev["gates"], item[2])
            else:
                x = draw_tap(stripe, x, item[1], item[2], item[3])
        box = (start, stripe.diff_y, x, stripe.diff_y + max(height, 0.41))
        if well[0] == "hole":
            holes[well[1]].append(box)
        elif well[0] == "nwell":
            wells[well[1]].append(box)
        elif well[0] == "ring":
            ring_taps.append(box)
        previous = well
    return stripe


def bounding(boxes, margin):
    return (min(b[0] for b in boxes) - margin, min(b[1] for b in boxes) - margin,
            max(b[2] for b in boxes) + margin, max(b[3] for b in boxes) + margin)


# Trim DAC unit array
# A slot left over when the unit count does not fill the rows gets no diffusion, because under the
# iref gate sheet it would form a device that the schematic does not have.
SPARE = "spare"


def dac_slots(rows, columns):
    """Slot of each unit: bits and reference units interleaved in point-symmetric pairs."""
    groups = {DAC["bit"].format(b): 2 ** b for b in range(DAC["bits"])}
    groups[DAC["gate"]] = DAC["reference"]
    total = dict(groups)
    left = dict(groups)
    cy, cx = (rows - 1) / 2, (columns - 1) / 2
    order = sorted(((r, c) for r in range(rows) for c in range(columns)),
                   key=lambda s: ((s[0] - cy) ** 2 + (s[1] - cx) ** 2, s))
    pairs, seen = [], set()
    for slot in order:
        if slot not in seen:
            mirror = (rows - 1 - slot[0], columns - 1 - slot[1])
            seen |= {slot, mirror}
            pairs.append((slot, mirror))
    # odd counts meet at the centre; a lone one takes the largest group along, whose last unit then
    # lands with a spare slot at the edge
    odd = [g for g in groups if groups[g] % 2]
    if len(odd) % 2:
        odd.append(max((g for g in groups if g not in odd), key=lambda g: groups[g]))
    net = {}
    queue = list(pairs)
    while odd:
        first, second = odd.pop(0), odd.pop(0)
        slot, mirror = queue.pop(0)
        net[slot], net[mirror] = first, second
        left[first] -= 1
        left[second] -= 1
    for slot, mirror in queue:
        ready = [g for g in left if left[g] >= 2]
        if ready:
            choice = max(ready, key=lambda g: (left[g] / total[g], total[g]))
            net[slot] = net[mirror] = choice
            left[choice] -= 2
            continue
        single = [g for g in left if left[g] == 1]
        net[slot] = single[0] if single else SPARE
        net[mirror] = SPARE
        if single:
            left[single[0]] -= 1
    return net


def dac_array(y):
    """Vertical units (gate length along y) in rows, with dummy columns and dummy rows around them."""
    w, l = DAC["w"], DAC["l"]
    columns = DAC["columns"]
    active_rows = -(-(2 ** DAC["bits"] - 1 + DAC["reference"]) // columns)
    slots = dac_slots(active_rows, columns)
    rows = active_rows + 2
    pitch = w + 0.3
    height = 2 * SD + l
    dummy_gap = ENDCAP + 0.21 + 0.44
    left_dummy = 0.44
    first = left_dummy + w + dummy_gap
    last = first + (columns - 1) * pitch
    right_dummy = last + w + dummy_gap
    x_end = right_dummy + w + 0.44
    xs = [left_dummy] + [first + c * pitch for c in range(columns)] + [right_dummy]
    drain_nets = [DAC["gate"]] + [DAC["bit"].format(b) for b in range(DAC["bits"])] + [DAC["dummy"]]

    # band k lies below row k; rows alternate drain down and drain up, so drains share track bands
    def drain_low(r):
        return r % 2 == 0

    band_kind = ["bar" if k in (0, rows) or drain_low(k - 1) else "tracks" for k in range(rows + 1)]
    row_y, band_y, tracks = [], [], {}
    cursor = y
    for k in range(rows + 1):
        start = cursor
        if band_kind[k] == "bar":
            rect("tap", 0, start + 0.3, x_end, start + 0.3 + TAP_W)
            rect("psdm", -0.125, start + 0.175, x_end + 0.125, start + 0.425 + TAP_W)
            mid = start + 0.3 + TAP_W / 2
            for cx in cut_positions(0.12, x_end - 0.12, 0.17, 0.17):
                square("licon", cx, mid, 0.17)
            rect("li", 0.04, mid - 0.085, x_end - 0.04, mid + 0.085)
            for cx in cut_positions(0.12, x_end - 0.12, 0.17, 0.33):
                square("mcon", cx, mid, 0.17)
            cursor += 0.6 + TAP_W
            low, high = snap(start - SD), snap(cursor + SD)
            rect("met1", 0, low, x_end, high)
            dac_bars.append((low, high))
        else:
            tracks[k] = {net: snap(start + 0.5 + (n + 0.5) * TRACK_PITCH) for n, net in enumerate(drain_nets)}
            cursor += 1.0 + len(drain_nets) * TRACK_PITCH
            # substrate tap within latch-up reach of the drain ends, tied to the dummy gate lines below it
            mid = snap((start + cursor) / 2)
            rect("tap", 0, mid - TAP_W / 2, x_end, mid + TAP_W / 2)
            rect("psdm", -0.125, mid - TAP_W / 2 - 0.125, x_end + 0.125, mid + TAP_W / 2 + 0.125)
            for cx in cut_positions(0.12, x_end - 0.12, 0.17, 0.17):
                square("licon", cx, mid, 0.17)
            rect("li", 0.04, mid - 0.085, x_end - 0.04, mid + 0.085)
            for px in (0.165, x_end - 0.165):
                square("mcon", px, mid, 0.17)
                metal_line(px, row_y[k - 1] + SD + 0.5 - 0.145, mid + 0.145)
        band_y.append((start, cursor))
        if k < rows:
            row_y.append(cursor)
            cursor += height
    top = cursor

    for r in range(rows):
        y0 = row_y[r]
        dummy_row = r in (0, rows - 1)
        low_band, high_band = r, r + 1
        drain_band = low_band if drain_low(r) else high_band
        source_band = high_band if drain_low(r) else low_band
        drain_y = y0 + SD / 2 if drain_low(r) else y0 + height - SD / 2
        source_y = y0 + height - SD / 2 if drain_low(r) else y0 + SD / 2
        rect("nsdm", left_dummy - 0.125, y0 - 0.125, right_dummy + w + 0.125, y0 + height + 0.125)
        gate_y0, gate_y1 = y0 + SD, y0 + SD + l

        # gates: one sheet over the active columns, dummy gates apart on vss
        if dummy_row:
            rect("poly", 0, gate_y0, x_end, gate_y1)
            pads = [(0.165, DAC["dummy"]), (x_end - 0.165, DAC["dummy"])]
        else:
            rect("poly", first - 0.44, gate_y0, last + w + 0.44, gate_y1)
            rect("poly", 0, gate_y0, left_dummy + w + ENDCAP, gate_y1)
            rect("poly", right_dummy - ENDCAP, gate_y0, x_end, gate_y1)
            pads = [(0.165, DAC["dummy"]), (x_end - 0.165, DAC["dummy"]),
                    (first - 0.275, DAC["gate"]), (last + w + 0.275, DAC["gate"])]
        for px, net in pads:
            band = source_band if net == DAC["dummy"] else drain_band
            upward = band == high_band
            py = gate_y1 - 0.5 if upward else gate_y0 + 0.5
            square("licon", px, py, 0.17)
            rect("li", px - 0.165, py - 0.165, px + 0.165, py + 0.165)
            rect("npc", px - 0.185, py - 0.185, px + 0.185, py + 0.185)
            square("mcon", px, py, 0.17)
            if band_kind[band] == "bar":
                target = band_y[band][0] if upward else band_y[band][1]
            else:
                target = tracks[band][net]
                via1(px, target)
                hits[(net, target)].append(px)
            if upward:
                metal_line(px, py - 0.145, target + 0.16)
            else:
                metal_line(px, target - 0.16, py + 0.145)

        # columns: sources on the bar, drains on the bar or up or down to their track
        for c, x0 in enumerate(xs):
            active = not dummy_row and 0 < c <= columns
            if active and slots[(r - 1, c - 1)] == SPARE:
                continue
            rect("diff", x0, y0, x0 + w, y0 + height)
            cx = x0 + w / 2
            for end_y in (drain_y, source_y):
                centres = cut_positions(x0 + 0.06, x0 + w - 0.06, 0.17, 0.17)
                for lx in centres:
                    square("licon", lx, end_y, 0.17)
                rect("li", centres[0] - 0.165, end_y - 0.085, centres[-1] + 0.165, end_y + 0.085)
            for mx in (cx - 0.3, cx + 0.3):
                square("mcon", mx, source_y, 0.17)
            if band_kind[drain_band] == "bar":
                for mx in (cx - 0.3, cx + 0.3):
                    square("mcon", mx, drain_y, 0.17)
                continue
            net = slots[(r - 1, c - 1)] if active else DAC["dummy"]
            upward = drain_band == high_band
            mx = cx - 0.3 if upward else cx + 0.3
            square("mcon", mx, drain_y, 0.17)
            track = tracks[drain_band][net]
            via1(mx, track)
            hits[(net, track)].append(mx)
            if upward:
                metal_line(mx, drain_y - 0.145, track + 0.16)
            else:
                metal_line(mx, track - 0.16, drain_y + 0.145)
    spare = sum(net == SPARE for net in slots.values())
    print(f"crest_core: unit array of {active_rows} x {columns} slots, {spare} spare, in a ring of dummies")
    return top


dac_bars = []


# Resistors and MIMs
def resistor_field(y):
    segment = max(total / count for _, _, _, _, total, count in RESISTORS)
    head = 2.28
    top = [a for _, a, _, _, _, _ in RESISTORS]
    top += [b for _, _, b, _, _, count in RESISTORS if count % 2 == 0]
    bottom = [b for _, _, b, _, _, count in RESISTORS if count % 2]
    top = list(dict.fromkeys(top))
    bottom = list(dict.fromkeys(bottom))
    stripe = Stripe(y, segment + 2 * head, bottom, top)
    body = stripe.diff_y + head
    x = 0.635
    previous_wide = False
    for index, (_, a, b, w, total, count) in enumerate(RESISTORS):
        length = total / count
        wide = w > 0.5
        if index:
            x += RES_WIDE_PITCH if (wide or previous_wide) else RES_PITCH
        previous_wide = wide
        xs = []
        for k in range(count):
            if k:
                x += RES_WIDE_PITCH if wide else RES_PITCH
            xs.append(x)
            resistor_segment(x, body, w, length)
        # join in metal, alternately at the bottom and top heads
        for k in range(count - 1):
            ylow, yhigh = (body - 2.05, body + 0.055) if k % 2 == 0 else (body + length - 0.055, body + length + 2.05)
            half = 0.295 if wide else 0.125
            rect("met1", xs[k] - half, ylow, xs[k + 1] + half, yhigh)
        top_y = body + length + 2.05
        run_to_track(stripe, xs[0], top_y - 0.5, top_y, a, "t")
        if count % 2 == 0:
            run_to_track(stripe, xs[-1], top_y - 0.5, top_y, b, "t")
        else:
            run_to_track(stripe, xs[-1], body - 2.05, body - 1.55, b, "b")
    x_end = x + 0.635
    rect("rpm", 0, body - head, x_end, body + segment + head)
    rect("psdm", 0.635 - 0.455, body - 2.19, x_end - 0.635 + 0.455, body + segment + 2.19)
    print(f"crest_core: {sum(r[5] for r in RESISTORS)} resistor segments of up to {segment:g} um")
    return stripe, body


def resistor_segment(x, y, w, length):
    half = w / 2
    rect("poly", x - half, y - 2.08, x + half, y + length + 2.08)
    rect("polyres", x - half, y, x + half, y + length)
    rect("npc", x - half - 0.095, y - 2.175, x + half + 0.095, y + length + 2.175)
    m1_half = 0.295 if w > 0.5 else 0.125
    for end_low, sign in ((y + length, 1), (y, -1)):
        slot = (end_low, end_low + 2.0) if sign > 0 else (end_low - 2.0, end_low)
        rect("licon", x - 0.095, slot[0], x + 0.095, slot[1])
        rect("li", x - half, slot[0] - 0.08, x + half, slot[1] + 0.08)
        mcon_x = [x] if w < 0.5 else [x - 0.18, x + 0.18]
        for k in range(6):
            my = end_low + 0.095 + k * 0.36 if sign > 0 else end_low - 0.095 - k * 0.36
            for mx in mcon_x:
                square("mcon", mx, my, 0.17)
        if sign > 0:
            rect("met1", x - m1_half, y + length - 0.055, x + m1_half, y + length + 2.05)
        else:
            rect("met1", x - m1_half, y - 2.05, x + m1_half, y + 0.055)


def mim_stack(x0, y0):
    """MIMs above each other on one vss bottom plate; met4 straps run to the channel."""
    straps = []
    y = y0
    plate_x1 = x0 + max(size for _, _, size in MIMS) + 0.4
    for _, net, size in MIMS:
        cx0, cy0 = x0 + 0.2, y + 0.2
        rect("capm", cx0, cy0, cx0 + size, cy0 + size)
        rect("met4", cx0 + 0.2, cy0 + 0.2, cx0 + size - 0.2, cy0 + size - 0.2)
        for vx in cut_positions(cx0 + 0.3, cx0 + size - 0.3, 0.2, 0.2):
            for vy in cut_positions(cy0 + 0.3, cy0 + size - 0.3, 0.2, 0.2):
                via3(vx, vy)
        straps.append((net, cy0 + size / 2, cx0 + 0.2))
        y += size + 0.4 + MIM_GAP
    plate_y1 = y - MIM_GAP
    rect("met3", x0, y0, plate_x1, plate_y1)
    # bottom plate strap between the MIMs
    vy = y0 + MIMS[0][2] + 0.4 + MIM_GAP / 2
    for vx in cut_positions(x0 + 0.3, plate_x1 - 0.3, 0.2, 0.2):
        via3(vx, vy)
    straps.append(("vss", vy, plate_x1))
    return straps


# Assembly
def build():
    y = 0.0
    res, body = resistor_field(y)
    y = res.y1 + STRIPE_GAP
    straps = mim_stack(0.2, body - 2.0)
    y = dac_array(y) + STRIPE_GAP

    # pair rows with their tracking cascodes
    for row, name in ((0, "xm3a"), (1, "xm3b")):
        cascode = simple(name)
        spec = DEVICES[name]
        pair_up = {PAIR["s"], PAIR["g"][1], spec["d"]}
        stripe = place_stripe(y, [
            (("hole", PAIR["s"]), tapped("n", PAIR["s"], True, (pair_row(row), pair_up))),
            (("hole", spec["s"]), tapped("n", spec["s"], False, (cascode, pair_up))),
        ])
        y = stripe.y1 + STRIPE_GAP

    # pockets: DAC switches and cascodes, tail cascode, pair-source bleed, mirror cascodes
    groups = [(("ring",), [("tap", "p", "vdd", False)])]
    for b in range(DAC["bits"]):
        a = SWITCH["s"].format(b)
        right = dict(kind="n", w=SWITCH["w"], l=SWITCH["l"], strips=[SWITCH["d"][1], a],
                     gates=[SWITCH["g"][1].format(b)])
        left = dict(kind="n", w=SWITCH["w"], l=SWITCH["l"], strips=[a, SWITCH["d"][0]],
                    gates=[SWITCH["g"][0].format(b)])
        up = set(SWITCH["d"])
        groups.append((("hole", a), tapped("n", a, False, (right, up), (left, up))))
    for name in ("xcasl", "xcasr", "xcaul", "xcaur"):
        spec = DEVICES[name]
        dev = simple(name)
        groups.append((("hole", spec["s"]), tapped("n", spec["s"], True, (dev, {spec["s"], spec["d"]}))))
    for name in ("xmtc", "xmbc", "xmbs", "xncl", "xncr"):
        spec = DEVICES[name]
        devices = [(simple(name), {spec["d"]})]
        if name == "xmtc":
            devices.append((simple("xmtk"), {"vmid"}))
        groups.append((("hole", spec["s"]), tapped("n", spec["s"], False, *devices)))
    y = place_stripe(y, groups).y1 + STRIPE_GAP

    # deep n-well over every pocket, its n-well ring, and the holes
    pocket_boxes = {net: bounding(boxes, HOLE_MARGIN) for net, boxes in holes.items()}
    dn = bounding(list(pocket_boxes.values()), DNWELL_HOLE)
    dn = (min(dn[0], min(b[0] for b in ring_taps) - 1.0),) + dn[1:]
    rect("dnwell", *dn)
    ring = gdstk.rectangle((dn[0] - DNWELL_RING, dn[1] - DNWELL_RING),
                           (dn[2] + DNWELL_RING, dn[3] + DNWELL_RING))
    cut = [gdstk.rectangle(b[:2], b[2:]) for b in pocket_boxes.values()]
    shapes["nwell"] += gdstk.boolean(ring, cut, "not", layer=LAYERS["nwell"][0],
                                     datatype=LAYERS["nwell"][1])

    # substrate NMOS: tail sink, mirror, switches that stop the tail and the DAC, bleed limiter
    y = max(y, dn[3] + DNWELL_RING + 1.0)
    n_up = {"vss"}
    for row in range(MIRROR["rows"]):
        devices = [(interdigitated(MIRROR, row), n_up)]
        if row == 0:
            devices += [(simple(name), n_up) for name in ("xmt", "xtoff", "xoff", "xmbl")]
        y = place_stripe(y, [(("substrate",), tapped("n", "vss", True, *devices))]).y1 + STRIPE_GAP

    # PMOS: fold sources and pull-ups in the vdd well, cascodes in wells on their sources
    y = max(y, dn[3] + DNWELL_TO_NWELL + WELL_MARGIN - BAND_MARGIN - 4 * TRACK_PITCH)
    for row in range(FOLD_SOURCES["rows"]):
        items = tapped("p", "vdd", True, (interdigitated(FOLD_SOURCES, row), {"vdd"}))
        stripe = place_stripe(y, [(("nwell", "vdd"), items)])
        if row == 0:
            q1 = stripe
        y = stripe.y1 + STRIPE_GAP
    # pull-ups in a vdd well of their own, beside the cascodes
    pull_ups = [(simple(name), {"vdd"}) for name in ("xpul", "xpur")]
    groups = [(("nwell", "vdd pull-ups"), tapped("p", "vdd", True, *pull_ups))]
    # keepers of the DAC cascode midpoints, in a well on vcn2
    keepers = [(simple(name), {"vcn2", DEVICES[name]["d"]}) for name in ("xkpl", "xkpr")]
    groups.append((("nwell", "vcn2"), tapped("p", "vcn2", True, *keepers)))
    for name in ("xpc1l", "xpc1r", "xpc2l", "xpc2r"):
        spec = DEVICES[name]
        up = {spec["s"]} if name.startswith("xpc1") else {spec["d"]}
        groups.append((("nwell", spec["s"]), tapped("p", spec["s"], spec["s"] in up, (simple(name), up))))
    place_stripe(y, groups)
    for net, boxes in wells.items():
        rect("nwell", *bounding(boxes, WELL_MARGIN))
    if q1.diff_y - WELL_MARGIN < dn[3] + DNWELL_TO_NWELL:
        raise SystemExit("crest_core: PMOS well too close to the deep n-well")

    # trunks in a channel left of everything
    nets_tracks = defaultdict(list)
    for (net, ty), xs in hits.items():
        nets_tracks[net].append(ty)
    for net, ty, _ in straps:
        extra_trunk_points[net].append(ty)
    for low, high in dac_bars:
        extra_trunk_points["vss"].append((low + high) / 2)
    trunk_nets = sorted((n for n in set(nets_tracks) | set(extra_trunk_points)
                         if len(nets_tracks[n]) + len(extra_trunk_points[n]) > 1),
                        key=lambda n: (TRUNK_ORDER.index(n) if n in TRUNK_ORDER else len(TRUNK_ORDER), n))
    trunk_x = {net: snap(-CHANNEL_GAP - k * TRUNK_PITCH) for k, net in enumerate(trunk_nets)}
    for (net, ty), xs in hits.items():
        x0 = trunk_x[net] - 0.2 if net in trunk_x else min(xs) - 0.2
        rect("met2", x0, ty - TRACK_W / 2, max(xs) + 0.2, ty + TRACK_W / 2)
        if net in trunk_x:
            via2(trunk_x[net], ty)
    for low, high in dac_bars:
        tx, ty = trunk_x["vss"], snap((low + high) / 2)
        rect("met1", tx - 0.3, low, 0, high)
        via1(tx, ty)
        rect("met2", tx - 0.2, ty - 0.2, tx + 0.2, ty + 0.2)
        via2(tx, ty)
    for net, ty, x1 in straps:
        tx = trunk_x[net]
        rect("met4", tx - 0.3, ty - 0.3, x1 + 0.5, ty + 0.3)
        via3(tx, ty)
    for net, x in trunk_x.items():
        points = nets_tracks[net] + extra_trunk_points[net]
        rect("met3", x - TRUNK_W / 2, min(points) - 0.3, x + TRUNK_W / 2, max(points) + 0.3)
    print(f"crest_core: {len(holes)} p-well pockets in one deep n-well, {len(wells)} PMOS wells, "
          f"{len(trunk_x)} trunks")

    # labels on the first track of each net
    for net in LABELS:
        spots = sorted((ty, min(xs)) for (n, ty), xs in hits.items() if n == net)
        if not spots:
            raise SystemExit(f"crest_core: no track to label {net}")
        ty, x = spots[0]
        x = trunk_x[net] + 0.3 if net in trunk_x else x
        labels.append((net, x, ty))


def on_grid(polygons, layer):
    return [gdstk.Polygon([(snap(x), snap(y)) for x, y in p.points], *LAYERS[layer]) for p in polygons]


def finish(path):
    cell = gdstk.Cell("crest_core")

    # close implant and npc gaps narrower than their spacing rule
    for layer, grow in (("nsdm", 0.19), ("psdm", 0.19), ("npc", 0.135)):
        grown = gdstk.offset(shapes[layer], grow, join="miter", use_union=True)
        shapes[layer] = on_grid(gdstk.offset(grown, -grow, join="miter"), layer)
    for layer, polygons in shapes.items():
        if layer in ("li", "met1", "met2", "poly", "diff", "tap"):
            polygons = on_grid(gdstk.boolean(polygons, [], "or"), layer)
        cell.add(*polygons)
    for net, x, y in labels:
        cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=LABEL_LAYERS["met2"][0],
                             texttype=LABEL_LAYERS["met2"][1]))

    # move the origin to the lower left corner
    (x0, y0), (x1, y1) = cell.bounding_box()
    dx, dy = -snap(x0), -snap(y0)
    for polygon in cell.polygons:
        polygon.translate(dx, dy)
    for label in cell.labels:
        label.origin = (snap(label.origin[0] + dx), snap(label.origin[1] + dy))
    library = gdstk.Library("crest_core", unit=1e-6, precision=5e-9)
    library.add(cell)
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    library.write_gds(path)
    print(f"crest_core: {x1 - x0:.2f} x {y1 - y0:.2f} um written to {path}")


if __name__ == "__main__":
    build()
    finish(sys.argv[1] if len(sys.argv) > 1 else "build/gds/crest_core.gds")
