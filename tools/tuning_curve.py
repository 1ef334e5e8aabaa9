import csv
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

COLOURS = {-40: "tab:blue", 27: "tab:green", 125: "tab:red"}


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: tuning_curve.py RUN_FOLDER PICTURE")
    tables = sorted(Path(sys.argv[1]).rglob("model.csv"))
    if not tables:
        sys.exit(f"no model.csv under {sys.argv[1]}")
    rows = []
    for table in tables:
        with open(table) as handle:
            rows += list(csv.DictReader(handle))
    temps = sorted({float(row["temp_c"]) for row in rows})
    if len(rows) != 32*len(temps):
        sys.exit(f"{len(rows)} rows for {len(temps)} temperatures, not 32 each")

    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for temp in temps:
        colour = COLOURS.get(round(temp), "black")
        for range_bit, style in (("0", "-"), ("1", "--")):
            chosen = sorted((row for row in rows if float(row["temp_c"]) == temp and row["range"] == range_bit),
                            key=lambda row: int(row["code"]))
            codes = [int(row["code"]) for row in chosen]
            axes.plot(codes, [float(row["model_mhz"]) for row in chosen], style, color=colour,
                      label=f"model, {temp:g} C, {'high' if range_bit == '0' else 'low'} range")
            axes.plot(codes, [float(row["transistor_mhz"]) for row in chosen], "o", color=colour,
                      markersize=3, markerfacecolor="none")
    axes.set_xlabel("CODE")
    axes.set_ylabel("frequency (MHz)")
    axes.set_xticks(range(0, 16, 3))
    axes.grid(alpha=0.3)
    axes.set_title("pcg tuning curve at tt, model (lines) and transistors (circles)", fontsize=9)
    axes.legend(fontsize=6, ncol=2, loc="best")
    figure.tight_layout()
    figure.savefig(sys.argv[2])


if __name__ == "__main__":
    main()
