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
    mixed_rows = [generator.split_word(word)[0] for word in generator.MIXED_READ_WORDS]
    timed = [read for read in plan["reads"] if read["row"] not in [0] + mixed_rows]
    assert all(read["row"] in (15, 11) and read["column"] == 3 for read in timed)


def read_window(generator, name):
    cycles, state, _, windows = generator.read_cycles()
    begin, end = windows[name]
    # each window opens and closes at an input change, one setup time before an edge
    assert begin % 10 == 9 and end % 10 == 9
    times, _ = generator.starts(cycles)
    inside = [cycle for cycle, start in zip(cycles, times) if begin <= start - 1 < end]
    before = [cycle for cycle, start in zip(cycles, times) if start - 1 < begin]
    return inside, before, state


def test_read_energy_alternates_between_two_all_zero_rows():
    generator = load(ROOT / "tb" / "gen_decks.py")
    inside, before, state = read_window(generator, "static")
    assert [cycle.word for cycle in inside] == [63, 0]
    assert all(cycle.op == "read" for cycle in inside)
    assert state[0] == [0] * 16 and state[15] == [0] * 16
    assert not any(cycle.op == "write" for cycle in before)
    # every address bit toggles from one read to the next, the first one included
    assert before[-1].word ^ inside[0].word == 63


def test_read_energy_moves_every_q_pin_in_its_second_window():
    generator = load(ROOT / "tb" / "gen_decks.py")
    inside, before, state = read_window(generator, "moving")
    assert [cycle.word for cycle in inside] == [63, 0]
    assert all(cycle.op == "read" for cycle in inside)
    writes = [cycle for cycle in before if cycle.op == "write"]
    assert [(cycle.word, cycle.data) for cycle in writes] == [(63, (1, 1, 1, 1))]
    # rows 0 and 15 start all 0, so after the write row 15 holds 0 but for word 63
    assert state[0] == [0] * 16 and state[15] == [0] * 16
    # the read before the window returned 0000 and the window's words alternate 1111 and 0000
    assert before[-1].op == "read" and before[-1].word == 0
    assert before[-1].word ^ inside[0].word == 63


def test_read_energy_figure_is_the_larger_window():
    generator = load(ROOT / "tb" / "gen_decks.py")
    text, _ = generator.read_bench()
    assert (".meas tran energy_pj param='max(max(energy_static_pj,energy_moving_pj),"
            "energy_mixed_pj)'") in text
    assert ".meas tran energy_mixed_pj param='-1e12*(mixed_charge-writes_charge)*vdd/2'" in text
    cycles, _, _, windows = generator.read_cycles()
    for name, (begin, end) in windows.items():
        assert f".meas tran {name}_charge integ i(VDD) from={begin:.1f}n to={end:.1f}n" in text
    assert windows["static"][1] <= windows["moving"][0] <= windows["writes"][0]
    assert windows["writes"][1] <= windows["mixed"][0]


def test_mixed_energy_adds_reads_to_the_same_writes():
    generator = load(ROOT / "tb" / "gen_decks.py")
    writes, before_writes, state = read_window(generator, "writes")
    mixed, before_mixed, _ = read_window(generator, "mixed")
    # the same two writes, each window after a cycle of its own kind
    assert [(cycle.op, cycle.word, cycle.data) for cycle in writes] == [
        ("write", 21, (1, 1, 1, 1)), ("write", 41, (1, 1, 1, 1))]
    assert [(cycle.op, cycle.word, cycle.data) for cycle in mixed if cycle.op == "write"] == [
        (cycle.op, cycle.word, cycle.data) for cycle in writes]
    assert [cycle.op for cycle in mixed] == ["write", "read"] * 2
    assert before_writes[-1].op == "write" and before_mixed[-1].op == "read"
    # both words hold 0000 when each window starts
    for before in (before_writes, before_mixed):
        for word in generator.WRITE_WORDS:
            data = [cycle.data for cycle in before if cycle.op == "write" and cycle.word == word]
            assert (data or [generator.word_data(state, word)])[-1] == (0, 0, 0, 0)
    # written rows hold 1 outside the written word, read rows are all 0 in other groups
    for word in generator.WRITE_WORDS:
        row, column = generator.split_word(word)
        assert all(state[row][p] == 1 for p in range(16) if p % 4 != column)
    for cycle in mixed:
        if cycle.op == "read":
            row, column = generator.split_word(cycle.word)
            assert state[row] == [0] * 16 and column != generator.split_word(21)[1]
    assert len({generator.split_word(c.word)[1] for c in mixed if c.op == "read"}) == 2


def test_split_deck_taps_every_block_once():
    generator = load(ROOT / "tb" / "gen_decks.py")
    text, plan = generator.read_split_bench()
    assert plan is None
    for block in generator.SPLIT_BLOCKS:
        assert text.count(f".meas tran {block}_pj ") == 1
        assert text.count(f".meas tran {block}_moving_pj ") == 1
        assert text.count(f".meas tran {block}_mixed_pj ") == 1
    assert "(q_vtap_seq_mixed-q_vtap_seq_writes)" in text
    assert "vdd_seq VSS clads_seq" in text and "Vtap_seq VDD vdd_seq 0" in text
    instances = [line for line in text.splitlines() if line.startswith(("+", "X"))]
    for line in instances:
        if line.rstrip().endswith(("clads_rows", "clads_columns", "clads_sense", "clads_timing")):
            assert " VDD " not in line and " VDDP " not in line
    assert ".meas tran sum_pj param='seq_pj+rows_pj+columns_pj+sense_pj+timing_pj+power_pj+array_pj'" in text


def test_slice_matches_its_generator():
    generator = load(ROOT / "tb" / "gen_slice.py")
    assert (ROOT / "tb" / "slice.sp").read_text() == generator.deck()


def test_column_bench_reads_another_group_before_its_last_write():
    generator = load(ROOT / "tb" / "gen_decks.py")
    cycles, _ = generator.column_cycles(between=9)
    accesses = [cycle for cycle in cycles if cycle.op in ("read", "write")]
    ops = [(cycle.op, generator.split_word(cycle.word)[1], cycle.data) for cycle in accesses]
    # a write of 1 in column 0, a read through column select 1, then a write of 0 in column 0
    assert ops[2:5] == [("write", 0, (1, 1, 1, 1)), ("read", 1, None), ("write", 0, (0, 0, 0, 0))]
    # the slow-clock case keeps the writes back to back
    slow, _ = generator.column_cycles(high=1000.0, low=5.0, count=2)
    assert [cycle.op for cycle in slow if cycle.op != "sleep"] == ["idle", "write", "write", "read",
                                                                   "idle"]
