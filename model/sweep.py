#!/usr/bin/env python3
import argparse
import sys
import tempfile
from pathlib import Path

from characterise import BenchError, build_thr_case, model_assert_ua

CODES = [0, 5, 15]
FREQ_MHZ = [10.0, 20.0, 50.0, 100.0, 200.0, 500.0]


def main():
    parser = argparse.ArgumentParser(description="threshold against frequency from the model")
    parser.add_argument("params", nargs="+", help="CORNER=los_params.txt from a model bench run")
    parser.add_argument("--run", required=True, help="the run that made the parameters")
    args = parser.parse_args()
    rows = []
    with tempfile.TemporaryDirectory() as folder:
        image = build_thr_case(folder)
        for item in args.params:
            corner, path = item.split("=", 1)
            if not Path(path).is_file():
                raise BenchError(f"missing parameters {path}")
            for code in CODES:
                for freq in FREQ_MHZ:
                    level = model_assert_ua(image, path, code, freq)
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
