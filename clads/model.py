"""Read access and per-bit read error of CLADS against supply, temperature and time since wake."""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

REPLICA_STACKS = 1
REPLICA_COLUMNS = 1.5  # the replica BL is one and a half array columns long
BER_TARGET = 1e-6
MIN_POINTS = 3


class ModelError(ValueError):
    pass


class RangeError(ModelError):
    pass


# BLOCK RESULTS

def load_table(path, columns):
    """Columns of a wrdata table written with vector names, as float arrays."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ModelError(f"{path}: empty")
    header, rows = lines[0], lines[1:]
    for name in columns:
        if name not in header:
            raise ModelError(f"{path}: no column '{name}' in the header")
    if len(rows) < MIN_POINTS:
        raise ModelError(f"{path}: {len(rows)} rows")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise ModelError(f"{path}:{number}: {len(row)} fields, the header has {len(header)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise ModelError(f"{path}: a field is not a number") from None
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: NaN or infinite value")
    return {name: data[:, header.index(name)] for name in columns}


def measures(text, names):
    """Values of ngspice .meas lines ("name = value ...") from a run log; every name must be
    there exactly once with a number."""
    found = {}
    for name in names:
        hits = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE | re.IGNORECASE)
        if len(hits) != 1:
            raise ModelError(f"measure {name}: {len(hits)} results in the log")
        try:
            value = float(hits[0])
        except ValueError:
            raise ModelError(f"measure {name}: '{hits[0]}' is not a number") from None
        if not math.isfinite(value):
            raise ModelError(f"measure {name}: {value}")
        found[name] = value
    return found


def net_capacitance(netlist_text, subckt, net):
    """Sum of the capacitors of one subcircuit that touch a net, in F."""
    match = re.search(rf"^\.subckt\s+{re.escape(subckt)}\s.*?^\.ends", netlist_text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise ModelError(f"the netlist has no subcircuit {subckt}")
    total, count = 0.0, 0
    for line in match.group(0).splitlines():
        parts = line.split()
        if len(parts) < 4 or not parts[0].upper().startswith("C"):
            continue
        if net.lower() not in (parts[1].lower(), parts[2].lower()):
            continue
        total += spice_number(parts[3])
        count += 1
    if count == 0:
        raise ModelError(f"no capacitor on {net} in {subckt}")
    return total


SUFFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
            "g": 1e9, "t": 1e12}


def spice_number(text):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text)
    if not match:
        raise ModelError(f"'{text}' is not a SPICE number")
    unit = match.group(2).lower()
    scale = SUFFIXES.get(unit[:1], 1.0) if unit else 1.0
    if unit[:3] == "meg":
        scale = 1e6
    return float(match.group(1)) * scale


def sweeps(table, outer="supply"):
    """Split a nested DC sweep into its outer values, in ascending order."""
    values = table[outer]
    starts = np.concatenate(([0], np.nonzero(np.abs(np.diff(values)) > 1e-9)[0] + 1))
    stops = np.concatenate((starts[1:], [len(values)]))
    groups = [(float(values[start]), slice(start, stop)) for start, stop in zip(starts, stops)]
    if len(groups) < MIN_POINTS:
        raise ModelError(f"{len(groups)} supply values in a nested sweep")
    return sorted(groups)


def crossing(x, y, level):
    """First x, in the order given, where y crosses a level; None when it never does."""
    above = y > level
    changes = np.nonzero(above[1:] != above[:-1])[0]
    if len(changes) == 0:
        return None
    index = changes[0]
    share = (y[index] - level) / (y[index] - y[index + 1])
    return float(x[index] + share * (x[index + 1] - x[index]))


def swing_mean(line, current, low, high):
    """Mean of a current over the BL swing from high down to low, against BL voltage."""
    order = np.argsort(line)
    line, current = line[order], current[order]
    if low < line[0] - 1e-9 or high > line[-1] + 1e-9 or high <= low:
        raise ModelError(f"swing {low:.3f} to {high:.3f} V lies outside the sweep")
    inner = line[(line > low) & (line < high)]
    grid = np.concatenate(([low], inner, [high]))
    values = np.interp(grid, line, current)
    return float(np.sum(np.diff(grid) * (values[1:] + values[:-1]) / 2) / (high - low))


# FITS

def fit_alpha_power(supply, current):
    """I = k (V - vt)^alpha, least squares on log I over a grid of vt and alpha."""
    supply, current = np.asarray(supply, float), np.asarray(current, float)
    if np.any(current <= 0):
        raise ModelError("a cell current is not positive")
    best = None
    for vt in np.arange(0.0, min(supply) - 0.02, 0.005):
        x = np.log(supply - vt)
        slope, offset = np.polyfit(x, np.log(current), 1)
        residual = float(np.sum((offset + slope * x - np.log(current)) ** 2))
        if best is None or residual < best[0]:
            best = (residual, math.exp(offset), float(vt), float(slope))
    if best is None:
        raise ModelError("no threshold below the lowest supply")
    return {"k": best[1], "vt": best[2], "alpha": best[3]}


def alpha_power(law, supply):
    overdrive = np.maximum(np.asarray(supply, float) - law["vt"], 1e-6)
    return law["k"] * overdrive ** law["alpha"]


def fit_gate_delay(supply, delay):
    """t = k V / (V - vt)^alpha, least squares on log t over a grid of vt and alpha."""
    supply, delay = np.asarray(supply, float), np.asarray(delay, float)
    if len(supply) < MIN_POINTS:
        raise ModelError(f"{len(supply)} supplies for a gate-delay fit")
    if np.any(delay <= 0):
        raise ModelError("a delay is not positive")
    best = None
    for vt in np.arange(0.0, min(supply) - 0.05, 0.005):
        for alpha in np.arange(1.0, 2.01, 0.05):
            shape = supply / (supply - vt) ** alpha
            scale = math.exp(float(np.mean(np.log(delay / shape))))
            residual = float(np.sum(np.log(scale * shape / delay) ** 2))
            if best is None or residual < best[0]:
                best = (residual, scale, float(vt), float(alpha))
    return {"k": best[1], "vt": best[2], "alpha": best[3]}


def gate_delay(law, supply):
    supply = np.asarray(supply, float)
    return law["k"] * supply / np.maximum(supply - law["vt"], 1e-6) ** law["alpha"]


# PARAMETERS

@dataclass
class Corner:
    """Block results of one process and temperature, as functions of supply."""
    supply: np.ndarray  # V, grid of the DC block runs
    trip: np.ndarray  # V, BL at the sense trip
    cell: np.ndarray  # A, read current of the worst cell averaged over the swing
    leak: np.ndarray  # A, the other fifteen cells and the column, into BL
    keeper: np.ndarray  # A, keeper current through the mux
    cell_sigma: np.ndarray  # relative spread of the cell current
    trip_sigma: np.ndarray  # V
    capacitance: float  # F, BL and sense node to the trip
    replica_capacitance: float  # F
    periphery: dict  # CLK to the replica VVSS at 20% of VDD
    sense: dict  # replica BL at the trip to the replica sense output
    event: dict  # replica sense output to CAPTURE
    latch: dict  # CAPTURE to Q
    floor: float = 0.0  # V, lowest supply that the periphery runs support
    wake_tau: float = 0.0  # s, VDDP rise after the header turns on
    wake_start: float = 0.0  # s, from the SLEEP release to the header turning on
    extras: dict = field(default_factory=dict)

    def table(self, values, supply):
        supply = np.asarray(supply, float)
        if np.any(supply < self.supply[0] - 1e-9) or np.any(supply > self.supply[-1] + 1e-9):
            raise RangeError(f"supply outside {self.supply[0]:.2f} to {self.supply[-1]:.2f} V")
        return np.interp(supply, self.supply, values)


def cell_tables(cell_table, column_table):
    """Per supply: trip, swing-mean cell current, leakage and keeper current. The tables run
    down from the highest supply and end above the first one where the sense node never trips,
    which bounds the model's supply range."""
    columns = dict(sweeps(column_table))
    supply, trip, cell, leak, keeper = [], [], [], [], []
    for value, part in reversed(sweeps(cell_table)):
        key = min(columns, key=lambda other: abs(other - value))
        if abs(key - value) > 1e-6:
            raise ModelError(f"the column sweep has no supply {value:.3f} V")
        rows = columns[key]
        line = column_table["line"][rows]
        level = crossing(line, column_table["sense"][rows], value / 2)
        if level is None:
            break
        supply.append(value)
        trip.append(level)
        cell.append(swing_mean(cell_table["line"][part], cell_table["current"][part], level, value))
        other = column_table["total"][rows] - column_table["keeper"][rows]
        leak.append(swing_mean(line, other, level, value))
        keeper.append(swing_mean(line, column_table["keeper"][rows], level, value))
    if len(supply) < MIN_POINTS:
        raise ModelError(f"the sense node trips at {len(supply)} supplies only")
    return tuple(np.array(values[::-1]) for values in (supply, trip, cell, leak, keeper))


def ramp_capacitance(ramp, column_table, supply, trip):
    """Charge that the BL source takes in while BL and sense node fall from the supply to the
    trip, less the DC current at the same BL voltage, over the swing."""
    rows = dict(sweeps(column_table))
    key = min(rows, key=lambda other: abs(other - supply))
    if abs(key - supply) > 0.011:
        raise ModelError(f"the column sweep has no supply near {supply:.3f} V")
    part = rows[key]
    line_dc = column_table["line"][part][::-1]
    current_dc = (column_table["total"][part])[::-1]
    time, line, current = ramp["time"], ramp["line"], ramp["total"]
    inside = (line <= supply - 0.002) & (line >= trip)
    if np.count_nonzero(inside) < MIN_POINTS:
        raise ModelError("the BL ramp never sweeps the swing")
    excess = current[inside] - np.interp(line[inside], line_dc, current_dc)
    charge = float(np.trapezoid(excess, time[inside])) if hasattr(np, "trapezoid") else \
        float(np.trapz(excess, time[inside]))
    swing = float(line[inside][0] - line[inside][-1])
    if charge <= 0 or swing <= 0:
        raise ModelError("the BL ramp gives no positive charge")
    return charge / swing


def mismatch_tables(cells, trips, supply_grid):
    """Relative spread of the cell current and the spread of the trip, per supply."""
    names = [name for name in cells if name.startswith("cell")]
    if len(names) < 8:
        raise ModelError(f"{len(names)} mismatch samples")
    supply = cells["supply"]
    currents = np.array([cells[name] for name in names])
    if np.any(currents <= 0):
        raise ModelError("a sampled cell current is not positive")
    relative = np.std(currents, axis=0, ddof=1) / np.mean(currents, axis=0)
    order = np.argsort(supply)
    relative = np.interp(supply_grid, supply[order], relative[order])

    outputs = [name for name in trips if name.startswith("out")]
    levels, values = [], []
    for value, part in sweeps(trips):
        if value < supply_grid[0] - 0.05:
            continue
        row = []
        for name in outputs:
            level = crossing(trips["node"][part], trips[name][part], value / 2)
            if level is None:
                raise ModelError(f"{name} never trips at {value:.3f} V")
            row.append(level)
        levels.append(value)
        values.append(float(np.std(row, ddof=1)))
    if len(levels) < 2 or levels[0] > supply_grid[0] + 1e-6 or levels[-1] < supply_grid[-1] - 1e-6:
        raise ModelError("the sampled trips do not cover the supply range")
    trip_sigma = np.interp(supply_grid, levels, values)
    return relative, trip_sigma


def fit_sigma_vt(law, supply, relative):
    """sigma(I)/I = alpha sigma_vt / (V - vt): least squares for sigma_vt."""
    shape = law["alpha"] / np.maximum(np.asarray(supply) - law["vt"], 1e-6)
    return float(np.dot(shape, relative) / np.dot(shape, shape))


# EQUATIONS

def bitline_time(capacitance, supply, trip, cell, leak, keeper):
    """t = C (VDD - Vtrip) / (Icell - Ileak - Ikeeper)."""
    net = cell - leak - keeper
    if np.any(np.asarray(net) <= 0):
        raise ModelError("the cell current does not beat the leakage and the keeper")
    return capacitance * (supply - trip) / net


def read_parts(corner, supply, periphery_supply=None):
    """Every term of the read access at one supply; the periphery and the sense stage may sit
    on a lower VDDP while it settles after wake."""
    rail = supply if periphery_supply is None else periphery_supply
    if rail < corner.floor - 1e-9:
        raise RangeError(f"{rail:.3f} V lies below the periphery runs' range")
    trip = corner.table(corner.trip, rail)
    cell = corner.table(corner.cell, rail)
    leak = corner.table(corner.leak, rail)
    keeper = corner.table(corner.keeper, rail)
    parts = {
        "periphery": float(gate_delay(corner.periphery, rail)),
        "bitline": float(bitline_time(corner.capacitance, supply, trip, cell, leak, keeper)),
        "replica": float(bitline_time(corner.replica_capacitance, supply, trip,
                                      REPLICA_STACKS * cell, 0.0, keeper)),
        "sense": float(gate_delay(corner.sense, rail)),
        "event": float(gate_delay(corner.event, rail)),
        "latch": float(gate_delay(corner.latch, supply)),
        "trip": float(trip), "cell": float(cell), "leak": float(leak), "keeper": float(keeper),
    }
    parts["margin"] = parts["replica"] + parts["event"] - parts["bitline"]
    return parts


def access_time(corner, supply, periphery_supply=None):
    """t = t_periphery + t_bitline + t_margin + t_sense + t_latch. The replica ends the word
    line and clocks the latch, so the margin is the replica's lag behind the worst real column,
    and the sense node follows its BL through the mux in both."""
    parts = read_parts(corner, supply, periphery_supply)
    return (parts["periphery"] + parts["bitline"] + parts["margin"] + parts["sense"]
            + parts["latch"])


def periphery_delays(run):
    """Delays of one periphery run, in s. The latch delay is that of the latest Q."""
    latest = max(run[f"t_q{bit}"] for bit in range(4))
    return {"periphery": run["t_replica_vvss"] - run["t_edge"],
            "replica": run["t_replica_trip"] - run["t_replica_vvss"],
            "sense": run["t_replica_out"] - run["t_replica_trip"],
            "event": run["t_capture"] - run["t_replica_out"],
            "latch": latest - run["t_capture"]}


def required_current(corner, supply):
    """Cell current that pulls BL and sense node through the trip exactly when the replica's
    capture opens the latch: Ireq = C (VDD - Vtrip) / (t_replica + t_event) + Ileak + Ikeeper."""
    parts = read_parts(corner, supply)
    allowed = parts["replica"] + parts["event"]
    return (corner.capacitance * (supply - parts["trip"]) / allowed + parts["leak"]
            + parts["keeper"]), parts, allowed


def current_sigma(corner, supply):
    """Spread of the cell current against the required current: the read cell itself, its
    sense trip, and the replica's two stacks and trip, which move the capture. All are
    independent and taken to first order except the cell's own current."""
    required, parts, allowed = required_current(corner, supply)
    relative = float(corner.table(corner.cell_sigma, supply))
    trip_sigma = float(corner.table(corner.trip_sigma, supply))
    cell = relative * parts["cell"]
    trip = corner.capacitance * trip_sigma / allowed
    swing = corner.capacitance * (supply - parts["trip"]) / allowed ** 2
    replica_net = REPLICA_STACKS * parts["cell"] - parts["keeper"]
    replica_time = math.hypot(
        parts["replica"] * relative / math.sqrt(REPLICA_STACKS) * REPLICA_STACKS * parts["cell"]
        / replica_net, corner.replica_capacitance * trip_sigma / replica_net)
    return math.sqrt(cell ** 2 + trip ** 2 + (swing * replica_time) ** 2), required, parts


def bit_error(corner, supply):
    """Probability that a read of 0 has not tripped its sense output when the replica's capture
    opens the latch, that is, that the cell current falls short of the required current."""
    try:
        sigma, required, parts = current_sigma(corner, supply)
    except RangeError:
        raise
    except ModelError:
        return 1.0
    return 0.5 * math.erfc((parts["cell"] - required) / (sigma * math.sqrt(2)))


def lowest_supply(corner):
    return max(float(corner.supply[0]), corner.floor)


def vmin(corner, target=BER_TARGET, step=0.005):
    """Lowest supply from which every higher supply of the grid reads below the target."""
    top = float(corner.supply[-1])
    if bit_error(corner, top) >= target:
        return None
    low = lowest_supply(corner)
    value = top
    while value - step >= low and bit_error(corner, value - step) < target:
        value -= step
    failing, passing = max(value - step, low), value
    if failing == low and bit_error(corner, low) < target:
        return low
    for _ in range(20):
        middle = 0.5 * (failing + passing)
        if bit_error(corner, middle) < target:
            passing = middle
        else:
            failing = middle
    return passing


def vddp_after_wake(corner, supply, time):
    """VDDP at a time after the SLEEP release: the header turns on, then VDDP settles."""
    settle = max(time - corner.wake_start, 0.0)
    return supply * (1.0 - math.exp(-settle / corner.wake_tau))


def access_after_wake(corner, supply, time):
    rail = vddp_after_wake(corner, supply, time)
    return access_time(corner, supply, periphery_supply=rail)


def wake_fit(release, half, most):
    """Header turn-on and settling constant from VDDP at 50% and 90% after the release."""
    tau = (most - half) / math.log(5.0)
    if tau <= 0:
        raise ModelError("VDDP reaches 90% before 50%")
    return tau, half - release - tau * math.log(2.0)
