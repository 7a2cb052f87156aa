"""One line a run of make phases; exit 1 if any run stopped or did not end."""

import pathlib
import re
import sys


def status(log):
    text = log.read_text(errors="replace")
    stop = re.search(r"(?i)timestep too small[^\n]*", text)
    if stop:
        return False, stop.group(0).strip()
    done = re.search(r"Total analysis time \(seconds\) = (\S+)", text)
    if not done:
        return False, "no analysis time: the run did not end"
    return True, f"ran to the end, {float(done.group(1)):.0f} s"


def main(argv):
    logs = sorted(log for folder in argv[1:] for log in pathlib.Path(folder).glob("spec/*/*/run.log"))
    if not logs:
        print("phases.py: no run logs", file=sys.stderr)
        return 1
    stopped = 0
    for log in logs:
        ok, what = status(log)
        stopped += not ok
        print(f"{log.parent.parent.name:8} {log.parent.name:40} {what}")
    print(f"phases: {len(logs)} runs, {stopped} stopped")
    return 1 if stopped else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
