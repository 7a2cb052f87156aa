import re
import sys
from collections import OrderedDict

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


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


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: pex_reduce.py IN.spice OUT.spice")
    with open(argv[1]) as f:
        text, note = reduce(f.read())
    with open(argv[2], "w") as f:
        f.write(text)
    print(note[2:])


if __name__ == "__main__":
    main(sys.argv)
