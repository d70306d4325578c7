import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def load(path):
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_array_and_wires_match_their_generator():
    generator = load(ROOT / "spice" / "gen_array.py")
    assert (ROOT / "spice" / "clads_array.sp").read_text() == generator.array_netlist()
    assert (ROOT / "spice" / "clads_wires.sp").read_text() == generator.wires_netlist()


def test_array_wires_every_cell_once():
    generator = load(ROOT / "spice" / "gen_array.py")
    cells = [line for line in generator.array_netlist().splitlines() if line.startswith("Xr")]
    assert len(cells) == 256
    assert "Xr5c9 WL5 VVSS5 WWLA9 WWLB9 BL9 VDD VSS clads_cell" in cells


@pytest.mark.parametrize("bench", ["pattern", "pattern_sparse", "read", "read_split", "write",
                                   "column", "slowclk", "wake", "sleep", "retention"])
def test_decks_match_their_generator(bench):
    generator = load(ROOT / "tb" / "gen_decks.py")
    text, plan = generator.BENCHES[bench]()
    assert (ROOT / "tb" / f"{bench}.sp").read_text() == text
    schedule = ROOT / "tb" / f"{bench}.schedule.json"
    if plan is None:
        assert not schedule.exists()
    else:
        assert json.loads(schedule.read_text()) == plan


def test_pattern_writes_the_checkerboard_over_its_inverse():
    generator = load(ROOT / "tb" / "gen_decks.py")
    _, plan = generator.pattern_bench()
    assert len(plan["writes"]) == 64 and len(plan["reads"]) == 64
    final = [list(row) for row in plan["initial"]]
    for write in plan["writes"]:
        for bit, value in enumerate(write["data"]):
            final[write["row"]][4 * bit + write["column"]] = value
    for row in range(16):
        for column in range(16):
            assert final[row][column] == (row + column) % 2
            assert plan["initial"][row][column] != final[row][column]


def test_inputs_change_once_a_cycle_a_setup_ahead_of_the_edge():
    generator = load(ROOT / "tb" / "gen_decks.py")
    cycles = generator.reset_cycles() + [generator.Cycle("write", 5, (1, 0, 1, 0)),
                                         generator.Cycle("read", 6)]
    events = generator.waveforms(cycles, False)
    changes = set()
    for name in generator.INPUTS:
        changes |= {time for time, _ in events[name]}
    release = 10.0 + 5.0 - 0.3  # the latest legal release, a register setup before the edge
    assert changes == {0.0, 9.0, 19.0, 29.0, 39.0, release}
    assert events["wen"][3] == (29.0, "{vdd}") and events["ren"][4] == (39.0, "{vdd}")
    # word 5 is row 1, column select 1: A0 = 1, A1 = 0, A2 = 1
    assert [events[f"a{bit}"][3][1] for bit in range(6)] == ["{vdd}", "0", "{vdd}", "0", "0", "0"]


def test_read_bench_covers_every_data_history():
    generator = load(ROOT / "tb" / "gen_decks.py")
    _, plan = generator.read_bench()
    state = plan["initial"]
    words = [[state[read["row"]][4 * bit + read["column"]] for bit in range(4)]
             for read in plan["reads"]]
    histories = {(before[bit], after[bit]) for before, after in zip(words, words[1:])
                 for bit in range(4)}
    assert histories == {(0, 0), (0, 1), (1, 0), (1, 1)}
    timed = [read for read in plan["reads"] if read["row"] != 0]
    assert all(read["row"] in (15, 11) and read["column"] == 3 for read in timed)


def test_read_energy_alternates_between_two_all_zero_rows():
    generator = load(ROOT / "tb" / "gen_decks.py")
    cycles, state, _, (begin, end) = generator.read_cycles()
    times, _ = generator.starts(cycles)
    words = [cycle.word for cycle, start in zip(cycles, times) if begin <= start < end]
    assert words == [63, 0, 63, 0]
    assert all(cycle.op == "read" for cycle, start in zip(cycles, times) if begin <= start < end)
    assert state[0] == [0] * 16 and state[15] == [0] * 16
    # every address bit toggles from one read to the next, the first one included
    previous = [cycle.word for cycle, start in zip(cycles, times) if start < begin][-1]
    assert previous ^ words[0] == 63


def test_split_deck_taps_every_block_once():
    generator = load(ROOT / "tb" / "gen_decks.py")
    text, plan = generator.read_split_bench()
    assert plan is None
    for block in generator.SPLIT_BLOCKS:
        assert text.count(f".meas tran {block}_pj ") == 1
    assert "vdd_seq VSS clads_seq" in text and "Vtap_seq VDD vdd_seq 0" in text
    instances = [line for line in text.splitlines() if line.startswith(("+", "X"))]
    for line in instances:
        if line.rstrip().endswith(("clads_rows", "clads_columns", "clads_sense", "clads_timing")):
            assert " VDD " not in line and " VDDP " not in line
    assert ".meas tran sum_pj param='seq_pj+rows_pj+columns_pj+sense_pj+timing_pj+power_pj+array_pj'" in text


def test_slice_matches_its_generator():
    generator = load(ROOT / "tb" / "gen_slice.py")
    assert (ROOT / "tb" / "slice.sp").read_text() == generator.deck()
