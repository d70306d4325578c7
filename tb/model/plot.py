#!/usr/bin/env python3
"""Draws doc/model_access.png and doc/model_ber.png from the model's records in doc/."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent.parent
DOC = ROOT / "doc"
CAPTION = "tb/model/plot.py from doc/{}, written by make records"
COLOURS = {"tt": "tab:green", "ss": "tab:blue", "ff": "tab:red", "sf": "tab:purple",
           "fs": "tab:orange"}
FLOOR = 1e-30
STYLES = {"-40": ":", "-40.0": ":", "27": "-", "27.0": "-", "125": "--", "125.0": "--"}


def rows(name):
    with open(DOC / name) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    return list(csv.DictReader(lines))


def access_plot():
    table = rows("model_access.csv")
    curves, points = {}, []
    for row in table:
        if row["status"] == "model":
            key = (row["corner"], row["temp_c"])
            curves.setdefault(key, []).append((float(row["vdd_v"]), float(row["access_ns"])))
        elif row["status"] == "transistor":
            points.append(row)
    if not curves:
        raise SystemExit("model_access.csv holds no model points")
    figure, axes = plt.subplots(figsize=(7.5, 5))
    for (corner, temp), values in sorted(curves.items()):
        values.sort()
        axes.plot([value[0] for value in values], [value[1] for value in values],
                  STYLES.get(temp, "-"), color=COLOURS.get(corner, "black"),
                  label=f"model {corner} {float(temp):.0f} C")
    for row in points:
        axes.plot(float(row["vdd_v"]), float(row["access_ns"]),
                  "o" if float(row["temp_c"]) < 100 else "s",
                  color=COLOURS.get(row["corner"], "black"), markersize=7,
                  markeredgecolor="black")
    axes.plot([], [], "ko", label="transistor read, corner (square: 125 C)")
    axes.axhline(4.0, color="grey", linewidth=0.8)
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("read access, CLK to Q (ns)")
    axes.set_title("CLADS read access: model against the transistor read")
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3)
    figure.text(0.01, 0.01, CAPTION.format("model_access.csv"), fontsize=7, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(DOC / "model_access.png", dpi=110)


def ber_plot():
    table = [row for row in rows("model_ber.csv") if row["ber"][:1].isdigit()]
    if not table:
        raise SystemExit("model_ber.csv holds no points")
    supply = [float(row["vdd_v"]) for row in table]
    ber = [max(float(row["ber"]), FLOOR) for row in table]
    figure, axes = plt.subplots(figsize=(7.5, 5))
    axes.semilogy(supply, ber, "-", color="tab:blue",
                  label=f"model, ss 125 C (held at {FLOOR:.0e} below it)")
    axes.axhline(1e-6, color="grey", linewidth=0.8, label="1e-6")
    axes.axvline(min(supply), color="grey", linestyle=":", linewidth=0.8,
                 label="lowest supply that the model covers")
    axes.set_ylim(FLOOR / 10, 1)
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("per-bit read error")
    axes.set_title("CLADS per-bit read error from the model, slow corner at 125 C")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3, which="both")
    figure.text(0.01, 0.01, CAPTION.format("model_ber.csv"), fontsize=7, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(DOC / "model_ber.png", dpi=110)


def main():
    access_plot()
    ber_plot()
    return 0


if __name__ == "__main__":
    sys.exit(main())
