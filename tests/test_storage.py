import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from clads import storage
from clads.storage import CheckError

CASES = Path(__file__).parent / "cases"
VDD = 1.2


def plan_1x4(writes=(), reads=(), initial=(1, 0, 1, 0), marker=None):
    return {"period_ns": 10.0, "rows": 1, "columns": 4, "bits": 1, "inverted_by": marker,
            "initial": [list(initial)], "writes": list(writes), "reads": list(reads)}


def flat_waves(plan, time_ns=np.linspace(0, 60, 601)):
    waves = {"time": time_ns * 1e-9, "v(vdd)": np.full(time_ns.size, VDD)}
    for column, value in enumerate(plan["initial"][0]):
        waves[f"v(xcore.xarray.xr0c{column}.q)"] = np.full(time_ns.size, VDD * value)
        waves[f"v(xcore.xarray.xr0c{column}.qb)"] = np.full(time_ns.size, VDD * (1 - value))
    for bit in range(4):
        waves[f"v(q{bit})"] = np.zeros(time_ns.size)
    return waves


def dip(waves, column, which, depth, at_ns):
    time_ns = waves["time"] * 1e9
    wave = waves[f"v(xcore.xarray.xr0c{column}.{which})"]
    index = np.argmin(np.abs(time_ns - at_ns))
    wave[index] += depth * VDD


def test_known_dip_is_its_share_of_vdd():
    plan = plan_1x4()
    waves = flat_waves(plan)
    dip(waves, 2, "q", -0.10, 15)
    assert storage.excursion_pct(waves, plan) == pytest.approx(10.0, abs=0.01)


def test_rise_of_a_held_zero_counts_on_qb_too():
    plan = plan_1x4()
    waves = flat_waves(plan)
    dip(waves, 0, "qb", 0.04, 33)
    assert storage.excursion_pct(waves, plan) == pytest.approx(4.0, abs=0.01)


@pytest.mark.parametrize("first, second", [(0.03, 0.07), (0.07, 0.03)])
def test_worst_cell_wins_in_either_order(first, second):
    plan = plan_1x4()
    waves = flat_waves(plan)
    dip(waves, 0, "q", -first, 12)
    dip(waves, 2, "q", -second, 44)
    assert storage.excursion_pct(waves, plan) == pytest.approx(7.0, abs=0.01)


def test_own_write_is_left_out_but_the_new_rail_is_held():
    write = {"start_ns": 10.0, "end_ns": 20.0, "row": 0, "column": 1, "data": [1]}
    plan = plan_1x4(writes=[write])
    waves = flat_waves(plan)
    time_ns = waves["time"] * 1e9
    q = waves["v(xcore.xarray.xr0c1.q)"]
    qb = waves["v(xcore.xarray.xr0c1.qb)"]
    q[time_ns >= 12] = VDD
    qb[time_ns >= 12] = 0.0
    assert storage.excursion_pct(waves, plan) == pytest.approx(0.0, abs=1e-9)
    dip(waves, 1, "q", -0.05, 25)
    assert storage.excursion_pct(waves, plan) == pytest.approx(5.0, abs=0.01)


def test_a_cell_left_on_its_old_rail_after_its_write_is_an_error():
    write = {"start_ns": 10.0, "end_ns": 20.0, "row": 0, "column": 1, "data": [1]}
    plan = plan_1x4(writes=[write])
    waves = flat_waves(plan)
    assert storage.storage_errors(waves, plan) == 1
    assert storage.excursion_pct(waves, plan) == pytest.approx(100.0, abs=0.01)


def test_pins_are_compared_with_the_stored_word():
    plan = {"period_ns": 10.0, "rows": 1, "columns": 4, "bits": 4, "inverted_by": None,
            "initial": [[1, 0, 1, 1]], "writes": [],
            "reads": [{"sample_ns": 19.0, "row": 0, "column": 0},
                      {"sample_ns": 29.0, "row": 0, "column": 0}]}
    # bit b of column select 0 sits in physical column 4b, so only bit 0 is in this 1 x 4 array
    plan["initial"] = [[1] * 16]
    plan["columns"] = 16
    waves = flat_waves(plan_1x4(initial=(1, 1, 1, 1)))
    time_ns = waves["time"] * 1e9
    for bit in range(4):
        waves[f"v(q{bit})"] = np.full(time_ns.size, VDD)
    waves["v(q2)"][time_ns > 25] = 0.0
    errors, total = storage.pin_errors(waves, plan)
    assert (errors, total) == (1, 8)


def test_pattern_marker_inverts_the_plan():
    plan = plan_1x4(marker="pattern_marker")
    waves = flat_waves(storage.invert_plan(plan))
    waves["v(pattern_marker)"] = np.ones(waves["time"].size)
    assert storage.excursion_pct(waves, storage.resolve(plan, waves)) == pytest.approx(0.0)
    waves["v(pattern_marker)"] = np.zeros(waves["time"].size)
    assert storage.excursion_pct(waves, storage.resolve(plan, waves)) == pytest.approx(100.0)
    waves["v(pattern_marker)"] = np.full(waves["time"].size, 0.5)
    with pytest.raises(CheckError):
        storage.resolve(plan, waves)


def test_missing_node_fails():
    plan = plan_1x4()
    waves = flat_waves(plan)
    del waves["v(xcore.xarray.xr0c3.qb)"]
    with pytest.raises(CheckError):
        storage.excursion_pct(waves, plan)


@pytest.fixture(scope="module")
def rc_raw(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is needed to make the raw-file case")
    folder = tmp_path_factory.mktemp("rc")
    shutil.copy(CASES / "rc_step.sp", folder)
    subprocess.run(["ngspice", "-b", "rc_step.sp"], cwd=folder, check=True,
                   capture_output=True, timeout=120)
    return folder / "rc_step.raw"


def test_raw_reader_gives_the_rc_charge_curve(rc_raw):
    waves = storage.read_raw(rc_raw)
    assert set(waves) == {"time", "v(vdd)", "v(b)"}
    assert storage.value_at(waves, "b", 1.0) == pytest.approx(1 - np.exp(-1), abs=0.005)
    assert storage.value_at(waves, "b", 0.5) == pytest.approx(1 - np.exp(-0.5), abs=0.005)
    assert storage.supply(waves) == pytest.approx(1.2)


def test_truncated_raw_fails(rc_raw, tmp_path):
    broken = tmp_path / "broken.raw"
    broken.write_bytes(rc_raw.read_bytes()[:-100])
    with pytest.raises(CheckError):
        storage.read_raw(broken)


def test_garbled_header_fails(rc_raw, tmp_path):
    broken = tmp_path / "garbled.raw"
    broken.write_bytes(rc_raw.read_bytes().replace(b"No. Points", b"No. Pints", 1))
    with pytest.raises(CheckError):
        storage.read_raw(broken)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(CheckError):
        storage.read_raw(tmp_path / "none.raw")


def test_sample_outside_the_run_fails(rc_raw):
    waves = storage.read_raw(rc_raw)
    with pytest.raises(CheckError):
        storage.value_at(waves, "b", 9.0)


# GLITCHES

def read_plan():
    # Column 0 holds 1 and column 1 holds 0: reads at 10 ns and 30 ns, then 1 again at 50 ns
    reads = [{"edge_ns": 10.0, "sample_ns": 19.0, "row": 0, "column": 0},
             {"edge_ns": 30.0, "sample_ns": 39.0, "row": 0, "column": 1},
             {"edge_ns": 50.0, "sample_ns": 59.0, "row": 0, "column": 0}]
    return plan_1x4(reads=reads)


def pin_wave(waves, steps):
    """q0 from (time_ns, level 0/1) steps, each a 0.1 ns ramp."""
    time_ns = waves["time"] * 1e9
    wave = np.zeros(time_ns.size)
    for at_ns, value in steps:
        wave = np.where(time_ns >= at_ns, VDD * value, wave)
    waves["v(q0)"] = wave
    return waves


def fine_waves(plan):
    return flat_waves(plan, np.linspace(0, 60, 6001))


def test_clean_reads_have_no_glitch():
    plan = read_plan()
    waves = pin_wave(fine_waves(plan), [(12.0, 1), (32.0, 0), (52.0, 1)])
    assert storage.glitches(waves, plan) == 0


def test_pulse_inside_a_read_counts_once():
    plan = read_plan()
    waves = pin_wave(fine_waves(plan), [(12.0, 1), (20.0, 0), (21.0, 1), (32.0, 0), (52.0, 1)])
    assert storage.glitches(waves, plan) == 1


def test_precharge_pulse_on_a_read_of_zero_after_zero():
    plan = read_plan()
    plan["reads"][2]["column"] = 1
    waves = pin_wave(fine_waves(plan), [(12.0, 1), (32.0, 0), (51.0, 1), (53.0, 0)])
    assert storage.glitches(waves, plan) == 1


def test_transition_the_wrong_way_is_a_glitch():
    plan = read_plan()
    waves = pin_wave(fine_waves(plan), [(0.0, 1), (12.0, 0), (32.0, 1), (52.0, 0)])
    assert storage.glitches(waves, plan) == 3


def test_changes_before_the_first_read_are_not_counted():
    plan = read_plan()
    waves = pin_wave(fine_waves(plan), [(2.0, 1), (4.0, 0), (12.0, 1), (32.0, 0), (52.0, 1)])
    assert storage.glitches(waves, plan) == 0


def test_missing_pin_fails_the_glitch_count():
    plan = read_plan()
    waves = fine_waves(plan)
    del waves["v(q0)"]
    with pytest.raises(CheckError):
        storage.glitches(waves, plan)


def test_cell_node_format_comes_from_the_plan():
    plan = plan_1x4()
    plan["cell_node"] = "xmacro.xcore.xarray.xr{row}c{column}_{node}"
    assert storage.cell_name(plan, 3, 5, "qb") == "xmacro.xcore.xarray.xr3c5_qb"


def test_extracted_storage_node_is_found_by_its_flat_name():
    plan = plan_1x4()
    waves = flat_waves(plan)
    for column in range(4):
        for which in ("q", "qb"):
            waves[f"v(xcore.xarray.xr0c{column}_{which})"] = waves.pop(
                f"v(xcore.xarray.xr0c{column}.{which})")
    waves["v(xcore.xarray.xr0c2_q)"][200] -= 0.05 * VDD
    assert storage.excursion_pct(waves, plan) == pytest.approx(5.0, abs=0.01)


def test_storage_node_missing_under_both_names_fails():
    plan = plan_1x4()
    waves = flat_waves(plan)
    del waves["v(xcore.xarray.xr0c3.qb)"]
    with pytest.raises(CheckError):
        storage.excursion_pct(waves, plan)
