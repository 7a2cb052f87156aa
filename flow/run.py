#!/usr/bin/env python3
import json
import math
import os
import pathlib
import shutil
import subprocess
import sys
import time

FLOW_DIR = pathlib.Path(__file__).resolve().parent
ROOT = FLOW_DIR.parent
WORK = ROOT / "build" / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "los_cal"

STA_TCL = """\
read_liberty {lib}
read_db {odb}
set ::clock_tree_built 1
read_sdc {sdc}
read_spef {spef}
report_checks -path_delay {path} -format full_clock_expanded -digits 4 > {report}
puts "worst_slack [sta::worst_slack_cmd {path}]"
"""


class FigureError(Exception):
    pass


def route_violations(metrics_text):
    """Detailed-route DRC violations from the route step's metrics (JSON)."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FigureError(f"route metrics unreadable: {error}")
    value = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FigureError("route metrics hold no detailedroute__route__drc_errors count")
    return value


def read_route_violations(path):
    if not path.is_file():
        raise FigureError(f"missing route metrics {path}")
    return route_violations(path.read_text())


def worst_slack_ns(sta_output):
    """The slack that the STA script prints, in ns (the kit's Liberty unit)."""
    values = []
    for line in sta_output.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "worst_slack":
            try:
                values.append(float(words[1]))
            except ValueError:
                raise FigureError(f"slack unreadable: {line!r}")
    if len(values) != 1:
        raise FigureError(f"expected one worst_slack line, found {len(values)}")
    slack = values[0] * 1e9
    # OpenSTA reports 1e30 when no path is constrained
    if not math.isfinite(slack) or abs(slack) > 1e6:
        raise FigureError(f"no constrained path: slack {values[0]}")
    return slack


def run_flow(env):
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)
    command = [
        "make", "-f", os.path.join(env["FLOW_HOME"], "Makefile"),
        f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
        f"FLOW_DIR={FLOW_DIR}",
        f"WORK_HOME={WORK}",
        "NUM_CORES=2",
    ]
    with open(WORK / "flow.log", "w") as log:
        return subprocess.run(command, cwd=WORK, env=env, stdout=log, stderr=subprocess.STDOUT).returncode


def openroad(env):
    bundled = pathlib.Path(env["FLOW_HOME"]).parent / "tools" / "install" / "OpenROAD" / "bin" / "openroad"
    if env.get("OPENROAD_EXE"):
        return env["OPENROAD_EXE"]
    return str(bundled) if os.access(bundled, os.X_OK) else "openroad"


def run_sta(env, results, corner, lib, path):
    script = WORK / f"sta_{corner}.tcl"
    script.write_text(STA_TCL.format(
        lib=lib, odb=results / "6_final.odb", sdc=FLOW_DIR / "los_cal.sdc",
        spef=results / "6_final.spef", path=path, report=WORK / f"sta_{corner}.rpt"))
    done = subprocess.run([openroad(env), "-no_init", "-exit", str(script)], cwd=WORK, env=env,
                          capture_output=True, text=True)
    (WORK / f"sta_{corner}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise FigureError(f"STA at the {corner} corner failed (build/flow/sta_{corner}.log)")
    return worst_slack_ns(done.stdout)


def main():
    env = dict(os.environ)
    if not env.get("FLOW_HOME"):
        print("FLOW_HOME is not set", file=sys.stderr)
        return 1
    platform_lib = pathlib.Path(env["FLOW_HOME"]) / "platforms" / PLATFORM / "lib"
    results = WORK / "results" / PLATFORM / DESIGN / "base"
    logs = WORK / "logs" / PLATFORM / DESIGN / "base"

    start = time.time()
    status = run_flow(env)
    print(f"flow: exit {status}, {time.time() - start:.0f} s, log build/flow/flow.log")
    if status != 0:
        return 1

    try:
        violations = read_route_violations(logs / "5_2_route.json")
        setup = run_sta(env, results, "slow", platform_lib / "sg13g2_stdcell_slow_1p08V_125C.lib", "max")
        hold = run_sta(env, results, "fast", platform_lib / "sg13g2_stdcell_fast_1p32V_m40C.lib", "min")
    except FigureError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
