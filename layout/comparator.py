"""Comparator layout: two device rows, a row of MIM capacitors and the gain resistor."""
from collections import defaultdict

import gdstk

from layout import kit

GRID = 0.005
THICK_OXIDE = (44, 0)

# wiring pitch and the gaps around the rows
TRACK_PITCH = 0.48
TRUNK_PITCH = 0.5
DEVICE_GAP = 1.0
WELL_GAP = 3.5
CAP_GAP = 2.5

PORTS = ["vdda", "vddd", "vss", "pd", "aout", "ramp", "az", "comp", "ibias"]


def snap(value):
    return round(value / GRID) * GRID


class Layout:
    def __init__(self):
        self.cell = gdstk.Cell("comparator")
        self.stubs = []

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                                      layer=layer[0], datatype=layer[1]))

    def box(self, layer, x, y, half_x, half_y):
        self.rect(layer, x - half_x, y - half_y, x + half_x, y + half_y)

    def place(self, device, x, y):
        self.cell.add(gdstk.Reference(device, (snap(x), snap(y))))

    # vias, each with its own landing pads
    def via1(self, x, y):
        self.box(kit.VIA1, x, y, 0.095, 0.095)
        self.box(kit.METAL1, x, y, 0.105, 0.145)
        self.box(kit.METAL2, x, y, 0.1, 0.145)

    def via2(self, x, y):
        self.box(kit.VIA2, x, y, 0.095, 0.095)
        self.box(kit.METAL2, x, y, 0.1, 0.145)
        self.box(kit.METAL3, x, y, 0.145, 0.1)

    def via3(self, x, y):
        self.box(kit.VIA3, x, y, 0.095, 0.095)
        self.box(kit.METAL3, x, y, 0.145, 0.1)
        self.box(kit.METAL4, x, y, 0.1, 0.145)

    def via4(self, x, y):
        self.box(kit.VIA4, x, y, 0.095, 0.095)
        self.box(kit.METAL4, x, y, 0.1, 0.145)
        self.box(kit.METAL5, x, y, 0.145, 0.1)

    def vertical(self, layer, x, y0, y1):
        low, high = min(y0, y1), max(y0, y1)
        self.rect(layer, x - 0.1, low - 0.145, x + 0.1, high + 0.145)

    def horizontal(self, layer, y, x0, x1):
        low, high = min(x0, x1), max(x0, x1)
        self.rect(layer, low - 0.2, y - 0.1, high + 0.2, y + 0.1)


def bbox(polygons):
    (x0, y0), (x1, y1) = polygons[0].bounding_box()
    for polygon in polygons[1:]:
        (a, b), (c, d) = polygon.bounding_box()
        x0, y0, x1, y1 = min(x0, a), min(y0, b), max(x1, c), max(y1, d)
    return x0, y0, x1, y1


def on_layer(cell, layer):
    return [p for p in cell.polygons if (p.layer, p.datatype) == layer]


class Item:
    """A device placed in a row: its cell, footprint and pins relative to the row base."""

    def __init__(self, cell, left, right, height, well=None):
        self.cell = cell
        self.x = 0.0
        self.left = left
        self.right = right
        self.height = height
        self.well = well
        self.pins = []
        self.shapes = []
        self.tag = None

    @property
    def width(self):
        return self.right - self.left


def mos(kind, w, l, ng, strips, gates, well=None):
    """A kit MOS with a gate contact above each run of fingers on one net."""
    cell = kit.pcell(kind, w=f"{w}u", l=f"{l}u", ng=str(ng))
    activ = max(on_layer(cell, kit.ACTIV), key=lambda p: p.area())
    x0, y0, x1, top = bbox([activ])
    fingers = sorted((bbox([p]) for p in on_layer(cell, kit.GATPOLY)), key=lambda b: b[0])
    columns = sorted(bbox([p]) for p in on_layer(cell, kit.METAL1)
                     if p.bounding_box()[1][1] - p.bounding_box()[0][1] > top - 0.01)
    assert len(fingers) == len(gates) and len(columns) == len(strips), (kind, w, ng)
    item = Item(cell, x0, x1, top + 0.52, well)

    for net, column in zip(strips, columns):
        item.pins.append((net, (column[0] + column[2]) / 2, top - 0.145))

    # one poly bar for each run of fingers on the same net
    runs = []
    for net, finger in zip(gates, fingers):
        if runs and runs[-1][0] == net:
            runs[-1][2] = finger[2]
        else:
            runs.append([net, finger[0], finger[2]])
    for net, left, right in runs:
        centre = left + (fingers[0][2] - fingers[0][0]) / 2
        item.shapes.append((kit.GATPOLY, left, top + 0.18, right, top + 0.52))
        item.shapes.append((kit.CONT, centre - 0.08, top + 0.27, centre + 0.08, top + 0.43))
        item.shapes.append((kit.METAL1, centre - 0.21, top + 0.22, centre + 0.21, top + 0.48))
        item.pins.append((net, centre, top + 0.35))
    return item


def tap(kind, net, well=None, length=1.0):
    cell = kit.pcell(kind, w="1u", l=f"{length}u")
    item = Item(cell, 0.0, 1.0, length, well)
    item.pins.append((net, 0.5, length - 0.5))
    return item


def nmos(w, l, strips, gates, ng=1):
    return mos("nmosHV", w, l, ng, strips, gates)


def pmos(w, l, strips, gates, well, ng=1):
    return mos("pmosHV", w, l, ng, strips, gates, well)


def tagged(item, tag):
    item.tag = tag
    return item


def row_nmos():
    vss = "vss"
    return [
        tap("ptap1", vss),
        nmos(2, 2, ["ibias", vss], ["ibias"]),            # XMbias
        nmos(2, 2, ["ptail", vss], ["ibias"]),            # XMbn
        nmos(2, 2, ["out2", vss], ["ibias"]),             # XMsrc
        tap("ptap1", vss),
        nmos(0.5, 0.45, ["ibias", vss], ["pd"]),          # XMboff
        nmos(0.5, 0.45, ["azb", vss], ["az"]),            # XMazn
        nmos(0.5, 0.45, ["pdb", vss], ["pd"]),            # XMpdn
        nmos(1, 0.45, ["gate2", "out2"], ["az"]),         # XMsz2
        nmos(0.5, 0.45, ["gate2", "gate2"], ["azb"]),     # XMsd2
        tap("ptap1", vss),
        tagged(nmos(0.5, 0.45, ["ramp_in", "mirror"], ["az"]), "szr"),   # XMszr
        # loads, ABBA: XMldr (drain mirror) outside, XMlda (drain out1) inside
        tagged(nmos(24, 2, [vss, "mirror", vss, "out1", vss, "out1", vss, "mirror", vss],
                    ["mirror"] * 8, ng=8), "loads"),
        nmos(0.5, 0.45, ["aout_in", "out1"], ["az"]),     # XMsza
        tap("ptap1", vss),
        nmos(0.5, 0.45, ["sq1", vss], ["out2"]),          # XMi1n
        nmos(0.5, 0.45, ["sq2", vss], ["sq1"]),           # XMi2n
        nmos(1, 0.45, ["comp", vss], ["sq2"]),            # XMnon1
        nmos(1, 0.45, ["comp", vss], ["pd"]),             # XMnon2
        tap("ptap1", vss),
    ]


def row_pmos():
    a, t, d = "vdda", "tail", "vddd"
    ramp_in, aout_in = "ramp_in", "aout_in"
    return [
        tap("ntap1", a, a, 2.0),
        pmos(32, 2, [a, t] * 4 + [a], ["ptail"] * 8, a, ng=8),         # XMtail
        pmos(8, 2, [a, "ptail", a], ["ptail"] * 2, a, ng=2),          # XMbp
        pmos(0.5, 0.45, ["ptail", a], ["pdb"], a),                    # XMbpoff
        pmos(1, 0.45, ["azb", a], ["az"], a),                         # XMazp
        pmos(1, 0.45, ["pdb", a], ["pd"], a),                         # XMpdp
        tap("ntap1", a, a, 2.0),
        tap("ntap1", t, t, 2.0),
        # input pair, ABBA: XMinr (drain mirror) outside, XMina (drain out1) inside
        tagged(pmos(32, 0.5, [t, "mirror", t, "out1", t, "out1", t, "mirror", t],
                    [ramp_in] * 2 + [aout_in] * 4 + [ramp_in] * 2, t, ng=8), "pair"),
        tap("ntap1", t, t, 2.0),
        tap("ntap1", d, d, 2.0),
        pmos(8, 0.5, ["out2", d], ["gate2"], d),                      # XMcs
        pmos(0.5, 0.45, ["gate2", d], ["pdb"], d),                    # XMgoff
        pmos(0.5, 0.45, ["out2", d], ["pdb"], d),                     # XMooff
        pmos(1, 0.45, ["sq1", d], ["out2"], d),                       # XMi1p
        pmos(1, 0.45, ["sq2", d], ["sq1"], d),                        # XMi2p
        pmos(4, 0.45, ["norm", d], ["pd"], d),                        # XMnop1
        pmos(4, 0.45, ["comp", "norm"], ["sq2"], d),                  # XMnop2
        tap("ntap1", d, d, 2.0),
    ]


def arrange(items, lefts=None):
    """Set each item's x, with a wider gap where the well changes; `lefts` pins a tagged item."""
    x = 0.0
    previous = None
    for item in items:
        if previous is not None:
            x += WELL_GAP if item.well != previous.well else DEVICE_GAP
        if lefts and item.tag in lefts:
            x = max(x, lefts[item.tag])
        item.x = x - item.left
        x += item.width
        previous = item
    return x


def pack(intervals):
    """Left-edge track assignment, giving each net its track and the number of tracks."""
    ends = []
    tracks = {}
    for net, (left, right) in sorted(intervals.items(), key=lambda kv: (kv[1][0], kv[0])):
        for index, end in enumerate(ends):
            if left > end + 0.8:
                ends[index] = right
                tracks[net] = index
                break
        else:
            tracks[net] = len(ends)
            ends.append(right)
    return tracks, len(ends)


def draw():
    layout = Layout()
    rows = [row_nmos(), row_pmos()]
    arrange(rows[1])
    pair = next(item for item in rows[1] if item.tag == "pair")
    axis = pair.x + (pair.left + pair.right) / 2

    # loads and the first-stage switches centred under the pair
    loads = next(item for item in rows[0] if item.tag == "loads")
    switch = next(item for item in rows[0] if item.tag == "szr")
    arrange(rows[0], {"szr": axis - loads.width / 2 - DEVICE_GAP - switch.width})

    # input capacitors either side of the pair's axis, the others to their left
    caps = [("XCband", 12.0, "out1", "vss"), ("XCcouple", 4.5, "gate2", "out1"),
            ("XCramp", 7.75, "ramp_in", "ramp"), ("XCaout", 7.75, "aout_in", "aout")]
    cap_x = [0.6, 0.6 + 12.0 + CAP_GAP, axis - CAP_GAP / 2 - 7.75, axis + CAP_GAP / 2]
    assert cap_x[1] + 4.5 + CAP_GAP <= cap_x[2]
    x = cap_x[3] + 7.75 + CAP_GAP
    resistor = kit.pcell("rhigh", w="0.5u", l="14.365u", b="15", ps="0.18u")
    resistor_pads = sorted(bbox([p]) for p in on_layer(resistor, kit.METAL1))
    resistor_pins = [("mirror", resistor_pads[0]), ("out1", resistor_pads[-1])]

    # The resistor's stubs come down into the PMOS row's channel from above, so
    # it is slid right until they clear every stub coming up from that row.
    below = [item.x + px for item in rows[1] for _, px, _ in item.pins]
    resistor_x = x + 0.2
    while any(abs(resistor_x + (pad[0] + pad[2]) / 2 - other) < 0.45
              for _, pad in resistor_pins for other in below):
        resistor_x += 0.05

    # fixed trunks at the capacitor plates
    trunks = defaultdict(list)
    for (_, size, top_net, bottom_net), left in zip(caps, cap_x):
        trunks[bottom_net].append(left - 0.3)
        trunks[top_net].append(left + size / 2)

    # pins by channel, each channel lying above its own row
    pins = defaultdict(lambda: defaultdict(list))
    for channel, row in enumerate(rows):
        for item in row:
            for net, px, _ in item.pins:
                pins[net][channel].append(item.x + px)
    for net, pad in resistor_pins:
        pins[net][1].append(resistor_x + (pad[0] + pad[2]) / 2)

    # free trunks for ports and for nets on both channels
    taken = [x for xs in trunks.values() for x in xs]
    for net in sorted(pins):
        if trunks[net] or (net not in PORTS and len(pins[net]) < 2):
            continue
        xs = [x for channel in pins[net].values() for x in channel]
        want = round(sum(xs) / len(xs) / TRUNK_PITCH) * TRUNK_PITCH
        for step in range(400):
            for spot in (want + step * TRUNK_PITCH, want - step * TRUNK_PITCH):
                if spot > 0 and all(abs(spot - other) >= TRUNK_PITCH - 1e-6 for other in taken):
                    break
            else:
                continue
            break
        trunks[net].append(snap(spot))
        taken.append(snap(spot))

    # tracks
    channels = []
    for channel in range(2):
        intervals = {}
        for net in pins:
            if channel in pins[net]:
                xs = pins[net][channel] + trunks.get(net, [])
                intervals[net] = (min(xs), max(xs))
        channels.append(pack(intervals))

    # vertical plan
    base = [0.0]
    row_top = [max(item.height for item in rows[0])]
    channel_bottom = [row_top[0] + 0.9]
    channel_top = [channel_bottom[0] + channels[0][1] * TRACK_PITCH]
    base.append(channel_top[0] + 1.2)
    row_top.append(base[1] + max(item.height for item in rows[1]))
    channel_bottom.append(row_top[1] + 0.9)
    channel_top.append(channel_bottom[1] + channels[1][1] * TRACK_PITCH)
    cap_y = channel_top[1] + 2.2
    bottom = -1.5

    def track_y(channel, net):
        return channel_bottom[channel] + 0.24 + channels[channel][0][net] * TRACK_PITCH

    # devices
    for row, y in zip(rows, base):
        for item in row:
            layout.place(item.cell, item.x, y)
            for layer, x0, y0, x1, y1 in item.shapes:
                layout.rect(layer, item.x + x0, y + y0, item.x + x1, y + y1)
    layout.place(resistor, resistor_x, cap_y + 0.6)

    # wells and thick oxide
    for row, y in zip(rows, base):
        groups = defaultdict(list)
        for item in row:
            groups[item.well].append(item)
        for well, items in groups.items():
            if well is None:
                continue
            left = min(i.x + i.left for i in items) - 0.62
            right = max(i.x + i.right for i in items) + 0.62
            top = y + max(i.height for i in items) + 0.62
            layout.rect(kit.NWELL, left, y - 0.62, right, top)
        left = min(i.x + i.left for i in row) - 1.0
        right = max(i.x + i.right for i in row) + 1.0
        layout.rect(THICK_OXIDE, left, y - 1.0, right, y + max(i.height for i in row) + 1.0)

    # stubs from every pin to its net's track
    for channel, (row, y) in enumerate(zip(rows, base)):
        for item in row:
            for net, px, py in item.pins:
                x = item.x + px
                layout.via1(x, y + py)
                layout.vertical(kit.METAL2, x, y + py, track_y(channel, net))
                layout.via2(x, track_y(channel, net))
                layout.stubs.append((x, y + py, track_y(channel, net)))
    for net, pad in resistor_pins:
        x = resistor_x + (pad[0] + pad[2]) / 2
        y = cap_y + 0.6 + (pad[1] + pad[3]) / 2
        layout.via1(x, y)
        layout.vertical(kit.METAL2, x, y, track_y(1, net))
        layout.via2(x, track_y(1, net))
        layout.stubs.append((x, y, track_y(1, net)))

    # tracks, trunks and their vias
    for channel in range(2):
        for net in channels[channel][0]:
            xs = pins[net][channel] + trunks.get(net, [])
            layout.horizontal(kit.METAL3, track_y(channel, net), min(xs), max(xs))
    trunk_top = {}
    for (_, size, top_net, bottom_net), left in zip(caps, cap_x):
        trunk_top[(bottom_net, left - 0.3)] = cap_y + 1.0
        trunk_top[(top_net, left + size / 2)] = cap_y - 1.4
    for net, xs in trunks.items():
        ys = [track_y(c, net) for c in pins[net]]
        for x in xs:
            high = trunk_top.get((net, x), max(ys) if ys else None)
            low = bottom if net in PORTS else min(ys)
            layout.vertical(kit.METAL4, x, low, high)
            for y in ys:
                layout.via3(x, y)

    # capacitors, each top plate brought out through TopMetal1 to a Metal5 island
    for (_, size, _, _), left in zip(caps, cap_x):
        layout.place(kit.pcell("cmim", w=f"{size}u", l=f"{size}u"), left, cap_y)
        layout.via4(left - 0.3, cap_y + 1.0)
        centre = left + size / 2
        island = cap_y - 1.4
        layout.box(kit.METAL5, centre, island, 0.5, 0.5)
        layout.box(kit.TOPVIA1, centre, island, 0.21, 0.21)
        layout.rect(kit.TOPMETAL1, centre - 0.82, island - 0.65, centre + 0.82, cap_y + 1.0)
        layout.via4(centre, island)

    # ports on the trunk ends at the bottom edge
    for net in PORTS:
        x = trunks[net][0]
        layout.box(kit.METAL4_PIN, x, bottom + 0.1, 0.1, 0.245)
        layout.cell.add(gdstk.Label(net, (snap(x), snap(bottom + 0.1)), layer=kit.METAL4_PIN[0],
                                    texttype=kit.METAL4_PIN[1]))

    check(layout, trunks)
    return layout.cell


def check(layout, trunks):
    """Stop on two Metal2 stubs or two Metal4 trunks closer than the metal space."""
    stubs = sorted(layout.stubs)
    for index, (x, y0, y1) in enumerate(stubs):
        for other in stubs[index + 1:]:
            if other[0] - x >= 0.41:
                break
            low, high = sorted((y0, y1))
            olow, ohigh = sorted(other[1:])
            if low - 0.5 < ohigh and olow < high + 0.5:
                raise RuntimeError(f"Metal2 stubs at x {x:.3f} and {other[0]:.3f} collide")
    xs = sorted(x for values in trunks.values() for x in values)
    for a, b in zip(xs, xs[1:]):
        if b - a < 0.41:
            raise RuntimeError(f"Metal4 trunks at x {a:.3f} and {b:.3f} collide")
