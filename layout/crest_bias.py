"""crest_bias layout"""

import sys

from draw import (DNWELL_RING, DNWELL_TO_NWELL, MIM_GAP, RES_HEAD, RES_PITCH, STRIPE_GAP,
                  WELL_MARGIN, deep_nwell, extra_trunk_points, finish, holes, label_tracks, mim,
                  place_stripe, pmos_wells, rect, resistor_segment, run_to_track, shapes, simple as
                  fingers, snap, strap_trunks, Stripe, tapped, wells)

# Sizes are per finger
DEVICES = {
    # cascodes of the K branch, in pockets on their sources
    "xn2c": dict(kind="n", w=8, l=0.5, fingers=2, d="b3", g="vmid", s="b2"),
    "xn2c2": dict(kind="n", w=8, l=0.5, fingers=2, d="vbp", g="v0", s="b3"),
    # replicas and the diode stacks, in pockets
    "xm3rep": dict(kind="n", w=10, l=0.5, fingers=1, d="m3d", g="v0", s="f0"),
    "xm3c": dict(kind="n", w=4, l=0.5, fingers=1, d="vdd", g="vdd", s="m3d"),
    "xnc3c": dict(kind="n", w=2, l=0.5, fingers=1, d="vcp3", g="vmid", s="n3"),
    "xn2u": dict(kind="n", w=1, l=1, fingers=1, d="vcn2", g="vcn2", s="n2m"),
    "xn3u": dict(kind="n", w=0.7, l=0.5, fingers=1, d="vcn3", g="vcn3", s="n3m"),
    "xmst": dict(kind="n", w=0.42, l=2, fingers=1, d="vlogic", g="kick", s="vbn"),
    # substrate NMOS
    "xn2l": dict(kind="n", w=1, l=1, fingers=1, d="n2m", g="n2m", s="vss"),
    "xn3l": dict(kind="n", w=8, l=0.5, fingers=2, d="n3m", g="n3m", s="vss"),
    "xnc1": dict(kind="n", w=4, l=1, fingers=1, d="vcp1", g="vbn", s="vss"),
    "xnc3": dict(kind="n", w=2.4, l=1, fingers=1, d="n3", g="vbn", s="vss"),
    "xmkd": dict(kind="n", w=2, l=0.5, fingers=1, d="kick", g="vbn", s="vss"),
    "xmkill": dict(kind="n", w=1, l=0.15, fingers=1, d="vbn", g="dis", s="vss"),
    "xmdn": dict(kind="n", w=0.42, l=1, fingers=1, d="dis", g="ena", s="vss"),
    "xntd": dict(kind="n", w=0.55, l=1, fingers=1, d="vct", g="vct", s="vss"),
    "xndd": dict(kind="n", w=0.5, l=4, fingers=1, d="vcd", g="vcd", s="vss"),
    # PMOS in wells on their sources
    "xp1c": dict(kind="p", w=10, l=0.5, fingers=1, d="x1", g="vmid", s="a1"),
    "xp1d": dict(kind="p", w=10, l=0.5, fingers=1, d="vbn", g="vss", s="x1"),
    "xpc1rep": dict(kind="p", w=10, l=0.5, fingers=1, d="vcp1", g="vcp1", s="f0"),
    "xpc3rep": dict(kind="p", w=2, l=0.5, fingers=1, d="vcp3", g="vcp3", s="v0"),
    "xptc": dict(kind="p", w=2.5, l=0.5, fingers=1, d="xt", g="vmid", s="at"),
    "xptd": dict(kind="p", w=2.5, l=0.5, fingers=1, d="vct", g="vss", s="xt"),
    "xp2c": dict(kind="p", w=2.5, l=0.5, fingers=1, d="vcn2", g="vmid", s="a2"),
    "xp3c": dict(kind="p", w=2.5, l=0.5, fingers=1, d="vcn3", g="vmid", s="a3"),
    "xp4c": dict(kind="p", w=2.5, l=0.5, fingers=1, d="x4", g="vmid", s="a4"),
    "xp4d": dict(kind="p", w=2.5, l=0.5, fingers=1, d="vcp2", g="vss", s="x4"),
    "xpdc": dict(kind="p", w=2.5, l=0.5, fingers=1, d="xd", g="vmid", s="ad"),
    "xpdd": dict(kind="p", w=2.5, l=0.5, fingers=1, d="vcd", g="vss", s="xd"),
    "xpc3r": dict(kind="p", w=0.5, l=4, fingers=1, d="vcp3", g="ena", s="vcn2"),
    "xmku": dict(kind="p", w=0.42, l=8, fingers=1, d="kick", g="dis", s="vlogic"),
    # weak PMOS from vmid: midpoint keepers, tap relaxers, disable pull-ups
    "xp1k": dict(kind="p", w=0.5, l=20, fingers=1, d="x1", g="vbn", s="vmid"),
    "xptk": dict(kind="p", w=0.5, l=20, fingers=1, d="xt", g="vbn", s="vmid"),
    "xp4k": dict(kind="p", w=0.5, l=20, fingers=1, d="x4", g="vbn", s="vmid"),
    "xpdk": dict(kind="p", w=0.5, l=20, fingers=1, d="xd", g="vbn", s="vmid"),
    "xptr": dict(kind="p", w=0.5, l=20, fingers=1, d="vct", g="vss", s="vmid"),
    "xpdr": dict(kind="p", w=0.5, l=20, fingers=1, d="vcd", g="vss", s="vmid"),
    "xpc1r": dict(kind="p", w=0.5, l=20, fingers=1, d="vcp1", g="vss", s="vmid"),
    "xmdp": dict(kind="p", w=0.42, l=1, fingers=1, d="dis", g="ena", s="vmid"),
    "xmdq": dict(kind="p", w=0.42, l=1, fingers=1, d="dis", g="vlogic", s="vmid"),
}

# Beta-multiplier NMOS: xn1 in a vss pocket between two r2 pockets that hold two xn2 fingers each,
# every pocket with a dummy at each end
XN2_HALF = dict(kind="n", w=8, l=1, strips=["r2", "r2", "b2", "r2", "r2"], gates=["r2", "vbn", "vbn", "r2"])
XN1 = dict(kind="n", w=8, l=1, strips=["vss", "vss", "vbn", "vbn"], gates=["vss", "vbn", "vbn"])

# PMOS mirror on vdd: xp1 and xp2 one W 10 finger each on a shared source, the finger of the stage-2
# sources, with a dummy at each end. xp2 in W 2.5 units lifted vbp by 25 to 30 mV (the narrow-width
# shift of VSG), which took 0.36 V of margin off the fold sources at the falling input step. The W 2.5
# tap sources follow, two to a diffusion on a shared source.
MIRROR = [
    dict(kind="p", w=10, l=1, strips=["a1", "a1", "vdd", "vbp", "vbp"], gates=["a1", "vbp", "vbp", "vbp"]),
    dict(kind="p", w=2.5, l=1, strips=["at", "vdd", "a2"], gates=["vbp", "vbp"]),
    dict(kind="p", w=2.5, l=1, strips=["a3", "vdd", "a4"], gates=["vbp", "vbp"]),
    dict(kind="p", w=2.5, l=1, strips=["ad", "vdd"], gates=["vbp"]),
]

# V0 divider in unit segments, in the order drawn; each resistor's units form its chain from end a to
# end b. xr0a and xr0b interleave about the same centre, and the xr0c units at both ends guard them.
DIVIDER_UNIT = 16.5
DIVIDER = {"xr0a": ("vdd", "v0"), "xr0b": ("v0", "vlogic"), "xr0c": ("vlogic", "vss")}
DIVIDER_ORDER = ["xr0c", "xr0b", "xr0a", "xr0b", "xr0a", "xr0b", "xr0c", "xr0c"]

# Other resistors: name, end a, end b, length, straight segments joined in metal
RESISTORS = [
    ("xrs", "r2", "vss", 6.5, 1),
    ("xr4", "vcp2", "vss", 118, 2),
    ("xr2r", "vmid", "vcn2", 196, 4),
    ("xr3r", "vcn2", "vcn3", 196, 4),
]

# MIM capacitors (cap_mim_m3_1): name, top plate, side; bottom plates on vss. The first five fill the
# inner column from the bottom, the rest the outer one. kick and dis take the two top rows of the inner
# column, next to their devices, to keep their trunks short.
MIMS = [("xcct", "vct", 22), ("xcc2", "vcn2", 22), ("xccd", "vcd", 22), ("xckick", "kick", 14),
        ("xcdis", "dis", 14), ("xcc1", "vcp1", 22), ("xcc3", "vcp3", 22), ("xcc3n", "vcn3", 22),
        ("xcc4", "vcp2", 22)]

# Channel order from the block outwards. dis and kick each run between two supply trunks, and ena
# between vlogic and vmid. The devices on ena and dis also sit at the start of their rows: with their
# tracks side by side across a row, the ena edge pulled dis 50 mV under vss and put 1.94 V on xmdq.
TRUNK_ORDER = ["vss", "dis", "vdd", "kick", "vlogic", "ena", "vmid", "vbn", "vbp", "v0", "r2", "b2", "b3",
               "vct", "vcn2", "vcn3", "vcd", "vcp1", "vcp2", "vcp3"]

LABELS = ["vdd", "vss", "vlogic", "vmid", "ena", "dis", "vbn", "vbp", "vct", "vcn2", "vcn3", "vcd", "vcp1",
          "vcp2", "vcp3", "v0"]

MIM_ROWS = 5
MIM_CLEARANCE = 3.0


def simple(name):
    return fingers(DEVICES[name])


def device(name, up):
    spec = DEVICES[name]
    return simple(name), {spec[net] for net in up}


def chain(name, a, b, count):
    """Ends (bottom, top) of each segment of a resistor drawn as count segments in series."""
    nodes = [a] + [f"{name}_{k}" for k in range(1, count)] + [b]
    ends = []
    for k in range(count):
        first, second = nodes[k], nodes[k + 1]
        ends.append((second, first) if k % 2 == 0 else (first, second))
    return ends


# Resistor field
def resistor_field(y):
    def straight(name, a, b, total, count):
        return [(name,) + end + (total / count,) for end in chain(name, a, b, count)]

    # xrs at the left end, under the xn2 pockets, then the divider units and the long resistors
    segments = straight(*RESISTORS[0])
    units = {name: DIVIDER_ORDER.count(name) for name in DIVIDER}
    divider_ends = {name: chain(name, *DIVIDER[name], units[name]) for name in DIVIDER}
    for name in DIVIDER_ORDER:
        segments.append((name,) + divider_ends[name].pop(0) + (DIVIDER_UNIT,))
    for resistor in RESISTORS[1:]:
        segments += straight(*resistor)
    inner = {net for name, *ends, _ in segments for net in ends if net.startswith(name + "_")}

    # heads shared with the next segment are joined in met1; every other head runs to a track
    xs = [0.635 + k * RES_PITCH for k in range(len(segments))]
    groups = {"b": [], "t": []}
    for side, index in (("b", 1), ("t", 2)):
        for k, segment in enumerate(segments):
            level = 0 if side == "b" else segment[3]
            previous = groups[side][-1] if groups[side] else None
            if previous and previous["net"] == segment[index] and previous["level"] == level:
                previous["members"].append(k)
            else:
                groups[side].append(dict(net=segment[index], level=level, members=[k]))
    count = {}
    for side in groups:
        for group in groups[side]:
            count[group["net"]] = count.get(group["net"], 0) + 1
    for side in groups:
        for group in groups[side]:
            group["track"] = group["net"] not in inner or count[group["net"]] > 1
    bottom = list(dict.fromkeys(g["net"] for g in groups["b"] if g["track"]))
    top = list(dict.fromkeys(g["net"] for g in groups["t"] if g["track"]))

    longest = max(segment[3] for segment in segments)
    stripe = Stripe(y, longest + 2 * RES_HEAD, bottom, top)
    body = stripe.diff_y + RES_HEAD
    for x, segment in zip(xs, segments):
        resistor_segment(x, body, 0.35, segment[3])
    for side in groups:
        for group in groups[side]:
            first, last = xs[group["members"][0]], xs[group["members"][-1]]
            if side == "b":
                low, high = body - 2.05, body + 0.055
            else:
                low, high = body + group["level"] - 0.055, body + group["level"] + 2.05
            if last > first:
                rect("met1", first - 0.125, low, last + 0.125, high)
            if group["track"]:
                if side == "b":
                    run_to_track(stripe, first, low, low + 0.5, group["net"], "b")
                else:
                    run_to_track(stripe, first, high - 0.5, high, group["net"], "t")
    x_end = xs[-1] + 0.635
    rect("rpm", 0, body - RES_HEAD, x_end, body + longest + RES_HEAD)
    rect("psdm", 0.18, body - 2.19, x_end - 0.18, body + longest + 2.19)
    print(f"crest_bias: {len(segments)} resistor segments, V0 divider in units of {DIVIDER_UNIT:g} um "
          f"({', '.join(f'{name} {units[name]}' for name in DIVIDER)})")
    return stripe


# MIM plates in two columns on one vss bottom plate. Each top plate is strapped in met4 to its trunk:
# the inner column's straps leave at the middle of each plate, the outer column's run through the
# gaps between the inner plates.
def mim_block(x0, y0):
    pitch = max(size for _, _, size in MIMS) + 0.4
    inner, outer = MIMS[:MIM_ROWS], MIMS[MIM_ROWS:]
    straps = []
    for row, (_, net, size) in enumerate(inner):
        cx0, cy0 = x0 + 0.2, y0 + row * (pitch + MIM_GAP) + 0.2
        mim(cx0, cy0, size)
        straps.append((net, snap(cy0 + size / 2), cx0 + 0.2))
    for row, (_, net, size) in enumerate(outer, start=MIM_ROWS - len(outer)):
        cx0, cy0 = x0 + pitch + MIM_GAP + 0.2, y0 + row * (pitch + MIM_GAP) + 0.2
        mim(cx0, cy0, size)
        gap = snap(cy0 - 0.2 - MIM_GAP / 2)
        rect("met4", cx0 + 0.2, gap - 0.3, cx0 + 0.8, cy0 + 0.7)
        straps.append((net, gap, cx0 + 0.8))
    top = y0 + MIM_ROWS * (pitch + MIM_GAP) - MIM_GAP
    rect("met3", x0, y0, x0 + 2 * pitch + MIM_GAP, top)
    return straps, top


# Assembly
def build():
    y = 0.0
    field = resistor_field(y)
    y = field.y1 + STRIPE_GAP

    # beta-multiplier NMOS and the K-branch cascodes, in pockets
    groups = [(("ring",), [("tap", "p", "vdd", False)]),
              (("hole", "r2 left"), tapped("n", "r2", False, (XN2_HALF, {"b2"}))),
              (("hole", "vss"), tapped("n", "vss", False, (XN1, {"vbn"}))),
              (("hole", "r2 right"), tapped("n", "r2", False, (XN2_HALF, {"b2"}))),
              (("hole", "b2"), tapped("n", "b2", False, device("xn2c", ["d"]))),
              (("hole", "b3"), tapped("n", "b3", False, device("xn2c2", ["d"])))]
    y = place_stripe(y, groups).y1 + STRIPE_GAP

    # replicas, diode stacks and the start-up device, in pockets
    groups = []
    for name in ("xm3rep", "xm3c", "xnc3c", "xn2u", "xn3u", "xmst"):
        spec = DEVICES[name]
        groups.append((("hole", spec["s"]), tapped("n", spec["s"], False, device(name, ["d"]))))
    y = place_stripe(y, groups).y1 + STRIPE_GAP

    # deep n-well over every pocket, its n-well ring on vdd, and the holes
    dn = deep_nwell()

    # substrate NMOS: tap sinks and diodes, start-up pull-down, disable
    y = max(y, dn[3] + DNWELL_RING + 1.0)
    names = ("xmdn", "xmkill", "xmkd", "xn2l", "xn3l", "xnc1", "xnc3", "xntd", "xndd")
    devices = [device(name, ["s"]) for name in names]
    y = place_stripe(y, [(("substrate",), tapped("n", "vss", True, *devices))]).y1 + STRIPE_GAP

    # decoupling plates right of the NMOS and the resistors, bottom plate joined to the vss trunk
    right = max(max(p.bounding_box()[1][0] for p in polygons) for polygons in shapes.values())
    straps, mim_top = mim_block(snap(right + MIM_CLEARANCE), 0.0)
    plate_y = snap(mim_top / 2)
    extra_trunk_points["vss"].append(plate_y)
    y = max(y, mim_top + STRIPE_GAP)

    # PMOS: the mirror on vdd, cascodes and replicas in wells on their sources
    groups = [(("nwell", "vdd"), tapped("p", "vdd", True, *[(unit, {"vdd"}) for unit in MIRROR]))]
    for name in ("xmku", "xpc3r", "xp1c", "xp1d", "xpc1rep", "xpc3rep", "xptc", "xptd", "xp2c", "xp3c", "xp4c",
                 "xp4d", "xpdc", "xpdd"):
        spec = DEVICES[name]
        groups.append((("nwell", spec["s"]), tapped("p", spec["s"], True, device(name, ["s"]))))
    stripe = place_stripe(y, groups)
    if stripe.diff_y - WELL_MARGIN < dn[3] + DNWELL_TO_NWELL:
        raise SystemExit("crest_bias: PMOS well too close to the deep n-well")
    y = stripe.y1 + STRIPE_GAP

    # weak PMOS from vmid, in one well over two rows
    for names in (("xmdp", "xp1k", "xptk", "xp4k", "xpdk"), ("xmdq", "xptr", "xpdr", "xpc1r")):
        devices = [device(name, ["s"]) for name in names]
        y = place_stripe(y, [(("nwell", "vmid"), tapped("p", "vmid", True, *devices))]).y1 + STRIPE_GAP
    pmos_wells()

    # trunks in a channel left of everything
    trunk_x = strap_trunks(TRUNK_ORDER, straps)
    if min(trunk_x, key=lambda net: -trunk_x[net]) != "vss":
        raise SystemExit("crest_bias: the vss trunk must be the innermost one")
    rect("met3", trunk_x["vss"] - 0.2, plate_y - 0.5, snap(right + MIM_CLEARANCE), plate_y + 0.5)
    print(f"crest_bias: {len(holes)} p-well pockets in one deep n-well, {len(wells)} PMOS wells, "
          f"{len(trunk_x)} trunks")

    label_tracks("crest_bias", LABELS, trunk_x)


if __name__ == "__main__":
    build()
    finish("crest_bias", sys.argv[1] if len(sys.argv) > 1 else "build/gds/crest_bias.gds")
