#!/usr/bin/env python3
import argparse
import subprocess
import sys
import tempfile
from pathlib import Path

from characterise import ROOT, BenchError, figures

CODES = [0, 5, 15]
FREQ_MHZ = [10.0, 20.0, 50.0, 100.0, 200.0, 500.0]


def build(folder):
    image = Path(folder) / "thr_case.vvp"
    sources = [ROOT / "model/los_model.sv", ROOT / "rtl/los_cal.sv", ROOT / "model/thr_case.sv"]
    run = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(s) for s in sources],
                         capture_output=True, text=True)
    if run.returncode != 0:
        raise BenchError("iverilog: " + run.stderr.strip())
    return image


def assert_level(image, params, code, freq_mhz):
    run = subprocess.run(["vvp", "-n", str(image), f"+los_params={params}", f"+code={code}",
                          f"+freq_mhz={freq_mhz}"], capture_output=True, text=True)
    found = figures(run.stdout)
    if run.returncode != 0 or "assert_ua" not in found:
        raise BenchError(f"code {code}, {freq_mhz} MHz: " + (run.stdout + run.stderr)[-300:])
    return found["assert_ua"]


def main():
    parser = argparse.ArgumentParser(description="threshold against frequency from the model")
    parser.add_argument("params", nargs="+", help="CORNER=los_params.txt from a model bench run")
    parser.add_argument("--run", required=True, help="the run that made the parameters")
    args = parser.parse_args()
    rows = []
    with tempfile.TemporaryDirectory() as folder:
        image = build(folder)
        for item in args.params:
            corner, path = item.split("=", 1)
            if not Path(path).is_file():
                raise BenchError(f"missing parameters {path}")
            for code in CODES:
                for freq in FREQ_MHZ:
                    level = assert_level(image, path, code, freq)
                    nominal = 20.0 + 4.0 * code
                    rows.append(f"{corner},{code},{freq * 1e6:.0f},{level:.4f},"
                                f"{100.0 * (level / nominal - 1.0):.3f}")
    print(f"# model thr case, parameters from {args.run}")
    print("corner,code,fin_hz,assert_ua,assert_err_pct")
    print("\n".join(rows))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        sys.exit(1)
