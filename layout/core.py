#!/usr/bin/env python3
import math
import os
import pathlib
import sys
from collections import defaultdict
from dataclasses import dataclass, field

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
GRID = 0.005

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
NSD = (7, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
NWELL = (31, 0)
NBULAY = (32, 0)
THICKGATEOX = (44, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)

# RULES USED BY THE ROUTING (um)
VIA = 0.19              # Via1..Via3 are fixed squares
CONTACT = 0.16
RISER = 0.30            # Metal2 riser: 0.055 beside a via, 0.1 past it at the ends
METAL2_SPACE = 0.30     # above Mn.b and Mn.e with margin
VIA_PITCH = 0.45        # Via1..Via3 width and space with margin
TRACK = 0.30
TRACK_SPACE = 0.36
SPINE_PITCH = 0.80
RING = 0.40             # tie ring: Activ and Metal1 width
RING_MARGIN = 0.60      # device features to the ring's inner edge (pSD.j1 0.40, Act.b)
NWELL_OVER_TIE = 0.62   # NW.e1 inside ThickGateOx
GROUP_SPACE = 0.80      # between neighbouring rings: NW.f1 0.62 from an NWell to a substrate tie
TGO_OVER = 0.30         # TGO.a
ISO_SPACE = 1.40        # isolated p-well: its tie ring to the NWell ring's Activ (NW.f1 + NW.e1)
NBULAY_INSET = 0.40     # nBuLay edge inside the NWell ring's outer edge, as the kit's isolbox draws it
ISO_MARGIN = NWELL_OVER_TIE + RING + ISO_SPACE


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    return (x0, y0, x1, y1)


def centred(cell, layer, x, y, size):
    return rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# KIT DEVICES
class Kit:
    """The kit's PCells, drawn by KLayout one at a time and read back by gdstk."""

    def __init__(self):
        if not os.environ.get("PDK_ROOT"):
            raise SystemExit("layout: PDK_ROOT is not set")
        klayout_tech = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"
        sys.path.insert(0, str(klayout_tech / "python"))
        sys.path.insert(0, str(klayout_tech / "python/pycell4klayout-api/source/python"))
        import klayout.db
        sys.modules.setdefault("pya", klayout.db)
        import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library
        self.db = klayout.db
        self.library = klayout.db.Library.library_by_name("SG13_dev")
        if self.library is None:
            raise SystemExit("layout: the kit's PCell library SG13_dev did not load")
        self.cache = {}

    def cell(self, name, pcell, **parameters):
        if name in self.cache:
            return self.cache[name]
        layout = self.db.Layout()
        layout.dbu = 0.001
        proxy = layout.create_cell(pcell, "SG13_dev", {k: str(v) for k, v in parameters.items()})
        if proxy is None or proxy.bbox().empty():
            raise SystemExit(f"layout: PCell {pcell} {parameters} drew nothing")
        top = layout.create_cell(name)
        top.copy_tree(proxy)
        path = BUILD / "kit" / f"{name}.gds"
        path.parent.mkdir(parents=True, exist_ok=True)
        layout.write(str(path), self.db.SaveLayoutOptions())
        library = gdstk.read_gds(str(path))
        cell = next(c for c in library.cells if c.name == name)
        self.cache[name] = cell
        return cell


def boxes(cell, layer):
    found = []
    for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1]):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.append((round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4)))
    return sorted(found)


# DEVICE WRAPPERS
@dataclass
class Terminal:
    net: str
    x: list                 # candidate riser positions, local
    y: float                # where the riser starts, local
    side: int               # +1 leaves towards the gate side, -1 towards the source side
    via1: bool = True       # starts on Metal1


@dataclass
class Device:
    name: str
    cell: gdstk.Cell
    features: tuple         # what the tie ring keeps its margin from, local
    terminals: list
    metal2: list = field(default_factory=list)   # (box, net), local
    ring: str = "ptap"      # ptap, ntap or none
    well: str = ""          # the ring's net where it is not the kind's own
    isolated: bool = False  # a ptap ring in an isolated p-well (nBuLay, NWell ring)


def mos(kit, name, model, drain, gate, source, finger, length, fingers, drain_side=+1, source_side=-1, reach=0.45):
    """A multi-finger sg13_hv device: gate strap above, source bar below, drains on Metal2."""
    pcell = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}[model]
    tag = f"{pcell}_w{finger:g}_l{length:g}_ng{fingers}".replace(".", "p")
    device = kit.cell(tag, pcell, w=f"{finger * fingers:g}u", l=f"{length:g}u", ng=fingers)
    cell = gdstk.Cell(f"sb_{name}")
    cell.add(gdstk.Reference(device))

    strips = [b for b in boxes(device, METAL1) if b[3] - b[1] > finger - 0.01]
    polys = boxes(device, GATPOLY)
    activ = max(boxes(device, ACTIV), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    assert len(strips) == fingers + 1 and len(polys) == fingers, (name, strips, polys)
    top = activ[3]

    # gate strap
    strap_x0, strap_x1 = activ[0] - reach, activ[2] + reach
    rect(cell, GATPOLY, strap_x0, top + 0.18, strap_x1, top + 0.54)
    for poly in polys:
        rect(cell, GATPOLY, poly[0], poly[3] - 0.01, poly[2], top + 0.30)
    contacts = [(p[0] + p[2]) / 2 for p in polys]
    contacts = [strap_x0 + 0.20] + contacts + [strap_x1 - 0.20]
    for x in contacts:
        centred(cell, CONT, x, top + 0.36, CONTACT)
    rect(cell, METAL1, strap_x0 + 0.05, top + 0.21, strap_x1 - 0.05, top + 0.51)
    gate_y = top + 0.36

    # source bar
    sources, drains = strips[0::2], strips[1::2]
    for s in sources:
        rect(cell, METAL1, s[0], -0.30, s[2], s[1] + 0.01)
    rect(cell, METAL1, sources[0][0] - 0.07, -0.52, sources[-1][2] + 0.07, -0.22)
    source_y = -0.37

    # drains on Metal2
    middle = top / 2
    metal2 = []
    for d in drains:
        x = (d[0] + d[2]) / 2
        rect(cell, METAL1, x - 0.15, middle - 0.15, x + 0.15, middle + 0.15)
        centred(cell, VIA1, x, middle, VIA)
    d0, d1 = (drains[0][0] + drains[0][2]) / 2, (drains[-1][0] + drains[-1][2]) / 2
    metal2.append((rect(cell, METAL2, d0 - 0.15, middle - 0.15, d1 + 0.15, middle + 0.15), drain))

    def span(x0, x1):
        n = max(1, int((x1 - x0) / 0.05))
        return [snap(x0 + (x1 - x0) * i / n) for i in range(n + 1)]

    gate_x = span(strap_x0 + 0.25, strap_x1 - 0.25)
    gate_x.sort(key=lambda x: abs(x - (strap_x0 + strap_x1) / 2))
    drain_x = [snap((d[0] + d[2]) / 2) for d in drains]
    if source_side < 0:
        source_x = [snap((s[0] + s[2]) / 2) for s in sources]
    else:
        # leaves past the gate strap, beside the drains
        source_x = [snap((sources[0][0] + sources[0][2]) / 2)]
    terminals = [
        Terminal(gate, gate_x, gate_y, +1),
        Terminal(drain, drain_x, middle, drain_side, via1=False),
        Terminal(source, source_x, source_y, source_side),
    ]
    # the PCell's own NWell and ThickGateOx lie inside the ring's margin
    features = (strap_x0, -0.52, strap_x1, top + 0.54)
    if model.endswith("pmos"):
        psd = boxes(device, PSD)[0]
        features = (min(psd[0], features[0]), min(psd[1], features[1]),
                    max(psd[2], features[2]), max(psd[3], features[3]))
    return Device(name, cell, features, terminals, metal2, "ntap" if model.endswith("pmos") else "ptap")


def rhigh(kit, name, plus, minus, segments, length, pcell="rhigh"):
    """A poly resistor (rhigh or rppd) as straight kit segments in series, folded with both ends at the bottom.

    Straight segments are used instead of the PCell's bends because the LVS comparison counts
    a bend as 2 w + ps of length while the model counts 2 weff / kappa + ps: at 110 um with
    eleven bends the two disagree by 5 %. Each extra segment adds ~160 ohm (rppd ~140 ohm) of
    contact head.
    """
    assert segments % 2 == 0
    tag = f"{pcell}_w0p5_l{length:g}".replace(".", "p")
    device = kit.cell(tag, pcell, w="0.5u", l=f"{length:g}u", b=0)
    cell = gdstk.Cell(f"sb_{name}")
    pitch = 0.86        # the implants and EXTBlock of neighbours abut
    low, high = sorted(boxes(device, METAL1), key=lambda b: b[1])
    for i in range(segments):
        cell.add(gdstk.Reference(device, (i * pitch, 0)))
    for i in range(segments - 1):
        pad = high if i % 2 == 0 else low
        rect(cell, METAL1, pad[0] + i * pitch, pad[1], pad[2] + (i + 1) * pitch, pad[3])
    (x0, y0), (x1, y1) = cell.bounding_box()
    for layer in (PSD, NSD, EXTBLOCK) if pcell == "rhigh" else (PSD, EXTBLOCK):
        inner = 0.2 if layer == EXTBLOCK else 0.18
        rect(cell, layer, -inner, y0 if layer == EXTBLOCK else y0, (segments - 1) * pitch + 0.5 + inner, y1)
    rect(cell, SALBLOCK, -0.2, 0, (segments - 1) * pitch + 0.7, length)
    terminals = []
    for net, x in ((plus, 0.0), (minus, (segments - 1) * pitch)):
        cx, cy = x + (low[0] + low[2]) / 2, (low[1] + low[3]) / 2
        terminals.append(Terminal(net, [snap(cx)], snap(cy), -1))
    return Device(name, cell, (x0, y0, x1, y1), terminals, [], "none")


# BLOCK ASSEMBLY
@dataclass
class Placed:
    device: Device
    x: float
    y: float
    flip: bool
    turn: bool = False      # rotated by 180 degrees: mirrored in x as well as in y

    def point(self, x, y):
        return (self.x - x if self.turn else self.x + x, self.y - y if self.flip else self.y + y)

    def box(self, b):
        (x0, y0), (x1, y1) = self.point(b[0], b[1]), self.point(b[2], b[3])
        return (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


@dataclass
class Riser:
    net: str
    x: list
    y: float
    direction: int
    via1: bool
    ring: int = -1          # the ring it may tie, when it is one of a ring's walls


class Block:
    """Rows of devices between channels of Metal3 tracks, the channels joined on a Metal4 spine at the left."""

    def __init__(self, name):
        self.name = name
        self.cell = gdstk.Cell(name)
        self.rows = []
        self.metal2 = []            # (box, net): what a riser must keep clear of
        self.risers = []
        self.vias = []              # (x, y) of every Via1 and Via2 of the risers
        self.rings = 0

    def row(self, groups, flip, turn=False, walls=True):
        """groups: left to right, each a list of devices inside one tie ring, or one resistor.
        turn: a flipped row is rotated instead, so its drains and sources change sides too.
        walls: a tie wall between neighbouring devices of a ring."""
        self.rows.append((groups, flip, turn, walls))

    def _ring(self, kind, net, x0, y0, x1, y1, walls, hollow=False):
        c = self.cell
        pieces = [(x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1)]
        pieces += [(w, y0, w + RING, y1) for w in walls]
        contacts = []
        for p in pieces:
            rect(c, ACTIV, *p)
            rect(c, METAL1, *p)
            if kind == "ptap":
                rect(c, PSD, p[0] - 0.1, p[1] - 0.1, p[2] + 0.1, p[3] + 0.1)
            horizontal = p[2] - p[0] > p[3] - p[1]
            length = (p[2] - p[0]) if horizontal else (p[3] - p[1])
            n = max(1, int((length - 0.4) / 0.5))
            for i in range(n + 1):
                t = 0.2 + (length - 0.4) * i / n
                cx = snap(p[0] + t if horizontal else (p[0] + p[2]) / 2)
                cy = snap((p[1] + p[3]) / 2 if horizontal else p[1] + t)
                if all(abs(cx - a) > 0.345 or abs(cy - b) > 0.345 for a, b in contacts):
                    contacts.append((cx, cy))
                    centred(c, CONT, cx, cy, CONTACT)
        if kind == "ntap" and hollow:
            for p in pieces:
                rect(c, NWELL, p[0] - NWELL_OVER_TIE, p[1] - NWELL_OVER_TIE, p[2] + NWELL_OVER_TIE, p[3] + NWELL_OVER_TIE)
            inset = NWELL_OVER_TIE - NBULAY_INSET
            rect(c, NBULAY, x0 - inset, y0 - inset, x1 + inset, y1 + inset)
        elif kind == "ntap":
            rect(c, NWELL, x0 - NWELL_OVER_TIE, y0 - NWELL_OVER_TIE, x1 + NWELL_OVER_TIE, y1 + NWELL_OVER_TIE)
        xs = [snap(x0 + 0.6 + 0.1 * i) for i in range(int((x1 - x0 - 1.2) / 0.1) + 1)]
        self.risers.append(Riser(net, xs, snap(y0 + RING / 2), -1, True, self.rings))
        self.risers.append(Riser(net, xs, snap(y1 - RING / 2), +1, True, self.rings))
        self.rings += 1

    def _place_row(self, groups, flip, turn, walled, y, x, ring_nets):
        mos = [d for g in groups for d in g if d.ring != "none"]
        top = max(d.features[3] for d in mos)
        bottom = min(d.features[1] for d in mos)
        gap = RING + RING_MARGIN
        height = top - bottom + 2 * gap
        row_top = ring_top = y
        tgo = [math.inf, -math.inf]
        for group in groups:
            kind = group[0].ring
            if kind == "none":
                for d in group:
                    f = d.features
                    self._add(Placed(d, x - f[0], y - f[1], False))
                    x += f[2] - f[0] + GROUP_SPACE
                    row_top = max(row_top, y + f[3] - f[1])
                continue
            isolated = group[0].isolated
            well = ISO_MARGIN if isolated else NWELL_OVER_TIE if kind == "ntap" else 0.0
            x += well
            x0, base, walls = x, y + well, [x]
            for k, d in enumerate(group):
                f = d.features
                py = base + gap - bottom if not flip else base + gap + top
                px = x + gap + f[2] if turn else x + gap - f[0]
                self._add(Placed(d, px, py, flip, turn))
                if walled or k == len(group) - 1:
                    x += gap + (f[2] - f[0]) + RING_MARGIN
                    walls.append(x)
                else:
                    x += (f[2] - f[0]) + RING_MARGIN
            x += RING
            self._ring(kind, group[0].well or ring_nets[kind], x0, base, x, base + height, walls)
            if isolated:
                outer = ISO_SPACE + RING
                self._ring("ntap", ring_nets["ntap"], x0 - outer, base - outer, x + outer, base + height + outer,
                           [x0 - outer, x + ISO_SPACE], hollow=True)
            reach = ISO_MARGIN if isolated else 0.0
            tgo = [min(tgo[0], x0 - reach), max(tgo[1], x + reach)]
            row_top = max(row_top, base + height + well)
            ring_top = max(ring_top, base + height + well)
            x += well + GROUP_SPACE
        # one ThickGateOx over every ring of the row, the resistors left out
        rect(self.cell, THICKGATEOX, tgo[0] - TGO_OVER, y - TGO_OVER, tgo[1] + TGO_OVER,
             max(y + height, ring_top) + TGO_OVER)
        return row_top

    def _add(self, p):
        if p.turn:
            self.cell.add(gdstk.Reference(p.device.cell, (p.x, p.y), rotation=math.pi))
        else:
            self.cell.add(gdstk.Reference(p.device.cell, (p.x, p.y), x_reflection=p.flip))
        for box, net in p.device.metal2:
            self.metal2.append((p.box(box), net))
        for t in p.device.terminals:
            xs = [snap(p.point(x, 0)[0]) for x in t.x]
            ty = snap(p.point(0, t.y)[1])
            self.risers.append(Riser(t.net, xs, ty, -t.side if p.flip else t.side, t.via1))

    def channel_nets(self, ring_nets, order=()):
        """The nets each channel needs, from the bottom: every terminal's, and each ring's on one side.
        The nets of the row below come first, then those of both rows, then those of the row above,
        so that risers from above and below rarely overlap. order: the order within each of those."""
        channels = [set() for _ in range(len(self.rows) + 1)]
        below = [set() for _ in channels]     # nets rising from the row under the channel
        above = [set() for _ in channels]
        rings = []
        for i, (groups, flip, *_) in enumerate(self.rows):
            for group in groups:
                for d in group:
                    for t in d.terminals:
                        # resistors are never flipped
                        up = (-t.side if flip and d.ring != "none" else t.side) > 0
                        channels[i + 1 if up else i].add(t.net)
                        (below[i + 1] if up else above[i]).add(t.net)
                if group[0].ring != "none":
                    rings.append((i, group[0].well or ring_nets[group[0].ring]))
                    if group[0].isolated:
                        rings.append((i, ring_nets["ntap"]))
        for i, net in rings:
            if net not in channels[i] and net not in channels[i + 1]:
                channels[i + 1].add(net)
        rank = {n: k for k, n in enumerate(order)}
        return [sorted(nets, key=lambda n: ((n in above[i]) - (n in below[i]), rank.get(n, len(rank)), n))
                for i, nets in enumerate(channels)]

    def build(self, channel_nets, ring_nets, ports, wide=(), star=None):
        """channel_nets: each channel's nets from the bottom, in track order from its lower edge.
        star: (net, straps): each strap net's spine line runs down to the net's lowest track and
        meets it there, the straps' spine lines next to the net's own at the left."""
        c = self.cell
        shared = {n for nets in channel_nets for n in nets if sum(n in other for other in channel_nets) > 1}
        first = [star[0], *star[1]] if star else []
        shared -= set(first)
        self.spine = first + sorted(shared, key=lambda n: (min(i for i, nets in enumerate(channel_nets) if n in nets), n))
        x_left = len(self.spine) * SPINE_PITCH + 1.0

        # channels and rows, from the bottom
        y, self.tracks, bounds = 0.0, [], []
        for i, nets in enumerate(channel_nets):
            ty, tracks = y + 0.6, {}
            for n in nets:
                w = TRACK * (2 if n in wide else 1)
                tracks[n] = (snap(ty + w / 2), w)
                ty += w + TRACK_SPACE
            self.tracks.append(tracks)
            bounds.append((y, ty + 0.6))
            y = ty + 0.6
            if i < len(self.rows):
                groups, flip, turn, walled = self.rows[i]
                y = self._place_row(groups, flip, turn, walled, y, x_left, ring_nets)

        # risers from the devices and rings into the channels
        used, tied = defaultdict(list), set()
        # fewest choices first: drains and resistor pads before gates and rings
        for r in sorted(self.risers, key=lambda r: len(r.x)):
            if r.direction > 0:
                ch = min(i for i, b in enumerate(bounds) if b[0] >= r.y - 1e-6)
            else:
                ch = max(i for i, b in enumerate(bounds) if b[1] <= r.y + 1e-6)
            if r.net not in self.tracks[ch]:
                if r.ring >= 0:
                    continue
                raise SystemExit(f"layout: net {r.net} has no track in channel {ch}")
            ty, _ = self.tracks[ch][r.net]
            for x in r.x:
                box = (x - RISER / 2, min(r.y, ty) - 0.15, x + RISER / 2, max(r.y, ty) + 0.15)
                if self._free(box, r.net) and self._via_free(x, ty) and (not r.via1 or self._via_free(x, r.y)):
                    break
            else:
                raise SystemExit(f"layout: no room for a riser of {r.net} at y {r.y:.2f}")
            rect(c, METAL2, *box)
            self.metal2.append((box, r.net))
            if r.via1:
                centred(c, VIA1, x, r.y, VIA)
                self.vias.append((x, r.y))
            centred(c, VIA2, x, ty, VIA)
            self.vias.append((x, ty))
            used[(ch, r.net)].append(x)
            tied.add(r.ring)
        missing = set(range(self.rings)) - tied
        if missing:
            raise SystemExit(f"layout: tie rings {sorted(missing)} reach no track of their net")

        # tracks, and the spine that joins a net's tracks in several channels
        for ch, tracks in enumerate(self.tracks):
            for net, (ty, w) in tracks.items():
                # an inner net spans its own risers only, to keep it off its neighbours
                if net in ports or net in self.spine or (ch, net) not in used:
                    x0 = self._left(net) - 0.15
                else:
                    x0 = min(used[(ch, net)]) - 0.2
                x1 = max(used.get((ch, net), []) + [x0 + 1.0]) + 0.2
                rect(c, METAL3, x0, ty - w / 2, x1, ty + w / 2)
                if (ch, net) not in used:
                    print(f"layout: note: net {net} has a track in channel {ch} and no riser")
        for k, net in enumerate(self.spine):
            levels = [t[net][0] for t in self.tracks if net in t]
            if star and net in star[1]:
                levels.append(next(t[star[0]][0] for t in self.tracks if star[0] in t))
            x = k * SPINE_PITCH + 0.5
            if len(levels) > 1:
                rect(c, METAL4, x - 0.15, min(levels) - 0.15, x + 0.15, max(levels) + 0.15)
                for level in levels:
                    centred(c, VIA3, x, level, VIA)

    def _left(self, net):
        """x where a net's tracks begin: its spine line, or the block's edge"""
        return self.spine.index(net) * SPINE_PITCH + 0.5 if net in self.spine else 0.5

    def _free(self, box, net):
        for other, other_net in self.metal2:
            if other_net != net and (
                    box[0] < other[2] + METAL2_SPACE and other[0] < box[2] + METAL2_SPACE
                    and box[1] < other[3] + METAL2_SPACE and other[1] < box[3] + METAL2_SPACE):
                return False
        return True

    def _via_free(self, x, y):
        """Vias of one net may coincide but never overlap in part (Vn.a), nor stand closer than Vn.b."""
        return all(abs(x - a) >= VIA_PITCH or abs(y - b) >= VIA_PITCH or (x, y) == (a, b) for a, b in self.vias)

    def label(self, ports):
        for net in ports:
            level = next((t[net] for t in self.tracks if net in t), None)
            if level is None:
                raise SystemExit(f"layout: port {net} is on no track")
            ty, w = level
            x = self._left(net)
            rect(self.cell, METAL3_PIN, x - 0.15, ty - w / 2, x + 0.65, ty + w / 2)
            self.cell.add(gdstk.Label(net, (snap(x + 0.25), ty), layer=METAL3_TEXT[0], texttype=METAL3_TEXT[1]))

    def write(self):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.cell, *self.cell.dependencies(True))
        path = BUILD / f"{self.name}.gds"
        library.write_gds(str(path))
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        print(f"layout: {path.relative_to(ROOT)}  {x1 - x0:.2f} x {y1 - y0:.2f} um = {(x1 - x0) * (y1 - y0):.0f} um2")
        return path


# SB_BRIDGE
def sb_bridge(kit):
    block = Block("sb_bridge")
    n, p = "sg13_hv_nmos", "sg13_hv_pmos"

    # switches and the V_LO follower: gates and drains up, sources down
    block.row([
        [mos(kit, "vs1", n, "VLO", "VBN", "VSS", 4, 4, 1, drain_side=-1),
         mos(kit, "vs2", n, "VLO", "VBN", "VSS", 4, 4, 1, drain_side=-1),
         mos(kit, "fol", n, "AVDD", "VLG", "VLO", 4, 0.5, 25),
         mos(kit, "avl", n, "ELA", "AVL", "VLO", 4, 0.5, 3),
         mos(kit, "alo", n, "ELA", "ALG", "VSS", 4, 0.5, 4),
         mos(kit, "adac", n, "ELA", "ADAC", "D", 4, 0.5, 3),
         mos(kit, "rdac", n, "ELR", "RDAC", "D", 4, 0.5, 3),
         mos(kit, "rlo", n, "ELR", "RLG", "VSS", 4, 0.5, 16),
         mos(kit, "inn", n, "RLOD", "RLO", "VSS", 1, 0.5, 1),
         mos(kit, "cld", n, "VSS", "RLON", "VSS", 4, 4, 3, drain_side=-1),
         mos(kit, "tgn", n, "ALM", "RLON", "ALO", 1, 0.5, 1, source_side=+1, reach=1.2),
         mos(kit, "noa", n, "LOFF", "ALG", "VSS", 1, 0.5, 1),
         mos(kit, "nor", n, "LOFF", "RLG", "VSS", 1, 0.5, 1)],
    ], flip=False)

    # HI switches with their slow gates, and DUMP, mirrored about DUMP: gates and drains down
    block.row([
        [rhigh(kit, "rah", "AHI_B", "AHG", SEGMENTS, LENGTH)],
        [mos(kit, "nah", n, "AHI_B", "LOFF", "AHG", 1, 0.5, 1, source_side=+1, reach=1.2)],
        [mos(kit, "ahi", p, "ELA", "AHG", "AVDD", 4, 0.5, 5),
         mos(kit, "dump", p, "D", "DUMP_B", "AVDD", 2, 1, 1),
         mos(kit, "rhi", p, "ELR", "RHG", "AVDD", 4, 0.5, 5)],
        [mos(kit, "nrh", n, "RHI_B", "LOFF", "RHG", 1, 0.5, 1, source_side=+1, reach=1.2)],
        [rhigh(kit, "rrh", "RHI_B", "RHG", SEGMENTS, LENGTH)],
        [rhigh(kit, "ral", "ALM", "ALG", 2, 7.5)],          # A_LO's gate with R_LO open, 15 um
        [rhigh(kit, "ras", "ALO", "ALG", SEGMENTS, LENGTH)],  # A_LO's gate with R_LO closed, 110 um
        [rhigh(kit, "rld", "RLON", "RLOD", SEGMENTS, LENGTH)],  # RLON's slow fall, 110 um
        [mos(kit, "inp", p, "RLON", "RLO", "AVDD", 4, 0.5, 1),
         mos(kit, "tgp", p, "ALM", "RLO", "ALO", 1, 0.5, 1, source_side=+1, reach=1.2),
         mos(kit, "poa", p, "LOFM", "ALG", "AVDD", 1, 0.5, 1),
         mos(kit, "por", p, "LOFF", "RLG", "LOFM", 1, 0.5, 1, source_side=+1, reach=1.2),
         mos(kit, "kah", p, "AHG", "LOFF", "AVDD", 1, 1, 1),
         mos(kit, "krh", p, "RHG", "LOFF", "AVDD", 1, 1, 1)],
        [rhigh(kit, "rrl", "RLO", "RLG", 2, 1.5)],          # R_LO's gate, 3 um
    ], flip=True)

    ports = ["ELA", "ELR", "D", "VLG", "VLO", "VBN", "AHI_B", "ALO", "AVL", "ADAC",
             "RHI_B", "RLO", "RDAC", "DUMP_B", "AVDD", "VSS"]
    block.build(
        [["VSS", "VLO", "D"],
         ["VBN", "VLG", "AVL", "ALO", "ALG", "ALM", "ADAC", "RDAC", "RLO", "RLON", "RLOD", "AVDD", "ELA", "ELR", "D", "DUMP_B",
          "AHI_B", "AHG", "RHG", "RHI_B", "LOFF", "LOFM", "RLG"],
         ["AVDD", "VSS"]],
        ring_nets={"ptap": "VSS", "ntap": "AVDD"}, ports=ports, wide={"AVDD", "VSS"})
    block.label(ports)
    return block


SEGMENTS, LENGTH = 8, 13.75     # rhigh: 110 um of 0.5 um in all


# SB_DAC
# One quarter of the 4 x 16 unit array, rows from the outside in and columns from the edge to the
# centre. The other quarters are its mirror images, so every group's centroid is the array's centre
# except the 1-unit group's, which shares the innermost orbit with group 1 and a spare dummy.
QUARTER = ["5453545 2",
           "4535455 *"]


def dac_groups():
    """The group of each place in the 4 x 16 array (-1 a dummy), rows from the bottom."""
    quarter = [[c for c in row if c != " "] for row in QUARTER]
    array = [[None] * 16 for _ in range(4)]
    for r in range(4):
        for c in range(16):
            mark = quarter[min(r, 3 - r)][min(c, 15 - c)]
            array[r][c] = int(mark) if mark != "*" else None
    # innermost orbit: group 1 on one diagonal, group 0 and the spare on the other
    array[1][7], array[2][8], array[1][8], array[2][7] = 1, 1, 0, -1
    return array


def sb_dac(kit):
    block = Block("sb_dac")
    n, p = "sg13_hv_nmos", "sg13_hv_pmos"

    # unit array with a ring of dummies; odd rows turned, so that neighbouring rows' drains
    # and sources leave at opposite ends of their cells
    array = dac_groups()
    count = [0] * 6
    for r in range(6):
        row = []
        for c in range(18):
            group = array[r - 1][c - 1] if 0 < r < 5 and 0 < c < 17 else -1
            if group < 0:
                row.append(mos(kit, f"dummy{r}_{c}", n, "VSS", "VSS", "VSS", 4, 4, 1))
            else:
                row.append(mos(kit, f"u{group}_{count[group]}", n, f"X{group}", "VBN", f"S{group}", 4, 4, 1))
                count[group] += 1
        block.row([row], flip=r % 2 == 1, turn=r % 2 == 1, walls=False)
    assert count == [1, 2, 4, 8, 16, 32], count

    # group cascodes, 16u/1u per unit
    block.row([[mos(kit, f"c{g}", n, "Y", f"G{g}", f"X{g}", 16, 1, 2 ** g) for g in (5, 4, 3, 2, 1, 0)]],
              flip=False)

    # output cascode and VG2 bias: gates down
    xk = mos(kit, "k", n, "D", "VG2", "Y", 16, 1, 16)
    xkr = mos(kit, "kr", n, "VG2", "VG2", "YR", 4, 1, 1)
    for d in (xk, xkr):
        d.well, d.isolated = "Y", True
    block.row([
        [rhigh(kit, "rd", "YR", "VSS", 32, 22.625, pcell="rppd")],     # R_D: 724 um of 0.5 um
        [xk, xkr],
        [mos(kit, "gu", n, "XG", "VBN", "VSS", 4, 4, 1),
         mos(kit, "gc", n, "PG", "VCN", "XG", 16, 1, 1),
         mos(kit, "ep", n, "VCN", "EN", "VCNE", 1, 0.5, 1),
         mos(kit, "en", n, "VCNE", "ENB", "VSS", 1, 0.5, 1)],
        [mos(kit, "gp", p, "PG", "PG", "AVDD", 4, 8, 1),
         mos(kit, "gm", p, "VG2", "PG", "AVDD", 4, 8, 1)],
    ], flip=True)

    # CODE inverters and cascode-gate selects: gates up
    ipmos = [mos(kit, f"i{g}p", p, f"C{g}B", f"C{g}", "DVDD", 1, 0.5, 1) for g in range(6)]
    spmos = [mos(kit, f"s{g}p", p, f"G{g}", f"C{g}B", "VCNE", 1, 0.5, 1) for g in range(6)]
    for d in ipmos:
        d.well = "DVDD"
    for d in spmos:
        d.well = "VCNE"
    block.row([
        [mos(kit, f"i{g}n", n, f"C{g}B", f"C{g}", "VSS", 0.5, 0.5, 1) for g in range(6)],
        ipmos,
        [mos(kit, f"s{g}n", n, f"G{g}", f"C{g}B", "VSS", 1, 0.5, 1) for g in range(6)],
        spmos,
        [mos(kit, f"s{g}d", n, f"G{g}", "ENB", "VSS", 0.5, 0.5, 1) for g in range(6)],
    ], flip=False)

    ports = ["D", "VBN", "VCN", "EN", "ENB", "C0", "C1", "C2", "C3", "C4", "C5", "DVDD", "AVDD", "VSS", "Y"]
    straps = [f"S{g}" for g in range(6)]
    rings = {"ptap": "VSS", "ntap": "AVDD"}
    order = ["VSS", *straps, "VBN", *[f"X{g}" for g in range(6)], "Y", *[f"G{g}" for g in range(6)]]
    block.build(block.channel_nets(rings, order), ring_nets=rings, ports=ports,
                wide={"AVDD", "VSS"}, star=("VSS", straps))
    block.label(ports)
    return block


BLOCKS = {"sb_bridge": sb_bridge, "sb_dac": sb_dac}


def main(names):
    BUILD.mkdir(parents=True, exist_ok=True)
    kit = Kit()
    for name in names or BLOCKS:
        if name not in BLOCKS:
            raise SystemExit(f"layout: no block {name}; drawn: {', '.join(BLOCKS)}")
        BLOCKS[name](kit).write()


if __name__ == "__main__":
    main(sys.argv[1:])
