import argparse
import csv
import datetime
import math
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
THRESHOLD = ["assert_ua", "deassert_ua", "assert_err_pct", "hyst_db"]

# kind: bench, condition columns, figure columns
KINDS = {
    "codes": ("thr", ["corner", "temp_c", "code"], THRESHOLD),
    "temp": ("thr", ["corner", "temp_c", "code"], THRESHOLD),
    "freq": ("thr", ["corner", "temp_c", "code", "fin_hz"], THRESHOLD),
    "cal": ("cal", ["corner", "temp_c", "sample", "seed"], ["cycles", "final_code", "best_code", "code_err_lsb"]),
    "offset": ("offset", ["corner", "temp_c", "sample", "seed"], ["before_ua", "residual_ua", "final_code", "null_code"]),
}

# lines by which ngspice voids a run
STOP = re.compile(r"^\s*(doAnalyses:.*|Error:.*|.*simulation\(s\) aborted.*|.*\bfailed!)\s*$", re.M)
FINISHED = re.compile(r"^Total elapsed time \(seconds\) = (" + NUMBER + ")", re.M)


class Garbled(Exception):
    pass


def corner(name):
    """The corner's name: the run folder's name less its trailing '_NAME_VALUE' pairs."""
    words = name.split("_")
    while len(words) > 2 and re.fullmatch(NUMBER, words[-1]) and re.fullmatch(r"[A-Za-z]\w*", words[-2]):
        words = words[:-2]
    return "_".join(words)


def conditions(deck, folder):
    """Corner, temperature, parameters, seed and sample of one run, from its run.sp."""
    head = re.match(r"\* run at (\w+), (" + NUMBER + r") V, (" + NUMBER + r") C\b", deck.split("\n", 1)[0])
    if not head:
        raise Garbled(f"{folder}/run.sp: no '* run at PROCESS, V, C' title line")
    found = {"corner": corner(folder.name), "vdd": float(head.group(2)), "temp_c": float(head.group(3))}
    for temp in re.findall(r"(?mi)^\.temp\s+(" + NUMBER + r")\s*$", deck):
        found["temp_c"] = float(temp)
    # the last plain definition of a parameter is the one in force
    for line in re.findall(r"(?mi)^\.param\s+(.*)$", deck):
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
            if re.fullmatch(NUMBER, value):
                found[name] = float(value)
    seed = re.search(r"(?mi)^\.option.*\bseed=(\d+)", deck)
    found["seed"] = int(seed.group(1)) if seed else ""
    sample = re.search(r"_sample_(\d+)$", folder.name)
    found["sample"] = int(sample.group(1)) if sample else 0
    found["fin_hz"] = found.get("fin", "")
    return found


def printed(text, names, where):
    """The figures among names that a log prints as 'name = number'."""
    values = {}
    for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)\s*$", text):
        if name not in names:
            continue
        if not re.fullmatch(NUMBER, value) or not math.isfinite(float(value)):
            raise Garbled(f"{where}: {name} is not a number: {value!r}")
        if name in values and values[name] != float(value):
            raise Garbled(f"{where}: {name} printed twice")
        values[name] = float(value)
    return values


def collect_run(folder, figures):
    """One row: the run's conditions, its figures, its time, and ok or why it gave none."""
    deck_file = folder / "run.sp"
    log_file = folder / "run.log"
    if not deck_file.is_file() or not log_file.is_file():
        raise Garbled(f"{folder}: run.sp or run.log missing")
    row = conditions(deck_file.read_text(errors="replace"), folder)
    log = log_file.read_text(errors="replace")
    finished = FINISHED.findall(log)
    row["seconds"] = round(float(finished[-1])) if finished else ""

    # a stop or a failed measure voids every figure of the run
    stops = list(dict.fromkeys(line.strip() for line in STOP.findall(log)))
    if stops:
        row.update(status="stopped", reason="; ".join(stops))
        return row
    if not finished:
        row.update(status="stopped", reason="run.log ends before ngspice finished")
        return row

    values = printed(log, figures, log_file)
    post_file = folder / "post.log"
    if post_file.exists():
        post = post_file.read_text(errors="replace")
        if re.search(r"(?m)^\S+\.py: ", post):
            row.update(status="no value", reason=" ".join(post.split()))
            return row
        values.update(printed(post, figures, post_file))
    missing = [name for name in figures if name not in values]
    if missing:
        row.update(status="no value", reason="not printed: " + ", ".join(missing))
        return row
    row.update(values, status="ok", reason="")
    return row


def key_of(row, name):
    value = row[name]
    return float(value) if isinstance(value, (int, float)) else value


def collect(kind, out, expect):
    """Rows of every run of the kind's bench under a signoff sim --out folder, in the order of expect."""
    bench, _, figures = KINDS[kind]
    runs = out / "spec" / bench
    if not runs.is_dir():
        raise Garbled(f"{runs}: no such folder")
    rows = [collect_run(folder, figures) for folder in sorted(runs.iterdir()) if folder.is_dir()]
    if expect is None:
        return rows
    name, wanted = expect
    by_key = {}
    for row in rows:
        by_key.setdefault(key_of(row, name), []).append(row)
    found = sorted(by_key)
    if sorted(wanted) != found or any(len(group) != 1 for group in by_key.values()):
        raise Garbled(f"runs by {name}: expected {sorted(wanted)}, found {found} in {runs}")
    return [by_key[value][0] for value in wanted]


def text(value):
    if isinstance(value, float) and value.is_integer() and abs(value) < 1e15:
        return str(int(value))
    if isinstance(value, float):
        return f"{value:.6g}"
    return str(value)


def write(path, kind, rows, stamp, target, date):
    _, columns, figures = KINDS[kind]
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# commit {stamp}, make {target}, {date}\n")
        table = csv.writer(handle, lineterminator="\n")
        table.writerow(columns + figures + ["seconds", "status", "reason"])
        for row in rows:
            table.writerow([text(row.get(column, "")) for column in columns + figures + ["seconds", "status", "reason"]])


def expectation(argument):
    if argument is None:
        return None
    name, _, values = argument.partition("=")
    if not name or not values:
        raise argparse.ArgumentTypeError("expected NAME=V1,V2,...")
    if name == "corner":
        return name, values.split(",")
    return name, [float(value) for value in values.split(",")]


def main(argv):
    parser = argparse.ArgumentParser(prog="records.py")
    parser.add_argument("kind", choices=sorted(KINDS))
    parser.add_argument("out", type=Path, help="the --out folder of signoff sim")
    parser.add_argument("csv", type=Path)
    parser.add_argument("--stamp", required=True, help="commit the runs were made on")
    parser.add_argument("--target", required=True)
    parser.add_argument("--expect", type=expectation, help="NAME=V1,V2,...: exactly these runs, in this order")
    parser.add_argument("--date", default=datetime.date.today().isoformat())
    args = parser.parse_args(argv)
    try:
        rows = collect(args.kind, args.out, args.expect)
    except (OSError, Garbled) as error:
        print(f"records.py: {error}", file=sys.stderr)
        return 2
    if not rows:
        print(f"records.py: no runs under {args.out}", file=sys.stderr)
        return 2
    write(args.csv, args.kind, rows, args.stamp, args.target, args.date)
    stopped = sum(row["status"] != "ok" for row in rows)
    print(f"{args.csv}: {len(rows)} runs, {stopped} without figures")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
