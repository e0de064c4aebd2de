"""Column amplifier: the Cin/Cf array in its dummy ring, the amplifier rows below it."""
import gdstk

from layout import kit

GRID = 0.005
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)
THICKOX = (44, 0)
PIN_LAYERS = {kit.METAL1: kit.METAL1_PIN, kit.METAL2: kit.METAL2_PIN, kit.METAL3: kit.METAL3_PIN}

# capacitor array
UNIT = 5.75
PITCH = 8.35           # Metal5 plates 6.95 um, 0.3 um space, 0.8 um vss shield, 0.3 um space
SHIELD = 0.8           # Metal5 vss mesh between every two plates: plate-to-plate coupling at a
                       # 0.25 um gap was about 2 fF an edge, and a top12 plate beside col joined Cin
BAND = 3.0             # Metal5 vss band around the ring
COLUMNS, ROWS = 9, 7   # ring included

# routing
WIRE = 0.3             # Metal2 tracks and Metal3 columns
TRACK = 0.8
SPACE = 0.6            # least centre distance of two Metal3 columns
APART = 3.0            # centre distance of a Cf1 column from a parked group's column

# At x16 top3 and top12 are parked on vin, so whatever couples them (or vin) to
# top1 or aout adds to Cf1, one unit of 51 fF: 0.5 fF is 1 % of the x16 gain.
# The amp_rst edge lands on the same 51 fF, after the comparator's auto-zero
# has nearly begun: 1 fF from amp_rst moves aout by about 60 mV at x16.
# Columns of the two sides keep APART, and channel tracks of the two sides
# have other nets between them.
CF1_SIDE = {"top1", "aout", "amp_rst", "rst_b"}
PARKED_SIDE = {"top3", "top12", "vin"}


# phold is held on XCH while the amplifier converts, and the amp_rst edge that
# starts the hold reaches it through XMHS and XMHD, which cancel. Wiring of
# amp_rst or rst_b beside phold upsets that: 1.4 fF left phold 5.5 mV low,
# which the loop corrects with vin, and aout stood 150 mV high at x16.
HOLD_SIDE = {"phold"}
EDGES = {"amp_rst", "rst_b"}


def spacing(a, b):
    if (a in CF1_SIDE and b in PARKED_SIDE) or (b in CF1_SIDE and a in PARKED_SIDE):
        return APART
    if (a in EDGES and b in HOLD_SIDE) or (b in EDGES and a in HOLD_SIDE):
        return APART
    return SPACE


def snap(value):
    return round(value / GRID) * GRID


class Canvas:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.cuts = {}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def place(self, cell, x, y):
        self.cell.add(gdstk.Reference(cell, (snap(x), snap(y))))

    def cut(self, layer, x, y):
        # Two cuts that nearly coincide would merge into one of the wrong size, so the second is left out.
        x, y = snap(x), snap(y)
        placed = self.cuts.setdefault(layer, [])
        if any(abs(x - a) < 0.45 and abs(y - b) < 0.45 for a, b in placed):
            return
        placed.append((x, y))
        self.square(layer, x, y, 0.19)

    def via1(self, x, y):
        self.cut(kit.VIA1, x, y)
        self.square(kit.METAL1, x, y, 0.29)
        self.square(kit.METAL2, x, y, 0.3)

    def via2(self, x, y):
        self.cut(kit.VIA2, x, y)
        self.square(kit.METAL2, x, y, 0.3)
        self.square(kit.METAL3, x, y, 0.3)

    def via3(self, x, y):
        self.cut(kit.VIA3, x, y)
        self.square(kit.METAL3, x, y, 0.3)
        self.square(kit.METAL4, x, y, 0.5)

    def via4(self, x, y):
        self.cut(kit.VIA4, x, y)
        self.square(kit.METAL4, x, y, 0.5)
        self.square(kit.METAL5, x, y, 0.5)

    def label(self, text, layer, x, y):
        pin = PIN_LAYERS[layer]
        self.square(pin, x, y, 0.2)
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=pin[0], texttype=pin[1]))


class Pin:
    """A Metal2 shape that a Metal3 column may land on anywhere in [x0, x1] at height y."""

    def __init__(self, net, row, x0, x1, y=None, up=True, layer=kit.METAL2):
        self.net, self.row, self.x0, self.x1, self.y, self.up, self.layer = net, row, x0, x1, y, up, layer


class Device:
    """One kit PCell with its sources, drains and gates brought to Metal2 straps."""

    def __init__(self, name, kind, w, l, ng, drain, gate, source, flip=False):
        self.name, self.kind, self.w, self.l, self.ng, self.flip = name, kind, w, l, ng, flip
        self.nets = {"D": drain, "G": gate, "S": source}
        self.cell = kit.pcell(kind, w=f"{w}u", l=f"{l}u", ng=str(ng))
        self.finger = w / ng
        self.stripes = sorted((p.bounding_box()[0][0] + p.bounding_box()[1][0]) / 2 for p in self.cell.polygons
                              if (p.layer, p.datatype) == kit.METAL1)
        self.gates = sorted((p.bounding_box()[0][0], p.bounding_box()[1][0]) for p in self.cell.polygons
                            if (p.layer, p.datatype) == kit.GATPOLY)
        assert len(self.stripes) == ng + 1 and len(self.gates) == ng, name
        self.width = self.stripes[-1] + 0.15

    def draw(self, canvas, row, x, y):
        """Place at active corner (x, y) and return the pins."""
        canvas.place(self.cell, x, y)
        stripes = [x + s for s in self.stripes]
        sources, drains = stripes[0::2], stripes[1::2]
        pins = []
        if self.ng == 1:
            middle = y + self.finger / 2
            reach = (-0.15, 0.55) if self.flip else (-0.55, 0.15)
            for net, stripe in ((self.nets["S"], sources[0]), (self.nets["D"], drains[0])):
                canvas.via1(stripe, middle)
                canvas.box(kit.METAL2, stripe - 0.15, middle + reach[0], stripe + 0.15, middle + reach[1])
                pins.append(Pin(net, row, stripe, stripe, middle, up=self.flip))
        else:
            for net, group, level in ((self.nets["S"], sources, 1 / 3), (self.nets["D"], drains, 2 / 3)):
                height = y + self.finger * level
                for stripe in group:
                    canvas.via1(stripe, height)
                canvas.box(kit.METAL2, group[0] - 0.15, height - 0.15, max(group[-1], group[0] + 0.3) + 0.15, height + 0.15)
                pins.append(Pin(net, row, group[0], group[-1], height, up=False))

        # gate bar above the active area, or below it for a flipped device
        sign = -1 if self.flip else 1
        top = y if self.flip else y + self.finger
        bar = top + sign * 0.45
        left, right = (stripes[0] - 0.75, stripes[-1] + 0.75) if self.ng == 1 else (stripes[0], stripes[-1])
        for g0, g1 in self.gates:
            canvas.box(kit.GATPOLY, x + g0, top, x + g1, top + sign * 0.6)
            canvas.square(kit.CONT, x + (g0 + g1) / 2, bar, 0.16)
        canvas.box(kit.GATPOLY, x + self.gates[0][0], top + sign * 0.3, x + self.gates[-1][1], top + sign * 0.6)
        canvas.box(kit.METAL1, left, top + sign * 0.32, right, top + sign * 0.58)
        if self.ng == 1:
            vias = [left + 0.2, right - 0.2]
        else:
            vias = stripes
        for via in vias:
            canvas.via1(via, bar)
        canvas.box(kit.METAL2, left, bar - 0.15, right, bar + 0.15)
        pins.append(Pin(self.nets["G"], row, left + 0.15, right - 0.15, bar, up=not self.flip))
        return pins


class Tap:
    """A ptap1 or ntap1 strip under a row, with a Metal2 strap over it."""

    def __init__(self, kind, net, length):
        self.kind, self.net, self.length = kind, net, length
        self.thick = 1.0 if kind == "ntap1" else 0.78
        self.cell = kit.pcell(kind, w=f"{length}u", l=f"{self.thick}u")

    def draw(self, canvas, row, x, y):
        canvas.place(self.cell, x, y)
        middle = y + self.thick / 2
        steps = max(2, int(self.length / 2))
        for k in range(steps + 1):
            canvas.via1(x + 0.5 + (self.length - 1.0) * k / steps, middle)
        canvas.box(kit.METAL2, x + 0.35, middle - 0.15, x + self.length - 0.35, middle + 0.15)
        return [Pin(self.net, row, x + 0.5, x + self.length - 0.5, middle, up=False)]


def nmos(name, w, l, drain, gate, source, ng=1, flip=False):
    return Device(name, "nmosHV", w, l, ng, drain, gate, source, flip)


def pmos(name, w, l, drain, gate, source, ng=1):
    return Device(name, "pmosHV", w, l, ng, drain, gate, source)


# rows from the array down
ROW_A = [
    nmos("XRN", 0.5, 0.45, "aout", "amp_rst", "vin", flip=True),   # gate bar below, so vin leaves upwards without crossing amp_rst
    nmos("XP3N", 0.5, 0.45, "vin", "g16", "top3"),
    nmos("XP12N", 0.5, 0.45, "vin", "en12_b", "top12"),
    nmos("XM1", 40, 4, "x", "vin", "vss", ng=8),
    nmos("XS1N", 1, 0.45, "aout", "vdda", "top1"),
    nmos("XS3N", 2, 0.45, "aout", "en3", "top3"),
    nmos("XS12N", 4, 0.45, "aout", "en12", "top12"),
]
ROW_B = [
    nmos("XM2", 120, 1.2, "aout", "vcasn", "x", ng=12),
    nmos("XMBD", 4, 2, "ibias", "ibias", "vss"),
    nmos("XMBM", 4, 2, "pbias", "ibias", "vss"),
    nmos("XMBOFF", 0.5, 0.45, "ibias", "pd", "vss"),
    nmos("XMPDN", 0.5, 0.45, "pd_b", "pd", "vss"),
    nmos("XMRSN", 0.5, 0.45, "rst_b", "amp_rst", "vss"),
    nmos("XMG3N", 0.5, 0.45, "en3", "g16", "vss"),
    nmos("XMG12N1", 0.5, 0.45, "en12", "g4", "vss"),
    nmos("XMG12N2", 0.5, 0.45, "en12", "g16", "vss"),
    nmos("XMB12N", 0.5, 0.45, "en12_b", "en12", "vss"),
]
ROW_C = [
    pmos("XM3", 80, 0.8, "aout", "vcasp", "y", ng=16),
    pmos("XM4", 40, 2, "y", "phold", "vdda", ng=8),
    pmos("XMBP", 10, 2, "pbias", "pbias", "vdda", ng=2),
    pmos("XMPOFF", 0.5, 0.45, "pbias", "pd_b", "vdda"),
    pmos("XMHS", 1, 0.45, "pbias", "rst_b", "phold"),
    pmos("XMHD", 0.5, 0.45, "phold", "amp_rst", "phold"),
]
# The PMOS halves of the feedback switches sit at the right end, under the NMOS
# halves, so that the top nets' trunks stay clear of XM1's gate (vin) and of the
# amplifier's aout straps.
ROW_D = [
    pmos("XMPDP", 1, 0.45, "pd_b", "pd", "vdda"),
    pmos("XMRSP", 1, 0.45, "rst_b", "amp_rst", "vdda"),
    pmos("XMG3P", 1, 0.45, "en3", "g16", "vdda"),
    pmos("XMG12P1", 2, 0.45, "nor_mid", "g4", "vdda"),
    pmos("XMG12P2", 2, 0.45, "en12", "g16", "nor_mid"),
    pmos("XMB12P", 1, 0.45, "en12_b", "en12", "vdda"),
    pmos("XS1P", 1, 0.45, "aout", "vss", "top1"),
    pmos("XS3P", 0.35, 0.45, "aout", "g16", "top3"),
    pmos("XS12P", 0.35, 0.45, "aout", "en12_b", "top12"),
]
GAP = 2.6
WELL_GAP = 6.0         # XM3's own well to the vdda well
PORTS = ["vdda", "vss", "pd", "col", "aout", "amp_rst", "g4", "g16", "ibias", "vcasn", "vcasp"]

# Common-centroid map of the 7 x 5 core, centre (0, 0). Cf1 takes the centre and
# Cf3 a triangle whose centroid is the centre. The mirror of that triangle holds
# dummies on the core's edge, so every other unit pairs with its mirror image.
CF3 = [(3, -1), (-3, -1), (0, 2)]
NOTCHES = [(-x, -y) for x, y in CF3]
# Column 0 holds top1 with col above and below it, so that no line of a parked
# group passes under Cf1 and Cf1's own line passes only under col and a dummy.
CF12_PAIRS = [(1, 0), (1, -1), (1, 1), (2, -2), (2, 0), (2, 2)]


def core_map():
    units = {(0, 0): "top1"}
    units.update({place: "top3" for place in CF3})
    units.update({place: None for place in NOTCHES})
    for x, y in CF12_PAIRS:
        units[(x, y)] = units[(-x, -y)] = "top12"
    for x in range(-3, 4):
        for y in range(-2, 3):
            units.setdefault((x, y), "col")
    counts = {net: sum(1 for value in units.values() if value == net) for net in ("col", "top1", "top3", "top12")}
    assert counts == {"col": 16, "top1": 1, "top3": 3, "top12": 12}, counts
    return units


# Metal4 lines under each core column: (net, offset from the column centre).
# The vin drop runs between columns 0 and 1, so the lines beside it are top nets.
LINE_SLOTS = [-2.4, -1.2, 0.0, 1.2, 2.4]


def column_lines(units, x):
    nets = []
    for y in range(2, -3, -1):
        net = units[(x, y)]
        if net and net not in nets:
            nets.append(net)
    if x == 0:
        # top3's unit at the top of the column reaches down in the gap on the left,
        # under the vss mesh, instead of under Cf1
        order = {"top3": -PITCH / 2, "top1": 0.0, "col": 2.4}
        return [(net, order[net]) for net in nets]
    if x == 1:
        return [(net, {"top12": 0.0, "col": 2.4}[net]) for net in nets]
    return list(zip(nets, LINE_SLOTS[::2]))


class Router:
    """Metal2 tracks in the channels between rows, Metal3 columns between pins and tracks."""

    def __init__(self, canvas):
        self.canvas = canvas
        self.columns = []          # (net, x, y0, y1)
        self.tracks = {}           # (channel, net) -> y
        self.reach = {}            # (channel, net) -> [x0, x1]

    def free(self, net, x, y0, y1, local=False):
        y0, y1 = min(y0, y1), max(y0, y1)
        for other, x2, a, b in self.columns:
            if other == net or not (a < y1 + 0.55 and y0 < b + 0.55):
                continue
            # a switch's own drain and source stay close; APART holds where the two run side by side
            close = SPACE if local or min(b, y1) - max(a, y0) < 3.0 else spacing(net, other)
            if abs(x - x2) < close - 1e-6:
                return False
        return True

    def column(self, net, x, y0, y1, channel=None):
        x = snap(x)
        low, high = min(y0, y1), max(y0, y1)
        if high - low < 0.3:
            high = low + 0.3
        self.columns.append((net, x, low, high))
        self.canvas.box(kit.METAL3, x - WIRE / 2, low - 0.15, x + WIRE / 2, high + 0.15)
        if channel is not None:
            span = self.reach.setdefault((channel, net), [x, x])
            span[0], span[1] = min(span[0], x), max(span[1], x)

    def land(self, net, x, y, channel):
        """A column from a Metal2 pin at (x, y) to the net's track in channel."""
        track = self.tracks[(channel, net)]
        self.canvas.via2(x, y)
        self.canvas.via2(x, track)
        self.column(net, x, y, track, channel)

    def search(self, net, x0, x1, y0, y1, start=None, local=False):
        step = 0.05
        x0, x1 = snap(x0), snap(x1)
        count = int(round((x1 - x0) / step))
        candidates = [snap(x0 + k * step) for k in range(count + 1)]
        if start is not None:
            candidates.sort(key=lambda value: abs(value - start))
        for x in candidates:
            if self.free(net, x, y0, y1, local):
                return x
        return None

    def draw_tracks(self):
        for (channel, net), (x0, x1) in self.reach.items():
            y = self.tracks[(channel, net)]
            self.canvas.box(kit.METAL2, x0 - 0.15, y - WIRE / 2, max(x1, x0 + 0.3) + 0.15, y + WIRE / 2)


def draw():
    canvas = Canvas("colamp")
    rows = [ROW_A, ROW_B, ROW_C, ROW_D]
    kinds = ["n", "n", "p", "p"]

    # device places in x
    places = []
    for row in rows:
        x, spots = 2.0, []
        for device in row:
            spots.append(x)
            x += device.width + (WELL_GAP if device.name == "XM3" else GAP)
        places.append(spots)
    capacitor_x = places[3][-1] + rows[3][-1].width + 4.0

    # pins by row, before heights are known
    nets_by_row = [set() for _ in rows]
    for index, row in enumerate(rows):
        for device in row:
            nets_by_row[index].update(device.nets.values())
        nets_by_row[index].add("vss" if kinds[index] == "n" else "vdda")
    nets_by_row[2].add("y")
    nets_by_row[3].update({"phold", "vdda"})
    array_nets = {"col", "top1", "top3", "top12", "vin", "vss"}

    # channels: channel c lies above row c; the array sits above channel 0
    rows_of = {}
    for net in set().union(*nets_by_row) | array_nets:
        rows_of[net] = sorted({r for r, nets in enumerate(nets_by_row) if net in nets} | ({-1} if net in array_nets else set()))
    load = [0] * (len(rows) + 1)
    channels_of = {}
    for net in sorted(rows_of, key=lambda n: (-len(rows_of[n]), n)):
        chosen = []
        for r in rows_of[net]:
            if any(c in (r, r + 1) for c in chosen):
                continue
            if r == -1:
                choice = 0
            elif r + 1 in rows_of[net]:
                choice = r + 1
            else:
                options = [c for c in (r, r + 1) if not (c == 0 and net == "aout")]
                choice = min(options, key=lambda c: load[c])
            chosen.append(choice)
            load[choice] += 1
        channels_of[net] = sorted(chosen)
    # XMHD's gate leaves upwards, away from its own phold terminals
    channels_of["amp_rst"] = sorted(set(channels_of["amp_rst"]) | {2})

    # track order in each channel, first at the top: the parked side first and the
    # Cf1 side last, with the other nets between them; vin keeps away from col and aout
    first, last = ["top12", "top3", "vin", "phold"], ["col", "vss", "amp_rst", "rst_b", "top1", "aout"]
    channel_nets = [[] for _ in range(len(rows) + 1)]
    for net, chosen in channels_of.items():
        for c in chosen:
            channel_nets[c].append(net)
    for c, nets in enumerate(channel_nets):
        nets.sort(key=lambda n: (0, first.index(n), n) if n in first else (2, last.index(n), n) if n in last else (1, 0, n))

    # heights, bottom up
    router = Router(canvas)
    y = 0.0
    row_base = [0.0] * len(rows)
    channel_top = [0.0] * (len(rows) + 1)
    for c in range(len(rows), -1, -1):
        nets = channel_nets[c]
        y += 0.8
        for k, net in enumerate(reversed(nets)):
            router.tracks[(c, net)] = y + k * TRACK
        y += max(0, len(nets) - 1) * TRACK + 0.8
        channel_top[c] = y
        if c == 0:
            break
        r = c - 1
        tap = 1.0 if kinds[r] == "p" else 0.78
        tallest = max(d.finger for d in rows[r])
        row_base[r] = y + 0.8 + tap + 1.6
        y = row_base[r] + tallest + 0.6 + 0.8
    array_y = y + BAND + 4.3

    # rows
    pins = []
    for r, row in enumerate(rows):
        base = row_base[r]
        for device, x in zip(row, places[r]):
            pins += device.draw(canvas, r, x, base)
        tallest = max(d.finger for d in row)
        left = places[r][0] - 0.8
        right = places[r][-1] + row[-1].width + 0.8
        canvas.box(THICKOX, left, base - 0.7, right, base + tallest + 0.7)
        tap_kind = "ptap1" if kinds[r] == "n" else "ntap1"
        tap_thick = 1.0 if kinds[r] == "p" else 0.78
        tap_y = base - 1.6 - tap_thick
        if r == 2:
            m3 = places[r][0]
            m3_end = m3 + row[0].width
            pins += Tap(tap_kind, "y", round(m3_end - m3 - 1.0, 2)).draw(canvas, r, m3 + 0.5, tap_y)
            canvas.box(kit.NWELL, m3 - 0.8, tap_y - 0.6, m3_end + 0.8, base + row[0].finger + 0.8)
            start = places[r][1]
            length = round(right - 0.8 - start - 1.0, 2)
            pins += Tap(tap_kind, "vdda", length).draw(canvas, r, start + 0.5, tap_y)
            canvas.box(kit.NWELL, start - 0.8, tap_y - 0.6, right, base + tallest + 0.8)
        else:
            start = places[r][0]
            length = round(right - 0.8 - start - 1.0, 2)
            pins += Tap(tap_kind, "vss" if kinds[r] == "n" else "vdda", length).draw(canvas, r, start + 0.5, tap_y)
            if kinds[r] == "p":
                canvas.box(kit.NWELL, left, tap_y - 0.6, right, base + tallest + 0.8)

    # The hold capacitor lies over channels 3 and 4 beside row D, where nothing
    # else uses Metal4 or Metal5. Top plate phold, bottom plate vdda.
    hold = kit.pcell("cmim", w="14u", l="14u")
    hold_x, hold_y = capacitor_x + 0.6, 1.2
    canvas.place(hold, hold_x, hold_y)
    pins += capacitor_pins(canvas, hold_x, hold_y, 14.0)

    # capacitor array
    width = max(places[r][-1] + rows[r][-1].width for r in range(len(rows)))
    array_x = snap(max(BAND + 1.0, (width - COLUMNS * PITCH) / 2))
    pins += draw_array(canvas, array_x, array_y, channel_top[0])

    route(router, pins, channels_of, rows, width)
    router.draw_tracks()

    # port labels on their tracks
    for port in PORTS:
        channel = channels_of[port][0]
        x0, x1 = router.reach[(channel, port)]
        canvas.label(port, kit.METAL2, (x0 + x1) / 2, router.tracks[(channel, port)])
    return canvas.cell


def capacitor_pins(canvas, x, y, size):
    """Bring a MIM's plates down to Metal3 pads at its lower left and right."""
    pins = []
    # bottom plate: Metal5 to Metal4 to Metal3
    for k in range(3):
        canvas.via4(x + 1.0 + 0.6 * k, y + 0.2)
    canvas.box(kit.METAL4, x + 0.75, y - 0.05, x + 2.45, y + 0.45)
    canvas.via3(x + 1.6, y + 0.2)
    pins.append(Pin("vdda", 3, x + 1.6, x + 1.6, y + 0.2, up=True, layer=kit.METAL3))

    # top plate: TopMetal1 out past the right edge, down through its own Metal5 pad
    pad_x, pad_y = x + size + 2.4, y + 1.6
    canvas.box(kit.TOPMETAL1, x + size - 2.0, pad_y - 1.0, pad_x + 1.0, pad_y + 1.0)
    canvas.box(kit.METAL5, pad_x - 0.65, pad_y - 0.65, pad_x + 0.65, pad_y + 0.65)
    canvas.square(kit.TOPVIA1, pad_x, pad_y, 0.42)
    canvas.via4(pad_x, pad_y)
    canvas.via3(pad_x, pad_y)
    pins.append(Pin("phold", 3, pad_x, pad_x, pad_y, up=True, layer=kit.METAL3))
    return pins


def draw_array(canvas, x0, y0, channel_top):
    units = core_map()
    unit = kit.pcell("cmim", w=f"{UNIT}u", l=f"{UNIT}u")
    plate = UNIT + 1.2
    pins = []

    def corner(i, j):
        return x0 + i * PITCH, y0 + j * PITCH

    def centre(i, j):
        cx, cy = corner(i, j)
        return cx + plate / 2, cy + plate / 2

    def dummy(i, j):
        core = (i - 4, j - 3)
        return core not in units or units[core] is None

    for i in range(COLUMNS):
        for j in range(ROWS):
            cx, cy = corner(i, j)
            canvas.place(unit, cx + 0.6, cy + 0.6)

    # dummies: bottom plates joined into one Metal5 ring, top plates tied down at the band
    for i in range(COLUMNS):
        for j in range(ROWS):
            if not dummy(i, j):
                continue
            cx, cy = corner(i, j)
            if i + 1 < COLUMNS and dummy(i + 1, j):
                canvas.box(kit.METAL5, cx + plate - 0.1, cy, cx + PITCH + 0.1, cy + plate)
            if j + 1 < ROWS and dummy(i, j + 1):
                canvas.box(kit.METAL5, cx, cy + plate - 0.1, cx + plate, cy + PITCH + 0.1)
    right, top = x0 + (COLUMNS - 1) * PITCH + plate, y0 + (ROWS - 1) * PITCH + plate
    canvas.box(kit.METAL5, x0 - BAND, y0 - BAND, x0 + 0.1, top + BAND)
    canvas.box(kit.METAL5, right - 0.1, y0 - BAND, right + BAND, top + BAND)
    canvas.box(kit.METAL5, x0 - BAND, y0 - BAND, right + BAND, y0 + 0.1)
    canvas.box(kit.METAL5, x0 - BAND, top - 0.1, right + BAND, top + BAND)
    for i in range(COLUMNS):
        for j in range(ROWS):
            if i in (0, COLUMNS - 1) or j in (0, ROWS - 1):
                mx, my = centre(i, j)
                if i == 0:
                    end = (x0 - BAND / 2, my)
                elif i == COLUMNS - 1:
                    end = (right + BAND / 2, my)
                elif j == 0:
                    end = (mx, y0 - BAND / 2)
                else:
                    end = (mx, top + BAND / 2)
                canvas.box(kit.TOPMETAL1, min(mx, end[0]) - 1.0, min(my, end[1]) - 1.0, max(mx, end[0]) + 1.0, max(my, end[1]) + 1.0)
                canvas.square(kit.TOPVIA1, end[0], end[1], 0.42)
    for x, y in NOTCHES:
        i, j = x + 4, y + 3
        mx, my = centre(i, j)
        ni, nj = (i - 1, j) if x < 0 else (i + 1, j) if x > 0 else (i, j - 1 if y < 0 else j + 1)
        nx, ny = centre(ni, nj)
        canvas.box(kit.TOPMETAL1, min(mx, nx) - 1.0, min(my, ny) - 1.0, max(mx, nx) + 1.0, max(my, ny) + 1.0)
    # vss mesh in every gap between plates, joined to the band on all four sides
    for i in range(COLUMNS - 1):
        gx = corner(i, 0)[0] + plate + 0.3
        canvas.box(kit.METAL5, gx, y0 - 0.5, gx + SHIELD, top + 0.5)
    for j in range(ROWS - 1):
        gy = corner(0, j)[1] + plate + 0.3
        canvas.box(kit.METAL5, x0 - 0.5, gy, right + 0.5, gy + SHIELD)
    # the band's vss comes down at its lower right corner, clear of the amplifier's columns
    canvas.via4(right + BAND / 2, y0 - BAND / 2)
    canvas.via3(right + BAND / 2, y0 - BAND / 2)
    pins.append(Pin("vss", -1, right + BAND / 2, right + BAND / 2, y0 - BAND / 2, up=False, layer=kit.METAL3))

    # vin: top plates joined on TopMetal1 along the core rows and down columns -1 and 1
    for x in range(-3, 4):
        for y in range(-2, 3):
            if units[(x, y)] is None:
                continue
            mx, my = centre(x + 4, y + 3)
            if x < 3 and units[(x + 1, y)] is not None:
                canvas.box(kit.TOPMETAL1, mx, my - 1.0, mx + PITCH, my + 1.0)
            if y < 2 and x in (-1, 1):
                canvas.box(kit.TOPMETAL1, mx - 1.0, my, mx + 1.0, my + PITCH)

    # vin leaves over the ring on TopMetal2 and drops between core columns 0 and 1
    drop_x = centre(4, 0)[0] + PITCH / 2
    strap_y = centre(4, 2)[1]
    canvas.box(kit.TOPMETAL1, drop_x - 1.5, strap_y - 1.0, drop_x + 1.5, strap_y + 1.0)
    canvas.square(TOPVIA2, drop_x, strap_y, 0.9)
    drop_y = y0 - BAND - 2.3
    canvas.box(TOPMETAL2, drop_x - 1.0, drop_y - 1.0, drop_x + 1.0, strap_y + 1.0)
    canvas.square(TOPVIA2, drop_x, drop_y, 0.9)
    canvas.box(kit.TOPMETAL1, drop_x - 1.0, drop_y - 1.0, drop_x + 2.6, drop_y + 1.0)
    canvas.box(kit.METAL5, drop_x + 1.0, drop_y - 0.5, drop_x + 2.2, drop_y + 0.5)
    canvas.square(kit.TOPVIA1, drop_x + 1.6, drop_y, 0.42)
    canvas.via4(drop_x + 1.6, drop_y)
    canvas.box(kit.METAL4, drop_x - 0.25, drop_y - 0.25, drop_x + 1.85, drop_y + 0.25)
    canvas.via3(drop_x, drop_y)
    pins.append(Pin("vin", -1, drop_x, drop_x, drop_y, up=False, layer=kit.METAL3))

    # bottom plates: a Metal4 line per net under each core column, down into channel 0
    for x in range(-3, 4):
        cx = centre(x + 4, 0)[0]
        for net, offset in column_lines(units, x):
            lx = cx + offset
            ys = [centre(x + 4, y + 3)[1] for y in range(-2, 3) if units[(x, y)] == net]
            if abs(offset) < plate / 2:
                canvas.box(kit.METAL4, lx - 0.3, channel_top - 0.5, lx + 0.3, max(ys) + 2.0)
                for my in ys:
                    for dy in (-1.5, -0.5, 0.5, 1.5):
                        canvas.square(kit.VIA4, lx, my + dy, 0.19)
            else:
                # a 0.3 um line in the gap, under the middle of the mesh, with a pad
                # under the unit's own plate for its vias
                canvas.box(kit.METAL4, lx - 0.15, channel_top - 0.5, lx + 0.15, max(ys) + 0.3)
                vx = cx + (1.2 if offset > 0 else -1.2)
                for my in ys:
                    canvas.box(kit.METAL4, min(lx, vx) - 0.15, my - 0.3, max(lx, vx) + 0.3, my + 0.3)
                    canvas.box(kit.METAL4, vx - 0.3, my - 2.0, vx + 0.3, my + 2.0)
                    for dy in (-1.5, -0.5, 0.5, 1.5):
                        canvas.square(kit.VIA4, vx, my + dy, 0.19)
            pins.append(Pin(net, -1, lx, lx, channel_top - 0.5, up=False, layer=kit.METAL4))
    return pins


def route(router, pins, channels_of, rows, width):
    canvas = router.canvas

    def channel_for(pin):
        chosen = channels_of[pin.net]
        if pin.row == -1:
            return 0
        near = [c for c in chosen if c in (pin.row, pin.row + 1)]
        assert near, (pin.net, pin.row, chosen)
        if len(near) == 2:
            return pin.row if pin.up else pin.row + 1
        return near[0]

    fixed = [pin for pin in pins if pin.x0 == pin.x1]
    loose = sorted((pin for pin in pins if pin.x0 != pin.x1), key=lambda pin: pin.x1 - pin.x0)
    for pin in fixed:
        channel = channel_for(pin)
        track = router.tracks[(channel, pin.net)]
        if pin.layer == kit.METAL4:
            canvas.box(kit.METAL4, pin.x0 - 0.3, track - 0.3, pin.x0 + 0.3, pin.y)
            canvas.via3(pin.x0, track)
            canvas.via2(pin.x0, track)
            router.column(pin.net, pin.x0, track - 0.2, track + 0.2, channel)
        elif pin.layer == kit.METAL3:
            canvas.via2(pin.x0, track)
            router.column(pin.net, pin.x0, pin.y, track, channel)
        else:
            if not router.free(pin.net, pin.x0, pin.y, track, local=True):
                raise RuntimeError(f"no room for {pin.net} at {pin.x0:.2f}")
            router.land(pin.net, pin.x0, pin.y, channel)
    for pin in loose:
        channel = channel_for(pin)
        track = router.tracks[(channel, pin.net)]
        x = router.search(pin.net, pin.x0, pin.x1, pin.y, track, start=(pin.x0 + pin.x1) / 2)
        if x is None:
            # a device's own terminals may sit closer than APART
            x = router.search(pin.net, pin.x0, pin.x1, pin.y, track, start=(pin.x0 + pin.x1) / 2, local=True)
        if x is None:
            raise RuntimeError(f"no room for {pin.net} on [{pin.x0:.2f}, {pin.x1:.2f}]")
        router.land(pin.net, x, pin.y, channel)

    # trunks between a net's channels
    limit = max(x1 for (_, _), (_, x1) in router.reach.items()) + 20
    for net, chosen in sorted(channels_of.items()):
        for upper, lower in zip(chosen, chosen[1:]):
            ya, yb = router.tracks[(upper, net)], router.tracks[(lower, net)]
            spans = [router.reach.get((c, net)) for c in (upper, lower)]
            spans = [s for s in spans if s]
            start = sum(s[0] + s[1] for s in spans) / (2 * len(spans))
            # the top nets' trunks run beside the rows, over no device: the parked
            # groups' on the left and Cf1's on the right, so that their tracks in the
            # channels run away from each other
            start = {"top1": width + 4.0, "top3": -4.0, "top12": -4.0}.get(net, start)
            x = router.search(net, -4.0, limit, ya, yb, start=start)
            if x is None:
                raise RuntimeError(f"no trunk for {net}")
            canvas.via2(x, ya)
            canvas.via2(x, yb)
            router.column(net, x, ya, yb, upper)
            span = router.reach.setdefault((lower, net), [x, x])
            span[0], span[1] = min(span[0], x), max(span[1], x)
