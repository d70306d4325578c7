#!/usr/bin/env python3
"""Model bench: block runs at the corner, the model fitted to them, and the transistor read."""

import json
import os
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE))

import numpy as np  # noqa: E402

import decks  # noqa: E402
from clads import model  # noqa: E402

SEED = 11
PERIPHERY_SUPPLIES = (0.80, 1.00, 1.32)
EXTRAPOLATION = 0.1  # V, below the lowest periphery run
FAILURES = ("simulation interrupted", "simulation(s) aborted", "error on line", "fatal error",
            "timestep too small", "no such file", "could not find")


class BenchError(Exception):
    pass


def setting(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def run_deck(directory, name, text, timings):
    deck = directory / f"{name}.sp"
    deck.write_text(text)
    log = directory / f"{name}.log"
    start = time.monotonic()
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, stdout=output,
                                stderr=subprocess.STDOUT)
    timings[name] = time.monotonic() - start
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    lowered = text.lower()
    for failure in FAILURES:
        if failure in lowered:
            raise BenchError(f"{name}: '{failure}' in {log}")
    return text


# BLOCK RUNS

def block_runs(directory, header, netlist, process, vdd, timings):
    tables = {}
    run_deck(directory, "cell", decks.cell_deck(header, netlist, directory), timings)
    tables["cell"] = model.load_table(directory / "cell_current.txt",
                                      ["supply", "line", "current"])
    run_deck(directory, "column", decks.column_deck(header, netlist, directory, vdd), timings)
    tables["column"] = model.load_table(directory / "column_dc.txt",
                                        ["supply", "line", "total", "keeper", "sense"])
    tables["ramp"] = model.load_table(directory / "column_ramp.txt",
                                      ["time", "line", "total", "sense"])

    sampled = directory / "mismatch_header.spice"
    sampled.write_text(decks.mismatch_header(Path(header).read_text(), process, SEED))
    run_deck(directory, "mismatch", decks.mismatch_deck(sampled, netlist, directory), timings)
    count = decks.SAMPLE_ROWS * decks.CELLS_PER_ROW
    tables["mismatch_cells"] = model.load_table(
        directory / "mismatch_cells.txt",
        ["supply"] + [f"cell{row}_{column}" for row in range(decks.SAMPLE_ROWS)
                      for column in range(decks.CELLS_PER_ROW)])
    tables["mismatch_trip"] = model.load_table(
        directory / "mismatch_trip.txt", ["supply", "node"] + [f"out{index}"
                                                               for index in range(count)])

    supply, trip, *_ = model.cell_tables(tables["cell"], tables["column"])
    supplies = sorted(set(PERIPHERY_SUPPLIES) | {round(vdd, 3)})
    periphery = {}
    for value in supplies:
        name = f"periphery_{value:.3f}".replace(".", "p")
        level = float(np.interp(value, supply, trip))
        wake = value == round(vdd, 3)
        log = run_deck(directory, name,
                       decks.periphery_deck(header, netlist, value, level, wake=wake), timings)
        names = decks.PERIPHERY_NAMES + (decks.WAKE_NAMES if wake else [])
        periphery[value] = model.measures(log, names)
    tables["periphery"] = periphery
    return tables


def corner_from(tables, netlist_text, vdd):
    supply, trip, cell, leak, keeper = model.cell_tables(tables["cell"], tables["column"])
    law = model.fit_alpha_power(supply, cell)
    relative, trip_sigma = model.mismatch_tables(tables["mismatch_cells"],
                                                 tables["mismatch_trip"], supply)
    sigma_vt = model.fit_sigma_vt(law, supply, relative)

    corner_trip = float(np.interp(vdd, supply, trip))
    devices = model.ramp_capacitance(tables["ramp"], tables["column"], vdd, corner_trip)
    wire = model.net_capacitance(netlist_text, "clads_array", "BL15")
    replica_wire = model.net_capacitance(netlist_text, "clads_wires", "REPLICA_BL")

    runs = tables["periphery"]
    supplies = sorted(runs)
    delays = {name: [] for name in ("periphery", "replica", "sense", "event", "latch")}
    for value in supplies:
        for name, delay in model.periphery_delays(runs[value]).items():
            delays[name].append(delay)
    own = runs[round(vdd, 3)]
    tau, start = model.wake_fit(own["t_release"], own["t_vddp_half"], own["t_vddp_most"])

    corner = model.Corner(
        supply=supply, trip=trip, cell=cell, leak=leak, keeper=keeper, cell_sigma=relative,
        trip_sigma=trip_sigma, capacitance=wire + devices,
        replica_capacitance=replica_wire + model.REPLICA_COLUMNS * devices,
        periphery=model.fit_gate_delay(supplies, delays["periphery"]),
        sense=model.fit_gate_delay(supplies, delays["sense"]),
        event=model.fit_gate_delay(supplies, delays["event"]),
        latch=model.fit_gate_delay(supplies, delays["latch"]),
        floor=min(supplies) - EXTRAPOLATION, wake_tau=tau, wake_start=start,
        extras={"law": law, "sigma_vt": sigma_vt, "bl_wire": wire, "bl_devices": devices,
                "replica_wire": replica_wire,
                "replica_block": dict(zip(supplies, delays["replica"]))})
    return corner


# TRANSISTOR READ

def transistor_read(directory, header, netlist, timings):
    text, names = decks.read_deck(header, netlist)
    log = run_deck(directory, "read", text, timings)
    return model.measures(log, names + ["access_ns"])["access_ns"]


# REPORT

def save(directory, corner, figures):
    data = {
        "supply": corner.supply.tolist(), "trip": corner.trip.tolist(),
        "cell": corner.cell.tolist(),
        "leak": corner.leak.tolist(), "keeper": corner.keeper.tolist(),
        "cell_sigma": corner.cell_sigma.tolist(), "trip_sigma": corner.trip_sigma.tolist(),
        "capacitance": corner.capacitance, "replica_capacitance": corner.replica_capacitance,
        "periphery": corner.periphery, "sense": corner.sense, "event": corner.event,
        "latch": corner.latch,
        "floor": corner.floor, "wake_tau": corner.wake_tau, "wake_start": corner.wake_start,
        "figures": figures,
        "corner": {name: os.environ.get(f"SIGNOFF_{name.upper()}", "")
                   for name in ("corner", "process", "vdd", "temp")},
    }
    (directory / "model.json").write_text(json.dumps(data, indent=1) + "\n")


def main():
    try:
        directory = Path(setting("SIGNOFF_DIR"))
        header, netlist = setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST")
        process = setting("SIGNOFF_PROCESS")
        vdd = float(setting("SIGNOFF_VDD"))
        skip_read = os.environ.get("SIGNOFF_TRANSISTOR", "1") in ("0", "0.0")
        timings = {}
        tables = block_runs(directory, header, netlist, process, vdd, timings)
        corner = corner_from(tables, Path(netlist).read_text(), vdd)
        parts = model.read_parts(corner, vdd)
        access = model.access_time(corner, vdd)
        lowest = model.vmin(corner)
        transistor = None if skip_read else transistor_read(directory, header, netlist, timings)
    except (BenchError, model.ModelError, ValueError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    figures = {
        "access_ns": access * 1e9,
        "t_periphery_ns": parts["periphery"] * 1e9,
        "t_bitline_ns": parts["bitline"] * 1e9,
        "t_margin_ns": parts["margin"] * 1e9,
        "t_latch_ns": parts["latch"] * 1e9,
        "t_replica_ns": parts["replica"] * 1e9,
        "t_event_ns": parts["event"] * 1e9,
        "t_sense_ns": parts["sense"] * 1e9,
        "icell_ua": parts["cell"] * 1e6,
        "ileak_na": parts["leak"] * 1e9,
        "ikeeper_na": parts["keeper"] * 1e9,
        "trip_v": parts["trip"],
        "c_bl_ff": corner.capacitance * 1e15,
        "c_replica_ff": corner.replica_capacitance * 1e15,
        "cell_k_ma": corner.extras["law"]["k"] * 1e3,
        "cell_vt_v": corner.extras["law"]["vt"],
        "cell_alpha": corner.extras["law"]["alpha"],
        "sigma_vt_mv": corner.extras["sigma_vt"] * 1e3,
        "cell_sigma_pct": float(corner.table(corner.cell_sigma, vdd)) * 100,
        "sigma_trip_mv": float(corner.table(corner.trip_sigma, vdd)) * 1e3,
        "ireq_ua": model.required_current(corner, vdd)[0] * 1e6,
        "current_sigma_ua": model.current_sigma(corner, vdd)[0] * 1e6,
        "ber_log10": np.log10(max(model.bit_error(corner, vdd), 1e-300)),
        "wake_tau_ns": corner.wake_tau * 1e9,
        "wake_start_ns": corner.wake_start * 1e9,
    }
    if lowest is not None:
        figures["vmin_ber_v"] = lowest
    block = corner.extras["replica_block"]
    nearest = min(block, key=lambda value: abs(value - vdd))
    figures["replica_block_ns"] = block[nearest] * 1e9
    if transistor is not None:
        figures["transistor_access_ns"] = transistor
        figures["access_error_pct"] = 100 * abs(access * 1e9 - transistor) / transistor
    save(directory, corner, figures)

    print("From the model (clads/model.py fitted to this corner's block runs): access_ns, "
          "t_*_ns, ireq_ua, current_sigma_ua, ber_log10, vmin_ber_v")
    print("Fitted or read from the block runs: icell_ua, ileak_na, ikeeper_na, trip_v, c_bl_ff, "
          "c_replica_ff, cell_*, sigma_*, wake_*; replica_block_ns is the periphery run's own "
          "replica BL time")
    if transistor is not None:
        print("From the transistor read of the whole macro on the extracted array: "
              "transistor_access_ns")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print("block run seconds: " + ", ".join(f"{name} {seconds:.0f}"
                                            for name, seconds in timings.items()))
    if lowest is not None and lowest <= model.lowest_supply(corner) + 1e-6:
        print("vmin_ber_v is the lowest supply that the model covers; the error is below the "
              "target there")
    if lowest is None:
        print("model bench failed: no supply of the grid reads below the error target",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
