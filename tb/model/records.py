#!/usr/bin/env python3
"""Runs the model bench over process and temperature through signoff and writes the model's
records: doc/model_access.csv, doc/model_ber.csv, doc/model_wake.csv and their plots."""

import csv
import json
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from clads import model  # noqa: E402

OUT = ROOT / "build" / "records"
DOC = ROOT / "doc"
PARALLEL = 4

# The five corners and ss at 125 C carry the transistor read; the other points are the model's
# block runs alone. Every run names its temperature, or signoff sim adds the vmin row's 125 C.
RUNS = [
    ("tt", 27, True), ("ss", -40, True), ("ff", 125, True), ("sf", -40, True),
    ("fs", 125, True), ("ss", 125, True),
    ("ss", 27, False), ("tt", -40, False), ("tt", 125, False),
]
SUPPLIES = np.round(np.arange(0.80, 1.3201, 0.02), 3)
WAKE_TIMES_NS = np.round(np.arange(1.0, 20.01, 0.5), 2)


def label(corner, temp):
    return f"{corner}_{temp}"


def run(entry):
    corner, temp, transistor = entry
    out = OUT / label(corner, temp)
    command = ["signoff", "sim", "signoff/clads.toml", "model", "--corner", corner,
               "--out", str(out), "-j", "1", "--at", f"temp={temp}"]
    if not transistor:
        command += ["--at", "transistor=0"]
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    minutes = (time.monotonic() - start) / 60
    (OUT / f"{label(corner, temp)}.log").write_text(result.stdout + result.stderr)
    found = sorted(out.glob("spec/model/*/model.json"))
    return entry, found, minutes, result.returncode


def corner_of(data):
    arrays = {name: np.array(data[name]) for name in ("supply", "trip", "cell", "leak", "keeper",
                                                       "cell_sigma", "trip_sigma")}
    return model.Corner(capacitance=data["capacitance"],
                        replica_capacitance=data["replica_capacitance"],
                        periphery=data["periphery"], sense=data["sense"], event=data["event"],
                        latch=data["latch"], floor=data["floor"], wake_tau=data["wake_tau"],
                        wake_start=data["wake_start"], **arrays)


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    with ThreadPoolExecutor(PARALLEL) as pool:
        results = list(pool.map(run, RUNS))

    access_rows, ber_rows, wake_rows, failures = [], [], [], []
    for (corner, temp, transistor), found, minutes, code in results:
        name = label(corner, temp)
        print(f"{name}: signoff sim exit {code}, {minutes:.1f} minutes")
        if not found:
            failures.append(name)
            access_rows.append({"corner": name, "status": f"failed, see build/records/{name}.log"})
            continue
        data = json.loads(found[0].read_text())
        setting = data["corner"]
        figures = data["figures"]
        fitted = corner_of(data)
        for supply in SUPPLIES:
            row = {"corner": setting["process"], "temp_c": setting["temp"],
                   "vdd_v": f"{supply:.2f}", "status": "model"}
            try:
                row["access_ns"] = f"{model.access_time(fitted, supply) * 1e9:.4f}"
                row["margin_ns"] = f"{model.read_parts(fitted, supply)['margin'] * 1e9:.4f}"
            except model.ModelError as error:
                row["status"] = f"no read: {error}"
                failures.append(f"{name} at {supply:.2f} V")
            access_rows.append(row)
        if transistor:
            row = {"corner": setting["process"], "temp_c": setting["temp"],
                   "vdd_v": f"{float(setting['vdd']):.2f}"}
            if "transistor_access_ns" in figures:
                row.update(status="transistor", access_ns=f"{figures['transistor_access_ns']:.4f}")
            else:
                row["status"] = "transistor read failed"
                failures.append(f"{name} transistor read")
            access_rows.append(row)
        if (setting["process"], float(setting["temp"])) == ("ss", 125.0):
            for supply in np.round(np.arange(0.60, 1.3201, 0.02), 3):
                try:
                    ber = f"{model.bit_error(fitted, supply):.3e}"
                except model.RangeError:
                    ber = "outside the block runs"
                ber_rows.append({"corner": "ss", "temp_c": 125, "vdd_v": f"{supply:.2f}",
                                 "ber": ber})
        if transistor and corner in ("tt", "ss") and temp != 125:
            vdd = float(setting["vdd"])
            for time_ns in WAKE_TIMES_NS:
                row = {"corner": corner, "temp_c": setting["temp"], "vdd_v": f"{vdd:.2f}",
                       "since_release_ns": f"{time_ns:.1f}",
                       "vddp_v": f"{model.vddp_after_wake(fitted, vdd, time_ns * 1e-9):.4f}"}
                try:
                    row["access_ns"] = (
                        f"{model.access_after_wake(fitted, vdd, time_ns * 1e-9) * 1e9:.4f}")
                except model.ModelError as error:
                    row["access_ns"] = f"no read: {error}"
                wake_rows.append(row)

    command = "make records (tb/model/records.py)"
    write(DOC / "model_access.csv", command,
          ["corner", "temp_c", "vdd_v", "status", "access_ns", "margin_ns"], access_rows)
    write(DOC / "model_ber.csv", command, ["corner", "temp_c", "vdd_v", "ber"], ber_rows)
    write(DOC / "model_wake.csv", command,
          ["corner", "temp_c", "vdd_v", "since_release_ns", "vddp_v", "access_ns"], wake_rows)
    plot = subprocess.run([sys.executable, str(HERE / "plot.py")], cwd=ROOT)
    print(f"records took {(time.monotonic() - start) / 60:.1f} minutes")
    for failure in failures:
        print(f"failed: {failure}")
    return 1 if failures or plot.returncode else 0


def write(path, command, columns, rows):
    with open(path, "w", newline="") as handle:
        handle.write(f"# Generated by {command}; the model's figures come from clads/model.py "
                     "fitted to block runs, the transistor rows from the whole macro on the "
                     "extracted array\n")
        writer = csv.DictWriter(handle, columns, restval="")
        writer.writeheader()
        writer.writerows(rows)


if __name__ == "__main__":
    sys.exit(main())
