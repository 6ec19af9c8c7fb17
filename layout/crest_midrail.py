"""crest_midrail layout"""

import sys

from draw import (BAND_MARGIN, DNWELL_TO_NWELL, MIM_GAP, RES_HEAD, RES_PITCH, STRIPE_GAP,
                  TRACK_PITCH, WELL_MARGIN, deep_nwell, finish, holes, label_tracks, mim_stack,
                  place_stripe, pmos_wells, rect, resistor_segment, run_to_track, simple as fingers,
                  snap, strap_trunks, Stripe, tapped, wells)

# Sizes are per finger. The followers use the finger width of the diodes they copy.
DEVICES = {
    "xmd1": dict(kind="n", w=2.5, l=1, fingers=1, d="na", g="na", s="n1"),
    "xmd2": dict(kind="n", w=2.5, l=1, fingers=1, d="n1", g="n1", s="nm"),
    "xmno": dict(kind="n", w=2.5, l=1, fingers=20, d="vdd", g="na", s="vmid"),
    "xmp1": dict(kind="p", w=10, l=1, fingers=1, d="p1", g="p1", s="pt"),
    "xmp2": dict(kind="p", w=10, l=1, fingers=1, d="pb", g="pb", s="p1"),
    "xmpo": dict(kind="p", w=10, l=1, fingers=20, d="vss", g="pb", s="vmid"),
}

# Divider strings: name, top end, bottom end; each is cut into an even number of equal straight segments
STRINGS = [("xrtop", "vdd", "na"), ("xrbot", "nm", "vss"), ("xrpt", "vdd", "pt"), ("xrpb", "pb", "vss")]
RES_W = 0.35
RES_L = 980
SEGMENTS = 8

# Segment order across the field, so that all four strings share one centroid
PATTERN = [0, 1, 2, 3, 3, 2, 1, 0] * (SEGMENTS // 2)

MIM_SIZE = 22
MIM_COUNT = 3

TRUNK_ORDER = ["vss", "vdd", "vmid", "na", "nm", "pt", "pb"]
LABELS = ["vdd", "vss", "vmid", "na", "pb", "n1", "nm", "pt", "p1"]


def simple(name):
    return fingers(DEVICES[name])


def segment_nets(string, k):
    """Nets at the top and bottom heads of segment k; joins alternate bottom, top, bottom ..."""
    name, a, b = STRINGS[string]
    if k == 0:
        top = a
    elif k % 2:
        top = b if k == SEGMENTS - 1 else f"{name}_{k}"
    else:
        top = f"{name}_{k - 1}"
    return top, f"{name}_{k - k % 2}"


# Resistor field
def resistor_field(y):
    length = RES_L / SEGMENTS

    # place the segments in pattern order
    count = [0] * len(STRINGS)
    slots = []
    for position, string in enumerate(PATTERN):
        slots.append((0.635 + position * RES_PITCH, string, count[string]))
        count[string] += 1

    # give every head net a track, joins below and ends above
    top, bottom = [], []
    for _, string, k in slots:
        up, down = segment_nets(string, k)
        top += [up] if up not in top else []
        bottom += [down] if down not in bottom else []
    stripe = Stripe(y, length + 2 * RES_HEAD, bottom, top)
    body = stripe.diff_y + RES_HEAD

    # draw the segments and run each head to its track
    for x, string, k in slots:
        up, down = segment_nets(string, k)
        resistor_segment(x, body, RES_W, length)
        run_to_track(stripe, x, body + length + 1.55, body + length + 2.05, up, "t")
        run_to_track(stripe, x, body - 2.05, body - 1.55, down, "b")

    # cover the field with the resistor implants
    x_end = slots[-1][0] + 0.635
    rect("rpm", 0, body - RES_HEAD, x_end, body + length + RES_HEAD)
    rect("psdm", 0.18, body - 2.19, x_end - 0.18, body + length + 2.19)
    print(f"crest_midrail: {len(slots)} resistor segments of {length:g} um")
    return stripe, body, length, x_end



# Assembly
def build():
    # divider field with the decoupling plates centred over its bodies, so that the plates cover
    # the two halves of each string alike
    field, body, length, width = resistor_field(0.0)
    stack = MIM_COUNT * (MIM_SIZE + 0.4) + (MIM_COUNT - 1) * MIM_GAP
    straps = mim_stack(snap((width - MIM_SIZE - 0.4) / 2), body + (length - stack) / 2,
                       [("vmid", MIM_SIZE)] * MIM_COUNT)
    y = field.y1 + STRIPE_GAP

    # NMOS diodes and follower, each in a p-well pocket on its source
    groups = [
        (("ring",), [("tap", "p", "vdd", False)]),
        (("hole", "n1"), tapped("n", "n1", False, (simple("xmd1"), {"na"}))),
        (("hole", "vmid"), tapped("n", "vmid", False, (simple("xmno"), {"na"}))),
        (("hole", "nm"), tapped("n", "nm", True, (simple("xmd2"), {"nm"}))),
    ]
    y = place_stripe(y, groups).y1 + STRIPE_GAP

    # deep n-well over the pockets, its n-well ring, and the holes
    dn = deep_nwell()

    # PMOS diodes and follower, each in an n-well on its source, beside a substrate tap
    bottom_tracks = 3
    y = max(y, dn[3] + DNWELL_TO_NWELL + WELL_MARGIN - BAND_MARGIN - bottom_tracks * TRACK_PITCH)
    groups = [
        (("substrate",), [("tap", "n", "vss", False)]),
        (("nwell", "pt"), tapped("p", "pt", True, (simple("xmp1"), {"pt"}))),
        (("nwell", "vmid"), tapped("p", "vmid", False, (simple("xmpo"), {"pb"}))),
        (("nwell", "p1"), tapped("p", "p1", False, (simple("xmp2"), {"pb"}))),
    ]
    stripe = place_stripe(y, groups)
    pmos_wells()
    if stripe.diff_y - WELL_MARGIN < dn[3] + DNWELL_TO_NWELL:
        raise SystemExit("crest_midrail: PMOS well too close to the deep n-well")

    # trunks in a channel left of everything
    trunk_x = strap_trunks(TRUNK_ORDER, straps)
    print(f"crest_midrail: {len(holes)} p-well pockets in one deep n-well, {len(wells)} PMOS wells, "
          f"{len(trunk_x)} trunks")

    label_tracks("crest_midrail", LABELS, trunk_x)


if __name__ == "__main__":
    build()
    finish("crest_midrail", sys.argv[1] if len(sys.argv) > 1 else "build/gds/crest_midrail.gds")
