#!/usr/bin/env python3
"""gm_core on SKY130 from a table of devices: gm_core.py OUT.gds"""
import sys

import gdstk

# The right half mirrors the left, but every finger keeps its source on the left so that current flows
# the same way in all of them. Sizes, units and finger order come from DEVICES and ROWS alone.
# Left half of the cell. The right half is the same with the nets of MIRROR swapped. Nets are those of
# cells/gm_core.spice; inner nets of a subcircuit are written instance.net. "units" repeats an instance.
# A MIM (model mim) lists its top plate as drain and its bottom plate as gate.
DEVICES = """
# name      model  w     l    units  drain    gate     source   body
xq.xm1      nlvt   4.8   6     1      x        x        vss      vss
xq.xm4      nlvt   4.8   6     1      d4       y        vss      vss
xsb.xml1a   nlvt   1.26  9    1      xsb.t    xsb.t    x        x
xsb.xml2    nlvt   0.84  6    4      xsb.s2   xsb.t    n4       n4
xsb.xml3    nlvt   0.42  3    4      f4       n4       d4       d4
xsb.xib1    pfet   12.6  2.83 1      xsb.t    pb       xsb.s1   vdd
xsb.xsw1    pfet   2     0.5  1      xsb.s1   pd       vdd      vdd
xsb.xsw2    pfet   2     0.5  1      xsb.s2   pd       vdd      vdd
xsb.xibf    pfet   12.6  2.83 1      f4       pb       xsb.sf   vdd
xsb.xswf    pfet   2     0.5  1      xsb.sf   pd       vdd      vdd
xsb.xib2t   nfet   2     1    1      x        nb       xsb.c2   vss
xsb.xib2b   nfet   2     4    1      xsb.c2   nb       vss      vss
xsb.xib3t   nfet   2     1    1      n4       nb       xsb.c3   vss
xsb.xib3b   nfet   2     4    1      xsb.c3   nb       vss      vss
xsb.xib4    nfet   20    4    1      d4       xsb.g4   vss      vss
xsb.xib4d   nfet   20    4    1      xsb.g4   xsb.g4   vss      vss
xsb.xib5    pfet   8     2    1      xsb.g4   pb       xsb.s4   vdd
xsb.xsw5    pfet   2     0.5  1      xsb.s4   pd       vdd      vdd
xi4.xsh     pfet   7.2   3.5  2      d4       f4       xi4.r    vdd
xi4.xcp     pfet   7.2   3.5  1      s        f4       xi4.r    vdd
xi4.xsw     pfet   10    0.5  1      xi4.r    pd       vdd      vdd
xi4.xrz     nfet   0.42  4    1      f4       vdd      m4       vss
xi4.xcc     mim    7     7    1      d4       m4       -        -
"""
MIRROR = {"x": "y", "d4": "d3", "f4": "f3", "n4": "n3", "m4": "m3", "xq.xm1": "xq.xm2", "xq.xm4": "xq.xm3", "xsb": "xsa", "xi4": "xi3"}

# Rows from top to bottom: (well, left half from the axis outward). "a+b" interleaves the units of a and b;
# "|" is an n-well strip between two p-wells of the deep n-well. Body taps are added where the rules need them.
ROWS = [
    ("nwell", "xi4.xsh+xi4.xcp xi4.xsw xsb.xibf+xsb.xib1+xsb.xib5 xsb.xswf xsb.xsw5 xsb.xsw2 xsb.xsw1"),
    ("dnw", "xq.xm1 | xsb.xml1a | xsb.xml2"),
    ("dnw", "xq.xm4 | xsb.xml3"),
    ("psub", "xsb.xib4+xsb.xib4d xsb.xib3t xsb.xib3b xsb.xib2t xsb.xib2b xi4.xrz"),
]
PORTS = "x y s d3 d4 n3 n4 m4 vdd vss nb pb pd".split()

# SKY130 layers (GDS layer, datatype)
LAYER = dict(dnwell=(64, 18), nwell=(64, 20), diff=(65, 20), tap=(65, 44), poly=(66, 20), licon=(66, 44),
             npc=(95, 20), nsdm=(93, 44), psdm=(94, 20), lvtn=(125, 44), li=(67, 20), mcon=(67, 44),
             m1=(68, 20), via1=(68, 44), m2=(69, 20), via2=(69, 44), m3=(70, 20), capm=(89, 44),
             via3=(70, 44), m4=(71, 20), m2label=(69, 5))

# Rules (um) and the pitches built on them
SD = 0.36          # source or drain beside a gate: licon 0.17 with 0.095 to the gate (licon.11) and the edge
GAP = 0.27         # diffusion and tap spacing (difftap.3)
TAPW = 0.41        # tap column: licon 0.17 with 0.12 each side (licon.7)
ENDCAP = 0.13      # poly past diffusion (poly.8)
PADC = 0.32        # gate contact centre above the diffusion: 0.235 to p-diffusion (licon.9) plus half a licon
HOLE = 0.34        # p-well edge to n-diffusion (difftap.9)
STRIP = 0.84       # n-well strip between p-wells (nwell.1)
NW_SPACE = 1.27    # a p-well is a hole in the n-well, so it is at least the n-well spacing wide (nwell.2a)
DNW_IN = 1.1       # deep n-well past a p-well (nwell.6: 1.03)
NW_OUT = 0.4       # n-well past the deep n-well (nwell.5a)
NW_P = 0.2         # n-well past p-diffusion and n-tap (difftap.8, difftap.10: 0.18)
REACH = 14.0       # a tap edge within this of every diffusion edge (latch-up LU.2, LU.3: 15 um from the contact)
STUB, TRACK, TP = 0.26, 0.3, 0.46      # met1 strap width, met2 track width, track pitch
LINK, LP = 0.34, 0.8                   # met3 column width and pitch (0.4 from wide plate metal, met3.3c)
MIM_GAP, MIM_M3, MIM_V3 = 2.0, 0.2, 1.0  # between the two capm, met3 plate past capm, via3 pitch on capm
PAD_TOP = 0.6      # a row's gate contacts reach this far above its diffusion
TRACK_END = 0.45   # first track below a row's diffusion


def snap(v):
    return round(v / 0.005) * 0.005


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), *LAYER[layer]))


def column(cell, layer, x, y0, y1, size, space):
    """Squares of size centred on x, as many as fit in y0..y1, centred there. Returns their extent."""
    n = max(1, int((y1 - y0 - size) // (size + space)) + 1)
    start = snap((y0 + y1 - n * size - (n - 1) * space) / 2)
    for i in range(n):
        rect(cell, layer, x - size / 2, start + i * (size + space), x + size / 2, start + i * (size + space) + size)
    return start, start + n * size + (n - 1) * space


def widen(box, least):
    """The box grown about its centre to at least least in each direction."""
    x0, y0, x1, y1 = box
    dx, dy = max(0, least - (x1 - x0)) / 2, max(0, least - (y1 - y0)) / 2
    return snap(x0 - dx), snap(y0 - dy), snap(x1 + dx), snap(y1 + dy)


def mirror(name):
    """The name of the same thing in the other half: whole names, or the instance before the dot."""
    swap = MIRROR | {b: a for a, b in MIRROR.items()}
    head, dot, tail = name.partition(".")
    return swap[name] if name in swap else swap.get(head, head) + dot + tail


def read_devices():
    devices = {}
    for line in DEVICES.strip().splitlines():
        if not line.startswith("#"):
            name, model, w, l, units, *nets = line.split()
            devices[name] = dict(model=model, w=float(w), l=float(l), units=int(units), nets=dict(zip("dgsb", nets)))
    return devices


DEV = read_devices()


def interleave(names):
    """The units of several instances spread evenly among each other."""
    units = [((k + 0.5) / DEV[n]["units"], i, n) for i, n in enumerate(names) for k in range(DEV[n]["units"])]
    return [n for *_, n in sorted(units)]


def half_row(plan):
    """Items of one half row, each with d = its distance from the axis, in placement order."""
    items, d = [], GAP / 2
    for k, segment in enumerate(plan.split("|")):
        fingers = [f for token in segment.split() for f in interleave(token.split("+"))]
        body = {DEV[f]["nets"]["b"] for f in fingers}
        assert len(body) == 1, f"one well holds one body net: {segment}"
        body, h = body.pop(), max(DEV[f]["w"] for f in fingers)
        tap = lambda: dict(kind="tap", d=d, width=TAPW, w=h, body=body)
        if k:
            d += 2 * HOLE + STRIP - GAP
        last = d  # the edge of the last tap; at the axis the other half's first tap reaches as far
        if k:
            items.append(tap())
            d += TAPW + GAP
            last = d - GAP
        for f in fingers:
            width = DEV[f]["l"] + 2 * SD
            if d + width - last > REACH:
                items.append(tap())
                d += TAPW + GAP
                last = d - GAP
            items.append(dict(kind="mos", name=f, d=d, width=width, w=DEV[f]["w"], l=DEV[f]["l"],
                              model=DEV[f]["model"], nets=dict(DEV[f]["nets"]), body=body))
            d += width + GAP
        items.append(tap())
        d += TAPW + GAP
    return items


def place():
    """Rows of items with absolute x; the right half mirrored. Each item gets x0 (left edge)."""
    rows = []
    for well, plan in ROWS:
        row = []
        for item in half_row(plan):
            left = dict(item, x0=-item["d"] - item["width"])
            right = dict(item, x0=item["d"], body=mirror(item["body"]))
            if item["kind"] == "mos":
                right.update(name=mirror(item["name"]), nets={t: mirror(n) for t, n in item["nets"].items()})
            row += [left, right]
        rows.append(dict(well=well, items=row, h=max(i["w"] for i in row)))
    return rows


def terminals(item):
    """(net, x) of an item's straps: source, gate, drain of a finger, or a tap's body."""
    x0 = item["x0"]
    if item["kind"] == "tap":
        return [(item["body"], x0 + TAPW / 2)]
    n = item["nets"]
    return [(n["s"], x0 + SD / 2), (n["g"], x0 + SD + item["l"] / 2), (n["d"], x0 + 1.5 * SD + item["l"])]


def contact_column(cell, x, y0, y1, enclosure):
    """licon column in y0..y1, its li strip, an mcon column on that, and the top of the met1 over them."""
    c0, c1 = column(cell, "licon", x, y0 + enclosure, y1 - enclosure, 0.17, 0.17)
    l0, l1 = c0 - 0.08, c1 + 0.08
    if l1 - l0 < 0.41:
        l0, l1 = (l0 + l1) / 2 - 0.205, (l0 + l1) / 2 + 0.205
    rect(cell, "li", x - 0.085, l0, x + 0.085, l1)
    return column(cell, "mcon", x, l0, l1, 0.17, 0.19)[1] + 0.06


def draw_item(cell, item, top, well):
    """One finger or tap with its diffusion top at y = top. Returns {x: top of its met1 strap}."""
    x0, w = item["x0"], item["w"]
    if item["kind"] == "tap":
        rect(cell, "tap", x0, top - w, x0 + TAPW, top)
        rect(cell, "nsdm" if well == "nwell" else "psdm", x0 - GAP / 2, top - w - 0.13, x0 + TAPW + GAP / 2, top + 0.13)
        return {x0 + TAPW / 2: contact_column(cell, x0 + TAPW / 2, top - w, top, 0.12)}
    l, width = item["l"], item["width"]
    rect(cell, "diff", x0, top - w, x0 + width, top)
    rect(cell, "psdm" if item["model"] == "pfet" else "nsdm", x0 - GAP / 2, top - w - 0.13, x0 + width + GAP / 2, top + 0.13)
    xg, yc = x0 + SD + l / 2, top + PADC
    pad = max(l, 0.33)
    rect(cell, "poly", x0 + SD, top - w - ENDCAP, x0 + SD + l, yc + 0.165)
    rect(cell, "poly", xg - pad / 2, yc - 0.165, xg + pad / 2, yc + 0.165)
    rect(cell, "licon", xg - 0.085, yc - 0.085, xg + 0.085, yc + 0.085)
    rect(cell, "npc", xg - 0.185, yc - 0.185, xg + 0.185, yc + 0.185)
    rect(cell, "li", xg - 0.085, yc - 0.165, xg + 0.085, yc + 0.245)
    rect(cell, "mcon", xg - 0.085, yc - 0.045, xg + 0.085, yc + 0.125)
    tops = {xg: yc + 0.185}
    for x in (x0 + SD / 2, x0 + 1.5 * SD + l):
        tops[x] = contact_column(cell, x, top - w, top, 0.06)
    return tops


def pack(spans):
    """Tracks for a channel: nets whose spans do not overlap share one (left-edge packing). {net: index}."""
    ends, track = [], {}
    for net, (a, b) in sorted(spans.items(), key=lambda s: s[1]):
        track[net] = next((i for i, end in enumerate(ends) if end + 0.3 <= a), len(ends))
        ends[track[net]:track[net] + 1] = [b]
    return track


def bbox(rects, grow=0.0):
    return (min(r[0] for r in rects) - grow, min(r[1] for r in rects) - grow,
            max(r[2] for r in rects) + grow, max(r[3] for r in rects) + grow)


def main(out):
    cell = gdstk.Cell("gm_core")
    rows = place()
    mims = [dev for dev in DEV.values() if dev["model"] == "mim"]

    # x of every strap in each channel, and where each MIM drops its plates into the first channel
    chan = [[(net, x) for item in row["items"] for net, x in terminals(item)] for row in rows]
    mim_x, drops = [], []
    for k, dev in enumerate(mims):
        for side in (-1, 1):
            x_in = side * (MIM_GAP / 2 + k * (dev["w"] + MIM_GAP))
            top, bottom = (dev["nets"]["d"], dev["nets"]["g"]) if side < 0 else map(mirror, (dev["nets"]["d"], dev["nets"]["g"]))
            mim_x.append((min(x_in, x_in + side * dev["w"]), max(x_in, x_in + side * dev["w"]), top, bottom, dev))
            drops += [(bottom, x_in + side * 1.0, -1), (top, x_in + side * 2.6, 0)]
    chan[0] += [(net, x) for net, x, _ in drops]

    # met3 columns: (x, first channel, last channel) of each net in more than one channel; a MIM's bottom
    # plate drops into the first channel on its own column (first channel -1), its top plate on met4
    where = {}
    for k, c in enumerate(chan):
        for net, x in c:
            where.setdefault(net, {}).setdefault(k, []).append(x)
    reach = {net: (min(ks), max(ks)) for net, ks in where.items() if len(ks) > 1}
    links = {net: (x, k0, reach.get(net, (0, 0))[1]) for net, x, k0 in drops}
    for net in sorted(set(reach) - set(links), key=lambda n: -len(where[n])):
        k0, k1 = reach[net]
        xs = [x for k in where[net] for x in where[net][k]]
        tries = (snap(sum(xs) / len(xs) + (i + 1) // 2 * LP * (1 if i % 2 else -1)) for i in range(1000))
        x = next(x for x in tries if all(abs(x - p) >= LP or b < k0 or a > k1 for p, a, b in links.values()))
        links[net] = (x, k0, k1)

    # tracks of each channel
    tracks = []
    for k, c in enumerate(chan):
        spans = {}
        for net, x in c + [(n, l[0]) for n, l in links.items() if k in where[n]]:
            a, b = spans.get(net, (x, x))
            spans[net] = (min(a, x), max(b, x))
        spans = {n: (a - 0.3, max(b + 0.3, a + 0.3)) for n, (a, b) in spans.items()}
        tracks.append((pack(spans), spans))

    # rows from the top down: diffusion tops, then the tracks below each row
    tops, track_y, y = [], [], 0.0
    for k, row in enumerate(rows):
        tops.append(y)
        first = y - row["h"] - TRACK_END
        n = max(tracks[k][0].values()) + 1
        track_y.append({net: first - i * TP for net, i in tracks[k][0].items()})
        gap = TRACK_END + (n - 1) * TP + 0.3 + PAD_TOP  # 0.3: a strap's end below its track, and met1 spacing
        if k + 1 < len(rows):
            pair = (row["well"], rows[k + 1]["well"])
            gap = max(gap, {("nwell", "dnw"): 0.5 + DNW_IN + HOLE, ("dnw", "psub"): HOLE + DNW_IN + NW_OUT + HOLE,
                            ("dnw", "dnw"): 2 * HOLE + STRIP}.get(pair, 0))
        y = snap(y - row["h"] - gap)

    # devices, straps and vias
    holes, lvt, pmos = {}, {}, []
    for k, row in enumerate(rows):
        top = tops[k]
        for item in row["items"]:
            straps = draw_item(cell, item, top, row["well"])
            shape = (item["x0"], top - item["w"], item["x0"] + item["width"], top)
            if row["well"] == "dnw":
                holes.setdefault(item["body"], []).append(shape)
                if item["kind"] == "mos":
                    lvt.setdefault(item["body"], []).append(shape)
            if row["well"] == "nwell":
                pmos.append(shape)
            for (net, x), ytop in zip(terminals(item), [straps[sx] for sx in sorted(straps)]):
                yt = track_y[k][net]
                rect(cell, "m1", x - STUB / 2, yt - 0.16, x + STUB / 2, ytop)
                rect(cell, "via1", x - 0.075, yt - 0.075, x + 0.075, yt + 0.075)
    for k, (track, spans) in enumerate(tracks):
        for net, (a, b) in spans.items():
            yt = track_y[k][net]
            rect(cell, "m2", a, yt - TRACK / 2, b, yt + TRACK / 2)
    for net, (x, k0, k1) in links.items():
        ys = [track_y[k][net] for k in where[net]]
        rect(cell, "m3", x - LINK / 2, min(ys) - 0.2, x + LINK / 2, max(ys) + 0.2)
        for yt in ys:
            rect(cell, "via2", x - 0.1, yt - 0.1, x + 0.1, yt + 0.1)

    # MIM capacitors over the PMOS row: met3 bottom plate, capm, via3 array, met4 top plate, drops to the tracks
    p_bottom = tops[0] - rows[0]["h"]
    for x0, x1, top_net, bottom_net, dev in mim_x:
        y0, y1 = p_bottom + 1.6, p_bottom + 1.6 + dev["l"]
        rect(cell, "capm", x0, y0, x1, y1)
        rect(cell, "m3", x0 - MIM_M3, y0 - MIM_M3, x1 + MIM_M3, y1 + MIM_M3)
        rect(cell, "m4", x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1)
        for i in range(int((dev["w"] - 0.6) // MIM_V3) + 1):
            for j in range(int((dev["l"] - 0.6) // MIM_V3) + 1):
                rect(cell, "via3", x0 + 0.3 + i * MIM_V3, y0 + 0.3 + j * MIM_V3, x0 + 0.5 + i * MIM_V3, y0 + 0.5 + j * MIM_V3)
        xb = links[bottom_net][0]
        rect(cell, "m3", xb - LINK / 2, track_y[0][bottom_net], xb + LINK / 2, y0)
        xt = links[top_net][0]
        yt = track_y[0][top_net]
        rect(cell, "m4", xt - 0.2, yt - 0.2, xt + 0.2, y0 + 1)
        rect(cell, "via3", xt - 0.1, yt - 0.1, xt + 0.1, yt + 0.1)
        rect(cell, "m3", xt - LINK / 2, yt - 0.45, xt + LINK / 2, yt + 0.45)
        rect(cell, "via2", xt - 0.1, yt - 0.1, xt + 0.1, yt + 0.1)

    # wells: one p-well per body net inside one deep n-well, n-well everywhere else above the substrate row
    hole = {net: widen(bbox(r, HOLE), NW_SPACE) for net, r in holes.items()}
    names = sorted(hole)
    for i, a in enumerate(names):
        for b in names[i + 1:]:
            ha, hb = hole[a], hole[b]
            sep = max(hb[0] - ha[2], ha[0] - hb[2], hb[1] - ha[3], ha[1] - hb[3])
            assert sep >= STRIP - 1e-6, f"p-wells {a} and {b} are {sep:.2f} um apart"
    for net, r in lvt.items():
        rect(cell, "lvtn", *bbox(r, 0.18))
    dnw = bbox(hole.values(), DNW_IN)
    rect(cell, "dnwell", *dnw)
    ring, p = bbox([dnw], NW_OUT), bbox(pmos, NW_P)
    well = gdstk.boolean(gdstk.rectangle(ring[:2], ring[2:]), gdstk.rectangle((p[0], ring[3] - 1), p[2:]), "or")
    cell.add(*gdstk.boolean(well, [gdstk.rectangle(h[:2], h[2:]) for h in hole.values()], "not",
                            layer=LAYER["nwell"][0], datatype=LAYER["nwell"][1]))

    # port labels on each port's first track
    for net in PORTS:
        k = min(where[net])
        a, _ = tracks[k][1][net]
        cell.add(gdstk.Label(net, (snap(a + 0.15), snap(track_y[k][net])), layer=LAYER["m2label"][0],
                             texttype=LAYER["m2label"][1]))

    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(cell)
    lib.write_gds(out)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"gm_core: {x1 - x0:.2f} x {y1 - y0:.2f} um = {(x1 - x0) * (y1 - y0):.0f} um2")
    print(f"deep n-well: area {(dnw[2] - dnw[0]) * (dnw[3] - dnw[1]):.1f} um2, perimeter {2 * (dnw[2] - dnw[0] + dnw[3] - dnw[1]):.1f} um")
    for net, h in sorted(hole.items()):
        print(f"p-well {net}: area {(h[2] - h[0]) * (h[3] - h[1]):.1f} um2, perimeter {2 * (h[2] - h[0] + h[3] - h[1]):.1f} um")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/gm_core.gds")
