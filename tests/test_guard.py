import subprocess
import sys

import pytest

from conftest import ROOT


def run_with_en_low(tmp_path, bench):
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    assert "Ren vin en 1k" in text
    deck = tmp_path / f"{bench}_en_low.sp"
    deck.write_text(text.replace("Ren vin en 1k", "Ren 0 en 1k"))
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "run_deck.py"), str(deck), "tt"],
                          capture_output=True, text=True, timeout=600)
    log = (ROOT / "build" / "decks" / f"{deck.stem}_tt_27" / "run.log").read_text()
    return done, log


@pytest.mark.parametrize("bench, figure", [("iq", "iq_ua"), ("noise", "noise_candidate"),
                                           ("stability", "vout_v"), ("power_up", "vout_v")])
def test_dead_macro_prints_no_figure(tmp_path, bench, figure):
    done, log = run_with_en_low(tmp_path, bench)
    assert "guard: operating point out of range" in log
    assert not any(line.startswith(figure) for line in log.splitlines())
    assert figure not in done.stdout
