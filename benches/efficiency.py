"""Efficiency bench: calibrate on the held rail, measure, then force each neighbouring code."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from outrect import measure  # noqa: E402

# one hold and one window for every run: the rail is held at its corner's value from the
# running state, and the 20 cycles end with the run
WINDOW_START = 8.0e-6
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

    deck = write_deck(folder, "calibrated", "efficiency_calibrated.sp")
    log = finish(start(deck), deck)
    amplitude = figure(log, "amp_v")
    code = int(figure(log, "code_final"))
    done_at = figure(log, "done_at")
    measure.check_done(done_at, WINDOW_START)
    eta, losses = measure.efficiency_from_file(deck.parent / "waveform.txt", WINDOW_START,
                                               CYCLES, RESERVOIR)

    # both neighbours at once, one thread each
    runs = {}
    for other in (code - 1, code + 1):
        if 0 <= other <= 15:
            deck = write_deck(folder, f"code{other}", "efficiency_forced.sp",
                              f".param amp={amplitude} code={other}")
            runs[other] = (deck, start(deck))
    neighbours = {}
    try:
        for other, (deck, process) in runs.items():
            finish(process, deck)
            neighbours[other], _ = measure.efficiency_from_file(deck.parent / "waveform.txt",
                                                                WINDOW_START, CYCLES, RESERVOIR)
    finally:
        # a failed neighbour must not leave the other run going after the bench has exited
        for _, process in runs.values():
            if process.poll() is None:
                process.kill()
                process.wait()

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
