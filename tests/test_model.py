import math
import sys
from pathlib import Path

import numpy as np
import pytest

from clads import model

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "tb" / "model"))

import decks  # noqa: E402

CELL_COLUMNS = ["supply", "line", "current"]
COLUMN_COLUMNS = ["supply", "line", "total", "keeper", "sense"]
PERIPHERY = dict(t_edge=60.0e-9, t_replica_wl=60.9e-9, t_word_line=60.9e-9,
                 t_replica_vvss=61.2e-9, t_row_vvss=61.2e-9, t_replica_trip=61.5e-9,
                 t_replica_out=61.7e-9, t_capture=62.1e-9, t_release=27.0e-9,
                 t_vddp_half=28.0e-9, t_vddp_most=29.0e-9, t_q0=62.4e-9, t_q1=62.3e-9,
                 t_q2=62.2e-9, t_q3=62.5e-9)


def flat_corner(**changes):
    """A corner whose terms are constants: every delay law is t = k (vt 0, alpha 1) and the
    cell current is 60 uA."""
    supply = np.array([0.6, 0.9, 1.2, 1.5])
    settings = dict(
        supply=supply, trip=np.full(4, 0.6), cell=np.full(4, 60e-6), leak=np.zeros(4),
        keeper=np.zeros(4), cell_sigma=np.full(4, 0.01), trip_sigma=np.full(4, 0.01),
        capacitance=20e-15, replica_capacitance=30e-15,
        periphery={"k": 0.5e-9, "vt": 0.0, "alpha": 1.0},
        sense={"k": 0.1e-9, "vt": 0.0, "alpha": 1.0},
        event={"k": 0.1e-9, "vt": 0.0, "alpha": 1.0},
        latch={"k": 0.3e-9, "vt": 0.0, "alpha": 1.0},
        wake_tau=1e-9, wake_start=0.5e-9)
    settings.update(changes)
    return model.Corner(**settings)


# EQUATIONS

def test_bitline_time_known_answer():
    # 20 fF over 0.6 V with 60 - 10 - 5 uA left to discharge it
    time = model.bitline_time(20e-15, 1.2, 0.6, 60e-6, 10e-6, 5e-6)
    assert time == pytest.approx(20e-15 * 0.6 / 45e-6, rel=1e-12)
    assert time == pytest.approx(0.26667e-9, rel=1e-4)


def test_bitline_time_leakage_slows():
    assert model.bitline_time(20e-15, 1.2, 0.6, 60e-6, 10e-6, 0.0) > \
        model.bitline_time(20e-15, 1.2, 0.6, 60e-6, 0.0, 0.0)


def test_bitline_time_cell_losing_fails():
    with pytest.raises(model.ModelError):
        model.bitline_time(20e-15, 1.2, 0.6, 10e-6, 8e-6, 3e-6)


def test_access_sums_its_terms():
    corner = flat_corner()
    parts = model.read_parts(corner, 1.2)
    assert parts["bitline"] == pytest.approx(0.2e-9, rel=1e-9)
    assert model.REPLICA_STACKS == 1
    assert parts["replica"] == pytest.approx(30e-15 * 0.6 / 60e-6, rel=1e-9)
    assert parts["margin"] == pytest.approx(0.3e-9 + 0.1e-9 - 0.2e-9, rel=1e-9)
    assert model.access_time(corner, 1.2) == pytest.approx(1.3e-9, rel=1e-9)


def test_required_current_known_answer():
    # 20 fF over 0.6 V in the 0.3 ns replica and 0.1 ns event
    required, _, allowed = model.required_current(flat_corner(), 1.2)
    assert allowed == pytest.approx(0.4e-9, rel=1e-9)
    assert required == pytest.approx(30e-6, rel=1e-9)
    leaky = flat_corner(leak=np.full(4, 2e-6), keeper=np.full(4, 1e-6))
    # the keeper slows the replica too: 60 - 1 uA on 30 fF
    allowed = 30e-15 * 0.6 / 59e-6 + 0.1e-9
    assert model.required_current(leaky, 1.2)[0] == \
        pytest.approx(20e-15 * 0.6 / allowed + 3e-6, rel=1e-9)


def test_bit_error_known_answer():
    corner = flat_corner(cell_sigma=np.full(4, 0.1))
    cell = 0.1 * 60e-6
    trip = 20e-15 * 0.01 / 0.4e-9
    replica = math.hypot(0.3e-9 * 0.1, 30e-15 * 0.01 / 60e-6)
    swing = 20e-15 * 0.6 / 0.4e-9 ** 2
    sigma = math.sqrt(cell ** 2 + trip ** 2 + (swing * replica) ** 2)
    assert sigma == pytest.approx(6.4384e-6, rel=1e-4)
    assert model.current_sigma(corner, 1.2)[0] == pytest.approx(sigma, rel=1e-9)
    expected = 0.5 * math.erfc(30e-6 / (sigma * math.sqrt(2)))
    assert expected == pytest.approx(1.58e-6, rel=0.05)
    assert model.bit_error(corner, 1.2) == pytest.approx(expected, rel=1e-9)


def test_bit_error_half_at_zero_margin():
    # An event delay that cancels the replica's lead leaves no margin
    corner = flat_corner(event={"k": -0.1e-9, "vt": 0.0, "alpha": 1.0})
    assert model.read_parts(corner, 1.2)["margin"] == pytest.approx(0.0, abs=1e-18)
    assert model.required_current(corner, 1.2)[0] == pytest.approx(60e-6, rel=1e-9)
    assert model.bit_error(corner, 1.2) == pytest.approx(0.5, abs=1e-9)


def test_bit_error_grows_when_the_replica_is_faster():
    slow = flat_corner(replica_capacitance=25e-15, cell_sigma=np.full(4, 0.1))
    fast = flat_corner(replica_capacitance=20e-15, cell_sigma=np.full(4, 0.1))
    assert model.bit_error(fast, 1.2) > model.bit_error(slow, 1.2)


def test_vmin_finds_the_crossing(monkeypatch):
    corner = flat_corner()
    monkeypatch.setattr(model, "bit_error", lambda corner, supply: 10 ** (-(supply - 0.5) * 20))
    assert model.vmin(corner) == pytest.approx(0.8, abs=1e-4)


def test_vmin_none_when_the_top_fails(monkeypatch):
    corner = flat_corner()
    monkeypatch.setattr(model, "bit_error", lambda corner, supply: 1e-3)
    assert model.vmin(corner) is None


def test_wake_fit_known_answer():
    tau, start = model.wake_fit(10e-9, 10e-9 + 0.5e-9 + 1e-9 * math.log(2),
                                10e-9 + 0.5e-9 + 1e-9 * math.log(10))
    assert tau == pytest.approx(1e-9, rel=1e-9)
    assert start == pytest.approx(0.5e-9, rel=1e-9)
    corner = flat_corner()
    assert model.vddp_after_wake(corner, 1.2, 0.5e-9 + 1e-9 * math.log(2)) == \
        pytest.approx(0.6, rel=1e-9)


def test_wake_fit_reversed_fails():
    with pytest.raises(model.ModelError):
        model.wake_fit(10e-9, 12e-9, 11e-9)


def test_access_after_wake_slower_than_settled():
    corner = flat_corner(periphery={"k": 0.2e-9, "vt": 0.3, "alpha": 1.3})
    assert model.access_after_wake(corner, 1.2, 2e-9) > model.access_after_wake(corner, 1.2, 20e-9)


# FITS

def test_alpha_power_fit_recovers_its_law():
    supply = np.linspace(0.6, 1.4, 21)
    law = model.fit_alpha_power(supply, 2e-4 * (supply - 0.35) ** 1.6)
    assert law["vt"] == pytest.approx(0.35, abs=0.005)
    assert law["alpha"] == pytest.approx(1.6, rel=0.02)
    assert model.alpha_power(law, 1.2) == pytest.approx(2e-4 * 0.85 ** 1.6, rel=1e-3)


def test_gate_delay_fit_recovers_its_law():
    supply = np.array([0.9, 1.05, 1.2, 1.32])
    delay = 1e-10 * supply / (supply - 0.3) ** 1.3
    law = model.fit_gate_delay(supply, delay)
    assert law["vt"] == pytest.approx(0.3, abs=0.006)
    assert law["alpha"] == pytest.approx(1.3, abs=0.051)
    assert model.gate_delay(law, 1.08) == pytest.approx(1e-10 * 1.08 / 0.78 ** 1.3, rel=2e-3)


def test_gate_delay_fit_needs_three_supplies():
    with pytest.raises(model.ModelError):
        model.fit_gate_delay([1.0, 1.2], [1e-9, 0.8e-9])


def test_sigma_vt_fit_known_answer():
    law = {"k": 1e-4, "vt": 0.4, "alpha": 1.5}
    supply = np.array([0.8, 1.0, 1.2])
    relative = 1.5 * 0.012 / (supply - 0.4)
    assert model.fit_sigma_vt(law, supply, relative) == pytest.approx(0.012, rel=1e-9)


# BLOCK RESULTS

def test_crossing_either_direction():
    x = np.array([0.0, 0.5, 1.0])
    assert model.crossing(x, 1 - x, 0.25) == pytest.approx(0.75)
    assert model.crossing(x[::-1], (1 - x)[::-1], 0.25) == pytest.approx(0.75)
    assert model.crossing(x, x, 2.0) is None


def test_swing_mean_linear_current():
    line = np.array([1.2, 0.6, 0.0])
    assert model.swing_mean(line, line * 1e-5, 0.2, 1.0) == pytest.approx(0.6e-5, rel=1e-12)


def test_swing_mean_outside_the_sweep_fails():
    with pytest.raises(model.ModelError):
        model.swing_mean(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 0.2, 1.2)


def test_cell_tables_known_answer():
    cell = model.load_table(CASES / "model_cell_table.txt", CELL_COLUMNS)
    column = model.load_table(CASES / "model_column_table.txt", COLUMN_COLUMNS)
    supply, trip, current, leak, keeper = model.cell_tables(cell, column)
    assert supply.tolist() == [0.6, 0.8, 1.0]
    assert trip == pytest.approx([0.15, 0.2, 0.25])
    # 20 to 40 uA over 0.25 to 0.5 V, then 40 to 60 uA up to 1.0 V
    assert current[-1] == pytest.approx((30e-6 * 0.25 + 50e-6 * 0.5) / 0.75, rel=1e-9)
    assert leak[-1] == pytest.approx(3e-7 - 2e-7 * 0.625, rel=1e-9)
    assert keeper[-1] == pytest.approx(2e-7 - 2e-7 * 0.625, rel=1e-9)


def test_ramp_capacitance_known_answer():
    column = model.load_table(CASES / "model_column_table.txt", COLUMN_COLUMNS)
    time = np.linspace(0, 2e-9, 401)
    line = 1.0 - time / 2e-9
    dc = np.interp(line, [0.0, 0.5, 1.0], [5e-7, 3e-7, 1e-7])
    ramp = {"time": time, "line": line, "total": 30e-15 * 0.5e9 + dc}
    assert model.ramp_capacitance(ramp, column, 1.0, 0.25) == pytest.approx(30e-15, rel=1e-6)


def test_mismatch_tables_known_spread():
    supply = np.array([0.6, 0.8, 1.0])
    offsets = np.array([-1.0, 1.0, -1.0, 1.0, 0.0, 0.0, -1.0, 1.0])
    cells = {"supply": supply}
    for index, offset in enumerate(offsets):
        cells[f"cell{index}"] = 1e-5 * (1 + 0.02 * offset) * np.ones(3)
    node = np.linspace(1.0, 0.0, 101)
    trips = {"supply": np.repeat([1.0, 0.8, 0.6], 101), "node": np.tile(node, 3)}
    for index, offset in enumerate(offsets):
        parts = []
        for supply_value, trip in ((1.0, 0.5), (0.8, 0.4), (0.6, 0.3)):
            level = trip + 0.01 * offset
            parts.append(supply_value * np.clip((level - node) / 0.02 + 0.5, 0.0, 1.0))
        trips[f"out{index}"] = np.concatenate(parts)
    relative, trip_sigma = model.mismatch_tables(cells, trips, supply)
    spread = np.std(offsets, ddof=1)
    assert relative == pytest.approx(0.02 * spread * np.ones(3), rel=1e-9)
    assert trip_sigma == pytest.approx(0.01 * spread * np.ones(3), rel=1e-6)


def test_periphery_delays_take_the_latest_q_in_either_order():
    first = model.periphery_delays(PERIPHERY)
    swapped = dict(PERIPHERY, t_q0=PERIPHERY["t_q3"], t_q3=PERIPHERY["t_q0"])
    assert first["latch"] == pytest.approx(0.4e-9, rel=1e-9)
    assert model.periphery_delays(swapped)["latch"] == pytest.approx(0.4e-9, rel=1e-9)
    assert first["periphery"] == pytest.approx(1.2e-9, rel=1e-9)
    assert first["replica"] == pytest.approx(0.3e-9, rel=1e-9)


def test_measures_from_a_log():
    values = model.measures((CASES / "model_periphery.log").read_text(),
                            decks.PERIPHERY_NAMES + decks.WAKE_NAMES)
    assert values["t_capture"] == pytest.approx(62.1e-9)
    assert model.periphery_delays(values)["latch"] == pytest.approx(0.4e-9, rel=1e-6)


@pytest.mark.parametrize("case", ["model_periphery_missing.log", "model_periphery_failed.log"])
def test_measures_missing_or_failed(case):
    with pytest.raises(model.ModelError):
        model.measures((CASES / case).read_text(), decks.PERIPHERY_NAMES)


def test_measures_twice_fails():
    text = (CASES / "model_periphery.log").read_text()
    with pytest.raises(model.ModelError):
        model.measures(text + text, decks.PERIPHERY_NAMES)


@pytest.mark.parametrize("case", ["model_table_garbled.txt", "model_table_short_row.txt",
                                  "model_table_nan.txt", "model_no_such_table.txt"])
def test_table_garbled_or_missing(case):
    with pytest.raises(model.ModelError):
        model.load_table(CASES / case, CELL_COLUMNS)


def test_table_missing_column():
    with pytest.raises(model.ModelError):
        model.load_table(CASES / "model_cell_table.txt", CELL_COLUMNS + ["keeper"])


def test_net_capacitance_from_the_netlist():
    text = (CASES / "model_netlist.spice").read_text()
    assert model.net_capacitance(text, "clads_array", "BL1") == pytest.approx(3.75e-15)
    assert model.net_capacitance(text, "clads_wires", "REPLICA_BL") == pytest.approx(48e-15)
    with pytest.raises(model.ModelError):
        model.net_capacitance(text, "clads_array", "BL7")
    with pytest.raises(model.ModelError):
        model.net_capacitance(text, "clads_sense", "SN0")


def test_spice_numbers():
    assert model.spice_number("250a") == pytest.approx(2.5e-16)
    assert model.spice_number("1.5f") == pytest.approx(1.5e-15)
    assert model.spice_number("2meg") == pytest.approx(2e6)
    with pytest.raises(model.ModelError):
        model.spice_number("f1")


# DECKS

def test_mismatch_header():
    header = (".lib /kit/cornerMOSlv.lib mos_ss\n.lib /kit/cornerMOShv.lib mos_ss\n"
              ".option seed=1 \n.temp 125\n")
    text = decks.mismatch_header(header, "ss", 11)
    assert ".lib /kit/cornerMOSlv.lib mos_ss_mismatch\n" in text
    assert ".lib /kit/cornerMOShv.lib mos_ss\n" in text
    assert ".option seed=11\n" in text and "seed=1 " not in text
    with pytest.raises(ValueError):
        decks.mismatch_header(header, "ff", 11)


def test_bit_error_outside_the_block_runs_fails():
    with pytest.raises(model.RangeError):
        model.bit_error(flat_corner(), 1.6)


def test_bit_error_certain_when_the_cell_loses():
    corner = flat_corner(keeper=np.full(4, 70e-6))
    assert model.bit_error(corner, 1.2) == 1.0


def test_vmin_stops_at_the_lowest_supply_covered(monkeypatch):
    corner = flat_corner(floor=0.7)
    monkeypatch.setattr(model, "bit_error", lambda corner, supply: 1e-9)
    assert model.vmin(corner) == pytest.approx(0.7)
