#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def read_waveforms(path):
    # wrdata writes a time column before each vector
    table = np.loadtxt(path)
    if table.ndim != 2 or table.shape[1] != 8:
        raise SystemExit(f"{path}: expected 8 columns of wrdata, found {table.shape}")
    time = table[:, 0] * 1e9
    return time, table[:, 1], table[:, 3], table[:, 5], table[:, 7]


def read_power(path):
    rows = [line.split() for line in Path(path).read_text().splitlines()[1:] if line.strip()]
    if len(rows) != 32 or any(len(row) != 5 for row in rows):
        raise SystemExit(f"{path}: expected 32 settings of 5 columns")
    return np.array([[float(value) for value in row] for row in rows])


def startup(time, pc, pc_b, en, target):
    figure, axis = plt.subplots(figsize=(6.4, 3.0), dpi=100)
    axis.plot(time, pc, label="PC", linewidth=0.7)
    axis.plot(time, pc_b, label="PC_B", linewidth=0.7)
    axis.plot(time, en, label="EN", linewidth=1.0, color="black")
    axis.set_xlim(0, 130)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("V")
    axis.set_title("Start-up from EN at the 600 MHz setting, tt, extracted core")
    axis.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(target)


def phases(time, pc, pc_b, clk, target):
    window = (time >= 120) & (time <= 126)
    figure, axis = plt.subplots(figsize=(6.4, 3.0), dpi=100)
    axis.plot(time[window], pc[window], label="PC")
    axis.plot(time[window], pc_b[window], label="PC_B")
    axis.plot(time[window], clk[window], label="CLK", linestyle="--", linewidth=0.8)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("V")
    axis.set_title("Settled phases at the 600 MHz setting, tt, extracted core")
    axis.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(target)


def power(table, target):
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.2, 3.0), dpi=100)
    for range_bit, name in ((0, "high range"), (1, "low range")):
        rows = table[table[:, 0] == range_bit]
        left.plot(rows[:, 1], rows[:, 2], marker="o", markersize=3, label=name)
        right.plot(rows[:, 1], rows[:, 3] + rows[:, 4], marker="o", markersize=3, label=name)
    left.set_xlabel("code")
    left.set_ylabel("frequency (MHz)")
    right.set_xlabel("code")
    right.set_ylabel("total power (mW)")
    right.axhline(5.0, color="grey", linewidth=0.8)
    left.legend(fontsize=8)
    figure.suptitle("Frequency and power against code, tt, extracted core", fontsize=10)
    figure.tight_layout()
    figure.savefig(target)


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: draw.py RUN_FOLDER DOC_FOLDER")
    runs, doc = Path(sys.argv[1]), Path(sys.argv[2])
    time, pc, pc_b, clk, en = read_waveforms(runs / "waveforms" / "tt" / "waveforms.dat")
    startup(time, pc, pc_b, en, doc / "pcg_startup.png")
    phases(time, pc, pc_b, clk, doc / "pcg_phases.png")
    power(read_power(runs / "power_code" / "tt" / "power_code.dat"), doc / "pcg_power_code.png")


if __name__ == "__main__":
    main()
