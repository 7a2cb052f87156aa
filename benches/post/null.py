"""Figures of the offset and cal benches, from the measures that their decks print.

After a calibration by the RTL the decks step the trim code through the final code +/- 4 and
print, for each step N, `sweep_code_N = K`, `sweep_dv_N = V` (the comparator's decision node
o2 less its mirror node d3: it decides where they are equal) and `sweep_sig_N = S` (SIG over
vdd), and once `final_code = C` (the code the RTL ended on).

  offset: the exact null c0 is where dv crosses zero, by linear interpolation between the two
          codes around the crossing; residual_ua = 0.4 (c0 - C), before_ua = 0.4 (c0 - 32).
  cal:    the best code a search can reach is the code whose SIG is 1 while the next code's is
          0 (SIG falls as the code rises); 63 where SIG is 1 up to code 63, 0 where SIG is 0
          down to code 0. code_err_lsb = C - best. null_code = c0 as for offset, so the
          distance of the null from the codes around it shows the row's margin; left out
          where dv does not cross zero. null_agrees = 1 when c0 lies in [best, best + 1)
          within TIE_LSB (the comparator's own offset and hysteresis on o2 - d3), 0 when SIG
          trips away from o2 = d3 (the comparator's last stage at ff_hot, or a sweep that
          has not settled), where null_code does not show the search's null.

Anything missing, failed, garbled or ambiguous is an error (exit 2), never a zero.
"""

import re
import sys

LSB_UA = 0.4
ZERO_CODE = 32
TIE_LSB = 0.05
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class Garbled(Exception):
    pass


def read(text):
    """(final code, [(code, dv, sig), ...] in step order) from a run log."""
    final = re.findall(r"(?m)^final_code\s*=\s*(\S+)", text)
    if len(final) != 1 or not re.fullmatch(NUMBER, final[0]):
        raise Garbled(f"expected one numeric final_code, found {final}")
    found = {}
    for key, step, value in re.findall(r"(?m)^sweep_(code|dv|sig)_(\d+)\s*=\s*(\S+)", text):
        if not re.fullmatch(NUMBER, value):
            raise Garbled(f"sweep_{key}_{step} is not a number: {value!r}")
        if (key, int(step)) in found:
            raise Garbled(f"sweep_{key}_{step} printed twice")
        found[key, int(step)] = float(value)
    steps = sorted({step for _, step in found})
    if not steps:
        raise Garbled("no sweep points")
    if steps != list(range(len(steps))):
        raise Garbled(f"sweep steps are not 0..N: {steps}")
    rows = []
    for step in steps:
        if any((key, step) not in found for key in ("code", "dv", "sig")):
            raise Garbled(f"sweep step {step} is incomplete")
        rows.append((round(found["code", step], 6), found["dv", step], found["sig", step]))
    codes = [row[0] for row in rows]
    if any(c != int(c) for c in codes) or codes != sorted(codes):
        raise Garbled(f"sweep codes are not whole and rising: {codes}")
    # clamping at 0 or 63 repeats a code; keep its first point
    kept = [row for i, row in enumerate(rows) if i == 0 or row[0] != rows[i - 1][0]]
    return round(float(final[0])), kept


def null_code(rows):
    """The fractional code where dv crosses zero; the crossing nearest the middle of the sweep."""
    crossings = []
    for (c1, d1, _), (c2, d2, _) in zip(rows, rows[1:]):
        if d1 == 0:
            crossings.append(c1)
        elif d1 * d2 < 0:
            crossings.append(c1 + (c2 - c1) * d1 / (d1 - d2))
    if rows[-1][1] == 0:
        crossings.append(rows[-1][0])
    if not crossings:
        raise Garbled("dv does not cross zero inside the sweep")
    middle = (rows[0][0] + rows[-1][0]) / 2
    return min(crossings, key=lambda c: abs(c - middle))


def best_code(rows):
    """The code whose SIG is 1 while the next code's is 0; the sweep must bracket it."""
    high = [sig > 0.5 for _, _, sig in rows]
    falls = [rows[i][0] for i in range(len(rows) - 1) if high[i] and not high[i + 1]]
    rises = [rows[i][0] for i in range(len(rows) - 1) if not high[i] and high[i + 1]]
    if rises or len(falls) > 1:
        raise Garbled("SIG is not monotonic over the sweep")
    if falls:
        return falls[0]
    if all(high) and rows[-1][0] == 63:
        return 63.0
    if not any(high) and rows[0][0] == 0:
        return 0.0
    raise Garbled("the sweep does not bracket the best code")


def figures(kind, text):
    final, rows = read(text)
    if kind == "offset":
        c0 = null_code(rows)
        return {"residual_ua": LSB_UA * (c0 - final), "before_ua": LSB_UA * (c0 - ZERO_CODE), "null_code": c0}
    if kind == "cal":
        best = best_code(rows)
        values = {"code_err_lsb": final - best, "best_code": best}
        try:
            c0 = null_code(rows)
        except Garbled:
            return values
        values["null_code"] = c0
        values["null_agrees"] = 1 if best - TIE_LSB <= c0 < best + 1 + TIE_LSB else 0
        return values
    raise Garbled(f"unknown kind {kind!r}")


def main(argv):
    if len(argv) != 3:
        print("usage: null.py offset|cal RUN_LOG", file=sys.stderr)
        return 2
    try:
        with open(argv[2]) as handle:
            values = figures(argv[1], handle.read())
    except (OSError, Garbled) as error:
        print(f"null.py: {error}", file=sys.stderr)
        return 2
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
