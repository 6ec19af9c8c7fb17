"""crest_core layout"""

import sys

from draw import (BAND_MARGIN, DNWELL_RING, DNWELL_TO_NWELL, ENDCAP, RES_HEAD, RES_PITCH,
                  RES_WIDE_PITCH, SD, STRIPE_GAP, TAP_W, TRACK_PITCH, WELL_MARGIN, cut_positions,
                  deep_nwell, extra_trunk_points, finish, hits, holes, interdigitated, label_tracks,
                  metal_line, mim_stack, place_stripe, pmos_wells, rect, resistor_segment,
                  run_to_track, simple as fingers, snap, square, strap_trunks, Stripe, tapped, via1,
                  via2, wells)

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


def simple(name):
    return fingers(DEVICES[name])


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
    top = [a for _, a, _, _, _, _ in RESISTORS]
    top += [b for _, _, b, _, _, count in RESISTORS if count % 2 == 0]
    bottom = [b for _, _, b, _, _, count in RESISTORS if count % 2]
    top = list(dict.fromkeys(top))
    bottom = list(dict.fromkeys(bottom))
    stripe = Stripe(y, segment + 2 * RES_HEAD, bottom, top)
    body = stripe.diff_y + RES_HEAD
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
    rect("rpm", 0, body - RES_HEAD, x_end, body + segment + RES_HEAD)
    rect("psdm", 0.635 - 0.455, body - 2.19, x_end - 0.635 + 0.455, body + segment + 2.19)
    print(f"crest_core: {sum(r[5] for r in RESISTORS)} resistor segments of up to {segment:g} um")
    return stripe, body




# Assembly
def build():
    y = 0.0
    res, body = resistor_field(y)
    y = res.y1 + STRIPE_GAP
    straps = mim_stack(0.2, body - 2.0, [(net, size) for _, net, size in MIMS])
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
    dn = deep_nwell()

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
    pmos_wells()
    if q1.diff_y - WELL_MARGIN < dn[3] + DNWELL_TO_NWELL:
        raise SystemExit("crest_core: PMOS well too close to the deep n-well")

    # trunks in a channel left of everything
    for low, high in dac_bars:
        extra_trunk_points["vss"].append((low + high) / 2)
    trunk_x = strap_trunks(TRUNK_ORDER, straps)
    for low, high in dac_bars:
        tx, ty = trunk_x["vss"], snap((low + high) / 2)
        rect("met1", tx - 0.3, low, 0, high)
        via1(tx, ty)
        rect("met2", tx - 0.2, ty - 0.2, tx + 0.2, ty + 0.2)
        via2(tx, ty)
    print(f"crest_core: {len(holes)} p-well pockets in one deep n-well, {len(wells)} PMOS wells, "
          f"{len(trunk_x)} trunks")

    # labels on the first track of each net
    label_tracks("crest_core", LABELS, trunk_x)


if __name__ == "__main__":
    build()
    finish("crest_core", sys.argv[1] if len(sys.argv) > 1 else "build/gds/crest_core.gds")
