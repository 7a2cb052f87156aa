import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SOURCE = "transistors (extracted los_rect core, schematic leaves)"


class Missing(Exception):
    pass


def read(path):
    """(the run line of a record, its rows)."""
    if not path.is_file():
        raise Missing(f"{path}: no such record")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# "):
        raise Missing(f"{path}: no run line")
    return lines[0][2:], list(csv.DictReader(lines[1:]))


def ok(rows):
    return [row for row in rows if row["status"] == "ok"]


def stops(rows, key):
    """A caption's note of the runs that gave no figure."""
    lost = [row[key] for row in rows if row["status"] != "ok"]
    if key == "fin_hz":
        lost, key = [f"{float(f) / 1e6:g}" for f in lost], "MHz"
    return f", {len(lost)} of {len(rows)} runs stopped ({key} {', '.join(lost)})" if lost else ""


def figure(title):
    fig, ax = plt.subplots(figsize=(6.0, 3.8), dpi=90)
    ax.set_title(title, fontsize=10)
    ax.grid(True, linewidth=0.4, alpha=0.6)
    return fig, ax


def save(fig, path, caption):
    fig.text(0.01, 0.01, caption, fontsize=6.5, ha="left", va="bottom", wrap=True)
    fig.tight_layout(rect=(0, 0.06, 1, 1))
    fig.savefig(path)
    plt.close(fig)
    print(f"{path}: {path.stat().st_size // 1024} kB")


def threshold_against_code(records, doc):
    run, rows = read(records / "codes.csv")
    good = ok(rows)
    codes = [float(row["code"]) for row in good]
    fig, (ax, err) = plt.subplots(2, 1, figsize=(6.0, 5.0), dpi=90, sharex=True, height_ratios=(2, 1))
    ax.set_title("Threshold against code, tt, 1.2 V, 27 C, 50 MHz", fontsize=10)
    ax.plot(codes, [float(row["assert_ua"]) for row in good], "o-", markersize=4, label="assert")
    ax.plot(codes, [float(row["deassert_ua"]) for row in good], "s-", markersize=4, label="deassert")
    ax.plot(range(16), [20 + 4 * code for code in range(16)], "k--", linewidth=1, label="programmed, 20 + 4 x code")
    ax.set_ylabel("input peak (uA)")
    ax.legend(fontsize=8)
    err.plot(codes, [float(row["assert_err_pct"]) for row in good], "o-", markersize=4)
    err.axhline(0, color="k", linewidth=0.8)
    err.set_ylabel("assert error (%)")
    err.set_xlabel("THR[3:0]")
    err.set_xticks(range(0, 16, 3))
    for axis in (ax, err):
        axis.grid(True, linewidth=0.4, alpha=0.6)
    save(fig, doc / "plot_threshold_code.png", f"{SOURCE}; {run}{stops(rows, 'code')}")


def threshold_against_frequency(records, doc):
    run, rows = read(records / "freq_spot.csv")
    code_run, code_rows = read(records / "codes.csv")
    spot = sorted([(float(row["fin_hz"]), float(row["assert_err_pct"])) for row in ok(rows)]
                  + [(50e6, float(row["assert_err_pct"])) for row in ok(code_rows) if float(row["code"]) == 5])
    fig, ax = figure("Assert threshold against frequency, code 5 (40 uA)")
    caption = f"points: {SOURCE}, tt; {run}{stops(rows, 'fin_hz')}; 50 MHz: {code_run}"

    model_file = records / "freq_model.csv"
    if model_file.is_file():
        model_run, model = read(model_file)
        for corner in dict.fromkeys(row["corner"] for row in model):
            line = sorted((float(row["fin_hz"]), float(row["assert_err_pct"]))
                          for row in model if row["corner"] == corner and float(row["code"]) == 5)
            ax.plot([f / 1e6 for f, _ in line], [e for _, e in line], "-", linewidth=1, label=f"model, {corner}")
        caption += f"\nlines: model; {model_run}"

    ax.plot([f / 1e6 for f, _ in spot], [e for _, e in spot], "ko", markersize=5, label="transistors, tt")
    ax.set_xscale("log")
    ax.set_xticks([10, 20, 50, 100, 200, 500], ["10", "20", "50", "100", "200", "500"])
    ax.set_xlim(8, 600)
    ax.set_xlabel("input frequency (MHz)")
    ax.set_ylabel("assert error (%)")
    ax.legend(fontsize=8)
    save(fig, doc / "plot_threshold_frequency.png", caption)


def threshold_against_temperature(records, doc):
    run, rows = read(records / "temp.csv")
    good = ok(rows)
    temps = [float(row["temp_c"]) for row in good]
    fig, ax = figure("Threshold against temperature, code 5, tt, 1.2 V, 50 MHz")
    ax.axhline(40, color="0.5", linewidth=1, label="programmed, 40 uA")
    ax.plot(temps, [float(row["assert_ua"]) for row in good], "o-", markersize=4, label="assert")
    ax.plot(temps, [float(row["deassert_ua"]) for row in good], "s-", markersize=4, label="deassert")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("input peak (uA)")
    ax.legend(fontsize=8)
    save(fig, doc / "plot_threshold_temperature.png", f"{SOURCE}; {run}{stops(rows, 'temp_c')}")


def offset_before_and_after(records, doc):
    run, rows = read(records / "offset.csv")
    samples = [row for row in ok(rows) if row["sample"] != "0"]
    fig, ax = figure(f"Offset before and after trim, tt, {len(samples)} mismatch samples")
    for place, column in enumerate(["before_ua", "residual_ua"]):
        values = [float(row[column]) for row in samples]
        spread = [place + 0.12 * ((i % 5) - 2) / 2 for i in range(len(values))]
        ax.plot(spread, values, "o", markersize=5, alpha=0.8)
    ax.axhspan(-2, 2, color="0.85", zorder=0, label="limit after trim, +-2 uA")
    ax.set_xticks([0, 1], ["before trim", "after trim"])
    ax.set_xlim(-0.6, 1.6)
    ax.set_ylabel("input-referred offset (uA)")
    ax.legend(fontsize=8, loc="upper right")
    save(fig, doc / "plot_offset.png", f"{SOURCE}; {run}{stops([r for r in rows if r['sample'] != '0'], 'sample')}")


def main(argv):
    if len(argv) != 3:
        print("usage: plots.py RECORDS_DIR DOC_DIR", file=sys.stderr)
        return 2
    records, doc = Path(argv[1]), Path(argv[2])
    try:
        for plot in (threshold_against_code, threshold_against_frequency, threshold_against_temperature,
                     offset_before_and_after):
            plot(records, doc)
    except (Missing, KeyError, ValueError) as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
