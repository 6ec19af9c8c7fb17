"""crest_stage2 layout"""

import sys

from draw import (DNWELL_TO_NWELL, MIM_GAP, RES_HEAD, RES_PITCH, RES_WIDE_PITCH, STRIPE_GAP,
                  WELL_MARGIN, cut_positions, deep_nwell, finish, label_tracks, mim, place_stripe,
                  pmos_wells, rect, resistor_segment, run_to_track, simple, strap_trunks, Stripe,
                  tapped, via3, wells)

# Sizes are per finger; fingers are drawn as one diffusion with shared source and drain strips.
DEVICES = {
    "xmcs": dict(kind="n", w=8, l=0.5, fingers=2, d="cs", g="o1", s="vss"),
    "xmcn": dict(kind="n", w=8, l=0.5, fingers=4, d="out", g="vcn3", s="cs"),
    "xmps": dict(kind="p", w=10, l=1, fingers=12, d="x", g="vbp", s="vdd"),
    "xmpc": dict(kind="p", w=10, l=0.5, fingers=24, d="out", g="vcp3", s="x"),
    "xmip": dict(kind="p", w=0.42, l=8, fingers=1, d="dis2", g="ena", s="vmid"),
    "xmiq": dict(kind="p", w=0.42, l=8, fingers=1, d="dis2", g="vlogic", s="vmid"),
    "xmin": dict(kind="n", w=0.42, l=1, fingers=1, d="dis2", g="ena", s="vss"),
    "xmcl": dict(kind="n", w=1, l=0.5, fingers=1, d="o1", g="dis2", s="vss"),
}

# Resistors: name, end a, end b, width, length, straight segments joined in metal
BLEEDS = [
    ("xrxb", "x", "vmid", 0.35, 294, 6),
    ("xrpark", "vmid", "out", 0.35, 196, 4),
]
NULLING = [("xrz", "o1", "cz", 0.69, 8, 1)]

# Miller plates (cap_mim_m3_1) in two rows of two, top plates on cz, bottom plate on out
MILLER = dict(size=32, top="cz", bottom="out", rows=2, columns=2)
DIS2_CAP = dict(size=20, top="dis2", bottom="vss")

# Channel order from the block outwards: o1 nearest the block, away from out and vdd
TRUNK_ORDER = ["o1", "cz", "dis2", "vss", "x", "vmid", "vdd", "out"]

# Nets labelled in the top cell: the ports, then the nodes that benches probe
LABELS = ["vdd", "vss", "vlogic", "o1", "out", "vmid", "ena", "vbp", "vcn3", "vcp3", "x", "cs"]

CAPM_TO_METAL3 = 1.34    # Magic's capm.11, from a capm to met3 of another net


def device(name):
    return simple(DEVICES[name])


def resistor_field(y, resistors, x=0.635, ends="t"):
    """Resistors side by side; end a of each leaves on the side given, end b on the same side
    after an even count of segments and on the other side after an odd one."""
    segment = max(total / count for _, _, _, _, total, count in resistors)
    other = "b" if ends == "t" else "t"
    bands = {"t": [], "b": []}
    for _, a, b, _, _, count in resistors:
        bands[ends].append(a)
        bands[ends if count % 2 == 0 else other].append(b)
    stripe = Stripe(y, segment + 2 * RES_HEAD, list(dict.fromkeys(bands["b"])), list(dict.fromkeys(bands["t"])))
    body = stripe.diff_y + RES_HEAD
    x0 = x
    previous_wide = False
    for index, (_, a, b, w, total, count) in enumerate(resistors):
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

        # join in metal, alternately at the far and near heads
        half = 0.295 if wide else 0.125
        low = (body - 2.05, body + 0.055)
        high = (body + length - 0.055, body + length + 2.05)
        for k in range(count - 1):
            ylow, yhigh = (high if ends == "b" else low) if k % 2 == 0 else (low if ends == "b" else high)
            rect("met1", xs[k] - half, ylow, xs[k + 1] + half, yhigh)
        for net, px, side in ((a, xs[0], ends), (b, xs[-1], ends if count % 2 == 0 else other)):
            if side == "t":
                run_to_track(stripe, px, high[1] - 0.5, high[1], net, "t")
            else:
                run_to_track(stripe, px, low[0], low[0] + 0.5, net, "b")
    x_end = x + 0.635
    rect("rpm", x0 - 0.635, body - RES_HEAD, x_end, body + segment + RES_HEAD)
    rect("psdm", x0 - 0.455, body - 2.19, x_end - 0.635 + 0.455, body + segment + 2.19)
    return stripe, body, x_end


def plate(x0, y0, size, via_side):
    """One MIM on a met3 bottom plate of its own, with a row of via3 on the plate below or above the capm.
    Returns the y of that row and the plate's box."""
    mim(x0 + 0.2, y0 + 0.2 + (MIM_GAP + 0.4 if via_side == "b" else 0), size)
    x1, y1 = x0 + size + 0.4, y0 + size + 0.4 + MIM_GAP + 0.4
    rect("met3", x0, y0, x1, y1)
    vy = y0 + 0.2 + MIM_GAP / 2 if via_side == "b" else y1 - 0.2 - MIM_GAP / 2
    for vx in cut_positions(x0 + 0.3, x1 - 0.3, 0.2, 0.2):
        via3(vx, vy)
    return vy, (x0, y0, x1, y1)


def miller_array(x0, y0):
    """Miller plates on one out bottom plate; via3 to met4 across the gap between the rows, and met4
    bridges that join the top plates of a row. Returns the straps as (net, y, x to run to) and the box."""
    size, pitch = MILLER["size"], MILLER["size"] + 0.4 + MIM_GAP
    straps = []
    for row in range(MILLER["rows"]):
        cy = y0 + 0.2 + row * pitch
        for column in range(MILLER["columns"]):
            mim(x0 + 0.2 + column * pitch, cy, size)
        mid = cy + size / 2
        rect("met4", x0 + 0.4, mid - 0.3, x0 + 0.2 + (MILLER["columns"] - 1) * pitch + 0.5, mid + 0.3)
        straps.append((MILLER["top"], mid, x0 + 0.4))
    x1 = x0 + MILLER["columns"] * pitch - MIM_GAP
    y1 = y0 + MILLER["rows"] * pitch - MIM_GAP
    rect("met3", x0, y0, x1, y1)

    # bottom plate strap in the gap between the rows
    for row in range(1, MILLER["rows"]):
        vy = y0 + row * pitch - MIM_GAP / 2
        for vx in cut_positions(x0 + 0.3, x1 - 0.3, 0.2, 0.2):
            via3(vx, vy)
        straps.append((MILLER["bottom"], vy, x1))
    return straps, (x0, y0, x1, y1)


# Assembly
def build():
    straps = []

    # dis2 inverter next to the channel, then load and cascode side by side in their own wells with x on
    # one track between them
    # The inverter's ena gates go to the top band and its dis2 drains to the bottom one. A disable edge
    # coupled from ena pushes dis2 under vss, which adds to the gate-drain voltage of xmiq.
    groups = [
        (("substrate",), tapped("n", "vss", True, (device("xmin"), {"vss", "ena"}))),
        (("nwell", "vmid"), tapped("p", "vmid", True, (device("xmiq"), {"vmid"}),
                                   (device("xmip"), {"vmid", "ena"}))),
        (("nwell", "vdd"), tapped("p", "vdd", False, (device("xmps"), {"x"}))),
        (("nwell", "x"), tapped("p", "x", True, (device("xmpc"), {"x"}))),
    ]
    pmos = place_stripe(0.0, groups)
    pmos_wells()
    y = pmos.y1 + STRIPE_GAP

    # X bleed and park resistor, with the Miller plates beside them
    field, body, field_end = resistor_field(y, BLEEDS, ends="b")
    miller, box = miller_array(field_end + 2.0, body - RES_HEAD)
    straps += miller
    y = max(field.y1, box[3]) + STRIPE_GAP

    # nulling resistor above the o1 end of the plates, and the dis2 capacitor beside it
    # Align xrz with the top of the capacitor, which is taller, so that the spare height goes into cz
    # and o1 stays short.
    _, top_net, bottom_net, _, length, _ = NULLING[0]
    cap_y = max(y, box[3] - 0.2 + CAPM_TO_METAL3)
    cap_top = cap_y + DIS2_CAP["size"] + 0.8 + MIM_GAP
    shift = max(0.0, cap_top - Stripe(y, length + 2 * RES_HEAD, [bottom_net], [top_net]).y1)
    nulling, body, nulling_end = resistor_field(y + shift, NULLING, ends="t")
    vy, cap = plate(nulling_end + 2.0, cap_y, DIS2_CAP["size"], "b")
    straps.append((DIS2_CAP["bottom"], vy, cap[2]))
    straps.append((DIS2_CAP["top"], body + length / 2, cap[0] + 0.4))
    y = max(nulling.y1, cap[3]) + STRIPE_GAP

    # NMOS: o1 clamp and common source on the substrate, the cascode in its pocket on cs
    n_up = {"vss", "cs", "out"}
    groups = [
        (("substrate",), tapped("n", "vss", True, (device("xmcl"), n_up), (device("xmcs"), n_up))),
        (("ring",), [("tap", "p", "vdd", True)]),
        (("hole", "cs"), tapped("n", "cs", True, (device("xmcn"), n_up))),
    ]
    place_stripe(y, groups)

    # deep n-well over the pocket, its n-well ring, and the hole
    dn = deep_nwell()
    pmos_top = max(b[3] for boxes in wells.values() for b in boxes) + WELL_MARGIN
    if dn[1] - pmos_top < DNWELL_TO_NWELL:
        raise SystemExit("crest_stage2: PMOS wells too close to the deep n-well")

    # trunks in a channel left of everything, met4 straps from the plates onto them
    trunk_x = strap_trunks(TRUNK_ORDER, straps)
    print(f"crest_stage2: {sum(r[5] for r in BLEEDS + NULLING)} resistor segments, "
          f"{MILLER['rows'] * MILLER['columns']} Miller plates of {MILLER['size']} um, {len(trunk_x)} trunks")

    label_tracks("crest_stage2", LABELS, trunk_x)


if __name__ == "__main__":
    build()
    finish("crest_stage2", sys.argv[1] if len(sys.argv) > 1 else "build/gds/crest_stage2.gds")
