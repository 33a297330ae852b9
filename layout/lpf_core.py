# lpf_core layout

import os
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"
sys.path += [str(KIT / "python"), str(KIT / "python/pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev PCells


# Read device sizes from the schematics

def value(text):
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6, "f": 1e-9}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def read_devices(name):
    devices = {}
    for line in (ROOT / "cells" / f"{name}.spice").read_text().splitlines():
        fields = line.split(";")[0].split()
        if not fields or not fields[0].startswith("x"):
            continue
        sizes = {key: value(text) for key, text in (field.split("=") for field in fields if "=" in field)}
        model = [field for field in fields[1:] if "=" not in field][-1]
        devices[fields[0][1:]] = dict(model=model, **sizes)
    return devices


OTA = read_devices("core_ota")
SENSE = read_devices("core_cmsense")
BRANCH = read_devices("rmos_branch")
DAMPING = read_devices("rmos_q")
CORE = read_devices("lpf_core")

# Take the slave capacitor unit from the schematic
SLAVE_UNIT = CORE["c11a"]["w"]
SLAVE_UNITS = sum(1 for name in CORE if name.startswith("c11"))
# Split each sense resistor into straight segments. An even count keeps both ends at the top.
SENSE_SEGMENTS = 10

GRID = 0.005
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Metal3.pin": (30, 2), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
TRACK_PITCH = 0.8
WIRE = 0.3


def snap(x):
    return round(round(x / GRID) * GRID, 3)


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}
        self.pcells = {}
        self.wires = []

    def box(self, layer, x1, y1, x2, y2, net=None):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.top.shapes(self.layers[layer]).insert(db.DBox(x1, y1, x2, y2))
        if net is not None:
            self.wires.append((layer, db.DBox(x1, y1, x2, y2), net))

    def pcell(self, kind, x, y, **params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(kind, "SG13_dev", {k: str(v) for k, v in params.items()})
        cell = self.pcells[key]
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(snap(x), snap(y))))
        return cell

    def shapes(self, cell, layer):
        found = []
        it = cell.begin_shapes_rec(self.layers[layer])
        while not it.at_end():
            found.append(it.shape().dbox.transformed(it.dtrans()))
            it.next()
        return found

    def via(self, layer, x, y, net):
        # Draw one cut with 0.4 um pads
        below, above = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"),
                        "Via3": ("Metal3", "Metal4"), "Via4": ("Metal4", "Metal5")}[layer]
        self.box(layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for metal in (below, above):
            self.box(metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2, net)

    def label(self, text, x, y):
        self.box("Metal3.pin", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.top.shapes(self.layers["Metal3.pin"]).insert(db.DText(text, db.DTrans(snap(x), snap(y))))

    def check_shorts(self):
        # Report wires of two nets that touch or come too close on one layer
        space = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21, "Metal5": 0.21, "TopMetal1": 1.64}
        by_layer = {}
        for layer, box, net in self.wires:
            by_layer.setdefault(layer, []).append((box, net))
        problems = []
        for layer, items in by_layer.items():
            items.sort(key=lambda item: item[0].left)
            gap = space.get(layer, 0.21) - 0.001
            for i, (box, net) in enumerate(items):
                grown = box.enlarged(gap, gap)
                for other, other_net in items[i + 1:]:
                    if other.left > grown.right:
                        break
                    if other_net != net and grown.overlaps(other):
                        problems.append(f"{layer} {net} {box} against {other_net} {other}")
        return problems


# Strap each MOS device with one bar above, one below and a gate bar under that

class Mos:
    def __init__(self, drawing, kind, x, y, w, l, ng):
        self.drawing = drawing
        cell = drawing.pcell(kind, x, y, w=f"{w:g}u", l=f"{l:g}u", ng=int(ng))
        metal = drawing.shapes(cell, "Metal1")
        finger = round(max(b.top for b in metal), 3)
        strips = sorted({round(b.left, 3) for b in metal})
        gates = sorted((round(b.left, 3), round(b.right, 3)) for b in drawing.shapes(cell, "GatPoly"))
        gates = [g for i, g in enumerate(gates) if i == 0 or g != gates[i - 1]]
        width = strips[-1] + 0.23
        self.x, self.y, self.width, self.finger = x, y, width, finger
        self.bars = {"s": y + finger + 0.75, "d": y - 0.75, "g": y - 1.4}
        self.top = y + finger + 0.9
        self.bottom = y - 1.65
        self.nets = {}
        self.strips = strips
        self.gates = gates

    def connect(self, s, d, g):
        drawing, x, y, f = self.drawing, self.x, self.y, self.finger
        self.nets = {"s": s, "d": d, "g": g}
        for index, left in enumerate(self.strips):
            if index % 2 == 0:
                drawing.box("Metal1", x + left, y + f, x + left + 0.16, y + f + 0.9, s)
            else:
                drawing.box("Metal1", x + left, y - 0.9, x + left + 0.16, y, d)
        drawing.box("Metal1", x, y + f + 0.6, x + self.width, y + f + 0.9, s)
        drawing.box("Metal1", x, y - 0.9, x + self.width, y - 0.6, d)
        for left, right in self.gates:
            drawing.box("GatPoly", x + left, y - 1.6, x + right, y - 0.1)
        first, last = self.gates[0][0], self.gates[-1][1]
        drawing.box("GatPoly", x + first, y - 1.6, x + last, y - 1.2)
        count = max(1, int((last - first - 0.2) // 0.5))
        start = first + (last - first - (count - 1) * 0.5 - 0.16) / 2
        for i in range(count):
            cx = x + start + i * 0.5
            drawing.box("Cont", cx, y - 1.48, cx + 0.16, y - 1.32)
        drawing.box("Metal1", x + min(0, first - 0.05), y - 1.65, x + max(self.width, last + 0.05), y - 1.15, g)

    def at(self, fraction, terminal):
        x = snap(self.x + 0.2 + fraction * (self.width - 0.4))
        # Centre the drop on a strip of its own bar where its pad would leave a Metal1 notch
        # beside that strip (M1.b), since the pad overhangs the bar by 0.05 um
        for left in self.strips[terminal == "d"::2] if terminal != "g" else []:
            centre = self.x + left + 0.08
            if 0.28 < abs(x - centre) < 0.46:
                return snap(centre)
        return x


class Channel:
    """Horizontal Metal3 tracks, one a net, with their drops and spines"""

    def __init__(self, drawing, y, nets, wide=()):
        self.drawing = drawing
        self.tracks = {}
        self.width = {}
        cursor = y + 0.5
        for net in nets:
            size = 1.0 if net in wide else WIRE
            self.tracks[net] = snap(cursor + size / 2)
            self.width[net] = size
            cursor += size + TRACK_PITCH - WIRE
        self.bottom = y
        self.top = snap(cursor + 0.3)
        self.reach = {net: [] for net in nets}

    def drop(self, net, x, y, layer="Metal2"):
        """Vertical wire from a Metal1 point (Metal2) or a Metal4 point (Metal4) to the track"""
        track = self.tracks[net]
        if layer == "Metal2":
            self.drawing.via("Via1", x, y, net)
            self.drawing.box("Metal2", x - WIRE / 2, min(y, track) - 0.2, x + WIRE / 2, max(y, track) + 0.2, net)
            self.drawing.via("Via2", x, track, net)
        else:
            self.drawing.box("Metal4", x - WIRE / 2, min(y, track) - 0.2, x + WIRE / 2, max(y, track) + 0.2, net)
            self.drawing.via("Via3", x, track, net)
        self.reach[net].append(x)

    def finish(self):
        for net, xs in self.reach.items():
            if xs:
                half = self.width[net] / 2
                y = self.tracks[net]
                self.drawing.box("Metal3", min(xs) - 0.2, y - half, max(xs) + 0.2, y + half, net)


def spine(drawing, net, x, channels):
    ys = [channel.tracks[net] for channel in channels]
    drawing.box("Metal4", x - WIRE / 2, min(ys) - 0.2, x + WIRE / 2, max(ys) + 0.2, net)
    for channel in channels:
        drawing.via("Via3", x, channel.tracks[net], net)
        channel.reach[net].append(x)


def resistor(drawing, x, y, w, l):
    """rppd standing up; returns its bottom and top head centres"""
    drawing.pcell("rppd", x, y, w=f"{w:g}u", l=f"{l:g}u", b="0")
    return (snap(x + w / 2), snap(y - 0.28)), (snap(x + w / 2), snap(y + l + 0.28))


def resistor_chain(drawing, x, y, w, segment, count, net):
    """COUNT rppd segments in series, joined at alternate ends; returns their heads and the next x"""
    chain = []
    for _ in range(count):
        chain.append(resistor(drawing, x, y, w, segment))
        x += w + 1.5
    for i in range(count - 1):
        end = 0 if i % 2 == 0 else 1
        (xa, ya), (xb, _) = chain[i][end], chain[i + 1][end]
        drawing.box("Metal1", min(xa, xb) - 0.2, ya - 0.15, max(xa, xb) + 0.2, ya + 0.15, f"{net}{i}")
    return chain, x


def capacitor(drawing, x, y, size, top_net, bottom_net, side, strap_at=0.3, tab_at=0.7):
    """cap_cmim unit whose plates are brought out on one side (+1 up, -1 down).

    Returns the Metal4 points of the top and the bottom plate.
    """
    drawing.pcell("cmim", x, y, w=f"{size:g}u", l=f"{size:g}u")
    edge = y + size + 0.6 if side > 0 else y - 0.6
    # Bring the top plate out on a TopMetal1 strap to a Metal5 pad
    strap = snap(x + size * strap_at)
    pad_y = edge + side * 3.0
    far = y + size - 0.32 if side > 0 else y + 0.32
    drawing.box("TopMetal1", strap - 1.0, far - side * 1.0, strap + 1.0, pad_y + side * 1.0, top_net)
    drawing.box("Metal5", strap - 1.0, pad_y - 1.0, strap + 1.0, pad_y + 1.0, top_net)
    drawing.box("TopVia1", strap - 0.21, pad_y + side * 0.2 - 0.21, strap + 0.21, pad_y + side * 0.2 + 0.21)
    drawing.via("Via4", strap, pad_y - side * 0.6, top_net)
    # Bring the bottom plate out on a Metal5 tab
    tab = snap(x + size * tab_at)
    drawing.box("Metal5", tab - 1.0, edge - side * 0.5, tab + 1.0, pad_y + side * 1.0, bottom_net)
    drawing.via("Via4", tab, pad_y, bottom_net)
    return (strap, snap(pad_y - side * 0.6)), (tab, pad_y)


def mos(drawing, name, sizes, x, y, split=1):
    device = sizes[name]
    kind = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "sg13_hv_nmos": "nmosHV"}[device["model"]]
    ng = int(device.get("ng", 1))
    return Mos(drawing, kind, x, y, device["w"] / split, device["l"], ng // split)


# Draw an opamp in three transistor rows, a resistor row and a capacitor row

def draw_opamp(drawing, x0, y0, ports, prefix):
    def net(local):
        return ports.get(local, f"{prefix}.{local}")

    spine_nets = ["vss", "vdd", "ib", "inp", "inn", "vcm", "outp", "outn", "ctail", "x1", "x2", "pb", "pr", "cms"]
    xd = x0 + len(spine_nets) * TRACK_PITCH + 2.0
    gap = 2.0

    # Place the output sinks and bias references
    y = y0 + 4.0
    row1 = {}
    x = xd
    for name in ("m7", "mb", "m9", "m8"):
        row1[name] = mos(drawing, name, OTA, x, y)
        x += row1[name].width + gap
    tap_right = x
    drawing.pcell("ptap1", xd - 1.5, y0, w=f"{snap(tap_right - xd + 1.5):g}u", l="1u")
    top1 = max(d.top for d in row1.values())
    chB = Channel(drawing, top1 + 1.0, [net(n) for n in ("vss", "ib", "ctail", "outp", "outn")])
    row1["m7"].connect(net("vss"), net("outp"), net("ib"))
    row1["mb"].connect(net("vss"), net("ib"), net("ib"))
    row1["m9"].connect(net("vss"), net("ctail"), net("ib"))
    row1["m8"].connect(net("vss"), net("outn"), net("ib"))
    chB.drop(net("vss"), xd - 1.0, y0 + 0.5)

    # Place the input pair halves about the tail source, the common-mode pair outside
    y2b = chB.top + 1.0
    y = y2b + 4.0
    row2 = {}
    x = xd
    for name, device, split in (("ma", "ma", 1), ("m1a", "m1", 2), ("m2a", "m2", 2), ("m0", "m0", 1),
                                ("m2b", "m2", 2), ("m1b", "m1", 2), ("mr", "mr", 1)):
        row2[name] = mos(drawing, device, OTA, x, y, split)
        x += row2[name].width + gap
    drawing.pcell("ptap1", xd - 1.5, y2b, w=f"{snap(x - xd + 1.5):g}u", l="1u")
    top2 = max(d.top for d in row2.values())
    chC = Channel(drawing, top2 + 1.0, [net(n) for n in ("vss", "ib", "ctail", "tail", "x1", "x2", "inp", "inn", "pb", "pr", "cms", "vcm")])
    row2["ma"].connect(net("ctail"), net("pb"), net("cms"))
    row2["m1a"].connect(net("tail"), net("x1"), net("inp"))
    row2["m2a"].connect(net("tail"), net("x2"), net("inn"))
    row2["m0"].connect(net("vss"), net("tail"), net("ib"))
    row2["m2b"].connect(net("tail"), net("x2"), net("inn"))
    row2["m1b"].connect(net("tail"), net("x1"), net("inp"))
    row2["mr"].connect(net("ctail"), net("pr"), net("vcm"))
    chC.drop(net("vss"), xd - 1.0, y2b + 0.5)

    # Place the PMOS row in one well with its tap above
    y = chC.top + 3.5
    row3 = {}
    x = xd
    for name in ("m5", "m3", "md", "me", "m4", "m6"):
        row3[name] = mos(drawing, name, OTA, x, y)
        x += row3[name].width + gap
    top3 = max(d.top for d in row3.values())
    ntap_y = top3 + 0.8
    drawing.pcell("ntap1", xd - 1.5, ntap_y, w=f"{snap(x - xd + 1.5):g}u", l="1u")
    drawing.box("NWell", xd - 2.5, y - 2.6, x + 0.5, ntap_y + 2.0)
    chD = Channel(drawing, ntap_y + 3.0, [net(n) for n in ("vdd", "x1", "x2", "pb", "pr", "outp", "outn")])
    row3["m5"].connect(net("vdd"), net("outp"), net("x1"))
    row3["m3"].connect(net("vdd"), net("x1"), net("pb"))
    row3["md"].connect(net("vdd"), net("pb"), net("pb"))
    row3["me"].connect(net("vdd"), net("pr"), net("pr"))
    row3["m4"].connect(net("vdd"), net("x2"), net("pb"))
    row3["m6"].connect(net("vdd"), net("outn"), net("x2"))
    chD.drop(net("vdd"), xd - 1.0, ntap_y + 0.5)

    # Bring every terminal to the channel above its row
    for row, channel in ((row1, chB), (row2, chC), (row3, chD)):
        for device in row.values():
            for terminal, fraction in (("g", 0.2), ("d", 0.5), ("s", 0.8)):
                channel.drop(device.nets[terminal], device.at(fraction, terminal), device.bars[terminal])
                if device.width > 30:
                    channel.drop(device.nets[terminal], device.at(fraction - 0.1, terminal), device.bars[terminal])

    # Place the zero resistors outside the sense resistor segments
    rz, rs = OTA["rz1"], SENSE["rs1"]
    segment = snap(rs["l"] / SENSE_SEGMENTS)
    y = chD.top + 3.0
    x = xd
    heads = {}
    heads["rz1"] = resistor(drawing, x, y, rz["w"], rz["l"])
    x += rz["w"] + 3.0
    sense = []
    for side in ("rs1", "rs2"):
        chain, x = resistor_chain(drawing, x, y, rs["w"], segment, SENSE_SEGMENTS, f"{prefix}.{side}_")
        sense.append(chain)
        x += 1.5
    heads["rz2"] = resistor(drawing, x, y, rz["w"], rz["l"])
    sense[1].reverse()
    chE = Channel(drawing, y + max(segment, rz["l"]) + 2.0, [net(n) for n in ("outp", "outn", "cms", "z1", "z2")])
    for chain, output in zip(sense, ("outp", "outn")):
        chE.drop(net(output), *chain[0][1])
        chE.drop(net("cms"), *chain[-1][1])
    chE.drop(net("z1"), *heads["rz1"][1])
    chE.drop(net("z2"), *heads["rz2"][1])
    chD.drop(net("x1"), *heads["rz1"][0])
    chD.drop(net("x2"), *heads["rz2"][0])

    # Place the Miller and sense capacitors above
    y = chE.top + 5.0
    x = xd
    for name, top_net, bottom_net, size in (("cc1", "outp", "z1", OTA["cc1"]["w"]), ("cs1", "outp", "cms", SENSE["cs1"]["w"]),
                                            ("cs2", "outn", "cms", SENSE["cs2"]["w"]), ("cc2", "outn", "z2", OTA["cc2"]["w"])):
        top_point, bottom_point = capacitor(drawing, x, y, size, net(top_net), net(bottom_net), -1)
        chE.drop(net(top_net), *top_point, layer="Metal4")
        chE.drop(net(bottom_net), *bottom_point, layer="Metal4")
        x += size + 6.0
    right = max(x, tap_right, max(d.x + d.width for d in row2.values()) + gap)
    channels = [chB, chC, chD, chE]
    return dict(channels=channels, spine_nets=[net(n) for n in spine_nets], x0=x0, right=right,
                top=y + max(OTA["cc1"]["w"], SENSE["cs1"]["w"]) + 1.0)


def opamp_spines(drawing, opamp, top_channel):
    for i, name in enumerate(opamp["spine_nets"]):
        used = [c for c in opamp["channels"] + [top_channel] if name in c.tracks]
        if len(used) > 1:
            spine(drawing, name, opamp["x0"] + 0.5 + i * TRACK_PITCH, used)


# Mirror the R-MOSFET branches about the array's centre, with dummies at the ends

BRANCHES = [("dummy", BRANCH, None, None), ("rin1", BRANCH, "inp", "s1n"), ("rf1", BRANCH, "outn", "s1n"),
            ("r21", BRANCH, "o1p", "s2n"), ("rq1", DAMPING, "o1p", "s1n"), ("rq2", DAMPING, "o1n", "s1p"),
            ("r22", BRANCH, "o1n", "s2p"), ("rf2", BRANCH, "outp", "s1p"), ("rin2", BRANCH, "inn", "s1p"),
            ("dummy", BRANCH, None, None)]
ARRAY_NETS = ["vss", "vc", "s1n", "s1p", "s2n", "s2p"]


def draw_branches(drawing, x0, y0):
    channel = Channel(drawing, y0, ARRAY_NETS)
    xc = x0 + len(ARRAY_NETS) * TRACK_PITCH + 2.0
    tap = channel.top + 1.0
    y = tap + 4.0
    finger = max(BRANCH["m"]["w"], DAMPING["m"]["w"])
    resistor_y = y + finger + 4.0
    pitch = BRANCH["m"]["l"] + 4.0
    drops_up = []
    for i, (name, sizes, a, b) in enumerate(BRANCHES):
        x = xc + i * pitch
        device = mos(drawing, "m", sizes, x, y)
        rx = snap(x + device.width / 2 - sizes["r"]["w"] / 2)
        bottom, top = resistor(drawing, rx, resistor_y, sizes["r"]["w"], sizes["r"]["l"])
        if a is None:
            device.connect("vss", "vss", "vss")
            channel.drop("vss", device.at(0.6, "s"), device.bars["s"])
            channel.drop("vss", device.at(0.1, "d"), device.bars["d"])
            channel.drop("vss", device.at(0.3, "g"), device.bars["g"])
            drops_up.append(("vss", top[0] - 0.4, top[1]))
            drops_up.append(("vss", bottom[0] + 0.4, bottom[1]))
        else:
            middle = f"{name}.m"
            device.connect(middle, b, "vc")
            drawing.box("Metal1", rx + 0.4, device.bars["s"], rx + sizes["r"]["w"] - 0.4, bottom[1], middle)
            channel.drop(b, device.at(0.1, "d"), device.bars["d"])
            channel.drop("vc", device.at(0.3, "g"), device.bars["g"])
            drops_up.append((a, top[0], top[1]))
    right = xc + len(BRANCHES) * pitch
    drawing.pcell("ptap1", xc - 1.5, tap, w=f"{snap(right - xc):g}u", l="1u")
    channel.drop("vss", xc - 1.0, tap + 0.5)
    drawing.box("ThickGateOx", xc - 1.0, y - 2.2, right - 2.5, y + finger + 1.3)
    return dict(channel=channel, drops_up=drops_up, x0=x0, right=right,
                top=resistor_y + max(BRANCH["r"]["l"], DAMPING["r"]["l"]) + 1.0)


# Place each slave capacitor's units about the array's centre, in two rows around a channel

SLAVE = {"c11": ("s1n", "o1p"), "c12": ("s1p", "o1n"), "c21": ("s2n", "outp"), "c22": ("s2p", "outn")}
ROW_A = ["c11", "c12", "c21", "c22", "c22", "c21", "c12", "c11"]
ROW_B = ["c22", "c21", "c12", "c11", "c11", "c12", "c21", "c22"]
SLAVE_NETS = ["s1n", "s1p", "s2n", "s2p", "o1p", "o1n", "outp", "outn"]
TOP_NETS = ["vss", "vdd", "vcm", "ib1", "ib2", "vc", "inp", "inn", "s1p", "s1n", "o1p", "o1n", "s2p", "s2n", "outp", "outn"]
PORTS = ["inp", "inn", "outp", "outn", "vc", "vcm", "ib1", "ib2", "vdd", "vss"]


def build():
    drawing = Drawing("lpf_core")
    opamp1 = draw_opamp(drawing, 0.0, 0.0, {"inp": "s1p", "inn": "s1n", "outp": "o1p", "outn": "o1n",
                                            "vcm": "vcm", "ib": "ib1", "vdd": "vdd", "vss": "vss"}, "a1")
    branches = draw_branches(drawing, opamp1["right"] + 6.0, 0.0)
    opamp2 = draw_opamp(drawing, branches["right"] + 6.0, 0.0, {"inp": "s2p", "inn": "s2n", "outp": "outp", "outn": "outn",
                                                               "vcm": "vcm", "ib": "ib2", "vdd": "vdd", "vss": "vss"}, "a2")
    top = Channel(drawing, max(opamp1["top"], opamp2["top"], branches["top"]) + 2.0, TOP_NETS, wide=("vss", "vdd"))
    opamp_spines(drawing, opamp1, top)
    opamp_spines(drawing, opamp2, top)
    for net, x, y in branches["drops_up"]:
        top.drop(net, x, y)
    for i, net in enumerate(ARRAY_NETS):
        spine(drawing, net, branches["x0"] + 0.5 + i * TRACK_PITCH, [branches["channel"], top])

    # Draw the slave capacitor units
    pitch = SLAVE_UNIT + 1.2 + 4.0
    width = len(ROW_A) * pitch
    x0 = snap((opamp2["right"] - width) / 2)
    row_a = top.top + 3.0
    units = {}
    spots = []
    for i, name in enumerate(ROW_A):
        units.setdefault(name, []).append((x0 + i * pitch, row_a, +1, 0.3, 0.7))
    apex = row_a + SLAVE_UNIT + 0.6 + 4.0
    middle = Channel(drawing, apex + 1.0, SLAVE_NETS)
    row_b = middle.top + 5.6
    for i, name in enumerate(ROW_B):
        units.setdefault(name, []).append((x0 + i * pitch, row_b, -1, 0.4, 0.8))
    for name, placed in units.items():
        top_net, bottom_net = SLAVE[name]
        for x, y, side, strap, tab in placed:
            points = capacitor(drawing, x, y, SLAVE_UNIT, top_net, bottom_net, side, strap, tab)
            middle.drop(top_net, *points[0], layer="Metal4")
            middle.drop(bottom_net, *points[1], layer="Metal4")
    for i, net in enumerate(SLAVE_NETS):
        spine(drawing, net, x0 + i * pitch - 2.6, [top, middle])
    middle.finish()
    for channel in opamp1["channels"] + opamp2["channels"] + [branches["channel"], top]:
        channel.finish()

    label_ports(drawing, top, PORTS)
    return drawing


def label_ports(drawing, channel, ports):
    """Label each port at the left end of its track"""
    for name in ports:
        drawing.label(name, min(channel.reach[name]), channel.tracks[name])


def write(name, build):
    """Draw a cell into build/gds/NAME.gds, and stop if two nets' wires come too close"""
    out = ROOT / "build" / "gds"
    out.mkdir(parents=True, exist_ok=True)
    print(f"drawing {name}", flush=True)
    drawing = build()
    problems = drawing.check_shorts()
    for problem in problems[:40]:
        print("short or spacing:", problem)
    path = out / f"{name}.gds"
    drawing.layout.write(str(path))
    box = drawing.top.dbbox()
    print(f"wrote {path.relative_to(ROOT)}, {box.width():.1f} um x {box.height():.1f} um", flush=True)
    if problems:
        sys.exit(f"{len(problems)} wires of different nets too close")


if __name__ == "__main__":
    write("lpf_core", build)
