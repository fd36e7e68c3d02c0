"""The servo amplitudes were found with the netlists and benches as they now stand."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import make_amplitude  # noqa: E402


def test_amplitudes_follow_the_sources():
    recorded = make_amplitude.recorded_digest()
    assert recorded is not None, "benches/amplitude.inc carries no sources digest"
    assert recorded == make_amplitude.digest(), (
        "a netlist or bench changed since benches/amplitude.inc was written: run make running")


def test_every_run_has_an_amplitude():
    text = make_amplitude.OUTPUT.read_text()
    for corner, vcore in make_amplitude.CORNERS.items():
        for rail, load in make_amplitude.CONDITIONS:
            rail = rail or make_amplitude.RAILS[corner]
            assert (f"(abs(vcore - {vcore}) < 1m ? 1 : 0) * (abs(rail - {rail}) < 1m ? 1 : 0)"
                    f" * (abs(load / {load:g} - 1) < 1m ? 1 : 0)") in text, (corner, rail, load)
