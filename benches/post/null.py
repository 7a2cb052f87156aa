"""Figures of the offset and cal benches, from the lines that their decks echo.

The decks sweep the trim code after a calibration by the RTL and echo, for each code,
`sweep_code = K`, `sweep_dv = V` (the comparator's decision node o2 less its mirror node d3) and
`sweep_sig = S` (SIG over vdd), and once `final_code = C` (the code the RTL ended on).

  offset: the exact null c0 is where dv crosses zero, by linear interpolation between the two
          codes around the crossing; residual_ua = 0.4 (c0 - C), before_ua = 0.4 (c0 - 32).
  cal:    the best code a search can reach is the largest code whose SIG is 1 (SIG falls as
          the code rises), or 0 where SIG is 0 at every code; code_err_lsb = C - best.

Anything missing, garbled or out of order is an error (exit 2), never a zero.
"""

import re
import sys

LSB_UA = 0.4
ZERO_CODE = 32
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class Garbled(Exception):
    pass


def read(text):
    """(final code, [(code, dv, sig), ...]) from a run log."""
    final = re.findall(rf"(?m)^final_code = ({NUMBER})\s*$", text)
    if len(final) != 1:
        raise Garbled(f"expected one final_code line, found {len(final)}")
    rows, current = [], {}
    for line in text.splitlines():
        match = re.match(r"^(sweep_code|sweep_dv|sweep_sig) = (.*?)\s*$", line)
        if not match:
            continue
        key, value = match[1], match[2]
        if not re.fullmatch(NUMBER, value):
            raise Garbled(f"{key} is not a number: {value!r}")
        if (key == "sweep_code") != (not current):
            raise Garbled(f"{key} out of order")
        current[key] = float(value)
        if len(current) == 3:
            rows.append((current["sweep_code"], current["sweep_dv"], current["sweep_sig"]))
            current = {}
    if current:
        raise Garbled("the last sweep point is incomplete")
    if not rows:
        raise Garbled("no sweep points")
    codes = [row[0] for row in rows]
    if codes != sorted(codes) or len(set(codes)) != len(codes) or any(c != int(c) for c in codes):
        raise Garbled("sweep codes are not whole, rising and distinct")
    return float(final[0]), rows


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
    """The largest code with SIG = 1; the sweep must cover 0..63 for this to be the search's."""
    codes = [row[0] for row in rows]
    if codes != list(range(64)):
        raise Garbled("the cal sweep must hold every code 0..63")
    high = [code for code, _, sig in rows if sig > 0.5]
    return max(high) if high else 0.0


def figures(kind, text):
    final, rows = read(text)
    if kind == "offset":
        c0 = null_code(rows)
        return {"residual_ua": LSB_UA * (c0 - final), "before_ua": LSB_UA * (c0 - ZERO_CODE), "null_code": c0}
    if kind == "cal":
        best = best_code(rows)
        return {"code_err_lsb": final - best, "best_code": best}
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
