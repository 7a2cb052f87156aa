import atexit
import json
import os
import shutil
import sys
import tempfile

import klayout.db as db

# the kit's PCell library writes and removes fixed-name modules in the temp folder, so two
# builds at once (the sign-off's fault copies) must not share it
tempfile.tempdir = tempfile.mkdtemp(prefix="los_rect_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path += [f"{KIT}/python", f"{KIT}/python/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # noqa: E402,F401  (registers SG13_dev)

SCHEMATIC = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cells", "los_rect.spice")

# layers
ACTIV = (1, 0)
GATPOLY = (5, 0)
NWELL = (31, 0)
PSD = (14, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
VIA3 = (49, 0)
VIA4 = (66, 0)
METAL3_TEXT = (30, 25)
METAL5_TEXT = (67, 25)

# kit rules (um)
VIA = 0.19                # V1.a to V4.a
VIA_SIDE = 0.01           # M1 enclosure of Via1, V1.c
VIA_END = 0.06            # endcap enclosure, V1.c1 and M2.c1 with margin
VIA_PAD = 0.40            # M3 and M4 pads of a stacked via, above the 0.144 um2 of Mn.d
M2_STRAP = 0.20           # M2.a
M3_TRACK = 0.30           # below the 0.39 um of the wide-metal rule M3.e
M5_TRUNK = 0.30
TRACK_PITCH = 0.65
FAST_CLEAR = 2            # tracks each side of a fast net kept free where they overlap it
TRUNK_PITCH = 1.00
GATE_END = 0.18           # Gat.c, the PCell's endcap
POLY_BAR = 0.30
GATE_CONTACT_X = 0.45     # gate contact centre beyond the active edge (Gat.d, M1.b)
TAP = 1.0                 # ntap1 1 um wide keeps NBL.a
TAP_GAP = 0.3             # between ring pieces, for the contact spacing Cnt.b
TAP_TO_ACTIVE = 0.6       # tight well: tap to P+ active (pSD.d, Act.b with margin)
WELL_TAP = 0.24           # NW.e, the ntap1's own enclosure
WELL_ACTIVE = 0.31        # NW.c, the MOS PCell's own enclosure
RING_GAP = 1.0            # device to ring
COLUMN_GAP = 1.2          # MOS to MOS inside a group (Activ and GatPoly spacing with contacts)
ROW_GAP = 0.45            # drain bar of one row to the source bar of the next (M1.b with margin)
GROUP_GAP = 1.5           # ring to ring, field to field
WELL_GAP = 3.0            # beside a well of another net (NW.b1)
RES_GAP = 0.85            # poly body to poly body of resistor segments (Sal.b across their SalBlock)
RES_TIER = 0.8            # raised joints of interdigitated chains, above or below the pads
RES_SHORT = 5.0           # a resistor field this short is lifted to RES_LIFT
RES_LIFT = 3.0
RES_MARGIN = 1.6          # band edge to a band-high resistor's body, room for a raised joint
CAP_GAP = 3.0
PLATE_GAP = 0.6           # passing track to a raised MIM plate
CAP_EXTRA = 8.1           # a MIM's tabs and their margins beyond its side
DRAIN_BAR = 0.55          # drain bar centre above the active, clear of the gate ends
SOURCE_BAR = 0.90         # source bar centre below the active, clear of the gate contact (M1.b)
PIN_OUT = 0.6             # drain and source straps beyond the device and its gate contact
SLOT = 0.7                # second pin column of a unit whose column also holds the other device
BAR = 0.30
ROW_BASE = TAP + RING_GAP + SOURCE_BAR + BAR
CHANNEL_GAP = 0.6         # row edge to the nearest track
TRACK_GAP = 2.0           # end to end on one track
BAND_GAP = 2.0            # outer ring to outer ring across a rail pair
RAIL = 2.0                # VDD and VSS on Metal4 along every band edge
RAIL_GAP = 0.8            # M4.e with margin
EDGE_STRAP = 5.0          # Metal5 feeds at both block ends
STITCH = 2.0              # Via3 arrays joining a rail's Metal3 and Metal4
STITCH_PITCH = 10.0
EDGE_GAP = 0.8
GRID = 0.005              # the kit's drawing grid
STRAP_MIN = 0.75          # Metal2 straps at least this long (M2.d)

# the kit adds about this much body length for each head of a segment, so n segments drawn
# (L - 2 (n - 1) head) / n long keep the schematic's resistance
HEAD = {"rppd": 0.14, "rhigh": 0.049}

# nets as the layout script draws them; checked against cells/los_rect.spice on every build
MOS = {
    "xmcin": "calb CAL VSS VSS",
    "xmcip": "calb CAL VDD VDD",
    "xmein": "enb EN VSS VSS",
    "xmeip": "enb EN VDD VDD",
    "xmsn1": "IIN calb X VSS",
    "xmsp1": "IIN CAL X IIN",
    "xmsn2": "IIN CAL XD VSS",
    "xmsp2": "IIN calb XD VDD",
    "xdp": "RP VGP X X",
    "xdn": "RN VGN X VSS",
    "xdpd": "VSS VGPB XD XD",
    "xdnd": "VDD VGNR XD VSS",
    "xmnr": "VGNR VGNR Y VSS",
    "xmpr": "VSS VGPB Y Y",
    "xmiq": "VGNR PB VDD VDD",
    "xmnb": "T T U VSS",
    "xmpb": "VGPB VGPB U U",
    "xmib": "VGPB NB VSS VSS",
    "xba": "AO AI VSS VSS",
    "xbl": "AO AOG VDD VDD",
    "xbar": "AIR AIR VSS VSS",
    "xblr": "AIR PB VDD VDD",
    "xmiqp": "RPR PB VDD VDD",
    "xmiqn": "RNR NB VSS VSS",
    "xmsen": "rcs enb VDD VDD",
    "xmrn": "hn hn tn VSS",
    "xmrtn": "tn tn VSS VSS",
    "xmsep": "hps enb VDD VDD",
    "xmrp": "hp hp hps VDD",
    "xmrtp": "tnp tnp VSS VSS",
    "xmrm": "tp tnp VSS VSS",
    "xmrd": "tp tp VDD VDD",
    "xmrk": "tp PB VDD VDD",
    "xmlsp1": "GP1 tp VDD VDD",
    "xmlsp2": "GP2 tp VDD VDD",
    "xmlsn1": "GN1 tn VSS VSS",
    "xmlsn2": "GN2 tn VSS VSS",
    "xmp1": "OUTN GP1 SP1 VDD",
    "xmp2": "OUTP GP2 SP2 VDD",
    "xmtp1": "SP1 PB VDD VDD",
    "xmtp2": "SP2 PB VDD VDD",
    "xmn1": "OUTP GN1 SN1 VSS",
    "xmn2": "OUTN GN2 SN2 VSS",
    "xmtn1": "SN1 NB VSS VSS",
    "xmtn2": "SN2 NB VSS VSS",
}

# resistors: ends; segments drawn for each
RES = {
    "xrdrop": "VDD T",
    "xrgp": "VGPB VGP",
    "xrgn": "VGNR VGN",
    "xrb": "AIR AI",
    "xrbo": "AO AOC",
    "xrf": "AO AOG",
    "xr1": "RP VSS",
    "xr1r": "RPR VSS",
    "xr2": "VDD RN",
    "xr2r": "VDD RNR",
    "xrcn1": "rcs rcn",
    "xrcn2": "rcn hn",
    "xrcp1": "hp rcp",
    "xrcp2": "rcp tnp",
    "xrlsp1": "GP1 RP",
    "xrlsp2": "GP2 RPR",
    "xrlsn1": "RN GN1",
    "xrlsn2": "RNR GN2",
    "xrdp": "SP1 SP2",
    "xrdn": "SN1 SN2",
}

# MIM capacitors: top plate, bottom plate
CAP = {
    "xcvgnr": "VGNR VSS",
    "xcvgpb": "VGPB VSS",
    "xcc1": "AI X",
    "xcc2": "VGP AOC",
    "xcc3": "VGN AOC",
    "xclsp1": "GP1 RP",
    "xclsp2": "GP2 RPR",
    "xclsn1": "GN1 RN",
    "xclsn2": "GN2 RNR",
}

PORTS = "VDD VSS IIN CAL EN RP RPR RN RNR OUTP OUTN NB PB".split()
PROBED = "AO AOC X GP1 GP2 GN1 GN2 SP1 SP2 SN1 SN2".split()
WELLS = "X IIN XD U Y".split()
SUPPLIES = ("VDD", "VSS")
FAST = "X AO AOC AI VGP VGN IIN AIR XD".split()
GATE_BY_DRAIN = {"xdp", "xdn", "xdpd", "xdnd", "xmpr", "xmnr", "xmpb"}
DRAIN_LEFT = {"xbl", "xba"}  # AO on the side of xrbo, xba's gate on the side of xcc1
FACING = {"xbl"}          # rows paired drain to drain, so that AO runs beside no VDD bar


def read_schematic(path=SCHEMATIC):
    devices = {}
    inside = False
    with open(path) as f:
        for line in f:
            words = line.split("$")[0].split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                inside = words[1] == "los_rect"
                continue
            if words[0].lower() == ".ends":
                inside = False
                continue
            if not inside or not words[0].lower().startswith("x"):
                continue
            params = dict(p.split("=", 1) for p in words if "=" in p)
            terms = [p for p in words if "=" not in p]
            devices[terms[0]] = (terms[-1], terms[1:-1], params)
    return devices


def microns(text):
    return float(text[:-1]) if text.endswith("u") else float(text) * 1e6


def sizes():
    found = {}
    for name, (model, nets, params) in read_schematic().items():
        if name in MOS:
            expected, kind = MOS[name].split(), model.split("_")[-1]
            size = (kind, microns(params["w"]), microns(params["l"]), int(params["ng"]))
        elif name in RES:
            expected, nets, size = RES[name].split(), nets[:2], (model, microns(params["w"]), microns(params["l"]))
        elif name in CAP:
            expected, size = CAP[name].split(), (microns(params["w"]), microns(params["l"]))
        else:
            sys.exit(f"los_rect.py: {name} of the schematic is not drawn")
        if nets != expected:
            sys.exit(f"los_rect.py: {name} is drawn on {' '.join(expected)}, the schematic has {' '.join(nets)}")
        found[name] = size
    missing = (set(MOS) | set(RES) | set(CAP)) - set(found)
    if missing:
        sys.exit(f"los_rect.py: {' '.join(sorted(missing))} not in the schematic")
    return found


SIZE = sizes()


def um(value):
    return f"{value:.3f}u"


def grid(value):
    return round(round(value / GRID) * GRID, 4)


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("los_rect")
        self.frame = db.DTrans()
        self.zone = None
        self.pins = []          # (x, y, net, level, zone): level 1 on Metal1, 2 on Metal2
        self.cells = {}
        self.caps = []          # (x0, x1, y0, y1) of every MIM with its tabs
        self.groups = []        # (label, box) for the floorplan picture

    def layer(self, spec):
        return self.layout.layer(*spec)

    def box(self, spec, x0, y0, x1, y1):
        shape = db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)).transformed(self.frame)
        shape = db.DBox(grid(shape.left), grid(shape.bottom), grid(shape.right), grid(shape.top))
        self.top.shapes(self.layer(spec)).insert(shape)

    def pcell(self, name, params, x, y):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(name, "SG13_dev", params)
        cell = self.cells[key]
        place = self.frame * db.DTrans(db.DVector(x, y))
        place = db.DTrans(place.rot, place.is_mirror(), db.DVector(grid(place.disp.x), grid(place.disp.y)))
        self.top.insert(db.DCellInstArray(cell.cell_index(), place))
        return cell

    def shapes_of(self, cell, spec):
        index = self.layout.find_layer(*spec)
        if index is None:
            return []
        boxes = {(round(b.left, 3), round(b.bottom, 3), round(b.right, 3), round(b.top, 3))
                 for b in (s.dbbox() for s in cell.each_shape(index) if s.is_box() or s.is_polygon())}
        return sorted(boxes)

    def pin(self, x, y, net, level=1):
        point = self.frame * db.DPoint(x, y)
        self.pins.append((point.x, point.y, net, level, self.zone))

    def via1(self, x, y):
        half = VIA / 2
        self.box(METAL1, x - half - VIA_SIDE, y - half - VIA_END, x + half + VIA_SIDE, y + half + VIA_END)
        self.box(VIA1, x - half, y - half, x + half, y + half)

    # MOS unit: drains joined above, sources below, gates by a poly bar on the source side. The gate
    # strap goes beside the source strap, or for the diodes beside the drain strap, so that no gate
    # runs beside the node it moves against (AI and AO, VGP and X): that coupling is multiplied by the
    # gain. Slot k moves the three pins outward by k pin columns, so that the units of two devices
    # stacked in one column keep their straps apart.
    def unit(self, kind, nets, w, l, ng, x, y, slot=0, slots=1, style=None):
        drain, gate, source = nets
        spread = (slots - 1) * SLOT
        dev = x + GATE_CONTACT_X + spread + PIN_OUT + 0.3 + spread + 0.3
        cell = self.pcell(kind, {"w": um(w), "l": um(l), "ng": ng}, dev, y)
        finger = w / ng
        strips = [b for b in self.shapes_of(cell, METAL1) if b[1] >= -1e-6 and b[3] <= finger + 1e-6]
        gates = self.shapes_of(cell, GATPOLY)
        right = max(b[2] for b in self.shapes_of(cell, ACTIV))
        bar0 = y - GATE_END + 0.06 - POLY_BAR
        if style in ("diode", "drain_left"):
            gx = dev + right + GATE_CONTACT_X
            self.box(GATPOLY, dev + gates[0][0], bar0, gx, bar0 + POLY_BAR)
            near, far = gx + PIN_OUT + 0.3, dev - PIN_OUT
            drain_x, source_x = (near, far) if style == "diode" else (far, near)
        else:
            gx = dev - GATE_CONTACT_X - slot * SLOT
            self.box(GATPOLY, gx, bar0, dev + gates[-1][2], bar0 + POLY_BAR)
            drain_x = dev + right + PIN_OUT + slot * SLOT
            source_x = dev - GATE_CONTACT_X - spread - PIN_OUT - 0.3 - slot * SLOT
        gy = bar0 + POLY_BAR / 2
        self.pcell("via_stack", {"b_layer": "GatPoly", "t_layer": "Metal1", "vn_columns": 2, "vn_rows": 2}, gx, gy)
        self.pin(gx, gy, gate)
        drain_y = y + finger + DRAIN_BAR
        source_y = y - SOURCE_BAR
        drains = [dev + (b[0] + b[2]) / 2 for b in strips[1::2]]
        sources = [dev + (b[0] + b[2]) / 2 for b in strips[0::2]]
        for cx in drains:
            self.box(METAL1, cx - 0.08, y + finger - 0.1, cx + 0.08, drain_y)
        for cx in sources:
            self.box(METAL1, cx - 0.08, source_y, cx + 0.08, y + 0.1)
        self.box(METAL1, min(drains[0], drain_x) - 0.15, drain_y - BAR / 2, max(drains[-1], drain_x) + 0.15,
                 drain_y + BAR / 2)
        self.box(METAL1, min(sources[0], source_x) - 0.15, source_y - BAR / 2, max(sources[-1], source_x) + 0.15,
                 source_y + BAR / 2)
        self.pin(drain_x, drain_y, drain)
        self.pin(source_x, source_y, source)
        width = max(drain_x, source_x, dev + right) + 0.3 - x
        return width, finger, dev, right, (drain_x, drain_y), (source_x, source_y)

    def ring(self, x0, y0, x1, y1, net, well):
        tap = "ntap1" if well else "ptap1"
        width, height = x1 - x0, y1 - y0
        self.pcell(tap, {"w": um(width), "l": um(TAP)}, x0, y0)
        self.pcell(tap, {"w": um(width), "l": um(TAP)}, x0, y1 - TAP)
        self.pcell(tap, {"w": um(TAP), "l": um(height - 2 * TAP - 2 * TAP_GAP)}, x0, y0 + TAP + TAP_GAP)
        self.pcell(tap, {"w": um(TAP), "l": um(height - 2 * TAP - 2 * TAP_GAP)}, x1 - TAP, y0 + TAP + TAP_GAP)
        for bx0, by0, bx1, by1 in ((x0, y0, x1, y0 + TAP), (x0, y1 - TAP, x1, y1),
                                   (x0, y0, x0 + TAP, y1), (x1 - TAP, y0, x1, y1)):
            self.box(METAL1, bx0 + 0.03, by0 + 0.03, bx1 - 0.03, by1 - 0.03)
            if not well:
                self.box(PSD, bx0 - 0.03, by0 - 0.03, bx1 + 0.03, by1 + 0.03)
        if well:
            self.box(NWELL, x0 - 0.3, y0 - 0.3, x1 + 0.3, y1 + 0.3)
        # the outer tap meets the rail at both ends; an upper row's pins sit at the corners, so that
        # they never land on a ring pin of the band above, whose tap lies under the same rails
        inset = TAP / 2 if self.zone == "upper" else 3 * TAP / 2
        self.pin(x0 + inset, y0 + TAP / 2, net)
        self.pin(x1 - inset, y0 + TAP / 2, net)

    # rows of MOS units in columns inside one guard ring; rows list unit names bottom row first
    def mos_group(self, rows, x, y):
        units = [u for row in rows for u in row]
        named = [u for u in units if isinstance(u, str)]
        kind = SIZE[named[0]][0]
        columns = len(rows[0])
        slot_of, slots = [], 1
        for c in range(columns):
            names = list(dict.fromkeys(row[c] for row in rows if row[c] is not None))
            slot_of.append({n: i for i, n in enumerate(names)})
            slots = max(slots, len(names))
        shapes = [[self.unit_shape(u) for u in row] for row in rows]
        widths = [max(self.unit_width(*shapes[r][c], slots) for r in range(len(rows))) for c in range(columns)]
        base = y + ROW_BASE
        frame = self.frame
        for r, row in enumerate(rows):
            cursor = x + TAP + RING_GAP
            finger = max(shapes[r][c][2] / shapes[r][c][4] for c in range(columns))
            top = base + finger + DRAIN_BAR + BAR / 2
            # every second row of a facing group is flipped, so that its drains meet those of the row below
            if r % 2 and named[0] in FACING:
                middle = (base - SOURCE_BAR - BAR / 2 + top) / 2
                self.frame = frame * db.DTrans(db.DTrans.M0, db.DVector(0, 2 * middle))
            for c, u in enumerate(row):
                ukind, nets, w, l, ng = shapes[r][c]
                style = "diode" if u in GATE_BY_DRAIN else "drain_left" if u in DRAIN_LEFT else None
                slot = slot_of[c][u]
                self.unit(ukind, nets, w, l, ng, cursor, base, slot, slots, style)
                cursor += widths[c] + COLUMN_GAP
            self.frame = frame
            base = top + ROW_GAP + SOURCE_BAR + BAR / 2
        x1 = x + TAP + RING_GAP + sum(widths) + COLUMN_GAP * (columns - 1) + RING_GAP + TAP
        y1 = top + RING_GAP + TAP
        self.ring(x, y, x1, y1, "VDD" if kind == "pmos" else "VSS", kind == "pmos")
        return x1 - x, y1 - y

    def unit_shape(self, unit):
        if isinstance(unit, tuple):
            kind, rail, w, l, ng = unit
            return kind, (rail, rail, rail), w, l, ng
        kind, w, l, ng = SIZE[unit]
        count = UNITS.get(unit, 1)
        return kind, MOS[unit].split()[:3], w / count, l, ng // count

    def unit_width(self, kind, nets, w, l, ng, slots):
        key = (kind, w, l, ng)
        if key not in WIDTHS:
            cell = self.pcell_only(kind, {"w": um(w), "l": um(l), "ng": ng})
            WIDTHS[key] = cell.dbbox_per_layer(self.layer(ACTIV)).right
        spread = (slots - 1) * SLOT
        return GATE_CONTACT_X + 2 * spread + PIN_OUT + 0.6 + WIDTHS[key] + PIN_OUT + spread + 0.3 + 0.9

    def pcell_only(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.cells[key]

    # one PMOS in a well of its own net, its tap on the side of the terminal that the well is on
    def tight_well(self, name, x, y):
        kind, w, l, ng = SIZE[name]
        drain, gate, source, bulk = MOS[name].split()
        finger = w / ng
        base = y + ROW_BASE - TAP - RING_GAP + 0.2
        if bulk == source:
            tap_x = x
            width, _, dev, right, _, (px, py) = self.unit(kind, (drain, gate, source), w, l, ng,
                                                           x + TAP + TAP_TO_ACTIVE - 0.9, base, style="diode")
            well = (tap_x - WELL_TAP, dev + right + WELL_ACTIVE)
            extent = x + TAP + TAP_TO_ACTIVE - 0.9 + width - x
        else:
            width, _, dev, right, (px, py), _ = self.unit(kind, (drain, gate, source), w, l, ng, x, base)
            tap_x = dev + right + TAP_TO_ACTIVE
            well = (dev - WELL_ACTIVE, tap_x + TAP + WELL_TAP)
            extent = max(width, tap_x + TAP + 0.3 - x)
        self.pcell("ntap1", {"w": um(TAP), "l": um(finger)}, tap_x, base)
        # the terminal's bar runs on to the tap and its strap rises into the tap's Metal1
        self.box(METAL1, min(px, tap_x + 0.2) - 0.11, py - 0.16, max(px, tap_x + TAP - 0.2), py + 0.16)
        riser_top = base + finger / 2 if py > base else base + finger / 2
        self.box(METAL1, tap_x + 0.2, min(py, riser_top), tap_x + TAP - 0.2, max(py, riser_top))
        self.box(NWELL, well[0], base - WELL_ACTIVE, well[1], base + finger + WELL_ACTIVE)
        WELL_BOXES[bulk] = (well[1] - well[0], finger + 2 * WELL_ACTIVE)
        return extent, base + finger + DRAIN_BAR + BAR / 2 - y + 0.2

    # resistor segments side by side; order lists (name, segment index) or a dummy rail name
    def resistors(self, order, x, y, height=None):
        first = next(item[0] for item in order if isinstance(item, tuple))
        model, w, _ = SIZE[first]
        seg = segment_length(first)
        columns = []
        cursor = x
        for item in order:
            name = item[0] if isinstance(item, tuple) else None
            length = segment_length(name) if name else seg
            width = SIZE[name][1] if name else w
            self.pcell(SIZE[name][0] if name else model, {"w": um(width), "l": um(length), "b": 0}, cursor, y)
            columns.append((item, cursor, width, length))
            cursor += width + RES_GAP
        for name in dict.fromkeys(c[0][0] for c in columns if isinstance(c[0], tuple)):
            count = SEGMENTS[name]
            start, end = RES[name].split()
            segs = sorted((c for c in columns if isinstance(c[0], tuple) and c[0][0] == name), key=lambda c: c[0][1])
            # segment k runs upward if k is even; joints alternate top and bottom
            for k, (_, cx, cw, cl) in enumerate(segs):
                low, high = (y - 0.28, y + cl + 0.28)
                first_end, second_end = (low, high) if k % 2 == 0 else (high, low)
                if k == 0:
                    self.res_end(cx, cw, first_end, start, count == 1, 0)
                if k == count - 1:
                    self.res_end(cx, cw, second_end, end, count == 1, 1)
                else:
                    nx = segs[k + 1][1]
                    adjacent = abs(nx - cx) < cw + RES_GAP + 0.01
                    self.res_joint(cx, nx, cw, second_end, adjacent, second_end > y)
        for item, cx, cw, cl in columns:
            if not isinstance(item, tuple):
                self.res_end(cx, cw, y - 0.28, item, True, 0)
                self.res_end(cx, cw, y + cl + 0.28, item, True, 1)
        return cursor - RES_GAP - x, max(c[3] for c in columns)

    def res_end(self, cx, cw, py, net, both, side):
        if both:
            px = cx + 0.165 if side == 0 else cx + cw - 0.165
        else:
            px = cx + cw / 2
        self.pin(px, py, net)

    def res_joint(self, ax, bx, w, py, adjacent, top):
        ax, bx = min(ax, bx), max(ax, bx)
        if adjacent:
            self.box(METAL1, ax + 0.02, py - 0.15, bx + w - 0.02, py + 0.15)
            return
        # raised joint over the segments between, clear of their pads
        ty = py + RES_TIER if top else py - RES_TIER
        for cx in (ax, bx):
            self.box(METAL1, cx + w / 2 - 0.15, py, cx + w / 2 + 0.15, ty)
        self.box(METAL1, ax + w / 2 - 0.15, ty - 0.15, bx + w / 2 + 0.15, ty + 0.15)

    # MIM across a band: the bottom plate's Metal5 tab hangs below into the lower row, the top plate's
    # TopMetal1 tab rises into the upper row, both down to Metal2 and on into the channel
    def cap(self, name, x, y, drop=0.0):
        top, bottom = CAP[name].split()
        side = SIZE[name][0]
        cell = self.pcell("cmim", {"w": um(side), "l": um(side)}, x, y + 2.9)
        plate = self.shapes_of(cell, TOPMETAL1)[0]
        right = x + plate[2]
        edge = y + 2.9 - 0.6
        self.box(METAL5, x, edge + 0.1, x + 1.6, edge - 2.2 - drop)
        self.pcell("via_stack", {"b_layer": "Metal2", "t_layer": "Metal5", "vn_columns": 2, "vn_rows": 2},
                   x + 0.8, edge - 1.4 - drop)
        self.pin(x + 0.8, edge - 1.4 - drop, bottom, 2)
        upper = y + 2.9 + side + 0.6
        self.box(TOPMETAL1, right - 2.0, y + 2.9 + plate[3] - 1.0, right, upper + 4.0)
        self.pcell("via_stack", {"b_layer": "Metal2", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2},
                   right - 1.0, upper + 3.0)
        self.pin(right - 1.0, upper + 3.0, top, 2)
        corner = self.frame * db.DPoint(x - 0.6, edge - 2.2 - drop)
        far = self.frame * db.DPoint(x + side + 0.6, upper + 4.0)
        self.caps.append((min(corner.x, far.x), max(corner.x, far.x), min(corner.y, far.y), max(corner.y, far.y),
                          (top, bottom)))
        return side + 1.2 - 0.6, side + CAP_EXTRA


def segment_length(name):
    model, _, length = SIZE[name]
    count = SEGMENTS[name]
    return int((length - 2 * (count - 1) * HEAD[model]) / count / GRID) * GRID


def series(name, first=0):
    return [(name, k) for k in range(first, SEGMENTS[name])]


def interleaved(a, b, rail):
    # ABBA repeated, end dummies on the rail
    order = [rail]
    for k in range(0, SEGMENTS[a], 2):
        order += [(a, k), (b, k), (b, k + 1), (a, k + 1)]
    return order + [rail]


WIDTHS = {}
WELL_BOXES = {}

# segments of the long resistors, so that each fits the band it stands in
SEGMENTS = {
    "xrdrop": 6, "xrgp": 6, "xrgn": 6, "xrb": 26, "xrbo": 1, "xrf": 10,
    "xr1": 2, "xr1r": 2, "xr2": 2, "xr2r": 2,
    "xrcn1": 14, "xrcn2": 5, "xrcp1": 14, "xrcp2": 6,
    "xrlsp1": 14, "xrlsp2": 14, "xrlsn1": 14, "xrlsn2": 14,
    "xrdp": 2, "xrdn": 2,
}

P_DUMMY = ("pmos", "VDD", 2, 2, 1)
N_DUMMY = ("nmos", "VSS", 2, 4, 1)
PAIR_P_DUMMY = ("pmos", "VDD", 6, 0.5, 1)
PAIR_N_DUMMY = ("nmos", "VSS", 4, 0.5, 1)


def matched(a, b, dummy, rows, columns):
    # common centroid: ABBA over BAAB, end dummies in every row
    pattern = [a, b, b, a] * columns
    rows_drawn = []
    for r in range(rows):
        row = pattern[:columns] if r % 2 == 0 else [b if u == a else a for u in pattern[:columns]]
        rows_drawn.append([dummy] + row + [dummy])
    return rows_drawn


def ratioed(a, b):
    return [[a, b], [b, a]]


R1_FIELD = ["VSS", ("xr1", 0), ("xr1r", 0), ("xr1r", 1), ("xr1", 1), "VSS"]
R2_FIELD = ["VSS", ("xr2", 0), ("xr2r", 0), ("xr2r", 1), ("xr2", 1), "VSS"]

# floorplan: bands bottom to top; each band is a list of columns, left to right. A column is a
# band-high resistor field (with MIMs above it) or MIM, or a lower and an upper row of groups; the
# upper row is mirrored so that both rows face the band's channel. The input, the diodes and the
# booster loop take the bottom band in loop order, so that no trunk runs across their channel.
# xbl stands in one column of three rows above xba, with xrf beside it, so that X's return to
# xcc1 stays short, and xrb follows xcc1 with its AI end first, so that AI shares no stretch of
# the channel with AO.
BANDS = [
    [
        ("res", R1_FIELD),
        ("rows", [("well", "xmsp1"), ("mos", [["xmsn1", "xmnr"]]), ("well", "xmpr"), ("well", "xdp"),
                  ("mos", [["xdn"]])],
                 [("mos", [["xmcip", "xmsp2"]]), ("mos", [["xmcin", "xmsn2", "xdnd"]]), ("well", "xdpd")]),
        ("cap", "xcc2"),
        ("res", [("xrgp", 5), ("xrgn", 5), ("xrgn", 4), ("xrgp", 4), ("xrgp", 3), ("xrgn", 3), ("xrgn", 2),
                 ("xrgp", 2), ("xrgp", 1), ("xrgn", 1), ("xrgn", 0), ("xrgp", 0)]),
        ("cap", "xcc3"),
        ("res", series("xrbo")),
        ("res", series("xrf")),
        ("rows", [("mos", [["xblr"]]), ("mos", [["xbar", "xba"]])], [("mos", [["xbl"], ["xbl"], ["xbl"]])]),
        ("cap", "xcc1"),
        ("res", list(reversed(series("xrb")))),
        ("rows", [("mos", [["xmeip", "xmsen", "xmsep"]])], [("mos", [["xmein"]])]),
    ],
    [
        ("rows", [("mos", matched("xmtp1", "xmtp2", P_DUMMY, 2, 4))],
                 [("mos", [[PAIR_P_DUMMY, "xmp1", "xmp2", "xmp2", "xmp1", PAIR_P_DUMMY]]),
                  ("mos", matched("xmlsp1", "xmlsp2", P_DUMMY, 2, 2))]),
        ("res", series("xrdp")),
        ("res", series("xrdn")),
        ("rows", [("mos", matched("xmtn1", "xmtn2", N_DUMMY, 2, 4))],
                 [("mos", matched("xmn1", "xmn2", PAIR_N_DUMMY, 1, 4)),
                  ("mos", matched("xmlsn1", "xmlsn2", N_DUMMY, 2, 2)), ("mos", [["xmiqn"]])]),
        ("res", series("xrdrop")),
    ],
    [
        ("res", interleaved("xrlsp1", "xrlsp2", "VSS"), ["xclsp1", "xclsp2"]),
        ("rows", [("mos", ratioed("xmrtp", "xmrm"))], [("mos", [["xmrp", "xmrd", "xmrk"]]), ("mos", [["xmib"]])]),
        ("res", series("xrcp1") + series("xrcp2"), ["xcvgpb"]),
    ],
    [
        ("res", R2_FIELD),
        ("res", interleaved("xrlsn1", "xrlsn2", "VSS"), ["xclsn1", "xclsn2"]),
        ("rows", [("mos", [["xmrtn"], ["xmrtn"]]), ("mos", [["xmnb"]])],
                 [("mos", [["xmrn"]]), ("mos", [["xmiq", "xmiqp"]]), ("well", "xmpb")]),
        ("res", series("xrcn1") + series("xrcn2"), ["xcvgnr"]),
    ],
]


# units each split device is drawn in
UNITS = {
    "xmtp1": 4, "xmtp2": 4, "xmtn1": 4, "xmtn2": 4, "xbl": 3,
    "xmp1": 2, "xmp2": 2, "xmn1": 2, "xmn2": 2,
    "xmlsp1": 2, "xmlsp2": 2, "xmlsn1": 2, "xmlsn2": 2,
    "xmrtp": 2, "xmrm": 2, "xmrtn": 2,
}



class Block(Drawing):
    def item(self, item, x):
        kind, spec = item
        if kind == "mos":
            return self.mos_group(spec, x, 0)
        if kind == "well":
            return self.tight_well(spec, x, 0)
        w, h = self.resistors(spec, x, RES_MARGIN)
        return w, h + 2 * RES_MARGIN

    def mark(self, item, x0, y0, x1, y1):
        kind, spec = item[0], item[1]
        if kind == "mos":
            names = dict.fromkeys(u for row in spec for u in row if isinstance(u, str))
        elif kind == "res":
            names = list(dict.fromkeys(u[0] for u in spec if isinstance(u, tuple)))
            names += list(item[2]) if len(item) > 2 else []
        else:
            names = [spec]
        box = db.DBox(x0, y0, x1, y1).transformed(self.frame)
        self.groups.append((" ".join(names), [box.left, box.bottom, box.right, box.top]))

    def band(self, columns, y0, lower, upper, height):
        x = self.left
        for column in columns:
            if column[0] == "rows":
                widths = []
                for row, items in (("lower", column[1]), ("upper", column[2])):
                    self.zone = row
                    self.frame = (db.DTrans(db.DVector(0, y0)) if row == "lower"
                                  else db.DTrans(db.DTrans.M0, db.DVector(0, y0 + height)))
                    cursor = x
                    for n, item in enumerate(items):
                        # two rings in n-wells side by side keep their buried layers apart (NBL.b)
                        if n and (item[0] == "well" or in_well(item) and in_well(items[n - 1])):
                            cursor += WELL_GAP - GROUP_GAP
                        w, h = self.item(item, cursor)
                        self.mark(item, cursor, 0, cursor + w, h)
                        cursor = grid(cursor + w + (WELL_GAP if item[0] == "well" else GROUP_GAP))
                        (lower if row == "lower" else upper).append(h)
                    widths.append(cursor - GROUP_GAP - x)
                x = grid(x + max(widths) + GROUP_GAP)
            else:
                self.zone = "span"
                self.frame = db.DTrans(db.DVector(0, y0))
                if column[0] == "res":
                    first = len(self.pins)
                    # a short resistor stands clear of the rails, whose edge lies over the band's ring
                    longest = max(segment_length(u[0]) for u in column[1] if isinstance(u, tuple))
                    w, h = self.resistors(column[1], x, RES_MARGIN if longest > RES_SHORT else RES_LIFT)
                    self.mark(column, x, 0, x + w, height)
                    h += 2 * RES_MARGIN
                    taken = [p[0] for p in self.pins[first:]]
                    cursor = max(x + 1.0, self.left + EDGE_WIDTH + 1.6)
                    for name in (column[2] if len(column) > 2 else []):
                        side = SIZE[name][0]
                        # the tabs' straps keep clear of the field's own straps
                        while any(abs(t - px) < 0.8 for t in taken for px in (cursor + 0.8, cursor + side - 0.45)):
                            cursor += 0.25
                        cw, ch = self.cap(name, cursor, grid(max(0.0, (height - side - CAP_EXTRA) / 2)))
                        cursor += cw + CAP_GAP
                        h = max(h, ch)
                elif self.plate is not None:
                    # the plate stands above the tracks that pass under it, its bottom tab reaching
                    # down past them into the empty lower row
                    y = grid(self.plate - 2.9)
                    w, h = self.cap(column[1], x, y, grid(y + 0.9 - self.tab))
                    self.mark(column, x, 0, x + w, height)
                else:
                    side = SIZE[column[1]][0]
                    w, h = self.cap(column[1], x, grid(max(0.0, (height - side - CAP_EXTRA) / 2)))
                    self.mark(column, x, 0, x + w, height)
                self.spans.append(h)
                x = grid(x + w + GROUP_GAP)
        self.frame = db.DTrans()
        return x - GROUP_GAP


def in_well(item):
    if item[0] == "well":
        return True
    return item[0] == "mos" and SIZE[next(u for row in item[1] for u in row if isinstance(u, str))][0] == "pmos"


def draw(heights=None):
    d = Block()
    d.left = 0.0
    bands = []
    y0 = 0.0
    for k, columns in enumerate(BANDS):
        d.spans = []
        lower, upper = [], []
        height = heights[k][0] if heights else 60.0
        d.plate, d.tab = heights[k][1] if heights else (None, None)
        start = len(d.pins)
        right = d.band(columns, y0, lower, upper, height)
        bands.append({"y0": y0, "height": height, "lower": max(lower, default=0), "upper": max(upper, default=0),
                      "span": max(d.spans or [0]), "pins": (start, len(d.pins)), "right": right})
        y0 = grid(y0 + height + BAND_GAP)
    d.bands = bands
    return d


def channel_tracks(pins, caps=()):
    spans = {}
    for x, _, net, _, _ in pins:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    passing = [n for n in FAST if n in spans
               and any(n not in nets and spans[n][0] < x1 and spans[n][1] > x0 for x0, x1, nets in caps)]
    # a strap from the lower row and one from the upper row in one column: the lower one's net
    # takes the lower track, so that the two straps never overlap
    below = {n: set() for n in spans}
    for xa, _, a, _, za in pins:
        for xb, _, b, _, zb in pins:
            if za == "lower" and zb == "upper" and a != b and abs(xa - xb) < 0.7:
                below[b].add(a)
    # a passing net goes low, after the nets whose straps it must stay above
    preferred = []

    def first(net):
        for other in sorted(below[net] - set(preferred)):
            first(other)
        if net not in preferred:
            preferred.append(net)

    for net in passing:
        first(net)
    preferred += [n for n in FAST if n in spans and n not in preferred]
    preferred += sorted((n for n in spans if n not in preferred), key=lambda n: spans[n][0])
    order = []
    while len(order) < len(preferred):
        ready = [n for n in preferred if n not in order and below[n] <= set(order)]
        if not ready:
            sys.exit("los_rect.py: straps facing each other in a loop: " + " ".join(sorted(set(preferred) - set(order))))
        order.append(ready[0])
    rows, track = [], {}
    for net in order:
        low, high = spans[net]
        floor = max((track[n] + 1 for n in below[net]), default=0)

        def clear(i):
            if any(not (high + TRACK_GAP < a or low - TRACK_GAP > b) for a, b, _ in rows[i]):
                return False
            near = [r for j in range(i - FAST_CLEAR, i + FAST_CLEAR + 1) if j != i and 0 <= j < len(rows)
                    for r in rows[j]]
            return all((net not in FAST and n not in FAST) or high + TRACK_GAP < a or low - TRACK_GAP > b
                       for a, b, n in near)

        i = next((i for i in range(floor, len(rows)) if clear(i)), None)
        if i is None:
            rows.extend([] for _ in range(len(rows), floor))
            rows.append([])
            i = len(rows) - 1
            while not clear(i):
                rows.append([])
                i += 1
        rows[i].append((low, high, net))
        track[net] = i
    return spans, track, len(rows), max((track[n] for n in passing), default=None)


def trunks(d):
    bands_of = {}
    xs = {}
    for k, band in enumerate(d.bands):
        for x, _, net, _, _ in d.pins[slice(*band["pins"])]:
            if net in SUPPLIES:
                continue
            bands_of.setdefault(net, set()).add(k)
            xs.setdefault(net, []).append((x, k))
    taken = [(d.left - 1e3, d.left + EDGE_WIDTH + 1), (d.width - EDGE_WIDTH - 1, d.width + 1e3)]
    placed = {}
    for net in sorted((n for n in bands_of if len(bands_of[n]) > 1), key=lambda n: (n not in FAST, n)):
        low, high = min(bands_of[net]), max(bands_of[net])
        y0, y1 = d.bands[low]["y0"], d.bands[high]["y0"] + d.bands[high]["height"]
        blocked = taken + [(c[0] - 1.0, c[1] + 1.0) for c in d.caps if c[3] > y0 and c[2] < y1]
        # a net of the loop's band (the bottom one) leaves it beside its own pins there, so that it runs
        # along no fast net
        own = [x for x, k in xs[net] if k == 0] or [x for x, _ in xs[net]]
        centre = sorted(own)[len(own) // 2]
        for step in range(4000):
            x = round(centre + (step + 1) // 2 * 0.2 * (1 if step % 2 else -1), 3)
            if all(not (a - TRUNK_PITCH / 2 < x < b + TRUNK_PITCH / 2) for a, b in blocked):
                break
        else:
            sys.exit(f"los_rect.py: no room for the trunk of {net}")
        placed[net] = (x, sorted(bands_of[net]))
        taken.append((x, x))
    return placed


def route(d):
    half = VIA / 2
    placed = trunks(d)
    track_y = {}
    needed = []
    d.passing = []
    for k, band in enumerate(d.bands):
        pins = [p for p in d.pins[slice(*band["pins"])] if p[2] not in SUPPLIES]
        pins += [(x, None, net, 0, "trunk") for net, (x, ks) in placed.items() if k in ks]
        y0, y1 = band["y0"], band["y0"] + band["height"]
        caps = [(c[0], c[1], c[4]) for c in d.caps if y0 < (c[2] + c[3]) / 2 < y1]
        spans, track, count, passing = channel_tracks(pins, caps)
        needed.append(count)
        d.passing.append(passing)
        bottom = band["y0"] + band["lower"] + CHANNEL_GAP + M3_TRACK / 2
        for net, (low, high) in spans.items():
            ty = bottom + track[net] * TRACK_PITCH
            track_y[(k, net)] = ty
            d.box(METAL3, low - 0.3, ty - M3_TRACK / 2, high + 0.3, ty + M3_TRACK / 2)
        for x, y, net, level, zone in pins:
            ty = track_y[(k, net)]
            if zone == "trunk":
                continue
            if level == 1:
                d.via1(x, y)
            strap(d, x, y, ty)
            d.box(VIA2, x - half, ty - half, x + half, ty + half)
    d.tracks_needed = needed

    # trunks on Metal5 between the bands' tracks
    for net, (x, ks) in placed.items():
        ys = [track_y[(k, net)] for k in ks]
        d.box(METAL5, x - M5_TRUNK / 2, min(ys) - 0.2, x + M5_TRUNK / 2, max(ys) + 0.2)
        for ty in ys:
            d.box(VIA3, x - half, ty - half, x + half, ty + half)
            d.box(METAL4, x - VIA_PAD / 2, ty - VIA_PAD / 2, x + VIA_PAD / 2, ty + VIA_PAD / 2)
            d.box(VIA4, x - half, ty - half, x + half, ty + half)

    # labels on the lowest track of each named net
    for net in PORTS + PROBED + WELLS:
        if net in SUPPLIES:
            continue
        k = min(k for k, n in track_y if n == net)
        band = d.bands[k]
        xs = [p[0] for p in d.pins[slice(*band["pins"])] if p[2] == net]
        if net in placed and k in placed[net][1]:
            xs.append(placed[net][0])
        text = db.DText(net, db.DTrans(db.DVector(min(xs), track_y[(k, net)])))
        d.top.shapes(d.layer(METAL3_TEXT)).insert(text)

    supplies(d)


def strap(d, x, y, to):
    reach = VIA / 2 + VIA_END
    low, high = min(y, to) - reach, max(y, to) + reach
    if high - low < STRAP_MIN:
        low, high = (low, low + STRAP_MIN) if to >= y else (high - STRAP_MIN, high)
    d.box(METAL2, x - M2_STRAP / 2, low, x + M2_STRAP / 2, high)
    return low, high


def rail_centres(d):
    centres = [d.bands[0]["y0"] - BAND_GAP / 2]
    centres += [b["y0"] + b["height"] + BAND_GAP / 2 for b in d.bands]
    return centres


def rail_y(centre, net):
    offset = RAIL_GAP / 2 + RAIL / 2
    return centre - offset if net == "VSS" else centre + offset


def supplies(d):
    half = VIA / 2
    centres = rail_centres(d)
    # each Metal4 rail doubled by a Metal3 strip under it, stitched every STITCH_PITCH
    for centre in centres:
        for net in SUPPLIES:
            ry = rail_y(centre, net)
            d.box(METAL4, d.left, ry - RAIL / 2, d.width, ry + RAIL / 2)
            d.box(METAL3, d.left, ry - RAIL / 2, d.width, ry + RAIL / 2)

    # every supply pin straight out to its rail
    straps = []
    for k, band in enumerate(d.bands):
        below, above = centres[k], centres[k + 1]
        for x, y, net, level, zone in d.pins[slice(*band["pins"])]:
            if net not in SUPPLIES:
                continue
            if zone == "lower":
                centre = below
            elif zone == "upper":
                centre = above
            else:
                centre = below if y - below < above - y else above
            straps.append([x, y, net, level, centre])

    # a strap from below to the far rail and one from above to the other far rail cross in the rail
    # pair: the one from above steps aside above the near rail's vias
    for strap_above in straps:
        x, y, net, level, centre = strap_above
        if y < centre or rail_y(centre, net) > centre:
            continue
        crossing = [s for s in straps if s[1] < s[4] == centre and s[2] != net and abs(s[0] - x) < 0.5]
        if not crossing:
            continue
        jog = centre + RAIL_GAP / 2 + RAIL + 0.3
        # the stepped strap runs from the jog down to its rail, so every strap in that reach is a lane
        reach = (rail_y(centre, net) - 0.3, jog + 0.3)
        lanes = [s[0] for s in straps if s is not strap_above and min(s[1], rail_y(s[4], s[2])) < reach[1]
                 and max(s[1], rail_y(s[4], s[2])) > reach[0]]
        for shift in (0.6, -0.6, 0.9, -0.9, 1.2, -1.2, 1.5, -1.5, 1.8, -1.8):
            if d.left + 0.3 < x + shift < d.width - 0.3 and all(abs(x + shift - lane) > 0.45 for lane in lanes):
                break
        else:
            sys.exit(f"los_rect.py: no lane beside the {net} strap at x = {x:.2f}")
        if level == 1:
            d.via1(x, y)
        strap(d, x, y, jog)
        d.box(METAL2, min(x, x + shift) - M2_STRAP / 2, jog - 0.2, max(x, x + shift) + M2_STRAP / 2, jog + 0.2)
        strap_above[0], strap_above[1], strap_above[3] = x + shift, jog, 2

    landed = {}
    for x, y, net, level, centre in straps:
        ry = rail_y(centre, net)
        if level == 1:
            d.via1(x, y)
        low, high = strap(d, x, y, ry)
        # two stacks closer than a via pitch share the first one's vias
        near = [n for n in landed.setdefault(ry, []) if abs(n[0] - x) < 0.6]
        if near:
            px, plow, phigh = near[0]
            d.box(METAL2, min(x, px) - M2_STRAP / 2, max(low, plow, ry - 0.2), max(x, px) + M2_STRAP / 2,
                  min(high, phigh))
            continue
        landed[ry].append((x, low, high))
        d.box(VIA2, x - half, ry - half, x + half, ry + half)
        d.box(METAL3, x - VIA_PAD / 2, ry - VIA_PAD / 2, x + VIA_PAD / 2, ry + VIA_PAD / 2)
        d.box(VIA3, x - half, ry - half, x + half, ry + half)

    # the stitches stand clear of the straps' own Via3
    for ry in (rail_y(centre, net) for centre in centres for net in SUPPLIES):
        pads = landed.get(ry, [])
        x = d.left
        while x + STITCH <= d.width:
            if all(px < x - 0.6 or px > x + STITCH + 0.6 for px, _, _ in pads):
                via_array(d, VIA3, x, ry - RAIL / 2, x + STITCH, ry + RAIL / 2)
                x += STITCH_PITCH
            else:
                x += 0.5

    # Metal5 feeds at both ends, joined to every rail of their net
    bottom, top = centres[0] - RAIL_GAP / 2 - RAIL, centres[-1] + RAIL_GAP / 2 + RAIL
    feeds = {"VSS": [d.left, d.width - EDGE_STRAP],
             "VDD": [d.left + EDGE_STRAP + EDGE_GAP, d.width - 2 * EDGE_STRAP - EDGE_GAP]}
    for net, lefts in feeds.items():
        for x0 in lefts:
            d.box(METAL5, x0, bottom, x0 + EDGE_STRAP, top)
            for centre in centres:
                ry = rail_y(centre, net)
                via_array(d, VIA4, x0, ry - RAIL / 2, x0 + EDGE_STRAP, ry + RAIL / 2)
            # labelled at both edges: the macro's ring feeds each end
            for y in (top - 1.0, bottom + 1.0):
                text = db.DText(net, db.DTrans(db.DVector(x0 + EDGE_STRAP / 2, y)))
                d.top.shapes(d.layer(METAL5_TEXT)).insert(text)


def via_array(d, spec, x0, y0, x1, y1, margin=0.25, pitch=0.5):
    nx = int((x1 - x0 - 2 * margin - VIA) / pitch) + 1
    ny = int((y1 - y0 - 2 * margin - VIA) / pitch) + 1
    sx = (x0 + x1) / 2 - (nx - 1) * pitch / 2
    sy = (y0 + y1) / 2 - (ny - 1) * pitch / 2
    for i in range(nx):
        for j in range(ny):
            cx, cy = sx + i * pitch, sy + j * pitch
            d.box(spec, cx - VIA / 2, cy - VIA / 2, cx + VIA / 2, cy + VIA / 2)


EDGE_WIDTH = 2 * EDGE_STRAP + EDGE_GAP


def build():
    # a first pass finds each band's rows and tracks; the second draws the bands that high
    first = draw()
    first.width = max(b["right"] for b in first.bands)
    route(first)
    heights = []
    for columns, band, count, passing in zip(BANDS, first.bands, first.tracks_needed, first.passing):
        rows = band["lower"] + band["upper"] + 2 * CHANNEL_GAP + count * TRACK_PITCH
        height = grid(max(rows, band["span"]) + GRID)
        raised = (None, None)
        sides = [SIZE[c[1]][0] for c in columns if c[0] == "cap"]
        if passing is not None and sides:
            # the plate clears the passing tracks; its top tab's vias keep clear of the rails above
            plate = band["lower"] + CHANNEL_GAP + M3_TRACK + passing * TRACK_PITCH + PLATE_GAP
            side = max(sides)
            raised = (grid(plate), grid(band["lower"] + CHANNEL_GAP - 0.9))
            height = max(height, grid(plate + side + 0.6 + 3.0 + 2.8))
        heights.append((height, raised))
    WELL_BOXES.clear()
    d = draw(heights)
    d.width = first.width
    route(d)
    return d


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/los_rect.gds"
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    drawing = build()
    drawing.layout.write(out)
    with open(os.path.splitext(out)[0] + ".groups.json", "w") as f:
        json.dump(drawing.groups, f, indent=0)
    box = drawing.top.dbbox()
    print(f"los_rect: {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height() / 1e6:.4f} mm2")


if __name__ == "__main__":
    main()
