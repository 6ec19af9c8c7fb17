"""Drawing of SKY130 devices for the crest-stack layouts

The four block scripts import this module. It draws MOSFETs of fingers with their gate bars, body
taps, contacts and vias onto stripes between bands of met2 tracks, res_high_po segments, MIM plates,
the met3 trunks that join a net's tracks in a channel left of the block, and the top cell. Each
script places and wires its own block; this module holds no netlist and routes nothing by itself.
"""

import math
import os
from collections import defaultdict

import gdstk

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
RES_HEAD = 2.28     # resistor body end to the edge of its rpm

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
                raise SystemExit(f"layout: no room for a gate contact of {net} at x {x:.2f}")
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



def simple(spec):
    """A device of the form dict(kind, w, l, fingers, d, g, s), its fingers alternating source and drain."""
    strips = [spec["s"] if j % 2 == 0 else spec["d"] for j in range(spec["fingers"] + 1)]
    return dict(kind=spec["kind"], w=spec["w"], l=spec["l"], strips=strips,
                gates=[spec["g"]] * spec["fingers"])

def interdigitated(spec, row):
    """One row of two devices with a common source, fingers in the order A B B A A B B A ..."""
    count = 2 * spec["fingers"] // spec["rows"]
    order = [((k + 1) // 2 + row) % 2 for k in range(count)]
    strips = [spec["s"] if j % 2 else spec["d"][order[min(j, count - 1)]] for j in range(count + 1)]
    return dict(kind=spec["kind"], w=spec["w"], l=spec["l"], strips=strips, gates=[spec["g"]] * count)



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



# Wells
def deep_nwell():
    """Deep n-well over every p-well pocket and the ring taps, its n-well ring, and a hole for each
    pocket. Returns the deep n-well's box."""
    pocket_boxes = {net: bounding(boxes, HOLE_MARGIN) for net, boxes in holes.items()}
    dn = bounding(list(pocket_boxes.values()), DNWELL_HOLE)
    dn = (min(dn[0], min(b[0] for b in ring_taps) - 1.0),) + dn[1:]
    rect("dnwell", *dn)
    ring = gdstk.rectangle((dn[0] - DNWELL_RING, dn[1] - DNWELL_RING),
                           (dn[2] + DNWELL_RING, dn[3] + DNWELL_RING))
    cut = [gdstk.rectangle(b[:2], b[2:]) for b in pocket_boxes.values()]
    shapes["nwell"] += gdstk.boolean(ring, cut, "not", layer=LAYERS["nwell"][0],
                                     datatype=LAYERS["nwell"][1])
    return dn


def pmos_wells():
    """One n-well around the devices of each PMOS well."""
    for boxes in wells.values():
        rect("nwell", *bounding(boxes, WELL_MARGIN))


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



def mim(x0, y0, size):
    """A square cap_mim_m3_1 with its lower left corner at (x0, y0): capm, the met4 top plate and
    its via3 array. The met3 bottom plate is the caller's, 0.2 or more around the capm."""
    rect("capm", x0, y0, x0 + size, y0 + size)
    rect("met4", x0 + 0.2, y0 + 0.2, x0 + size - 0.2, y0 + size - 0.2)
    for vx in cut_positions(x0 + 0.3, x0 + size - 0.3, 0.2, 0.2):
        for vy in cut_positions(y0 + 0.3, y0 + size - 0.3, 0.2, 0.2):
            via3(vx, vy)


def mim_stack(x0, y0, plates):
    """MIMs of (net, size) above each other on one vss bottom plate. Returns the met4 straps that run
    from each top plate, and from a via3 row on the bottom plate between the first two, to the channel."""
    straps = []
    y = y0
    plate_x1 = x0 + max(size for _, size in plates) + 0.4
    for net, size in plates:
        cx0, cy0 = x0 + 0.2, y + 0.2
        mim(cx0, cy0, size)
        straps.append((net, cy0 + size / 2, cx0 + 0.2))
        y += size + 0.4 + MIM_GAP
    rect("met3", x0, y0, plate_x1, y - MIM_GAP)
    vy = y0 + plates[0][1] + 0.4 + MIM_GAP / 2
    for vx in cut_positions(x0 + 0.3, plate_x1 - 0.3, 0.2, 0.2):
        via3(vx, vy)
    straps.append(("vss", vy, plate_x1))
    return straps


# Trunks: each net with more than one track, or with other connections, gets a vertical met3 line
# in a channel left of the block; its tracks run into it in met2 and drop onto it through via2.
def trunks(order, extra=None):
    """Draw the met2 tracks and the met3 trunks; extra maps a net to y of other trunk connections.
    Returns the x of each trunk."""
    extra = extra if extra is not None else extra_trunk_points
    nets_tracks = defaultdict(list)
    for (net, ty), xs in hits.items():
        nets_tracks[net].append(ty)
    trunk_nets = sorted((n for n in set(nets_tracks) | set(extra)
                         if len(nets_tracks[n]) + len(extra[n]) > 1),
                        key=lambda n: (order.index(n) if n in order else len(order), n))
    trunk_x = {net: snap(-CHANNEL_GAP - k * TRUNK_PITCH) for k, net in enumerate(trunk_nets)}
    for (net, ty), xs in hits.items():
        x0 = trunk_x[net] - 0.2 if net in trunk_x else min(xs) - 0.2
        rect("met2", x0, ty - TRACK_W / 2, max(xs) + 0.2, ty + TRACK_W / 2)
        if net in trunk_x:
            via2(trunk_x[net], ty)
    for net, x in trunk_x.items():
        points = nets_tracks[net] + extra[net]
        rect("met3", x - TRUNK_W / 2, min(points) - 0.3, x + TRUNK_W / 2, max(points) + 0.3)
    return trunk_x


def strap_trunks(order, straps):
    """Trunks as trunks() draws them, with a met4 strap from each MIM plate onto its trunk; straps
    holds (net, y, x where the strap leaves the plate)."""
    for net, ty, _ in straps:
        extra_trunk_points[net].append(ty)
    trunk_x = trunks(order)
    for net, ty, x1 in straps:
        tx = trunk_x[net]
        rect("met4", tx - 0.3, ty - 0.3, x1 + 0.5, ty + 0.3)
        via3(tx, ty)
    return trunk_x


def label_tracks(name, nets, trunk_x):
    """A met2 label for each net on its lowest track, at its trunk where it has one."""
    for net in nets:
        spots = sorted((ty, min(xs)) for (n, ty), xs in hits.items() if n == net)
        if not spots:
            raise SystemExit(f"{name}: no track to label {net}")
        ty, x = spots[0]
        x = trunk_x[net] + 0.3 if net in trunk_x else x
        labels.append((net, x, ty))


def on_grid(polygons, layer):
    return [gdstk.Polygon([(snap(x), snap(y)) for x, y in p.points], *LAYERS[layer]) for p in polygons]


def finish(name, path):
    cell = gdstk.Cell(name)

    # close implant and npc gaps narrower than their spacing rule
    for layer, grow in (("nsdm", 0.19), ("psdm", 0.19), ("npc", 0.135)):
        grown = gdstk.offset(shapes[layer], grow, join="miter", use_union=True)
        shapes[layer] = on_grid(gdstk.offset(grown, -grow, join="miter"), layer)
    for layer, polygons in shapes.items():
        if layer in ("li", "met1", "met2", "poly", "diff", "tap"):
            polygons = on_grid(gdstk.boolean(polygons, [], "or"), layer)
        cell.add(*polygons)
    for net, x, y, *layer in labels:
        layer = LABEL_LAYERS[layer[0] if layer else "met2"]
        cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=layer[0], texttype=layer[1]))

    # move the origin to the lower left corner
    (x0, y0), (x1, y1) = cell.bounding_box()
    dx, dy = -snap(x0), -snap(y0)
    for polygon in cell.polygons:
        polygon.translate(dx, dy)
    for label in cell.labels:
        label.origin = (snap(label.origin[0] + dx), snap(label.origin[1] + dy))
    library = gdstk.Library(name, unit=1e-6, precision=5e-9)
    library.add(cell)
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    library.write_gds(path)
    print(f"{name}: {x1 - x0:.2f} x {y1 - y0:.2f} um written to {path}")

