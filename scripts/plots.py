# ==============================================================================
# plots.py  --  main curves of the datasheet from the runs
# ==============================================================================

import csv
import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
SIZE = (4.8, 3.2)


def read_csv(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        sys.exit(f"no rows in {path}")
    return rows


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Output spectrum at tt
# ------------------------------------------------------------------------------

def spectrum(source, target):
    rows = read_csv(source)
    frequency = [float(row["frequency_hz"]) / 1e6 for row in rows]
    level = [float(row["level_dbc"]) for row in rows]
    figure, axes = plt.subplots(figsize=SIZE)
    axes.vlines(frequency, -80, level, color="tab:blue")
    axes.plot(frequency, level, "o", color="tab:blue", markersize=3)
    axes.set_ylim(-80, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("level (dBc)")
    axes.set_title("channel output, 32 points, tt, transistors", fontsize=9)
    axes.grid(alpha=0.3)
    save(figure, target)


# ------------------------------------------------------------------------------
# Comparator delay against input
# ------------------------------------------------------------------------------

def comparator(folder, target):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        path = os.path.join(folder, corner, "sweep.txt")
        points = []
        with open(path) as handle:
            for line in handle:
                if line.startswith("*") or not line.strip():
                    continue
                value, delay = (float(field) for field in line.split())
                if delay > 0:
                    points.append((value * 1e3, delay * 1e9))
        if not points:
            sys.exit(f"no decided input in {path}")
        axes.semilogx(*zip(*points), "o-", markersize=3, label=corner)
    axes.axhline(0.9, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("differential input (mV)")
    axes.set_ylabel("delay after clk falls (ns)")
    axes.set_title("comparator at 0.2 V common mode, schematic with wire loads", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3, which="both")
    save(figure, target)


# ------------------------------------------------------------------------------
# Model SNDR against input frequency
# ------------------------------------------------------------------------------

def model_sweep(source, target):
    rows = read_csv(source)
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        points = [(float(row["frequency_hz"]) / 1e6, float(row["sndr_db"]))
                  for row in rows if row["corner"] == corner]
        if not points:
            sys.exit(f"no {corner} rows in {source}")
        points.sort()
        axes.plot(*zip(*points), "o-", markersize=3, label=corner)
    axes.axhline(34, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("input frequency (MHz)")
    axes.set_ylabel("SNDR (dB)")
    axes.set_title("model, 1024 points", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    save(figure, target)


if __name__ == "__main__":
    kind, source, target = sys.argv[1:4]
    {"spectrum": spectrum, "comparator": comparator, "model": model_sweep}[kind](source, target)
