#!/usr/bin/env python3
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "tb" / "logic"
RTL = ROOT / "rtl" / "clads_seq.sv"
TIMEOUT_S = 600

RESULT = re.compile(r"^RESULT failures=(\d+)(?: unknowns=(\d+))?\s*$")
SWEEP = re.compile(r"^sweep: (\d+) cases,")


class BenchError(Exception):
    pass


def kit_models():
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    verilog = pdk / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    return [verilog / "sg13g2_udp.v", verilog / "sg13g2_stdcell.v"]


def parse_result(text, want_unknowns=False):
    """Return (failures, unknowns) from the single RESULT line of a simulation log."""
    found = [RESULT.match(line) for line in text.splitlines() if line.startswith("RESULT")]
    if len(found) != 1 or found[0] is None:
        raise BenchError(f"expected one well-formed RESULT line, found {len(found)}")
    failures, unknowns = found[0].group(1), found[0].group(2)
    if want_unknowns != (unknowns is not None):
        raise BenchError("RESULT line lacks or carries an unexpected unknowns count")
    return int(failures), int(unknowns) if unknowns is not None else 0


def parse_sweep(text):
    """Return the case count from the single summary line of the release sweep."""
    found = [SWEEP.match(line) for line in text.splitlines() if line.startswith("sweep:")]
    if len(found) != 1 or found[0] is None:
        raise BenchError(f"expected one well-formed sweep summary, found {len(found)}")
    cases = int(found[0].group(1))
    if cases == 0:
        raise BenchError("the release sweep ran no cases")
    return cases


def run(command, log):
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"time-out after {TIMEOUT_S} s: {' '.join(map(str, command))}") from error
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"exit {done.returncode}: {' '.join(map(str, command))}, see {log}")
    return done.stdout


def compile_bench(top, sources, work):
    for source in sources:
        if not source.is_file():
            raise BenchError(f"missing file {source}")
    image = work / f"{top}.vvp"
    run(["iverilog", "-g2012", "-s", top, "-o", str(image)] + [str(s) for s in sources],
        work / f"{top}.compile.log")
    return image


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="clads_logic_"))
    work.mkdir(parents=True, exist_ok=True)
    models = kit_models()
    try:
        sequencer = compile_bench(
            "clads_seq_tb",
            models + [RTL, BENCH / "clads_core_model.sv", BENCH / "clads_seq_tb.sv"], work)
        reset = compile_bench("clads_reset_tb", models + [RTL, BENCH / "clads_reset_tb.sv"], work)

        traffic_failures, _ = parse_result(
            run(["vvp", "-n", str(sequencer)], work / "traffic.log"))
        sweep_log = run(["vvp", "-n", str(sequencer), "+sweep"], work / "sweep.log")
        sweep_failures, _ = parse_result(sweep_log)
        parse_sweep(sweep_log)
        reset_failures, unknowns = parse_result(
            run(["vvp", "-n", str(reset)], work / "reset.log"), want_unknowns=True)
    except (BenchError, OSError) as error:
        print(f"logic bench did not run: {error}", file=sys.stderr)
        return 1

    print(f"traffic: {traffic_failures} failed checks")
    print(f"sweep: {sweep_failures} failed checks")
    for line in sweep_log.splitlines():
        if line.startswith("sweep:"):
            print(line)
    print(f"reset: {reset_failures} failed checks")
    print(f"failures = {traffic_failures + sweep_failures + reset_failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
