#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STAIR_UA = [10.0, 20.0, 28.28, 40.0, 56.57, 80.0, 113.1]
FREQ_MHZ = [10.0, 50.0, 200.0, 500.0]
STEP_NS = 80.0
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(Exception):
    pass


# ---- reading simulator output

def figures(text):
    """name = number lines, the last value of each name."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*(" + NUMBER + r")(?=\s|$)", text):
        found[name.lower()] = float(value)
    return found


def need(found, *names):
    missing = [n for n in names if n not in found]
    if missing:
        raise BenchError("missing figures: " + ", ".join(missing))
    return [found[n] for n in names]


def table(path):
    """wrdata table with a header row: {column: [values]}."""
    lines = [l.split() for l in Path(path).read_text().splitlines() if l.strip()]
    if len(lines) < 2:
        raise BenchError(f"{path}: no rows")
    head = lines[0]
    columns = {h: [] for h in head}
    for row in lines[1:]:
        if len(row) != len(head):
            raise BenchError(f"{path}: garbled row {row}")
        for h, v in zip(head, row):
            columns[h].append(float(v))
    return columns


# ---- the chain's figures

def zero_crossing(codes, values):
    """Fractional code where values change sign from + to -, by linear interpolation."""
    hits = [k for k in range(len(codes) - 1) if values[k] > 0.0 >= values[k + 1]]
    if len(hits) != 1:
        raise BenchError(f"expected one falling zero crossing, found {len(hits)}")
    k = hits[0]
    return codes[k] + values[k] / (values[k] - values[k + 1])


def time_constant_ns(u0, u1, u2, step_ns=STEP_NS):
    """Time constant from three means at equal spacing on one exponential."""
    ratio = (u2 - u1) / (u1 - u0)
    if not 0.0 < ratio < 1.0:
        raise BenchError(f"filter step not exponential (ratio {ratio})")
    return -step_ns / math.log(ratio)


def class_ab_mean(peak, iq, points=64):
    total = 0.0
    for k in range(points):
        i = peak * math.sin(math.pi * (k + 0.5) / points)
        total += math.sqrt(i * i + 4.0 * iq * iq) - 2.0 * iq
    return total / points


def fit_class_ab(peaks, means):
    """(gain, iq) of means = gain x class_ab_mean(peak, iq), least squares; iq on a 0.01 grid."""
    best = None
    for step in range(1, 2001):
        iq = step * 0.01
        model = [class_ab_mean(p, iq) for p in peaks]
        gain = sum(m * x for m, x in zip(means, model)) / sum(x * x for x in model)
        error = sum((m - gain * x) ** 2 for m, x in zip(means, model))
        if best is None or error < best[0]:
            best = (error, gain, iq)
    return best[1], best[2]


# ---- simulations

def spiceinit(folder):
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in
              ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def deck(body, includes):
    """The body's title line, then the corner's header and netlist, then the rest."""
    title, rest = body.split("\n", 1)
    head = "\n".join(f".include {p}" for p in includes)
    return f"{title}\n{head}\n{rest}"


def ngspice_start(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        return subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, text=True)


def ngspice_finish(folder, name, process):
    code = process.wait()
    log = (folder / f"{name}.log").read_text()
    bad = [l for l in log.splitlines()
           if re.search(r"error|aborted|failed|timestep too small", l, re.I)]
    if code != 0 or bad:
        raise BenchError(f"{name}: ngspice failed: " + "; ".join(bad[:3] or [f"exit {code}"]))
    return log


def ngspice(folder, name, text):
    return ngspice_finish(folder, name, ngspice_start(folder, name, text))


def chain_parameters(folder, includes):
    body = (ROOT / "model/chain.sp").read_text()
    found = figures(ngspice(folder, "chain", deck(body, includes)))
    trim_cal = table(folder / "trim_cal.txt")
    trim_run = table(folder / "trim_run.txt")
    codes = trim_run["v-sweep"]
    r_ohm = trim_run["v(rul)"][0] / 10e-6

    p = {}
    rest = need(found, "vt_rest")[0]
    levels = need(found, *[f"vt_{c}" for c in range(32)])
    for c in range(16):
        p[f"ithr_ua_{c}"] = (levels[c] - rest) / r_ohm * 1e6
        p[f"ihys_ua_{c}"] = (levels[16 + c] - levels[c]) / r_ohm * 1e6

    rpr = trim_run["v(xana.rpr)"]
    p["lsb_ua"] = (rpr[-1] - rpr[0]) / (codes[-1] - codes[0]) / r_ohm * 1e6
    for state, sweep in (("cal", trim_cal), ("run", trim_run)):
        decision = [a - b for a, b in zip(sweep["v(xana.xcomp.o2)"], sweep["v(xana.xcomp.d3)"])]
        p[f"offset_{state}_ua"] = (zero_crossing(codes, decision) - 32.0) * p["lsb_ua"]

    # filter gain (V per uA) and common mode about the operating null
    null = 32.0 + p["offset_run_ua"] / p["lsb_ua"]
    k = min(range(len(codes)), key=lambda i: abs(codes[i] - null))
    k = max(2, min(len(codes) - 3, k))
    vd = [a - b for a, b in zip(trim_run["v(xana.outp)"], trim_run["v(xana.outn)"])]
    gain_v_per_ua = (vd[k - 2] - vd[k + 2]) / (4.0 * p["lsb_ua"])
    common = 0.5 * (trim_run["v(xana.outp)"][k] + trim_run["v(xana.outn)"][k])

    p["tau_ns"] = time_constant_ns(*need(found, "u0", "u1", "u2"))

    stair = need(found, *[f"vr_{k}" for k in range(len(STAIR_UA) + 1)])
    means = [(v - stair[0]) / r_ohm * 1e6 for v in stair[1:]]
    p["gain"], p["iq_ua"] = fit_class_ab(STAIR_UA, means)
    p["fit_err_pct_max"] = max(abs(100.0 * (p["gain"] * class_ab_mean(a, p["iq_ua"]) / m - 1.0))
                               for a, m in zip(STAIR_UA[1:], means[1:]))

    f_rest = need(found, "vr_f0")[0]
    mean_50 = means[STAIR_UA.index(40.0)]
    for k, f in enumerate(FREQ_MHZ):
        p[f"fpoint_mhz_{k}"] = f
        if f == 50.0:
            p[f"fgain_{k}"] = 1.0
        else:
            v = need(found, f"vr_f{int(f)}")[0]
            p[f"fgain_{k}"] = (v - f_rest) / r_ohm * 1e6 / mean_50
    return p, gain_v_per_ua, common


def comp_parameters(folder, includes, gain_v_per_ua, common):
    body = (ROOT / "model/comp.sp").read_text()
    body = re.sub(r"(?m)^\.param vcm=\S+", f".param vcm={common:.6f}", body)
    found = figures(ngspice(folder, "comp", deck(body, includes)))
    up_on, dn_on, up_off, dn_off = need(found, "trip_up_on", "trip_dn_on",
                                        "trip_up_off", "trip_dn_off")
    rise, fall = need(found, "delay_rise_s", "delay_fall_s")
    centre = 0.5 * (up_off + dn_off)
    return {
        "trip_on_rise_ua": (up_on - centre) / gain_v_per_ua,
        "trip_on_fall_ua": (dn_on - centre) / gain_v_per_ua,
        "trip_off_rise_ua": (up_off - centre) / gain_v_per_ua,
        "trip_off_fall_ua": (dn_off - centre) / gain_v_per_ua,
        "delay_ns": 0.5 * (rise + fall) * 1e9,
    }


def build_thr_case(folder):
    """The model's thr case as an Icarus image in folder."""
    image = Path(folder) / "thr_case.vvp"
    sources = [ROOT / "model/los_model.sv", ROOT / "rtl/los_cal.sv", ROOT / "model/thr_case.sv"]
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(s) for s in sources],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError("iverilog: " + build.stderr.strip())
    return image


def model_assert_ua(image, params_path, code, freq_mhz=50.0):
    """The model's assert level on the thr deck's timeline, in uA."""
    run = subprocess.run(["vvp", "-n", str(image), f"+los_params={params_path}", f"+code={code}",
                          f"+freq_mhz={freq_mhz}"], capture_output=True, text=True)
    found = figures(run.stdout)
    if run.returncode != 0 or "assert_ua" not in found:
        output = (run.stdout + run.stderr).strip()
        raise BenchError(f"model thr case, code {code}, {freq_mhz} MHz: " + output[-300:])
    return found["assert_ua"]


def transistor_thr_deck(folder, includes):
    """The thr deck at code 5 on the whole circuit, calibrated by the RTL through d_cosim."""
    text = (ROOT / "benches/thr.sp").read_text()
    logic = (ROOT / "benches/include/los_logic.sp").read_text().replace("$ROOT", str(ROOT))
    (folder / "los_logic.sp").write_text(logic)
    lines = []
    for line in text.splitlines():
        if line.startswith(".include include/cells.sp"):
            lines += [f".include {p}" for p in includes]
            lines.append(f".include {ROOT / 'cells/los_analog.spice'}")
            lines.append(f".include {folder / 'los_logic.sp'}")
        elif re.match(r"\.param vdd=", line):
            continue
        elif line.startswith(".include include/"):
            lines.append(f".include {ROOT / 'benches' / line.split()[1]}")
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    includes = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]]
    spiceinit(folder)

    # the transistors' run is the longest: it goes alongside the block runs and the model
    thr_run = ngspice_start(folder, "thr", transistor_thr_deck(folder, includes))
    try:
        chain_includes = includes + [ROOT / "cells/los_analog.spice"]
        p, gain_v_per_ua, common = chain_parameters(folder, chain_includes)
        p.update(comp_parameters(folder, includes, gain_v_per_ua, common))
        params_path = folder / "los_params.txt"
        params_path.write_text("".join(f"{k} {v:.6g}\n" for k, v in p.items()
                                       if k != "fit_err_pct_max"))
        for k, v in p.items():
            print(f"{k} = {v:.6g}")
        print(f"filter_gain_mv_per_ua = {gain_v_per_ua * 1e3:.6g}")

        image = build_thr_case(folder)
        levels = [model_assert_ua(image, params_path, code) for code in range(16)]
        errors = [100.0 * (level / (20.0 + 4.0 * code) - 1.0) for code, level in enumerate(levels)]
        for code, error in enumerate(errors):
            print(f"model_assert_err_pct_{code} = {error:.4f}")
        print(f"code_err_max_pct = {max(errors, key=abs):.4f}")
        model_assert = levels[5]

        assert_ua = need(figures(ngspice_finish(folder, "thr", thr_run)), "assert_ua")[0]
        print(f"model_assert_ua = {model_assert:.4f}")
        print(f"transistor_assert_ua = {assert_ua:.4f}")
        print(f"thr_diff_pct = {100.0 * (model_assert / assert_ua - 1.0):.4f}")
    finally:
        if thr_run.poll() is None:
            thr_run.kill()


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
