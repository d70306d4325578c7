import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from clads import margins

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent

# Squares worked out by hand on the piecewise linear cases
OPEN_GAP = 0.5                  # flat gap between the diagonal crossings 1/11 and 6.5/11
NARROW_GAP = 3.5 / 11           # at the old-state end, c = -0.3
STUCK_LOBE = -3.89 / 11         # lobe left by a write VTC that still trips at 0.4
HOLD_SMALL_LOBE = 0.31 - 0.02 * 0.82 / 1.02   # trip points 0.3 and 0.5, upper-left lobe


def curve(name, swept, monitored):
    return margins.load_vtc(CASES / name, swept, monitored)


def relabelled(name):
    """Case text with q and qb exchanged, the mirror image of the cell."""
    lines = (CASES / name).read_text().splitlines()
    names = {"q": "qb", "qb": "q"}
    header = " ".join(names.get(word, word) for word in lines[0].split())
    return "\n".join([header] + lines[1:]) + "\n"


def make_run(folder, write1, write0, read="margins_write_read.txt", mirrored_hold=False):
    files = {
        "vtc_write1_write.txt": (CASES / write1).read_text(),
        "vtc_write1_read.txt": (CASES / read).read_text(),
        "vtc_write0_write.txt": relabelled(write0),
        "vtc_write0_read.txt": relabelled("margins_write_read.txt"),
    }
    if mirrored_hold:
        files["vtc_hold_q.txt"] = relabelled("margins_hold_qb.txt")
        files["vtc_hold_qb.txt"] = relabelled("margins_hold_q.txt")
    else:
        files["vtc_hold_q.txt"] = (CASES / "margins_hold_q.txt").read_text()
        files["vtc_hold_qb.txt"] = (CASES / "margins_hold_qb.txt").read_text()
    for name, text in files.items():
        (folder / name).write_text(text)
    return folder


def run_command(folder):
    return subprocess.run([sys.executable, "-m", "clads.margins", str(folder)],
                          cwd=ROOT, capture_output=True, text=True)


# WRITE MARGIN

def test_write_margin_open_gap():
    write = curve("margins_write_open_write.txt", "q", "qb")
    qb, q = curve("margins_write_read.txt", "qb", "q")
    assert margins.write_margin(write, (q, qb)) == pytest.approx(OPEN_GAP, abs=1e-9)


def test_write_margin_narrowest_square():
    write = curve("margins_write_narrow_write.txt", "q", "qb")
    qb, q = curve("margins_write_read.txt", "qb", "q")
    assert margins.write_margin(write, (q, qb)) == pytest.approx(NARROW_GAP, abs=1e-9)


def test_failed_write_is_negative():
    write = curve("margins_write_stuck_write.txt", "q", "qb")
    qb, q = curve("margins_write_read.txt", "qb", "q")
    assert margins.write_margin(write, (q, qb)) == pytest.approx(STUCK_LOBE, abs=1e-9)


def test_flat_write_curve_gives_read_diagonal_crossing():
    # The read curve falls from 1.2 V to 0 between 0.4 and 0.7 V, so it meets x = y at 0.56 V.
    x_write = np.linspace(0.0, 1.2, 25)
    y_write = np.full_like(x_write, 3e-9)
    y_read = np.array([0.0, 0.4, 0.7, 1.2])
    x_read = np.array([1.2, 1.2, 0.0, 0.0])
    margin = margins.write_margin((x_write, y_write), (x_read, y_read))
    assert margin == pytest.approx(0.56, abs=1e-6)


def test_write_margin_swapped_axes_differ():
    write = curve("margins_write_narrow_write.txt", "q", "qb")
    qb, q = curve("margins_write_read.txt", "qb", "q")
    swapped = margins.write_margin(write[::-1], (qb, q))
    assert swapped != pytest.approx(NARROW_GAP, abs=0.02)


# HOLD MARGIN

def test_hold_margin_takes_smaller_lobe_in_both_orders():
    q_first, qb_first = curve("margins_hold_q.txt", "q", "qb")
    qb_second, q_second = curve("margins_hold_qb.txt", "qb", "q")
    forward = margins.hold_margin((q_first, qb_first), (q_second, qb_second))
    mirrored = margins.hold_margin((qb_second, q_second), (qb_first, q_first))
    assert forward == pytest.approx(HOLD_SMALL_LOBE, abs=1e-9)
    assert mirrored == pytest.approx(HOLD_SMALL_LOBE, abs=1e-9)


def test_hold_margin_single_lobe_is_negative():
    q_first, qb_first = curve("margins_hold_q.txt", "q", "qb")
    qb_second, q_second = curve("margins_write_read.txt", "qb", "q")
    q_stuck, qb_stuck = curve("margins_write_open_write.txt", "q", "qb")
    assert margins.hold_margin((q_stuck, qb_stuck), (q_second, qb_second)) < 0
    assert margins.hold_margin((q_first, qb_first), (q_second, qb_second)) > 0


# RUN FOLDER

@pytest.mark.parametrize("write1, write0", [
    ("margins_write_open_write.txt", "margins_write_narrow_write.txt"),
    ("margins_write_narrow_write.txt", "margins_write_open_write.txt"),
])
def test_cell_takes_worse_polarity_in_either_order(tmp_path, write1, write0):
    result = margins.cell_margins(make_run(tmp_path, write1, write0))
    assert result["margin"] == pytest.approx(NARROW_GAP, abs=1e-9)
    assert max(result["write1"], result["write0"]) == pytest.approx(OPEN_GAP, abs=1e-9)
    assert result["hold"] == pytest.approx(HOLD_SMALL_LOBE, abs=1e-9)


def test_cell_hold_mirrored(tmp_path):
    folder = make_run(tmp_path, "margins_write_open_write.txt", "margins_write_open_write.txt",
                      mirrored_hold=True)
    assert margins.cell_margins(folder)["hold"] == pytest.approx(HOLD_SMALL_LOBE, abs=1e-9)


def test_command_line_prints_figures(tmp_path):
    folder = make_run(tmp_path, "margins_write_stuck_write.txt", "margins_write_open_write.txt")
    run = run_command(folder)
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(figures["margin_mv"]) == pytest.approx(STUCK_LOBE * 1e3, abs=0.01)
    assert float(figures["write0_mv"]) == pytest.approx(OPEN_GAP * 1e3, abs=0.01)
    assert float(figures["hold_mv"]) == pytest.approx(HOLD_SMALL_LOBE * 1e3, abs=0.01)


# GARBLED INPUT

@pytest.mark.parametrize("case", [
    "margins_garbled_nan.txt",
    "margins_garbled_column.txt",
    "margins_garbled_unsorted.txt",
    "margins_garbled_text.txt",
    "margins_garbled_short_row.txt",
    "margins_garbled_truncated.txt",
    "margins_garbled_stale.txt",
])
def test_garbled_sweep_fails(tmp_path, case):
    folder = make_run(tmp_path, "margins_write_open_write.txt", "margins_write_open_write.txt",
                      read=case)
    with pytest.raises(margins.MarginError):
        margins.cell_margins(folder)
    run = run_command(folder)
    assert run.returncode != 0
    assert "margin_mv" not in run.stdout


def test_missing_file_fails(tmp_path):
    folder = make_run(tmp_path, "margins_write_open_write.txt", "margins_write_open_write.txt")
    (folder / "vtc_hold_qb.txt").unlink()
    with pytest.raises(margins.MarginError):
        margins.cell_margins(folder)
    assert run_command(folder).returncode != 0


def test_empty_folder_fails(tmp_path):
    assert run_command(tmp_path).returncode != 0
