import re
import sys
from collections import OrderedDict

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")

# lowest level of each well net (V), rounded down: the wells bench at the crossing ss_hot_low,
# the lowest of the three corners and five crossings, with an 80 uA peak and with the input
# steered in CAL
WELL_LOW_V = {"x": 0.47, "iin": 0.20, "xd": 0.28, "u": 0.50, "y": 0.50}

# the kit's n-well junction ddnwpsub at xd = 0, its area, edge and corner parts: zero-bias
# capacitance (F per um2, per um, per well), built-in potential (V) and grading
WELL_AREA = (70.13e-18, 0.3357, 0.3874)
WELL_EDGE = (471.3008e-18, 0.6372219, 0.2842892)
WELL_CORNER = (389.8354e-18 * 14.4, 0.51, 0.3029153)

LAYER = {"nwell": (31, 0), "activ": (1, 0), "psd": (14, 0), "cont": (6, 0)}
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)]
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0)]


def value(text):
    m = re.fullmatch(r"([-+0-9.eE]+?)([afpnum]?)", text.strip().lower())
    if not m:
        raise ValueError(f"unparsed value {text!r}")
    return float(m.group(1)) * SCALE[m.group(2)]


def joined(lines):
    out = []
    for ln in lines:
        if ln.startswith("+") and out:
            out[-1] += " " + ln[1:].strip()
        else:
            out.append(ln.rstrip())
    return out


def reduce(text):
    head, body, tail = [], [], []
    state = 0
    for ln in joined(text.splitlines()):
        low = ln.strip().lower()
        if state == 0:
            head.append(ln)
            state = 1 if low.startswith(".subckt") else 0
        elif state == 1 and low.startswith(".ends"):
            tail.append(ln)
            state = 2
        elif state == 1:
            body.append(ln)
        else:
            tail.append(ln)
    if state != 2:
        raise ValueError("no .subckt ... .ends in the extraction")

    groups = OrderedDict()
    kept, n_fingers, n_tied = [], 0, 0
    for ln in body:
        t = ln.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0][0] in "Cc":
            if len(t) != 4:
                raise ValueError(f"unparsed capacitor: {ln}")
            value(t[3])
        if not (t[0][0] in "Xx" and len(t) > 5 and t[5] in MOS):
            kept.append(ln)
            continue
        n_fingers += 1
        d, g, s, b, model = t[1:6]
        if len({d, g, s, b}) == 1:  # tied dummy: carries no current
            n_tied += 1
            continue
        par = dict(p.split("=", 1) for p in t[6:])
        if "m" in par or "ng" in par or "nf" in par:
            raise ValueError(f"already multiplied: {ln}")
        # fingers drawn either way round: the areas follow drain and source
        sd = tuple(sorted((d, s)))
        if sd != (d, s):
            par["ad"], par["as"] = par["as"], par["ad"]
            par["pd"], par["ps"] = par["ps"], par["pd"]
        groups.setdefault((model, sd, g, b, par["w"], par["l"]), []).append(par)

    mos = []
    for i, ((model, (d, s), g, b, w, l), fingers) in enumerate(groups.items()):
        n = len(fingers)
        # the fingers' mean, so m times it keeps the drawn totals
        mean = {k: sum(value(f[k]) for f in fingers) / n for k in ("ad", "as", "pd", "ps")}
        rest = " ".join(f"{k}={v}" for k, v in fingers[0].items() if k not in ("w", "l", "ad", "as", "pd", "ps"))
        mos.append(
            f"XM{i} {d} {g} {s} {b} {model} w={w} l={l} "
            f"ad={mean['ad']:.4g} as={mean['as']:.4g} pd={mean['pd']:.4g} ps={mean['ps']:.4g} "
            f"m={n} {rest}".rstrip()
        )
    note = (
        f"* written by layout/pex_reduce.py from Magic's extraction: {n_fingers} MOS fingers in "
        f"{len(mos)} instances, {n_tied} tied dummies dropped"
    )
    return "\n".join([note] + head + mos + kept + tail) + "\n", note


def well_cap(area_um2, perimeter_um, reverse_v):
    def part(scale, vj, mj):
        return scale / (1 + reverse_v / vj) ** mj
    return (part(WELL_AREA[0] * area_um2, *WELL_AREA[1:]) + part(WELL_EDGE[0] * perimeter_um, *WELL_EDGE[1:])
            + part(*WELL_CORNER))


# each n-well of the GDS with the net of its tap, named by the labels on the metal above it
def wells(gds):
    import klayout.db as db

    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    if top is None:
        raise ValueError(f"no top cell in {gds}")
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layer = {k: l2n.make_layer(layout.layer(*v), k) for k, v in LAYER.items()}
    if layer["nwell"].is_empty():
        raise ValueError(f"no NWell (31/0) in {gds}")
    tap = (layer["activ"] & layer["nwell"]) - layer["psd"]
    l2n.register(tap, "tap")
    metals = [l2n.make_layer(layout.layer(*m), f"metal{i}") for i, m in enumerate(METALS)]
    vias = [l2n.make_layer(layout.layer(*v), f"via{i}") for i, v in enumerate(VIAS)]
    for conductor in [layer["nwell"], tap, layer["cont"]] + metals + vias:
        l2n.connect(conductor)
    l2n.connect(layer["nwell"], tap)
    l2n.connect(tap, layer["cont"])
    l2n.connect(layer["cont"], metals[0])
    for i, via in enumerate(vias):
        l2n.connect(metals[i], via)
        l2n.connect(via, metals[i + 1])
    for i, (n, _) in enumerate(METALS):
        text = l2n.make_text_layer(layout.layer(n, 25), f"text{i}")
        l2n.connect(metals[i], text)
    l2n.extract_netlist()

    found = []
    for poly in layer["nwell"].merged().each():
        taps = tap & db.Region(poly)
        if taps.is_empty():
            raise ValueError(f"an n-well without a tap at {poly.bbox()}")
        box = next(taps.each()).bbox()
        net = l2n.probe_net(layer["nwell"], box.center())
        name = net.name if net is not None else ""
        if not name:
            raise ValueError(f"the n-well at {poly.bbox()} sits on an unlabelled net")
        dbu = layout.dbu
        found.append((name.lower(), poly.area() * dbu * dbu, poly.perimeter() * dbu))
    return found


# the wells not on VDD become capacitors to the substrate (VSS), one for each PMOS body net
def add_wells(text, gds):
    found = wells(gds)
    spelling = {}
    bodies = set()
    for t in (ln.split() for ln in joined(text.splitlines())):
        if len(t) > 5 and t[0][0] in "Xx" and t[5] in MOS[1::2]:
            spelling[t[4].lower()] = t[4]
            bodies.add(t[4].lower())
    bodies -= {"vdd"}
    drawn = {name for name, _, _ in found} - {"vdd"}
    if bodies != drawn:
        raise ValueError(f"PMOS bodies {sorted(bodies)} but n-wells on {sorted(drawn)} in {gds}")
    caps = []
    for i, (name, area, perimeter) in enumerate(sorted(w for w in found if w[0] != "vdd")):
        if name not in WELL_LOW_V:
            raise ValueError(f"no lowest level for the well on {name}")
        value = well_cap(area, perimeter, WELL_LOW_V[name])
        caps.append(f"* well on {name}: {area:.2f} um2, {perimeter:.2f} um, at {WELL_LOW_V[name]} V")
        caps.append(f"Cwell{i} {spelling[name]} VSS {value:.4g}")
    lines = text.splitlines()
    end = max(i for i, ln in enumerate(lines) if ln.strip().lower().startswith(".ends"))
    return "\n".join(lines[:end] + caps + lines[end:]) + "\n", len(caps) // 2


def main(argv):
    if len(argv) != 4:
        sys.exit("usage: pex_reduce.py IN.spice GDS OUT.spice")
    with open(argv[1]) as f:
        text, note = reduce(f.read())
    text, n_wells = add_wells(text, argv[2])
    with open(argv[3], "w") as f:
        f.write(text)
    print(f"{note[2:]}; {n_wells} wells added as capacitors")


if __name__ == "__main__":
    main(sys.argv)
