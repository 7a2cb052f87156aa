import atexit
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
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3_TEXT = (30, 25)
TOPMETAL1 = ((126, 0), "TopMetal1")
TOPMETAL2 = ((134, 0), "TopMetal2")
TOPMETAL1_TEXT = (126, 25)
TOPMETAL2_TEXT = (134, 25)

# kit rules (um)
VIA = 0.19                # V1.a, V2.a
VIA_SIDE = 0.01           # M1 enclosure of Via1, V1.c
VIA_END = 0.06            # endcap enclosure, V1.c1 and M2.c1 with margin
M2_STRAP = 0.20           # M2.a
SUPPLY_STRAP = 0.60       # 12 ohm from a device to its rail
M3_TRACK = 0.30           # below the 0.39 um of the wide-metal rule M3.e
TRACK_PITCH = 0.80
GATE_END = 0.18           # Gat.c, the PCell's endcap
POLY_BAR = 0.30
GATE_CONTACT_X = 0.45     # gate contact centre beyond the active edge (Gat.d, M1.b)
TAP = 1.0                 # ntap1 1 um wide keeps NBL.a
TAP_GAP = 0.3             # between ring pieces, for the contact spacing Cnt.b
RING_GAP = 1.0            # device to ring
TAP_CLEAR = 0.75          # tight well: tap to the device's outermost pin bar (M1.b, pSD.d with margin)
WELL_TAP = 0.24           # NW.e, the ntap1's own enclosure
WELL_ACTIVE = 0.31        # NW.c
DEVICE_GAP = 1.2          # MOS to MOS inside a group (Activ and GatPoly spacing with contacts)
GROUP_GAP = 3.0           # ring to ring, wells of different nets (NW.b1)
RES_GAP = 1.0             # poly body to poly body of resistor segments
RES_TIER = 0.8            # raised joints of interdigitated chains, above or below the pads
CAP_GAP = 3.0
CAP_TABS_TOP = 10.0       # caps hang below the row so that their tabs end level with the MOS rings
DRAIN_BAR = 0.55          # drain bar centre above the active, clear of the gate ends
SOURCE_BAR = 0.90         # source bar centre below the active, clear of the gate contact (M1.b)
PIN_OUT = 0.6             # drain and source straps beyond the device and its gate contact
MOS_LEFT = GATE_CONTACT_X + PIN_OUT + 0.3 + 0.3
BAR = 0.30
CHANNEL_GAP = 2.0
TRACK_GAP = 2.0           # end to end on one track
RAIL = 8.0                # VDD (TopMetal1) and VSS (TopMetal2): 18 and 11 mohm/sq, 3.5 and 2.2 ohm end to end
RAIL_CLEAR = 2.0          # everything below to the VDD collector
RAIL_PAD = 1.5            # collector centre above the rail's lower edge, under the stacks' top pads
RAIL_SPACE = 2.0          # VDD rail to the VSS collector's TopMetal1 pads (TM1.b 1.64)
RAIL_VIA_PITCH = 10.0
COLLECTOR = 0.8
TM1_COLLECTOR = 2.0

# devices: name, model, nets (d g s b), w, l, ng, units; mirrors cells/los_rect.spice line by line
MOS = {
    "xmcin": ("nmos", "calb CAL VSS VSS", 0.5, 0.13, 1, 1),
    "xmcip": ("pmos", "calb CAL VDD VDD", 1, 0.13, 1, 1),
    "xmein": ("nmos", "enb EN VSS VSS", 0.5, 0.13, 1, 1),
    "xmeip": ("pmos", "enb EN VDD VDD", 1, 0.13, 1, 1),
    "xmsn1": ("nmos", "IIN calb X VSS", 4, 0.5, 1, 1),
    "xmsp1": ("pmos", "IIN CAL X IIN", 12, 0.13, 3, 1),
    "xmsn2": ("nmos", "IIN CAL XD VSS", 4, 0.13, 1, 1),
    "xmsp2": ("pmos", "IIN calb XD VDD", 8, 0.13, 2, 1),
    "xdp": ("pmos", "RP VGP X X", 12, 0.13, 4, 1),
    "xdn": ("nmos", "RN VGN X VSS", 6, 0.5, 2, 1),
    "xdpd": ("pmos", "VSS VGPB XD XD", 12, 0.13, 4, 1),
    "xdnd": ("nmos", "VDD VGNR XD VSS", 6, 0.5, 2, 1),
    "xmnr": ("nmos", "VGNR VGNR Y VSS", 6, 0.5, 2, 1),
    "xmpr": ("pmos", "VSS VGPB Y Y", 12, 0.13, 4, 1),
    "xmiq": ("pmos", "VGNR PB VDD VDD", 6, 2, 3, 1),
    "xmnb": ("nmos", "T T U VSS", 6, 0.5, 2, 1),
    "xmpb": ("pmos", "VGPB VGPB U U", 12, 0.13, 4, 1),
    "xmib": ("nmos", "VGPB NB VSS VSS", 6, 4, 3, 1),
    "xba": ("nmos", "AO AI VSS VSS", 16, 0.13, 8, 1),
    "xbl": ("pmos", "AO PB VDD VDD", 80, 1, 80, 1),
    "xbar": ("nmos", "AIR AIR VSS VSS", 1, 0.13, 1, 1),
    "xblr": ("pmos", "AIR PB VDD VDD", 5, 1, 5, 1),
    "xmiqp": ("pmos", "RPR PB VDD VDD", 6, 2, 3, 1),
    "xmiqn": ("nmos", "RNR NB VSS VSS", 6, 4, 3, 1),
    "xmsen": ("pmos", "rcs enb VDD VDD", 8, 0.13, 2, 1),
    "xmrn": ("nmos", "hn hn tn VSS", 4, 0.5, 1, 1),
    "xmrtn": ("nmos", "tn tn VSS VSS", 20, 4, 10, 1),
    "xmsep": ("pmos", "hps enb VDD VDD", 8, 0.13, 2, 1),
    "xmrp": ("pmos", "hp hp hps VDD", 12, 0.5, 2, 1),
    "xmrtp": ("nmos", "tnp tnp VSS VSS", 20, 4, 10, 1),
    "xmrm": ("nmos", "tp tnp VSS VSS", 20, 4, 10, 1),
    "xmrd": ("pmos", "tp tp VDD VDD", 20, 2, 10, 1),
    "xmrk": ("pmos", "tp PB VDD VDD", 4, 2, 2, 1),
    "xmlsp1": ("pmos", "GP1 tp VDD VDD", 20, 2, 10, 2),
    "xmlsp2": ("pmos", "GP2 tp VDD VDD", 20, 2, 10, 2),
    "xmlsn1": ("nmos", "GN1 tn VSS VSS", 20, 4, 10, 2),
    "xmlsn2": ("nmos", "GN2 tn VSS VSS", 20, 4, 10, 2),
    "xmp1": ("pmos", "OUTN GP1 SP1 VDD", 24, 0.5, 4, 2),
    "xmp2": ("pmos", "OUTP GP2 SP2 VDD", 24, 0.5, 4, 2),
    "xmtp1": ("pmos", "SP1 PB VDD VDD", 40, 2, 20, 2),
    "xmtp2": ("pmos", "SP2 PB VDD VDD", 40, 2, 20, 2),
    "xmn1": ("nmos", "OUTP GN1 SN1 VSS", 8, 0.5, 2, 2),
    "xmn2": ("nmos", "OUTN GN2 SN2 VSS", 8, 0.5, 2, 2),
    "xmtn1": ("nmos", "SN1 NB VSS VSS", 40, 4, 20, 2),
    "xmtn2": ("nmos", "SN2 NB VSS VSS", 40, 4, 20, 2),
}

# resistors: name, model, ends, w, segment l, segments (series, the schematic shows each)
RES = {
    "xrdrop": ("rppd", "VDD T", 0.5, 79.86, 2),
    "xrgp": ("rhigh", "VGPB VGP", 0.5, 76.95, 2),
    "xrgn": ("rhigh", "VGNR VGN", 0.5, 76.95, 2),
    "xrb": ("rhigh", "AIR AI", 0.5, 76.91, 12),
    "xrbo": ("rppd", "AO AOC", 2, 1.6, 1),
    "xr1": ("rppd", "RP VSS", 4, 15.36, 2),
    "xr1r": ("rppd", "RPR VSS", 4, 15.36, 2),
    "xr2": ("rppd", "VDD RN", 4, 15.36, 2),
    "xr2r": ("rppd", "VDD RNR", 4, 15.36, 2),
    "xrcn1": ("rppd", "rcs rcn", 3, 77.78, 5),
    "xrcn2": ("rppd", "rcn hn", 3, 61.36, 2),
    "xrcp1": ("rppd", "hp rcp", 3, 77.78, 5),
    "xrcp2": ("rppd", "rcp tnp", 3, 75.86, 2),
    "xrlsp1": ("rppd", "GP1 RP", 3, 77.78, 5),
    "xrlsp2": ("rppd", "GP2 RPR", 3, 77.78, 5),
    "xrlsn1": ("rppd", "RN GN1", 3, 77.78, 5),
    "xrlsn2": ("rppd", "RNR GN2", 3, 77.78, 5),
    "xrdp": ("rppd", "SP1 SP2", 1, 59, 1),
    "xrdn": ("rppd", "SN1 SN2", 1, 59, 1),
}

# MIM capacitors: name, top plate, bottom plate, side
CAP = {
    "xcvgnr": ("VGNR", "VSS", 20),
    "xcvgpb": ("VGPB", "VSS", 20),
    "xcc1": ("AI", "X", 14),
    "xcc2": ("VGP", "AOC", 16),
    "xcc3": ("VGN", "AOC", 16),
    "xclsp1": ("GP1", "RP", 10),
    "xclsp2": ("GP2", "RPR", 10),
    "xclsn1": ("GN1", "RN", 10),
    "xclsn2": ("GN2", "RNR", 10),
}

PORTS = "VDD VSS IIN CAL EN RP RPR RN RNR OUTP OUTN NB PB".split()
PROBED = "AO AOC X XD U Y GP1 GP2 GN1 GN2 SP1 SP2 SN1 SN2".split()
FAST = "X AO AOC AI VGP VGN IIN AIR XD".split()
SUPPLIES = ["VDD", "VSS"]
GATE_BY_DRAIN = {"xdp", "xdn", "xdpd", "xdnd", "xmpr", "xmnr"}
DRAIN_LEFT = {"xbl"}      # AO leaves at the end next to xba
SOURCE_PINS = {"xbl": 5}  # 80 uA: 16 uA a strap, 0.2 mV


def um(value):
    return f"{value:.3f}u"


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("los_rect")
        self.pins = []          # (x, y, net, level): level 1 on Metal1, 2 on Metal2
        self.cells = {}
        self.low_top = 0.0      # top of everything but the resistors, which may reach above the channel

    def layer(self, spec):
        return self.layout.layer(*spec)

    def box(self, spec, x0, y0, x1, y1):
        self.top.shapes(self.layer(spec)).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def pcell(self, name, params, x, y):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(name, "SG13_dev", params)
        cell = self.cells[key]
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
        return cell

    def shapes_of(self, cell, spec):
        index = self.layout.find_layer(*spec)
        if index is None:
            return []
        boxes = {(round(b.left, 3), round(b.bottom, 3), round(b.right, 3), round(b.top, 3))
                 for b in (s.dbbox() for s in cell.each_shape(index) if s.is_box() or s.is_polygon())}
        return sorted(boxes)

    def pin(self, x, y, net, level=1):
        self.pins.append((x, y, net, level))

    # MOS: drains joined above, sources below, gates by a poly bar on the source side. The gate strap
    # goes beside the source strap, or for the diodes beside the drain strap, so that no gate runs
    # beside the node it moves against (AI and AO, VGP and X): that coupling is multiplied by the gain.
    def mos(self, kind, nets, w, l, ng, x, y, gate_by_drain=False, drain_left=False, source_pins=1):
        drain, gate, source = nets
        x += MOS_LEFT
        cell = self.pcell(kind, {"w": um(w), "l": um(l), "ng": ng}, x, y)
        finger = w / ng
        strips = [b for b in self.shapes_of(cell, METAL1) if b[1] >= -1e-6 and b[3] <= finger + 1e-6]
        gates = self.shapes_of(cell, GATPOLY)
        right = max(b[2] for b in self.shapes_of(cell, ACTIV))
        bar0 = y - GATE_END + 0.06 - POLY_BAR
        if gate_by_drain:
            gx = x + right + GATE_CONTACT_X
            self.box(GATPOLY, x + gates[0][0], bar0, gx, bar0 + POLY_BAR)
            drain_x = gx + PIN_OUT + 0.3
            source_x = x - PIN_OUT
        elif drain_left:
            gx = x + right + GATE_CONTACT_X
            self.box(GATPOLY, x + gates[0][0], bar0, gx, bar0 + POLY_BAR)
            drain_x = x - PIN_OUT
            source_x = gx + PIN_OUT + 0.3
        else:
            gx = x - GATE_CONTACT_X
            self.box(GATPOLY, gx, bar0, x + gates[-1][2], bar0 + POLY_BAR)
            drain_x = x + right + PIN_OUT
            source_x = gx - PIN_OUT - 0.3
        gy = bar0 + POLY_BAR / 2
        self.pcell("via_stack", {"b_layer": "GatPoly", "t_layer": "Metal1", "vn_columns": 2, "vn_rows": 2}, gx, gy)
        self.pin(gx, gy, gate)
        drain_y = y + finger + DRAIN_BAR
        source_y = y - SOURCE_BAR
        drains = [x + (b[0] + b[2]) / 2 for b in strips[1::2]]
        sources = [x + (b[0] + b[2]) / 2 for b in strips[0::2]]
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
        # more straps along the source bar of a large copy, so its current keeps its rail's level
        step = max(1, len(sources) // source_pins)
        for cx in sources[step // 2::step][:source_pins - 1]:
            self.pin(cx, source_y, source)
        self.placed = (x, right, finger, (drain_x, drain_y), (source_x, source_y))
        return max(drain_x, source_x) + 0.3 - (x - MOS_LEFT), drain_y + BAR / 2 - y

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
        self.pin(x0 + TAP / 2, y1 - TAP / 2, net)

    # a row of MOS units inside one guard ring; returns the x after the ring
    def mos_group(self, units, x, y):
        kind = MOS[units[0]][0] if units[0] in MOS else units[0][0]
        cursor, height = x + TAP + RING_GAP, 0
        for unit in units:
            if isinstance(unit, tuple):
                kind, rail, w, l, ng = unit
                nets = (rail, rail, rail)
            else:
                kind, terminals, w, l, ng, count = MOS[unit]
                nets = terminals.split()[:3]
                w, ng = w / count, ng // count
            dx, dy = self.mos(kind, nets, w, l, ng, cursor, y + TAP + RING_GAP + SOURCE_BAR + BAR,
                              unit in GATE_BY_DRAIN, unit in DRAIN_LEFT, SOURCE_PINS.get(unit, 1))
            cursor += dx + DEVICE_GAP
            height = max(height, dy)
        x1 = cursor - DEVICE_GAP + RING_GAP + TAP
        y1 = y + TAP + RING_GAP + SOURCE_BAR + BAR + height + RING_GAP + TAP
        net = "VDD" if kind == "pmos" else "VSS"
        self.ring(x, y, x1, y1, net, kind == "pmos")
        self.low_top = max(self.low_top, y1)
        return x1 + GROUP_GAP

    # one PMOS in an n-well of its own net, drawn tight: the tap on the side of the body's pin, whose
    # bar runs on to it, and the well just around the active and the tap
    def tight_well(self, name, x, y):
        kind, terminals, w, l, ng, _ = MOS[name]
        drain, gate, source, body = terminals.split()
        left_tap = body == source
        base = y + TAP + RING_GAP + SOURCE_BAR + BAR
        shift = TAP + TAP_CLEAR if left_tap else 0.0
        width, height = self.mos(kind, (drain, gate, source), w, l, ng, x + shift, base,
                                 name in GATE_BY_DRAIN, name in DRAIN_LEFT)
        dev, right, finger, (dx, dy), (sx, sy) = self.placed
        if left_tap:
            tap_x = min(sx, dev - GATE_CONTACT_X) - TAP_CLEAR - TAP + 0.15
            px, py = sx, sy
        else:
            tap_x = max(dx, dev + right) + TAP_CLEAR - 0.15
            px, py = dx, dy
        self.pcell("ntap1", {"w": um(TAP), "l": um(finger)}, tap_x, base)
        centre = tap_x + TAP / 2
        self.box(METAL1, min(px, centre) - 0.15, py - BAR / 2, max(px, centre) + 0.15, py + BAR / 2)
        self.box(METAL1, centre - 0.15, min(py, base + finger / 2), centre + 0.15, max(py, base + finger / 2))
        x0 = min(tap_x - WELL_TAP, dev - WELL_ACTIVE)
        x1 = max(tap_x + TAP + WELL_TAP, dev + right + WELL_ACTIVE)
        self.box(NWELL, x0, base - WELL_ACTIVE, x1, base + finger + WELL_ACTIVE)
        end = max(x + shift + width, tap_x + TAP + WELL_TAP)
        self.low_top = max(self.low_top, base + height)
        return end + GROUP_GAP

    # resistor segments side by side; order lists (name, segment index) or a dummy rail name
    def resistors(self, order, x, y):
        columns = []
        cursor = x
        for item in order:
            name = item[0] if isinstance(item, tuple) else None
            model, _, w, l, _ = RES[name] if name else RES[order_dummy_of(order)]
            self.pcell(model, {"w": um(w), "l": um(l), "b": 0}, cursor, y)
            columns.append((item, cursor, w, l))
            cursor += w + RES_GAP
        for name in dict.fromkeys(c[0][0] for c in columns if isinstance(c[0], tuple)):
            model, ends, w, l, count = RES[name]
            start, end = ends.split()
            segs = sorted((c for c in columns if isinstance(c[0], tuple) and c[0][0] == name), key=lambda c: c[0][1])
            # segment k runs upward if k is even; joints alternate top and bottom
            for k, (_, cx, cw, cl) in enumerate(segs):
                low, high = (y - 0.28, y + cl + 0.28)
                first, second = (low, high) if k % 2 == 0 else (high, low)
                if k == 0:
                    self.res_end(cx, cw, first, start, count == 1, 0)
                if k == count - 1:
                    self.res_end(cx, cw, second, end, count == 1, 1)
                else:
                    nx = segs[k + 1][1]
                    adjacent = abs(nx - cx) < cw + RES_GAP + 0.01
                    self.res_joint(cx, nx, cw, second, adjacent, second > y)
        for item, cx, cw, cl in columns:
            if not isinstance(item, tuple):
                self.res_end(cx, cw, y - 0.28, item, True, 0)
                self.res_end(cx, cw, y + cl + 0.28, item, True, 1)
        return cursor - RES_GAP + GROUP_GAP

    def res_end(self, cx, cw, py, net, both, side):
        if both:
            px = cx + 0.165 if side == 0 else cx + cw - 0.165
        else:
            px = cx + cw / 2
        self.pin(px, py, net)

    def res_joint(self, ax, bx, w, py, adjacent, top):
        if adjacent:
            self.box(METAL1, ax + 0.02, py - 0.15, bx + w - 0.02, py + 0.15)
            return
        # raised joint over the segments between, clear of their pads
        ty = py + RES_TIER if top else py - RES_TIER
        for cx in (ax, bx):
            self.box(METAL1, cx + w / 2 - 0.15, py, cx + w / 2 + 0.15, ty)
        self.box(METAL1, ax + w / 2 - 0.15, ty - 0.15, bx + w / 2 + 0.15, ty + 0.15)

    # MIM: bottom plate reached by a Metal5 tab, top plate by a TopMetal1 tab, both down to Metal2;
    # the channel starts above the tabs, so the caps hang down to keep every strap short
    def cap(self, name, x, y):
        top, bottom, side = CAP[name]
        y = y + CAP_TABS_TOP - (side + 0.6 + 4.0)
        cell = self.pcell("cmim", {"w": um(side), "l": um(side)}, x, y)
        plate = self.shapes_of(cell, (126, 0))[0]
        right = x + plate[2]
        tab = y + side + 0.6
        self.box((67, 0), x, tab - 0.1, x + 1.6, tab + 2.2)
        self.pcell("via_stack", {"b_layer": "Metal2", "t_layer": "Metal5", "vn_columns": 2, "vn_rows": 2},
                   x + 0.8, tab + 1.4)
        self.pin(x + 0.8, tab + 1.4, bottom, 2)
        self.box((126, 0), right - 2.0, y + plate[3] - 1.0, right, tab + 4.0)
        self.pcell("via_stack", {"b_layer": "Metal2", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2},
                   right - 1.0, tab + 3.0)
        self.pin(right - 1.0, tab + 3.0, top, 2)
        self.low_top = max(self.low_top, tab + 4.0)
        return x + side + CAP_GAP

    # channel above the MOS and caps: Metal3 tracks shared by nets that do not overlap, Metal2 straps
    # from every pin; the tall resistors pass under it. Fast nets take the lowest tracks.
    def route(self):
        ceiling = self.low_top + CHANNEL_GAP
        spans = {}
        for x, _, net, _ in self.pins:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        order = [n for n in FAST if n in spans] + sorted((n for n in spans if n not in FAST + SUPPLIES),
                                                         key=lambda n: spans[n][0])
        rows, track = [], {}
        for net in order:
            low, high = spans[net]

            def clear(i):
                if any(not (high + TRACK_GAP < a or low - TRACK_GAP > b) for a, b, _ in rows[i]):
                    return False
                near = [r for j in (i - 1, i + 1) if 0 <= j < len(rows) for r in rows[j]]
                return all((net not in FAST and n not in FAST) or high + TRACK_GAP < a or low - TRACK_GAP > b
                           for a, b, n in near)

            i = next((i for i in range(len(rows)) if clear(i)), None)
            if i is None:
                rows.append([])
                i = len(rows) - 1
                if not clear(i):
                    rows.append([])
                    i += 1
            rows[i].append((low, high, net))
            track[net] = ceiling + i * TRACK_PITCH
        half = VIA / 2
        rails = self.rails(spans)
        track.update(rails)
        for x, y, net, level in self.pins:
            if level == 1:
                self.box(METAL1, x - half - VIA_SIDE, y - half - VIA_END, x + half + VIA_SIDE, y + half + VIA_END)
                self.box(VIA1, x - half, y - half, x + half, y + half)
            ty = track[net]
            reach = half + VIA_END
            strap = SUPPLY_STRAP if net in SUPPLIES else M2_STRAP
            self.box(METAL2, x - strap / 2, min(y, ty) - reach, x + strap / 2, max(y, ty) + reach)
            self.box(VIA2, x - half, ty - half, x + half, ty + half)
        for net, (low, high) in spans.items():
            if net in rails:
                continue
            ty = track[net]
            self.box(METAL3, low - 0.3, ty - M3_TRACK / 2, high + 0.3, ty + M3_TRACK / 2)
            if net in PORTS or net in PROBED:
                text = db.DText(net, db.DTrans(db.DVector(low, ty)))
                self.top.shapes(self.layer(METAL3_TEXT)).insert(text)


    # VDD on TopMetal1 and VSS on TopMetal2, above everything, each labelled at both ends. Every
    # supply pin's strap rises to a Metal3 collector under its rail, which is stacked up to the
    # rail every RAIL_VIA_PITCH.
    def rails(self, spans):
        bottom = self.top.dbbox().top + RAIL_CLEAR
        low = min(spans[n][0] for n in SUPPLIES) - 1.0
        high = max(spans[n][1] for n in SUPPLIES) + 1.0
        levels = {}
        for net, top_layer, text_layer in (("VDD", TOPMETAL1, TOPMETAL1_TEXT), ("VSS", TOPMETAL2, TOPMETAL2_TEXT)):
            y = bottom + RAIL_PAD
            levels[net] = y
            # the stacks' own pads are too small alone (M4.d), so each level is one bar
            for layer in [METAL3, METAL4, METAL5] + ([TOPMETAL1[0]] if net == "VSS" else []):
                size = TM1_COLLECTOR if layer == TOPMETAL1[0] else COLLECTOR
                self.box(layer, low, y - size / 2, high, y + size / 2)
            x = low + RAIL_VIA_PITCH / 2
            while x < high - RAIL_VIA_PITCH / 4:
                self.pcell("via_stack", {"b_layer": "Metal3", "t_layer": top_layer[1], "vn_columns": 2,
                                         "vn_rows": 1}, x, y)
                x += RAIL_VIA_PITCH
            self.box(top_layer[0], low, y - RAIL_PAD, high, y - RAIL_PAD + RAIL)
            for end in (low + 1.0, high - 1.0):
                self.top.shapes(self.layer(text_layer)).insert(db.DText(net, db.DTrans(db.DVector(end, y))))
            bottom = y - RAIL_PAD + RAIL + RAIL_SPACE
        return levels


def order_dummy_of(order):
    return next(item[0] for item in order if isinstance(item, tuple))


def series(name):
    return [(name, k) for k in range(RES[name][4])]


def interleaved(a, b, rail):
    # ABBA repeated, the odd last pair AB, end dummies on the rail
    count = RES[a][4]
    order = [rail]
    for k in range(0, count - 1, 2):
        order += [(a, k), (b, k), (b, k + 1), (a, k + 1)]
    if count % 2:
        order += [(a, count - 1), (b, count - 1)]
    return order + [rail]


def draw():
    d = Drawing()
    x = 0.0

    # bias of the diodes and the dummy rectifier
    x = d.cap("xcvgnr", x, 0)
    x = d.cap("xcvgpb", x, 0)
    x = d.tight_well("xdpd", x, 0)
    x = d.tight_well("xmpb", x, 0)
    x = d.mos_group(["xdnd", "xmnb", "xmib", "xmiqn"], x, 0)
    x = d.mos_group(["xmiq", "xmiqp"], x, 0)
    x = d.resistors(series("xrdrop"), x, 0)

    # level-shift chains
    x = d.resistors(series("xrcn1") + series("xrcn2") + series("xrcp1") + series("xrcp2"), x, 0)
    x = d.mos_group(["xmrn", "xmrtn", "xmrtp", "xmrm"], x, 0)
    x = d.mos_group(["xmrp", "xmrd", "xmrk"], x, 0)

    # PMOS side: shift sources ABBA, shift resistors and caps, R1 and R1', pair and split tail
    p_dummy = ("pmos", "VDD", 2, 2, 1)
    x = d.mos_group([p_dummy, "xmlsp1", "xmlsp2", "xmlsp2", "xmlsp1", p_dummy], x, 0)
    x = d.resistors(interleaved("xrlsp1", "xrlsp2", "VSS"), x, 0)
    x = d.cap("xclsp1", x, 0)
    x = d.cap("xclsp2", x, 0)
    x = d.resistors(["VSS", ("xr1", 0), ("xr1r", 0), ("xr1r", 1), ("xr1", 1), "VSS"], x, 0)
    x = d.mos_group([("pmos", "VDD", 6, 0.5, 1), "xmp1", "xmp2", "xmp2", "xmp1", ("pmos", "VDD", 6, 0.5, 1)], x, 0)
    x = d.mos_group([p_dummy, "xmtp1", "xmtp2", "xmtp2", "xmtp1", p_dummy], x, 0)
    x = d.resistors(series("xrdp"), x, 0)

    # controls and steering
    x = d.mos_group(["xmcip", "xmeip", "xmsp2", "xmsen", "xmsep"], x, 0)
    x = d.mos_group(["xmcin", "xmein", "xmsn2"], x, 0)
    x = d.tight_well("xmsp1", x, 0)

    # diodes beside their replicas in one orientation, then the booster loop in its order
    x = d.mos_group(["xmsn1", "xmnr", "xdn"], x, 0)
    x = d.tight_well("xmpr", x, 0)
    x = d.tight_well("xdp", x, 0)
    x = d.cap("xcc2", x, 0)
    x = d.resistors([("xrgp", 0), ("xrgn", 0), ("xrgn", 1), ("xrgp", 1)], x, 0)
    x = d.cap("xcc3", x, 0)
    x = d.resistors(series("xrbo"), x, 0)
    x = d.cap("xcc1", x, 0)
    x = d.resistors(series("xrb"), x, 0)
    x = d.mos_group(["xbar", "xba"], x, 0)
    x = d.mos_group(["xbl", "xblr"], x, 0)

    # NMOS side: R2 and R2', shift resistors and caps, pair and split tail, shift sinks ABBA
    n_dummy = ("nmos", "VSS", 2, 4, 1)
    x = d.resistors(["VSS", ("xr2", 0), ("xr2r", 0), ("xr2r", 1), ("xr2", 1), "VSS"], x, 0)
    x = d.cap("xclsn1", x, 0)
    x = d.cap("xclsn2", x, 0)
    x = d.resistors(interleaved("xrlsn1", "xrlsn2", "VSS"), x, 0)
    x = d.mos_group([("nmos", "VSS", 4, 0.5, 1), "xmn1", "xmn2", "xmn2", "xmn1", ("nmos", "VSS", 4, 0.5, 1)], x, 0)
    x = d.mos_group([n_dummy, "xmtn1", "xmtn2", "xmtn2", "xmtn1", n_dummy], x, 0)
    x = d.resistors(series("xrdn"), x, 0)
    x = d.mos_group([n_dummy, "xmlsn1", "xmlsn2", "xmlsn2", "xmlsn1", n_dummy], x, 0)

    d.route()
    return d


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/los_rect.gds"
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    drawing = draw()
    drawing.layout.write(out)


if __name__ == "__main__":
    main()
