import pya

output = globals().get("output", "build/gds/integrator1.gds")

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("integrator1")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "NWell": (31, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
}
layer = {name: layout.layer(number, datatype) for name, (number, datatype) in LAYERS.items()}


def snap(value):
    return round(value / 0.005) * 0.005


def rect(name, x0, y0, x1, y1):
    box = pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    top.shapes(layer[name]).insert(box)
    return box


def square(name, x, y, half):
    return rect(name, x - half, y - half, x + half, y + half)


# drawn wires of the routing layers, kept by net so that no two nets touch
wires = {"Metal2": [], "Metal3": [], "Metal4": []}
SPACE = {"Metal2": 0.25, "Metal3": 0.25, "Metal4": 0.25}


def clashes(name, box, net):
    grown = box.enlarged(SPACE[name], SPACE[name])
    return [other for other, owner in wires[name] if owner != net and other.overlaps(grown)]


def wire(name, x0, y0, x1, y1, net):
    box = rect(name, x0, y0, x1, y1)
    if name in wires:
        if clashes(name, box, net):
            raise RuntimeError(f"{net} on {name} at {box} touches another net")
        wires[name].append((box, net))
    return box


def place(pcell, params, x, y):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"no pcell {pcell}")
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def um(value):
    return f"{value:g}u"


# places that still need a drop to their net's rail in a band
terminals = []


def terminal(kind, x0, x1, y, net, band):
    terminals.append({"kind": kind, "x0": x0, "x1": x1, "y": y, "net": net, "band": band})


# mos devices
# The kit's pcell leaves every finger's source, drain and gate apart. Sources are strapped
# on Metal2 below the active area, drains on Metal2 along its top edge, gates by a poly bar
# above it. Sources then drop to the band below and drains and gates to the band above.

def mos(kind, x, y, w, l, ng, drain, gate, source, below, above):
    place(kind, {"w": um(w), "l": um(l), "ng": ng}, x, y)
    finger = w / ng
    pitch = l + 0.38
    columns = [x + 0.15 + index * pitch for index in range(ng + 1)]
    polys = [x + 0.34 + index * pitch for index in range(ng)]
    top_edge = y + finger

    # the gate bar reaches past the first finger, so the gate drop clears the drains
    strap_left = polys[0] - 0.6
    strap_right = max(polys[-1] + l, polys[-1] + l / 2 + 0.18)
    rect("GatPoly", strap_left, top_edge + 0.18, strap_right, top_edge + 0.54)
    for poly in polys:
        square("Cont", poly + l / 2, top_edge + 0.36, 0.08)
    rect("Metal1", strap_left, top_edge + 0.23, strap_right, top_edge + 0.49)
    terminal("gate", strap_left + 0.15, strap_right - 0.15, top_edge + 0.36, gate, above)

    sources = columns[0::2]
    drains = columns[1::2]
    for column in sources:
        rect("Metal1", column - 0.08, y - 0.41, column + 0.08, y + 0.1)
        square("Metal1", column, y - 0.41, 0.155)
        square("Via1", column, y - 0.41, 0.095)
    wire("Metal2", sources[0] - 0.25, y - 0.58, sources[-1] + 0.25, y - 0.24, source)
    terminal("bar", sources[0], sources[-1], y - 0.41, source, below)
    for column in drains:
        square("Metal1", column, top_edge - 0.2, 0.155)
        square("Via1", column, top_edge - 0.2, 0.095)
    wire("Metal2", drains[0] - 0.25, top_edge - 0.37, drains[-1] + 0.25, top_edge - 0.03, drain)
    terminal("bar", drains[0], drains[-1], top_edge - 0.2, drain, above)


# guard rings
# Rings are four tap pcells that abut at the corners, because overlapping ones put
# contacts of two pcells closer than the contact spacing.

def ring(tap, x0, y0, x1, y1, net, band):
    place(tap, {"w": um(x1 - x0), "l": "1u"}, x0, y0)
    place(tap, {"w": um(x1 - x0), "l": "1u"}, x0, y1 - 1)
    place(tap, {"w": "1u", "l": um(y1 - y0 - 2)}, x0, y0 + 1)
    place(tap, {"w": "1u", "l": um(y1 - y0 - 2)}, x1 - 1, y0 + 1)
    # one Metal1 frame over the four, since the pcells' own Metal1 leaves notches at the corners
    rect("Metal1", x0 + 0.08, y0 + 0.16, x1 - 0.08, y0 + 0.84)
    rect("Metal1", x0 + 0.08, y1 - 0.84, x1 - 0.08, y1 - 0.16)
    rect("Metal1", x0 + 0.08, y0 + 0.16, x0 + 0.92, y1 - 0.16)
    rect("Metal1", x1 - 0.92, y0 + 0.16, x1 - 0.08, y1 - 0.16)
    terminal("gate", x0 + 1.5, x1 - 1.5, y0 + 0.5, net, band)


# rppd resistors, heads at the bottom and top
def rppd(x, y, w, l, bottom, top_net, below, above):
    place("rppd", {"w": um(w), "l": um(l), "b": 0}, x, y)
    for head_y, net, band in ((y - 0.28, bottom, below), (y + l + 0.28, top_net, above)):
        terminal("head", x + 0.2, x + w - 0.2, head_y, net, band)


# mim capacitors
# The top plate leaves on TopMetal1 to a Metal5 island below the cap, the bottom plate on a
# Metal5 tab. Both then drop on Metal4 to the band below.

def island(x, y, net, band):
    rect("TopMetal1", x - 0.82, y - 0.82, x + 0.82, y + 0.82)
    square("TopVia1", x, y, 0.21)
    square("Metal5", x, y, 0.31)
    square("Via4", x, y, 0.095)
    terminal("drop4", x, x, y, net, band)


def cmim(x, y, size, top_net, bottom_net, band, top_at=1.4):
    place("cmim", {"w": um(size), "l": um(size)}, x, y)
    top_x = x + top_at
    bottom_x = x + size - 1.4
    rect("TopMetal1", top_x - 0.82, y - 1.9, top_x + 0.82, y + 1.5)
    island(top_x, y - 1.12, top_net, band)
    if bottom_net is not None:
        rect("Metal5", bottom_x - 0.31, y - 1.43, bottom_x + 0.31, y)
        square("Via4", bottom_x, y - 1.12, 0.095)
        terminal("drop4", bottom_x, bottom_x, y - 1.12, bottom_net, band)


# C1 with its trim units
# Units sit in a 4 x 4 grid, each bit centred on the grid (the single unit of bit 0 and the
# dummy share a centre). Bottom plates abut into one Metal5 sheet on the virtual ground, with
# the fixed part's top plate on the output. Each unit's top plate drops on Metal4 under the
# sheet, at an offset of its row, to the band below.

UNIT = 7.4
FIXED = 35.69
VG_CAP = 14.0
PITCH_X = UNIT + 1.2
PITCH_Y = 10.45
GRID = ["3233", "2013", "31d2", "3323"]
OFFSETS = [1.2, 2.6, 4.0, 5.4]


def c1(x, y, vg, out, bits, band, mirror):
    fixed = FIXED
    grid_width = 4 * PITCH_X
    if mirror:
        grid_x, fixed_x, bar_x = x, x + grid_width, x - 1.8
    else:
        fixed_x, grid_x = x, x + fixed + 1.2
        bar_x = grid_x + grid_width - 0.6
    cmim(fixed_x, y, fixed, out, None, band, top_at=fixed / 2)
    rows = GRID[::-1] if mirror else GRID
    for row, pattern in enumerate(rows):
        for column, bit in enumerate(pattern[::-1] if mirror else pattern):
            net = vg if bit == "d" else bits[int(bit)]
            cmim(grid_x + column * PITCH_X, y + row * PITCH_Y, UNIT, net, None, band, top_at=OFFSETS[row])

    # rows joined by a Metal5 bar on the grid's inner side, with the virtual ground's via below
    rect("Metal5", bar_x, y - 2.6, bar_x + 1.2, y + 3 * PITCH_Y + UNIT + 0.6)
    square("Via4", bar_x + 0.6, y - 2.2, 0.095)
    terminal("drop4", bar_x + 0.6, bar_x + 0.6, y - 2.2, vg, band)


# netlist by rows
# nets of op-amp 1 carry the prefix a., those of the two trim arrays p. and n.

def trim_switches(side, out):
    return [
        (f"{side}n3", 32, 0.25, 8, f"{side}.t3", "trim3", out),
        (f"{side}n2", 16, 0.25, 4, f"{side}.t2", "trim2", out),
        (f"{side}n1", 8, 0.25, 2, f"{side}.t1", "trim1", out),
        (f"{side}n0", 4, 0.25, 2, f"{side}.t0", "trim0", out),
    ]


def trim_switches_p(side, out):
    return [
        (f"{side}p3", 16, 0.25, 4, f"{side}.t3", "trim3b", out),
        (f"{side}p2", 8, 0.25, 2, f"{side}.t2", "trim2b", out),
        (f"{side}p1", 4, 0.25, 2, f"{side}.t1", "trim1b", out),
        (f"{side}p0", 2, 0.25, 2, f"{side}.t0", "trim0b", out),
    ]


def keepers(side, vg):
    return [(f"{side}k{bit}", 1, 0.5, 2, f"{side}.t{bit}", f"trim{bit}", vg) for bit in (3, 2, 1, 0)]


inverters_n = [(f"i{bit}n", 0.5, 0.13, 1, f"trim{bit}b", f"trim{bit}", "vss") for bit in (3, 2, 1, 0)]
inverters_p = [(f"i{bit}p", 1, 0.13, 1, f"trim{bit}b", f"trim{bit}", "vdd") for bit in (3, 2, 1, 0)]

row_bias = [("xmt", 128, 2, 16, "a.tail", "ibias", "vss"),
            ("xmb", 16, 2, 2, "ibias", "ibias", "vss"),
            ("xme", 128, 2, 16, "a.tailc", "ibias", "vss")] + inverters_n

# input pair as two units a side in the order a b b a, the error pair on either side of it
row_n = [
    ("xm7", 480, 1.5, 48, "outp", "ibias", "vss"),
    ("xm9", 32, 0.5, 4, "a.cmc", "a.cm", "a.tailc"),
    ("xm1a", 80, 2, 8, "a.xp", "vgp", "a.tail"),
    ("xm2a", 80, 2, 8, "a.xn", "vgn", "a.tail"),
    ("xm2b", 80, 2, 8, "a.xn", "vgn", "a.tail"),
    ("xm1b", 80, 2, 8, "a.xp", "vgp", "a.tail"),
    ("xm10", 32, 0.5, 4, "a.dump", "vcmo", "a.tailc"),
    ("xm8", 480, 1.5, 48, "outn", "ibias", "vss"),
]

row_p = ([("xm5", 192, 0.25, 32, "outp", "a.xp", "vdd"),
          ("xm3", 26, 1.25, 2, "a.xp", "a.cmg", "vdd"),
          ("xm11", 26, 1.25, 2, "a.cmc", "a.cmc", "vdd")]
         + inverters_p
         + [("xm12", 26, 1.25, 2, "a.dump", "a.dump", "vdd"),
            ("xm4", 26, 1.25, 2, "a.xn", "a.cmg", "vdd"),
            ("xm6", 192, 0.25, 32, "outn", "a.xn", "vdd")])


# resistor array
# Rin and Rref units of both sides in one row, each string's centroid within half a unit
# of the array's centre, two shorted dummies at each end. A string's units alternate their heads, so its inner nodes
# alternate between the band below and the band above.

LEFT = "PANBCDPANBCDBAP"
ORDER = LEFT + "NDC" + LEFT[:12][::-1]
STRINGS = {
    "P": ["inp", "p.s1", "p.s2", "p.s3", "p.s4", "vgp"],
    "N": ["inn", "n.s1", "n.s2", "n.s3", "n.s4", "vgn"],
    "A": ["rref", "r.a1", "r.a2", "r.a3", "r.a4", "r.ea"],
    "B": ["rref", "r.b1", "r.b2", "r.b3", "r.b4", "r.eb"],
    "C": ["rref", "r.c1", "r.c2", "r.c3", "r.c4", "r.ec"],
    "D": ["rref", "r.d1", "r.d2", "r.d3", "r.d4", "r.ed"],
}
CMFB_UNIT = 48.01


def resistor_row(y, below, above):
    unit_l = 38.64
    pitch = 2.0
    units = ["x", "x"] + list(ORDER) + ["x", "x"]
    width = len(units) * pitch + 4 + 4 * 6.0 + 4 + 2 * (8 * 1.5 + 2.0)
    x = -width / 2
    used = {name: 0 for name in STRINGS}
    for name in units:
        if name == "x":
            rppd(x, y, 1, unit_l, "vss", "vss", below, above)
        else:
            index = used[name]
            used[name] += 1
            nodes = STRINGS[name]
            first, second = nodes[index], nodes[index + 1]
            # odd units run downwards
            bottom, upper = (first, second) if index % 2 == 0 else (second, first)
            rppd(x, y, 1, unit_l, bottom, upper, below, above)
        x += pitch
    x += 4
    for name in "abcd":
        rppd(x, y, 4, 0.5, "vss", f"r.e{name}", below, above)
        x += 6.0
    x += 4

    # cmfb sense resistors, eight series units a side, chained head to head
    for out in ("outp", "outn"):
        for index in range(8):
            ux = x + index * 1.5
            place("rppd", {"w": "0.5u", "l": um(CMFB_UNIT), "b": 0}, ux, y)
            if index < 7:
                head = y + CMFB_UNIT + 0.28 if index % 2 == 0 else y - 0.28
                rect("Metal1", ux + 0.02, head - 0.15, ux + 1.5 + 0.48, head + 0.15)
        terminal("head", x + 0.25, x + 0.25, y - 0.28, out, below)
        terminal("head", x + 7 * 1.5 + 0.25, x + 7 * 1.5 + 0.25, y - 0.28, "a.cm", below)
        x += 8 * 1.5 + 2.0
    return y + CMFB_UNIT + 0.61


def ring_group(kind, tap, devices, x, floor, below, above, net):
    finger = max(w / ng for _, w, l, ng, *_ in devices)
    well = 1.0 if kind == "pmos" else 0.0
    widths = [0.3 + ng * (l + 0.38) for _, w, l, ng, *_ in devices]
    x0 = x + well
    y0 = floor + 0.5 + well
    device_x, device_y = x0 + 2.4, y0 + 2.4
    for (_, w, l, ng, drain, gate, source), width in zip(devices, widths):
        mos(kind, device_x, device_y, w, l, ng, drain, gate, source, below, above)
        device_x += width + 1.5
    x1 = device_x - 1.5 + 2.4
    y1 = device_y + finger + 0.54 + 1.4 + 1
    ring(tap, x0, y0, x1, y1, net, below)
    if kind == "pmos":
        rect("NWell", x0 - 0.8, y0 - 0.8, x1 + 0.8, y1 + 0.8)
    return x1 + well, y1 + well + 0.5


def group_width(kind, devices):
    well = 2.0 if kind == "pmos" else 0.0
    return sum(0.3 + ng * (l + 0.38) for _, w, l, ng, *_ in devices) + 1.5 * (len(devices) - 1) + 4.8 + well


def mos_row(groups, floor, below, above, gap=3.0):
    # a group is a ring of mos devices, (kind, tap, devices, net), or short resistors, ("rppd", list)
    widths = [group_width(g[0], g[2]) if g[0] != "rppd" else sum(r[0] + 2.0 for r in g[1]) for g in groups]
    x = -(sum(widths) + gap * (len(groups) - 1)) / 2
    top_y = floor
    for group, width in zip(groups, widths):
        if group[0] == "rppd":
            resistor_x = x + 1.0
            for w, l, bottom, upper in group[1]:
                rppd(resistor_x, floor + 1.5, w, l, bottom, upper, below, above)
                resistor_x += w + 2.0
            top_y = max(top_y, floor + 1.5 + max(l for _, l, *_ in group[1]) + 0.61)
        else:
            kind, tap, devices, net = group
            _, group_top = ring_group(kind, tap, devices, x, floor, below, above, net)
            top_y = max(top_y, group_top)
        x += width + gap
    return top_y


# trim switches below their own C1, the pmos of both sides in one well, the zero
# resistors beside them so that their cap side reaches the Miller caps in the band above
row_trim = [
    ("nmos", "ptap1", trim_switches("p", "outn")[::-1], "vss"),
    ("rppd", [(1, 3.0, "a.xp", "a.zp")]),
    ("pmos", "ntap1", trim_switches_p("p", "outn")[::-1] + keepers("p", "vgp")[::-1] + keepers("n", "vgn") + trim_switches_p("n", "outp"), "vdd"),
    ("rppd", [(1, 3.0, "a.xn", "a.zn"), (4, 0.5, "a.cmc", "a.cmg")]),
    ("nmos", "ptap1", trim_switches("n", "outp"), "vss"),
]


# placement, bottom to top
# A band's height follows from the nets that meet there, so the block is placed twice: once
# to learn each band's nets, then for good.

RAIL = 0.8
bands = {}


def rail_order(net):
    # The virtual grounds take the lowest rails of a band with a vss rail above them, so that
    # neither lies next to a net that carries the supply's ripple (a high trim pin does). Each
    # trim node sits between a gate line and its bit's inverted line.
    if net in ("vgp", "vgn", "vss"):
        return (0, ("vgp", "vgn", "vss").index(net), 0, net)
    if net in STATIC:
        return (1, STATIC.index(net), 0, net)
    for bit in range(4):
        for rank, name in enumerate((f"p.t{bit}", f"trim{bit}b", f"n.t{bit}")):
            if net == name:
                return (2, bit, rank, net)
    return (3, 0, 0, net)


STATIC = ["vss", "ibias", "vcmo", "trim0", "trim1", "trim2", "trim3"]


def band_at(number, floor, known):
    nets = sorted(known.get(number, set()), key=rail_order)
    bands[number] = {"y": floor + 1.5, "nets": nets}
    return floor + 3.0 + RAIL * len(nets)


def build(known):
    bands.clear()
    floor = resistor_row(0.0, 0, 1)
    count = len(known.get(0, set()))
    bands[0] = {"y": -0.61 - 1.5 - RAIL * count, "nets": sorted(known.get(0, set()), key=rail_order)}
    floor = band_at(1, floor, known)
    floor = mos_row([("nmos", "ptap1", row_bias, "vss")], floor, 1, 2)
    floor = band_at(2, floor, known)
    floor = mos_row([("nmos", "ptap1", row_n, "vss")], floor, 2, 3)
    floor = band_at(3, floor, known)
    floor = mos_row([("pmos", "ntap1", row_p, "vdd")], floor, 3, 4)
    floor = band_at(4, floor, known)
    floor = mos_row(row_trim, floor, 4, 5)
    floor = band_at(5, floor, known)

    cap_y = floor + 3.0
    c1_width = FIXED + 1.2 + 4 * PITCH_X
    x = -(2 * c1_width + 2 * 26.0 + 2 * 10.0 + 2 * (VG_CAP + 3.0) + 5 * 3.0) / 2
    # C1 on the vgp side integrates onto outn, and the other onto outp
    c1(x, cap_y, "vgp", "outn", {bit: f"p.t{bit}" for bit in range(4)}, 5, mirror=False)
    x += c1_width + 3.0
    cmim(x, cap_y, 23.2, "a.zp", "outp", 5)
    x += 26.0
    cmim(x, cap_y, 8.0, "outp", "a.cm", 5)
    x += 10.0 + 3.0
    # the two halves of the capacitor between the virtual grounds, of opposite orientation
    cmim(x, cap_y, VG_CAP, "vgp", "vgn", 5)
    x += VG_CAP + 3.0
    cmim(x, cap_y, VG_CAP, "vgn", "vgp", 5)
    x += VG_CAP + 3.0
    cmim(x, cap_y, 8.0, "outn", "a.cm", 5)
    x += 10.0
    cmim(x, cap_y, 23.2, "a.zn", "outn", 5)
    x += 26.0 + 3.0
    c1(x, cap_y, "vgn", "outp", {bit: f"n.t{bit}" for bit in range(4)}, 5, mirror=True)


build({})
known = {}
for term in terminals:
    known.setdefault(term["band"], set()).add(term["net"])
for nets in known.values():
    if nets & {"vgp", "vgn"}:
        nets.add("vss")
top.clear()
terminals.clear()
for shapes in wires.values():
    shapes.clear()
build(known)


# rails and drops
# A net met in one band runs on one Metal3 rail there. A net met in several bands runs
# between them on a Metal4 trunk.

for band in bands.values():
    band["rail"] = {net: band["y"] + RAIL * index + 0.4 for index, net in enumerate(band["nets"])}
    band["span"] = {}
    band["vias"] = {}


def drop(term):
    band = bands[term["band"]]
    rail_y = band["rail"][term["net"]]
    net = term["net"]
    if term["kind"] == "drop4":
        x = term["x0"]
        wire("Metal4", x - 0.15, rail_y - 0.15, x + 0.15, term["y"] + 0.15, net)
        square("Via3", x, rail_y, 0.095)
    else:
        lo, hi = term["x0"], term["x1"]
        # gates and rings take the first free place from the left, bars the one nearest their middle
        centre = lo if term["kind"] == "gate" else (lo + hi) / 2
        steps = int((hi - lo) / 0.05) + 1
        candidates = sorted((lo + index * 0.05 for index in range(steps)), key=lambda v: abs(v - centre))
        # a second drop of a net onto the same rail lands on the first one or well clear of it
        landed = band["vias"].setdefault(net, [])
        candidates = [v for v in candidates if not any(0 < abs(v - other) < 0.6 for other in landed)]
        for x in candidates:
            box = pya.DBox(snap(x - 0.15), min(rail_y, term["y"]) - 0.15, snap(x + 0.15), max(rail_y, term["y"]) + 0.15)
            if not clashes("Metal2", box, net):
                break
        else:
            raise RuntimeError(f"no free drop for {net} at {lo:.2f}..{hi:.2f}")
        if term["kind"] in ("gate", "head"):
            square("Via1", x, term["y"], 0.095)
        wire("Metal2", box.left, box.bottom, box.right, box.top, net)
        if x not in landed:
            square("Via2", x, rail_y, 0.095)
            landed.append(x)
    span = band["span"].setdefault(net, [x, x])
    span[0], span[1] = min(span[0], x), max(span[1], x)


# terminals with the least room choose first
for term in sorted(terminals, key=lambda t: t["x1"] - t["x0"]):
    drop(term)

# the vss rail over the virtual grounds runs at least their length, as a shield
for band in bands.values():
    spans = [band["span"][net] for net in ("vgp", "vgn") if net in band["span"]]
    if spans:
        shield = band["span"].setdefault("vss", list(spans[0]))
        shield[0] = min([shield[0]] + [lo for lo, _ in spans])
        shield[1] = max([shield[1]] + [hi for _, hi in spans])

used_bands = {}
for number, band in bands.items():
    for net in band["span"]:
        used_bands.setdefault(net, []).append(number)

# Trunks go up next to the net's own terminals, in the first free place. The virtual
# grounds go first and keep 6 um clear on both sides, so that no other trunk runs along them
# (a trim pin's trunk 2.8 um from vgn's put 1.1 fF more on it than on vgp).
CLEAR = {"vgp": 6.0, "vgn": 6.0}
for net in sorted(used_bands, key=lambda name: (name not in CLEAR, name)):
    numbers = used_bands[net]
    if len(numbers) < 2:
        continue
    spans = [bands[number]["span"][net] for number in numbers]
    centre = sum(lo + hi for lo, hi in spans) / (2 * len(spans))
    rails = [bands[number]["rail"][net] for number in numbers]
    clear = CLEAR.get(net, 0.0)
    for step in range(2000):
        trunk_x = snap(centre + (step + 1) // 2 * 0.45 * (1 if step % 2 else -1))
        box = pya.DBox(trunk_x - 0.15, min(rails) - 0.15, trunk_x + 0.15, max(rails) + 0.15)
        if not clashes("Metal4", box.enlarged(clear, 0), net):
            break
    else:
        raise RuntimeError(f"no free trunk for {net}")
    wire("Metal4", box.left, box.bottom, box.right, box.top, net)
    if clear:
        wires["Metal4"].append((box.enlarged(clear, 0), f"{net} clearance"))
    for number, rail_y in zip(numbers, rails):
        square("Via3", trunk_x, rail_y, 0.095)
        span = bands[number]["span"][net]
        span[0], span[1] = min(span[0], trunk_x), max(span[1], trunk_x)

for band in bands.values():
    for net, (lo, hi) in band["span"].items():
        rail_y = band["rail"][net]
        wire("Metal3", lo - 0.3, rail_y - 0.15, hi + 0.3, rail_y + 0.15, net)


# port labels on their rails
PORTS = ["inp", "inn", "vgp", "vgn", "outp", "outn", "rref", "trim3", "trim2", "trim1", "trim0",
         "ibias", "vcmo", "vdd", "vss"]
for port in PORTS:
    number = min(n for n, band in bands.items() if port in band["span"])
    band = bands[number]
    lo, hi = band["span"][port]
    rail_y = band["rail"][port]
    x = (lo + hi) / 2
    rect("Metal3.pin", x - 0.3, rail_y - 0.15, x + 0.3, rail_y + 0.15)
    top.shapes(layer["Metal3.text"]).insert(pya.DText(port, snap(x), snap(rail_y)))

layout.write(output)
print(f"integrator1: {len(terminals)} terminals, bbox {top.dbbox()}")
