"""thr's ramp levels against thrhold's held levels; exit 1 past LIMIT_PCT, 2 on a bad log."""

import re
import sys

LIMIT_PCT = 0.5
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class Garbled(Exception):
    pass


def measure(text, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", text)
    if len(found) != 1 or not re.fullmatch(NUMBER, found[0]):
        raise Garbled(f"expected one numeric {name}, found {found}")
    return float(found[0])


def compare(ramp_text, hold_text):
    rows = {}
    for level in ("assert", "deassert"):
        ramp = measure(ramp_text, f"{level}_ua")
        hold = measure(hold_text, f"hold_{level}_ua")
        if hold <= 0:
            raise Garbled(f"hold_{level}_ua is not positive: {hold}")
        rows[level] = (ramp, hold, 100 * (ramp / hold - 1))
    return rows


def main(argv):
    if len(argv) != 3:
        print("usage: thrcheck.py THR_LOG THRHOLD_LOG", file=sys.stderr)
        return 2
    try:
        texts = [open(path).read() for path in argv[1:]]
        rows = compare(*texts)
    except (OSError, Garbled) as error:
        print(f"thrcheck.py: {error}", file=sys.stderr)
        return 2
    for level, (ramp, hold, diff) in rows.items():
        print(f"{level}: ramp {ramp:.4f} uA, hold {hold:.4f} uA, difference {diff:+.3f} %")
    diff = rows["assert"][2]
    verdict = "pass" if abs(diff) <= LIMIT_PCT else "FAIL"
    print(f"thr-check {verdict}: assert difference {diff:+.3f} % (limit {LIMIT_PCT} %)")
    return 0 if verdict == "pass" else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
