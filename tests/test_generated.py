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


@pytest.mark.parametrize("bench", ["pattern", "read", "write", "column", "wake", "sleep",
                                   "retention"])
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


def test_refresh_precedes_every_write_and_never_meets_it():
    generator = load(ROOT / "tb" / "gen_decks.py")
    cycles = [generator.Cycle("idle"), generator.Cycle("write", 5, (1, 0, 1, 0)),
              generator.Cycle("read", 5), generator.Cycle("write", 6, (0, 0, 0, 0))]
    events = generator.waveforms(cycles, False)
    ref = [time for time, value in events["ref"] if value != "0"]
    assert ref == [5.6, 25.6]
    write = [time for time, value in events["wr_en"] if value != "0"]
    assert write == [10.1, 30.1]
