"""Efficiency bench: calibrate on the held rail, measure, then force each neighbouring code, in one run."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from outrect import measure  # noqa: E402

# One run holds the rail at its corner's value from the running state. The calibrated code's
# window follows the search, and each neighbour's window follows 1 us of settling after the bench
# switches the code pins to it (benches/efficiency.sp).
WINDOW_START = 8.0e-6
NEIGHBOUR_WINDOWS = {"low": (11.0e-6, "code_window_1"), "high": (14.0e-6, "code_window_2")}
CYCLES = 20
RESERVOIR = 4.7e-9
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small", re.M)


class BenchError(RuntimeError):
    pass


def write_deck(folder, name, template, extra_params=""):
    """A deck of the template behind signoff's header and cells, in its own run folder."""
    body = (ROOT / "benches" / template).read_text().replace("$ROOT", str(ROOT))
    title, *lines = body.rstrip().split("\n")
    if lines[-1].strip().lower() != ".end":
        raise BenchError(f"{template} does not close with .end")
    (folder / name).mkdir(exist_ok=True)
    deck = folder / name / "run.sp"
    deck.write_text("\n".join([title, f".include {os.environ['SIGNOFF_HEADER']}",
                               f".include {os.environ['SIGNOFF_NETLIST']}", *lines[:-1],
                               extra_params, ".end", ""]))
    return deck


def start(deck):
    return subprocess.Popen(["ngspice", "-b", str(deck)], cwd=deck.parent, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)


def finish(process, deck):
    """Wait for a run; its log, or an error when ngspice failed."""
    log = process.communicate()[0]
    (deck.parent / "run.log").write_text(log)
    if process.returncode != 0 or ERROR.search(log):
        raise BenchError(f"ngspice failed, see {deck.parent / 'run.log'}")
    return log


def figure(log, name):
    found = re.findall(rf"(?m)^{name} = (\S+)", log)
    if not found:
        raise BenchError(f"the run printed no {name}")
    return float(found[-1])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])

    deck = write_deck(folder, "run", "efficiency.sp")
    log = finish(start(deck), deck)
    amplitude = figure(log, "amp_v")
    code = int(figure(log, "code_final"))
    done_at = figure(log, "done_at")
    measure.check_done(done_at, WINDOW_START)
    waveform = deck.parent / "waveform.txt"
    eta, losses = measure.efficiency_from_file(waveform, WINDOW_START, CYCLES, RESERVOIR)

    neighbours = {}
    for side, (start_at, pins) in NEIGHBOUR_WINDOWS.items():
        other = int(figure(log, f"neighbour_{side}"))
        expected = other if other >= 0 else code
        if int(figure(log, pins)) != expected:
            raise BenchError(f"the code pins carried {int(figure(log, pins))} in the {side} window, "
                             f"not {expected}")
        if other >= 0:
            neighbours[other], _ = measure.efficiency_from_file(waveform, start_at, CYCLES, RESERVOIR)
    if not neighbours:
        raise BenchError("no neighbouring code was run")

    print(f"amp_v = {amplitude:.5f}")
    print(f"code_final = {code}")
    print(f"done_us = {done_at * 1e6:.3f}")
    print(f"efficiency_pct = {eta:.3f}")
    for other, value in neighbours.items():
        print(f"efficiency_code{other}_pct = {value:.3f}")
    print(f"neighbour_gain_pct = {measure.worst(neighbours.values()) - eta:.3f}")
    for name, watts in losses.items():
        print(f"loss_{name}_uw = {watts * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError) as error:
        print(f"efficiency bench: {error}", file=sys.stderr)
        sys.exit(1)
