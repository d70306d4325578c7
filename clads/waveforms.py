import argparse
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from clads.storage import CheckError, read_raw  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/clads.toml"
RUNS = Path("build/waveforms")
SIZE_LIMIT = 100_000  # bytes a PNG may take in doc/

# PLOTS
# Each panel is a list of (label, raw file vector). Only nodes that the bench saves can be drawn.
# The wake bench writes no raw file, so the wake is drawn from the retention bench. It releases
# SLEEP 0.3 ns before a falling edge as the wake bench does, and saves VDDP and VOK.
PLOTS = [
    {
        "name": "read_waveform",
        "bench": "read",
        "corner": "ss",
        "at": "temp=-40",
        "out": "read_ss",
        "title": "Read at ss, 1.08 V, -40 C, read bench on the extracted array "
                 "(clads/waveforms.py)\n"
                 "word 47 (1111) after word 0 (0000), then word 63 (0000), all four Q alike",
        "window_ns": (55.0, 90.0),
        "panels": [
            [("CLK", "v(clk)")],
            [("WL15", "v(xmacro.xcore.wl15)"), ("VVSS15", "v(xmacro.xcore.vvss15)")],
            [("BL15", "v(xmacro.xcore.bl15)"), ("SN3", "v(xmacro.xcore.sn3)"),
             ("replica BL", "v(xmacro.xcore.replica_bl)")],
            [("CAPTURE_N", "v(xmacro.xcore.capture_n)")],
            [("Q0", "v(q0)"), ("Q1", "v(q1)"), ("Q2", "v(q2)"), ("Q3", "v(q3)")],
            [("I(VDD)", "i(vdd)")],
        ],
        "figure": "access_ns",
    },
    {
        "name": "wake_waveform",
        "bench": "retention",
        "corner": "ss",
        "at": None,
        "out": "retention_ss",
        "title": "Wake at ss, 1.08 V, -40 C, retention bench on the extracted array "
                 "(clads/waveforms.py)\n"
                 "SLEEP released 0.3 ns before the falling edge, write at 100 ns, read at 110 ns",
        "window_ns": (90.0, 118.0),
        "panels": [
            [("SLEEP", "v(sleep)"), ("CLK", "v(clk)")],
            [("VDDP", "v(xmacro.xcore.vddp)"), ("VOK", "v(xmacro.vok)")],
            [("READY", "v(ready)")],
            [("Q0", "v(q0)"), ("Q1", "v(q1)"), ("Q2", "v(q2)"), ("Q3", "v(q3)")],
        ],
        "figure": None,
    },
]


# RUNS

def simulate(plot):
    command = ["signoff", "sim", CONFIG, plot["bench"], "--corner", plot["corner"], "-j", "1",
               "--out", str(RUNS / plot["out"])]
    if plot["at"]:
        command += ["--at", plot["at"]]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT)
    if result.returncode != 0:
        raise CheckError(f"{' '.join(command)} exited with {result.returncode}")


def run_folder(plot):
    bench = plot["bench"]
    logs = (ROOT / RUNS / plot["out"]).glob(f"spec/{bench}/*/run.log")
    folders = sorted(log.parent for log in logs)
    if len(folders) != 1:
        raise CheckError(f"expected one {bench} run under {RUNS / plot['out']}, "
                         f"found {len(folders)}")
    return folders[0]


def printed_figure(folder, name):
    """A figure as the bench printed it, 'name = value', from its run log."""
    for line in (folder / "run.log").read_text(errors="replace").splitlines():
        key, equals, rest = line.partition("=")
        if equals and key.strip() == name:
            try:
                return float(rest.split()[0])
            except (IndexError, ValueError) as error:
                raise CheckError(f"{folder}/run.log: garbled {name} line {line!r}") from error
    raise CheckError(f"{folder}/run.log prints no {name}")


# DRAWING

def draw(plot):
    folder = run_folder(plot)
    raw = folder / f"{plot['bench']}.raw"
    waves = read_raw(raw)
    time_ns = waves["time"] * 1e9
    start, stop = plot["window_ns"]
    if start < time_ns[0] or stop > time_ns[-1]:
        raise CheckError(f"{plot['name']}: {start} to {stop} ns lies outside the simulated time")
    inside = (time_ns >= start) & (time_ns <= stop)

    title = plot["title"]
    if plot["figure"]:
        value = printed_figure(folder, plot["figure"])
        title += f", {plot['bench']}.{plot['figure']} = {value:.2f}"

    count = len(plot["panels"])
    figure, axes = plt.subplots(count, 1, sharex=True, figsize=(7.0, 1.15 * count + 1.0))
    for axis, panel in zip(axes, plot["panels"]):
        for label, vector in panel:
            if vector not in waves:
                raise CheckError(f"{raw}: no {vector}")
            values = waves[vector][inside]
            if vector.startswith("i("):
                values = -1e3 * values  # current into the macro, in mA
            axis.plot(time_ns[inside], values, linewidth=0.9, label=label)
        axis.set_ylabel("mA" if panel[0][1].startswith("i(") else "V", fontsize=7)
        axis.legend(loc="center left", bbox_to_anchor=(1.0, 0.5), fontsize=7, frameon=False)
        axis.tick_params(labelsize=7)
        axis.grid(linewidth=0.3)
    axes[0].set_title(title, fontsize=7.5)
    axes[-1].set_xlabel("time (ns)", fontsize=8)
    axes[-1].set_xlim(start, stop)
    figure.tight_layout()

    target = ROOT / "doc" / f"{plot['name']}.png"
    stamp = {"Comment": f"Generated by clads/waveforms.py from {raw.relative_to(ROOT)}"}
    figure.savefig(target, dpi=100, metadata=stamp)
    plt.close(figure)
    size = target.stat().st_size
    if size > SIZE_LIMIT:
        raise CheckError(f"{target} takes {size} bytes, over {SIZE_LIMIT}")
    print(f"wrote {target.relative_to(ROOT)} ({size} bytes) from {folder.relative_to(ROOT)}")


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m clads.waveforms")
    parser.add_argument("--plot-only", action="store_true",
                        help="draw from the runs already in build/waveforms")
    arguments = parser.parse_args(argv)
    try:
        for plot in PLOTS:
            if not arguments.plot_only:
                simulate(plot)
            draw(plot)
    except CheckError as error:
        print(f"waveforms: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
