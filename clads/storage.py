"""Storage-node and pin checks of the whole-core benches, from an ngspice binary raw file."""

import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent


class CheckError(Exception):
    pass


# RAW FILE

def read_raw(path):
    """Real transient data of an ngspice binary raw file: {name: array}, names lower case."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no raw file {path}")
    blob = path.read_bytes()
    marker = b"Binary:\n"
    split = blob.find(marker)
    if split < 0:
        raise CheckError(f"{path}: not a binary raw file")
    header = blob[:split].decode("ascii", "replace").splitlines()
    fields = {}
    variables = []
    in_variables = False
    for line in header:
        if in_variables and line.startswith(("\t", " ")):
            parts = line.split()
            if len(parts) < 3:
                raise CheckError(f"{path}: garbled variable line {line!r}")
            variables.append(parts[1].lower())
            continue
        in_variables = False
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
        if key.strip() == "Variables":
            in_variables = True
    if "complex" in fields.get("Flags", ""):
        raise CheckError(f"{path}: complex data is not a transient")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise CheckError(f"{path}: header lacks its counts") from error
    if count != len(variables) or not variables or variables[0] != "time":
        raise CheckError(f"{path}: variable list does not match its count")
    body = blob[split + len(marker):]
    if len(body) != 8 * count * points:
        raise CheckError(f"{path}: {len(body)} bytes where {8 * count * points} were expected")
    data = np.frombuffer(body, dtype="<f8")
    table = data.reshape(points, count)
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) < 0):
        raise CheckError(f"{path}: data are not finite or time runs backwards")
    return {name: table[:, index].copy() for index, name in enumerate(variables)}


def node(waves, name):
    key = f"v({name.lower()})"
    if key not in waves:
        raise CheckError(f"the raw file has no {key}")
    return waves[key]


def value_at(waves, name, time_ns):
    time = waves["time"]
    seconds = time_ns * 1e-9
    if seconds < time[0] or seconds > time[-1]:
        raise CheckError(f"{time_ns} ns lies outside the simulated time")
    return float(np.interp(seconds, time, node(waves, name)))


# SCHEDULE

DEFAULT_CELL_NODE = "xcore.xarray.xr{row}c{column}.{node}"


def cell_name(plan, row, column, which):
    return plan.get("cell_node", DEFAULT_CELL_NODE).format(row=row, column=column, node=which)


def cell_wave(waves, plan, row, column, which):
    """A storage node by its schematic name, or by the flat name of the extracted array, in
    which the cell's own net xr3c5.q becomes xr3c5_q."""
    name = cell_name(plan, row, column, which)
    instance, _, net = name.rpartition(".")
    for candidate in (name, f"{instance}_{net}"):
        if f"v({candidate.lower()})" in waves:
            return node(waves, candidate)
    raise CheckError(f"the raw file has no v({name.lower()}) and no extracted equivalent")


def physical_column(bit, column_select):
    return 4 * bit + column_select


def load_schedule(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no schedule {path}")
    plan = json.loads(path.read_text())
    for key in ("period_ns", "rows", "columns", "bits", "initial", "writes", "reads"):
        if key not in plan:
            raise CheckError(f"{path}: no {key}")
    return plan


def invert_plan(plan):
    """The same plan with every stored and written value inverted (pattern 1)."""
    flipped = dict(plan)
    flipped["initial"] = [[1 - value for value in row] for row in plan["initial"]]
    flipped["writes"] = [dict(write, data=[1 - value for value in write["data"]])
                         for write in plan["writes"]]
    return flipped


def resolve(plan, waves):
    """Apply the pattern marker, if the plan names one."""
    marker = plan.get("inverted_by")
    if not marker:
        return plan
    pattern = float(np.mean(node(waves, marker)))
    if abs(pattern - round(pattern)) > 1e-6 or round(pattern) not in (0, 1):
        raise CheckError(f"the marker {marker} holds {pattern}, not a pattern number")
    return invert_plan(plan) if round(pattern) == 1 else plan


def segments(plan):
    """Per cell, its intervals outside its own writes with the value it holds there."""
    end = float("inf")
    result = {}
    state = [list(row) for row in plan["initial"]]
    starts = {}
    for row in range(plan["rows"]):
        for column in range(plan["columns"]):
            starts[(row, column)] = 0.0
            result[(row, column)] = []
    for write in sorted(plan["writes"], key=lambda item: item["start_ns"]):
        for bit in range(plan["bits"]):
            cell = (write["row"], physical_column(bit, write["column"]))
            result[cell].append((starts[cell], write["start_ns"], state[cell[0]][cell[1]]))
            state[cell[0]][cell[1]] = write["data"][bit]
            starts[cell] = write["end_ns"]
    for cell, start in starts.items():
        result[cell].append((start, end, state[cell[0]][cell[1]]))
    return result, state


def expected_reads(plan):
    """Each read's sample time and the data its pins must show."""
    state = [list(row) for row in plan["initial"]]
    events = [("write", item["start_ns"], item) for item in plan["writes"]]
    events += [("read", item["sample_ns"], item) for item in plan["reads"]]
    result = []
    for kind, _, item in sorted(events, key=lambda event: event[1]):
        if kind == "write":
            for bit in range(plan["bits"]):
                state[item["row"]][physical_column(bit, item["column"])] = item["data"][bit]
        else:
            data = [state[item["row"]][physical_column(bit, item["column"])]
                    for bit in range(plan["bits"])]
            result.append((item["sample_ns"], data))
    return result


# CHECKS

def supply(waves):
    level = float(np.median(node(waves, "vdd")))
    if level <= 0:
        raise CheckError("the supply is not positive")
    return level


def pin_errors(waves, plan):
    """Read-data bits at the pins that differ from the stored word."""
    vdd = supply(waves)
    errors = 0
    reads = expected_reads(plan)
    for sample_ns, data in reads:
        for bit, expected in enumerate(data):
            seen = value_at(waves, f"q{bit}", sample_ns) > vdd / 2
            errors += int(seen != bool(expected))
    return errors, len(reads) * plan["bits"]


def storage_errors(waves, plan):
    """Cells whose Q at the end of the run differs from what they should hold."""
    vdd = supply(waves)
    _, final = segments(plan)
    errors = 0
    for row in range(plan["rows"]):
        for column in range(plan["columns"]):
            seen = cell_wave(waves, plan, row, column, "q")[-1] > vdd / 2
            errors += int(seen != bool(final[row][column]))
    return errors


def flips(waves, plan):
    """Cells whose Q ends on the other rail from where it started."""
    vdd = supply(waves)
    count = 0
    for row in range(plan["rows"]):
        for column in range(plan["columns"]):
            wave = cell_wave(waves, plan, row, column, "q")
            count += int((wave[0] > vdd / 2) != (wave[-1] > vdd / 2))
    return count


def excursion_pct(waves, plan):
    """Largest distance of Q or QB from its rail outside the cell's own writes, in % of VDD."""
    vdd = supply(waves)
    time_ns = waves["time"] * 1e9
    spans, _ = segments(plan)
    worst = 0.0
    for (row, column), intervals in spans.items():
        q = cell_wave(waves, plan, row, column, "q")
        qb = cell_wave(waves, plan, row, column, "qb")
        for start, stop, value in intervals:
            inside = (time_ns >= start) & (time_ns <= stop)
            if not np.any(inside):
                continue
            rail_q = vdd * value
            rail_qb = vdd * (1 - value)
            distance = max(np.max(np.abs(q[inside] - rail_q)), np.max(np.abs(qb[inside] - rail_qb)))
            worst = max(worst, float(distance))
    return 100.0 * worst / vdd


def crossings(waves, name, level):
    """Times and directions (+1 rising, -1 falling) where a pin crosses a level."""
    time = waves["time"]
    wave = node(waves, name) - level
    above = wave > 0
    result = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        share = wave[index] / (wave[index] - wave[index + 1])
        crossing = time[index] + share * (time[index + 1] - time[index])
        result.append((float(crossing) * 1e9, 1 if above[index + 1] else -1))
    return result


def glitches(waves, plan):
    """Pin transitions after the first read edge that do not go to the current read data.

    The read data of a read holds from its clock edge to the next read's edge, so a pin may
    change at most once per read, and only towards that read's data.
    """
    vdd = supply(waves)
    reads = sorted(plan["reads"], key=lambda item: item["edge_ns"])
    if not reads:
        raise CheckError("the plan has no reads")
    expected = dict((item["sample_ns"], data) for item, (_, data)
                    in zip(sorted(plan["reads"], key=lambda item: item["sample_ns"]),
                           expected_reads(plan)))
    edges = [item["edge_ns"] for item in reads]
    count = 0
    for bit in range(plan["bits"]):
        for time_ns, direction in crossings(waves, f"q{bit}", vdd / 2):
            if time_ns < edges[0]:
                continue
            current = reads[int(np.searchsorted(edges, time_ns, side="right")) - 1]
            target = expected[current["sample_ns"]][bit]
            count += int(direction != (1 if target else -1))
    return count


# BENCHES

def report(bench, run_dir):
    run_dir = Path(run_dir)
    plan = load_schedule(ROOT / "tb" / f"{bench}.schedule.json")
    waves = read_raw(run_dir / f"{bench}.raw")
    plan = resolve(plan, waves)
    figures = {}
    if bench == "pattern":
        errors, total = pin_errors(waves, plan)
        figures["bits_correct"] = total - errors
        figures["flips"] = flips(waves, plan)
        figures["half_select_pct"] = excursion_pct(waves, plan)
    elif bench == "write":
        errors, _ = pin_errors(waves, plan)
        figures["sequence_errors"] = errors + storage_errors(waves, plan)
        figures["write_excursion_pct"] = excursion_pct(waves, plan)
    elif bench == "column":
        errors, _ = pin_errors(waves, plan)
        figures["half_select_pct"] = excursion_pct(waves, plan)
        figures["errors"] = errors + storage_errors(waves, plan)
    elif bench == "slowclk":
        errors, _ = pin_errors(waves, plan)
        figures["half_select_pct"] = excursion_pct(waves, plan)
        figures["errors"] = errors + storage_errors(waves, plan)
    elif bench == "read":
        errors, _ = pin_errors(waves, plan)
        figures["errors"] = errors
        figures["glitches"] = glitches(waves, plan)
    elif bench == "retention":
        errors, _ = pin_errors(waves, plan)
        figures["bits_lost"] = storage_errors(waves, plan)
        figures["read_errors"] = errors
        figures["half_select_pct"] = excursion_pct(waves, plan)
    else:
        raise CheckError(f"no storage checks are defined for the bench {bench}")
    return figures


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m clads.storage BENCH RUN_DIR", file=sys.stderr)
        return 2
    try:
        figures = report(argv[1], argv[2])
    except (CheckError, OSError, ValueError) as error:
        print(f"storage check failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
