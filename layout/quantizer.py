import sys
from pathlib import Path

import pya

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
from draw import PAD_SIDE, Drawing, snap  # noqa: E402

SCHEMATIC = HERE.parent / "ip" / "quantizer.spice"
PORTS = ["inp", "inn", "clk", "d", "db", "ibias", "ik0", "vdd", "vss"]

# placement, left to right, in two banks. The main bank runs from the output drivers through the
# flip-flop, the sr latch, the clock buffer and the strongarm between its two output buffers to
# the k0 cell and the preamp, so that q, san, sap and the preamp outputs stay short; d and db are
# the long nets. The clock buffer stays clear of the preamp outputs: beside the k0 cell, its drain
# wire coupled 0.07 fF more of clki into pon than into pop, about 1 mV at the latch. The delay line
# lies in a bank of its own above the flip-flop and the sr latch, starting over the clock buffer,
# so that clki and ckb only cross between the banks.
MAIN = [
    ["xmo2n", "xmo2p", "xmo4n", "xmo4p", "xmo5n", "xmo5p", "xmo6n", "xmo6p", "xmo1n", "xmo1p", "xmo3n", "xmo3p"],
    ["xmf7n", "xmf7p", "xmf6n", "xmf6p", "xmf8n", "xmf8p", "xmf5n", "xmf5p", "xmk2n", "xmk2p",
     "xmf4n", "xmf4p", "xmf3n", "xmf3p", "xmf2n", "xmf2p", "xmf1n", "xmf1p"],
    ["xmr1p", "xmr2p", "xmr1n", "xmr2n", "xmr3p", "xmr4p", "xmr3n", "xmr4n"],
    ["xmc1n", "xmc1p", "xmc2n", "xmc2p"],
    ["xmb3n", "xmb3p", "xmb1n", "xmb1p", "xms9", "xms7", "xms5", "ring", "xms3", "xms1", "xms0.0", "xms0.1", "xms2",
     "xms4", "ring", "xms6", "xms8", "xms10", "xmb2p", "xmb2n", "xmb4p", "xmb4n"],
    ["xmk0pd", "xmk0p", "xmk0s", "xmk0a", "xmk0b", "xmk0c", "xmk0d", "xmk0e", "xmk0dd", "xmk0n", "xmk0nd"],
    ["xrp1", "ring", "xmtail1", "xmp1.0", "xmp2.0", "xmp2.1", "xmp1.1", "xmtail2", "ring", "xrp2", "xrdeg", "xmbias"],
]
# the delay line from its end to its start; each inverter sits between the capacitor and the
# resistor of its rc node, and the flip-flop's clock inverter follows the last one, because dclk
# rises slowly from the rc edge and so is the net that its load slows most
DELAY = [
    ["xcd2", "xmd4n", "xmd4p", "xmk1n", "xmk1p", "xrd2", "xmd3n", "xmd3p"],
    ["xcd1", "xmd2n", "xmd2p", "xrd1", "xmd1n", "xmd1p"],
]
# the input pair is drawn as two units each, in the order A B B A; the latch tail is split
# so that its clock gate lies next to neither input
UNITS = {"xmp1": 2, "xmp2": 2, "xms0": 2}
# right halves of the symmetric groups, drawn as mirror images of their left halves
MIRRORED = {"xmb2p", "xmb2n", "xmb4p", "xmb4n", "xmp2.1", "xmp1.1", "xmtail2", "xrp2", "xmk0n", "xmk0nd",
            "xms0.1", "xms2", "xms4", "xms6", "xms8", "xms10", "xrd1", "xrd2"}

GAP = 0.5
# the gate contact sits well clear of the last drain, whose wire would run beside it
GATE_OFFSET = 1.0
CLEAR = 0.35
# a wide pitch, because neighbouring tracks coupled up to 6 fF into the delay line
TRACK_PITCH = 0.8
# nets longer than this keep their neighbouring tracks free
LONG = 40.0
TRACK_WIDTH = 0.22
SUPPLY_WIDTH = 1.0
# the rc nodes of the delay line keep the tracks beside them free
QUIET = {"n1c", "n3c"}
# differential nets run in pairs between vss shields
PAIRS = [("san", "sap"), ("x1", "x2"), ("pon", "pop"), ("tailp", "tailn")]
# substrate tie strip under the nmos row
PTAP_Y = -1.7
# nmos actives end at NMOS_TOP, below the pmos row, so that short devices need no long
# wires up to it; resistors and capacitor contacts sit at the same height
NMOS_TOP = 6.0
# the pmos row stands this far above the nmos row's gate contacts and guard rings
ROW_GAP = 1.0
# the lowest signal track lies just above the substrate ties
TRACK_BASE = 1.0
RESISTOR_Y = NMOS_TOP - 0.7
CAPACITOR_Y = 0.6


def read_devices(path):
    devices = {}
    for line in path.read_text().replace("\n+", " ").splitlines():
        words = line.split(";")[0].split()
        if not words or not words[0].lower().startswith("x"):
            continue
        nets = [word for word in words[1:] if "=" not in word]
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        if nets[-1] != "cparasitic":
            devices[words[0]] = (nets[-1], nets[:-1], params)
    return devices


def micron(text):
    return float(text.rstrip("u"))


class Block:
    """Devices in an nmos row and a pmos row just above it, with the signal tracks over both rows;
    the pmos row is drawn in a cell of its own at y = 0 and moved over the nmos row once the nmos
    row's height is known."""

    def __init__(self, layout, devices, name, groups):
        self.layout = layout
        self.devices = devices
        self.groups = groups
        self.top_cell = layout.create_cell(name)
        self.p_cell = layout.create_cell(f"{name}_prow")
        self.draw = {"n": Drawing(layout, self.top_cell), "p": Drawing(layout, self.p_cell)}
        self.pins = []
        self.columns = {"n": [], "p": []}
        self.cursor = {"n": 0.0, "p": 0.0}
        self.rail = {"n": [], "p": []}
        self.height = {"n": 0.0, "p": 0.0}
        self.rings = []
        self.straps = []
        self.last = 0.0
        self.links = {}
        self.obstacles = []
        self.tops = []

    # placement

    def free_x(self, row, x, columns):
        """The first x from x on at which none of the columns meets a pin column of the other row."""
        other = self.columns["p" if row == "n" else "n"]
        for _ in range(1000):
            clash = [end - low for start, end in other for low, high in columns if x + low < end and x + high > start]
            if not clash:
                return x
            x = max(clash) + 0.01
        raise RuntimeError("no free column")

    def place(self, row, width, columns, draw_at, passive=False):
        # never left of the item before, so that the two rows keep the order of the list;
        # nothing is drawn over a resistor or capacitor of the list before it
        x = max(self.cursor[row], self.last)
        x = snap(self.free_x(row, x, columns))
        self.last = x + width + GAP if passive else x
        self.columns[row] += [(x + low, x + high) for low, high in columns]
        self.cursor[row] = x + width + GAP
        draw_at(x)
        return x

    def pin(self, net, x, y, row):
        self.pins.append((net, x, y, row))

    # devices

    def mos(self, name):
        base = name.split(".")[0]
        model, (drain, gate, source, _), params = self.devices[base]
        kind = "nmos" if "nmos" in model else "pmos"
        row = kind[0]
        units = UNITS.get(base, 1)
        fingers = max(1, int(params.get("ng", 1)) // units)
        values = {"w": f"{micron(params['w']) / units:g}u", "l": params["l"], "ng": fingers}
        draw = self.draw[row]
        probe = self.layout.create_cell(kind, "SG13_dev", values)
        strips = [(box.left + box.right) / 2 for box in draw.shapes_of(probe, "Metal1")]
        poly = draw.shapes_of(probe, "GatPoly")
        height = draw.shapes_of(probe, "Activ")[0].height()
        nets = [source if index % 2 == 0 else drain for index in range(len(strips))]
        extent = strips[-1] + GATE_OFFSET + 0.15

        # a mirrored device has its gate contact on the left and its strips in reverse order
        if name in MIRRORED:
            origin, gate_x, nets = GATE_OFFSET, 0.15, nets[::-1]
            bar = (0.0, origin + poly[-1].right)
        else:
            origin, gate_x = 0.0, strips[-1] + GATE_OFFSET
            bar = (poly[0].left, extent)

        def draw_at(x):
            bottom = NMOS_TOP - height if row == "n" else 0.0
            draw.pcell(kind, values, x + origin, bottom)
            edge, side = (NMOS_TOP, 1) if row == "n" else (0.0, -1)

            # gate bar and contact on the channel side
            draw.box("GatPoly", x + bar[0], edge + side * 0.18, x + bar[1], edge + side * 0.65)
            gy = edge + side * 0.5
            draw.square("Cont", x + gate_x, gy, 0.16)
            draw.box("Metal1", x + gate_x - 0.13, gy - 0.2, x + gate_x + 0.13, gy + 0.2)
            draw.via_stack(x + gate_x, gy, "Metal1", "Metal2")
            self.pin(gate, x + gate_x, gy, row)

            # sources and drains, the supply ones straight to the rail
            rail = {"n": "vss", "p": "vdd"}[row]
            vy = edge - side * (0.25 if height >= 0.5 else height / 2)
            for strip, net in zip(strips, nets):
                strip += x + origin
                if net == rail:
                    self.rail[row].append((strip, bottom if row == "n" else height))
                else:
                    draw.via_stack(strip, vy, "Metal1", "Metal2")
                    if height < 0.6:
                        # a narrow strip and its pad fall short of the Metal1 minimum area
                        draw.box("Metal1", strip - 0.105, vy - 0.23, strip + 0.105, vy + 0.23)
                    self.pin(net, strip, vy, row)
            self.height[row] = max(self.height[row], NMOS_TOP + 0.7 if row == "n" else height)
            if row == "p":
                self.tops.append((x, x + extent, height))

        self.place(row, extent, [(-CLEAR, extent + CLEAR)], draw_at)

    def resistor(self, name):
        _, nets, params = self.devices[name]
        length = micron(params["l"])
        heads = (0.33, length + 0.89)[::-1 if name in MIRRORED else 1]
        draw = self.draw["n"]

        def draw_at(x):
            # lying along the row, turned by 90 degrees
            draw.pcell("rppd", {"w": params["w"], "l": params["l"], "b": "0"}, x + length + 0.61, RESISTOR_Y, rotation=1)
            for net, head in zip(nets, heads):
                draw.via_stack(x + head, RESISTOR_Y + 0.25, "Metal1", "Metal2")
                self.pin(net, x + head, RESISTOR_Y + 0.25, "n")
            self.height["n"] = max(self.height["n"], RESISTOR_Y + 0.7)

        self.place("n", length + 1.22, [(head - CLEAR, head + CLEAR) for head in heads], draw_at, passive=True)

    def capacitor(self, name):
        _, (top, bottom), params = self.devices[name]
        side = micron(params["w"])
        draw = self.draw["n"]

        def draw_at(x):
            origin, middle = x + 2.0, CAPACITOR_Y + side - 1.3
            draw.pcell("cmim", {"w": params["w"], "l": params["l"]}, origin, CAPACITOR_Y)

            # bottom plate through a Metal5 tab on the left
            draw.box("Metal5", x + 0.2, middle - 0.5, origin - 0.5, middle + 0.5)
            draw.via_stack(x + 0.6, middle, "Metal2", "Metal5")
            self.pin(bottom, x + 0.6, middle, "n")
            self.obstacles.append((x + 0.6, middle))

            # top plate out to the right, down through TopVia1 onto a Metal5 pad of its own
            reach = origin + side + 2.0
            draw.box("TopMetal1", origin + side - 1.0, middle - 0.82, reach + 1.0, middle + 0.82)
            draw.box("Metal5", reach - 0.6, middle - 0.6, reach + 0.6, middle + 0.6)
            draw.square("TopVia1", reach, middle, 0.42)
            draw.via_stack(reach, middle, "Metal2", "Metal5")
            self.pin(top, reach, middle, "n")
            self.obstacles.append((reach, middle))
            self.height["n"] = max(self.height["n"], CAPACITOR_Y + side + 0.6)

        self.place("n", side + 5.0, [(0.6 - CLEAR, 0.6 + CLEAR), (side + 4.0 - CLEAR, side + 4.0 + CLEAR)], draw_at, passive=True)

    def build(self):
        for group in self.groups:
            start = max(self.cursor.values())
            # a supply strap column opens every group
            self.straps.append(start + 0.5)
            self.cursor = {"n": start + 1.0, "p": start + 1.0}
            sides = []
            for name in group:
                if name == "ring":
                    sides.append(self.place("n", 1.0, [], lambda x: None))
                    if len(sides) == 2:
                        self.rings.append((sides[0], sides[1] + 1.0))
                        sides = []
                elif name.startswith("xr"):
                    self.resistor(name)
                elif name.startswith("xc"):
                    self.capacitor(name)
                else:
                    self.mos(name)
        self.right = max(self.cursor.values()) + 0.5

    def pins_of(self, net):
        return [x for name, x, _, _ in self.pins if name == net]

    # rails, wells, tracks and ports

    def finish(self, links=None, ports=()):
        """Rails, wells and tracks; links maps a net to the x at which it leaves on Metal4 for the other
        bank, and self.links then gives the link's height."""
        links = links or {}
        n, p = self.draw["n"], self.draw["p"]
        left, right = -1.0, self.right

        # substrate ties under the nmos row, guard rings around the input pair and the latch
        n.tap_strip("ptap1", left, right, PTAP_Y)
        for x, y in self.rail["n"]:
            n.box("Metal1", x - 0.08, PTAP_Y + 0.5, x + 0.08, y + 0.1)
        ring_top = self.height["n"] + 0.4
        for x0, x1 in self.rings:
            n.guard_ring("ptap1", x0 + 1.0, PTAP_Y + 1.0, x1 - 1.0, ring_top, bottom=False)
        if self.rings:
            self.height["n"] = max(self.height["n"], ring_top + 1.0)

        # pmos row over the nmos row, nwell ties above it
        p_base = snap(self.height["n"] + ROW_GAP)
        ntap_y = self.height["p"] + 0.7
        p.tap_strip("ntap1", left, right, ntap_y)
        for x, y in self.rail["p"]:
            p.box("Metal1", x - 0.08, y - 0.1, x + 0.08, ntap_y + 0.5)
        p.box("NWell", left - 0.5, -0.31, right + 0.5, ntap_y + 1.5)
        self.top_cell.insert(pya.DCellInstArray(self.p_cell.cell_index(), pya.DTrans(0, False, 0.0, p_base)))
        pins = [(net, x, y if row == "n" else y + p_base, row) for net, x, y, row in self.pins]

        # tracks over both rows, vss over the substrate ties and vdd above the highest track. Each net
        # takes the free track nearest the mean height of its pins. Each pair of differential nets
        # runs between vss shields over its own stretch, so that both see the same load; the clock on
        # the track next to one latch output made an offset of more than 30 mV, and san beside sap
        # slowed the latch.
        nets, heights = {}, {}
        for net, x, y, row in pins:
            nets.setdefault(net, []).append(x)
            heights.setdefault(net, []).append(y)
        for net, x in links.items():
            nets[net].append(x)

        # clki runs as far to the right of the latch as to its left, so that the wires of san and
        # sap cross it alike
        if "san" in nets and "clki" in nets:
            middle = (min(nets["san"] + nets["sap"]) + max(nets["san"] + nets["sap"])) / 2
            nets["clki"].append(2 * middle - min(nets["clki"]))
        partner = {}
        for first, second in PAIRS:
            if first in nets:
                partner.update({first: second, second: first})
        taken, track_of, shields = [], {}, []

        def clear(index, low, high):
            return index >= len(taken) or all(high < start or low > end for start, end in taken[index])

        def reserve(index, low, high):
            while len(taken) <= index:
                taken.append([])
            taken[index].append((low, high))

        def nearest(indices, names, offset=0):
            wanted = sum(sum(heights[name]) for name in names) / sum(len(heights[name]) for name in names)
            return min(indices, key=lambda index: (abs(TRACK_BASE + (index + offset) * TRACK_PITCH - wanted), index))

        # the capacitor contacts' stacked vias keep their tracks free
        for x, y in self.obstacles:
            for index in range(int((y - TRACK_BASE) / TRACK_PITCH) + 3):
                if abs(TRACK_BASE + index * TRACK_PITCH - y) < 0.65:
                    reserve(index, x - 0.6, x + 0.6)

        def clean(index, low, high):
            bottom, top = TRACK_BASE + index * TRACK_PITCH - 0.3, TRACK_BASE + (index + 4) * TRACK_PITCH + 0.3
            heights = [y for _, x, y, _ in pins if low <= x <= high]
            spans = [(p_base, p_base + height) for start, end, height in self.tops if start < high and end > low]
            spans.append((p_base + ntap_y, p_base + ntap_y + 1.0))
            return bottom > max(heights) and all(top < start or bottom > end for start, end in spans)

        def place_pair(first, second):
            # above every pin and clear of the pmos devices and the nwell ties along its stretch,
            # so that both nets of the pair lie over the same wires and a wire from any pin to its
            # track crosses both or neither; with one net over the devices and the other above them,
            # san carried 0.25 fF more than sap, an offset of more than 1.3 mV at fast_hot
            span = nets[first] + nets[second]
            low, high = min(span) - 1.5, max(span) + 1.5
            fits = [index for index in range(1, len(taken) + 40)
                    if all(clear(index + step, low, high) for step in range(5)) and clean(index, low, high)]
            index = nearest(fits, (first, second), 2)
            for step in range(5):
                reserve(index + step, low, high)
            track_of.update({first: index + 1, second: index + 3})
            shields.append(((index, index + 2, index + 4), low + 0.5, high - 0.5))

        # the latch's own pairs first, then the other nets, shortest first, and the preamp's pairs
        # last, because their load only slows the settling of the preamp. A long net keeps the
        # tracks either side of it free along its length.
        pairs = [pair for pair in PAIRS if pair[0] in partner]
        for pair in pairs[:2]:
            place_pair(*pair)
        for net in sorted(set(nets) - {"vss", "vdd"} - set(partner), key=lambda net: (max(nets[net]) - min(nets[net]), net)):
            low, high = min(nets[net]) - 0.8, max(nets[net]) + 0.8
            near = (-1, 0, 1) if high - low > LONG or net in QUIET else (0,)
            free = [index for index in range(len(taken) + 2) if all(clear(index + step, low, high) for step in near if index + step >= 0)]
            index = nearest(free, (net,))
            for step in near:
                if index + step >= 0:
                    reserve(index + step, low + 0.8, high - 0.8)
            track_of[net] = index
        for pair in pairs[2:]:
            place_pair(*pair)
        while taken and not taken[-1]:
            taken.pop()

        base = TRACK_BASE
        level = {"vss": PTAP_Y + 0.5}
        for net, index in track_of.items():
            level[net] = base + index * TRACK_PITCH
        rail = p_base + ntap_y + 0.5
        level["vdd"] = snap(max(rail, base + (len(taken) - 1) * TRACK_PITCH + 0.3 + SUPPLY_WIDTH / 2 + 0.11))
        self.level = level
        self.top = level["vdd"] + SUPPLY_WIDTH / 2
        self.nwell_top = p_base + ntap_y + 1.5

        # shields, tied down to the vss rail on Metal4 at both ends
        for indices, low, high in shields:
            for index in indices:
                n.wire("Metal3", low, base + index * TRACK_PITCH, high, base + index * TRACK_PITCH, TRACK_WIDTH)
            for x in (low + 0.2, high - 0.2):
                for index in indices:
                    n.via_stack(x, base + index * TRACK_PITCH, "Metal3", "Metal4")
                n.via_stack(x, level["vss"], "Metal3", "Metal4")
                n.wire("Metal4", x, level["vss"], x, base + indices[-1] * TRACK_PITCH, 0.2)

        for net, y in level.items():
            if net in ("vss", "vdd"):
                n.box("Metal3", left, y - SUPPLY_WIDTH / 2, right, y + SUPPLY_WIDTH / 2)
            else:
                span = nets[net] + nets.get(partner.get(net), [])
                n.wire("Metal3", min(span) - 0.05, y, max(span) + 0.05, y, TRACK_WIDTH)
        for net, x, y, row in pins:
            # both nets of a pair reach as far as the farther track, so that their wires match
            ends = [y, level[net]] + ([level[partner[net]]] if net in partner else [])
            # as wide as the via pads, so that two pads close together leave no notch; a pin next
            # to its own track still gets the Metal2 minimum area
            low, high = min(ends), max(max(ends), min(ends) + 0.6)
            n.wire("Metal2", x, low, x, high, PAD_SIDE)
            n.via_stack(x, level[net], "Metal2", "Metal3")
        for net, x in links.items():
            n.via_stack(x, level[net], "Metal3", "Metal4")
            self.links[net] = (x, level[net])

        # straps from the tie strips to the supply rails
        for x in self.straps:
            n.via_stack(x, PTAP_Y + 0.5, "Metal1", "Metal3")
            if level["vdd"] - rail < 0.6:
                n.via_stack(x, rail, "Metal1", "Metal3")
            else:
                n.via_stack(x, rail, "Metal1", "Metal2")
                n.wire("Metal2", x, rail, x, level["vdd"], 0.2)
                n.via_stack(x, level["vdd"], "Metal2", "Metal3")

        for port in ports:
            x = min(nets[port]) if port in nets else left + 1.0
            n.label("Metal3", x, level[port], port)


def main():
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    devices = read_devices(SCHEMATIC)
    listed = {name.split(".")[0] for group in MAIN + DELAY for name in group}
    missing = set(devices) - listed
    if missing:
        raise RuntimeError(f"devices in no group: {sorted(missing)}")

    main_bank = Block(layout, devices, "quantizer", MAIN)
    delay = Block(layout, devices, "quantizer_delay", DELAY)
    main_bank.build()
    delay.build()

    # the delay line starts above the clock buffer
    clock_link = snap(min(main_bank.pins_of("clki")) - 0.6)
    shift = snap(clock_link - 0.6 - max(delay.pins_of("clki")))
    retime_link = snap(max(delay.pins_of("ckb")) + shift + 1.0)
    main_bank.finish({"clki": clock_link, "ckb": retime_link}, PORTS)
    lift = snap(max(main_bank.top, main_bank.nwell_top) + 1.5 - PTAP_Y)
    delay.finish({"clki": clock_link - shift, "ckb": retime_link - shift})
    top = main_bank.top_cell
    top.insert(pya.DCellInstArray(delay.top_cell.cell_index(), pya.DTrans(0, False, shift, lift)))

    # clki and ckb on Metal4 between the banks
    draw = main_bank.draw["n"]
    for net in ("clki", "ckb"):
        x, low = main_bank.links[net]
        draw.wire("Metal4", x, low, x, delay.links[net][1] + lift, 0.2)

    # supplies joined on Metal3 past the ends of the banks
    outer_left = min(-1.0, shift - 1.0) - 3.0
    outer_right = max(main_bank.right, delay.right + shift) + 3.0
    for net, x, main_end, delay_end in (("vss", outer_left, -1.0, shift - 1.0),
                                        ("vdd", outer_right, main_bank.right, shift + delay.right)):
        low, high = main_bank.level[net], delay.level[net] + lift
        for end, y in ((main_end, low), (delay_end, high)):
            draw.box("Metal3", min(x, end) - 0.5, y - SUPPLY_WIDTH / 2, max(x, end) + 0.5, y + SUPPLY_WIDTH / 2)
        draw.box("Metal3", x - 0.5, low, x + 0.5, high)

    for cell in list(layout.each_cell()):
        if cell.name != "quantizer" and cell.parent_cells() == 0:
            layout.delete_cell(cell.cell_index())
    layout.write(output)


main()
