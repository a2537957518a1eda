import subprocess
from pathlib import Path

CASES = Path(__file__).parent / "cases"
DECKS = {"divider.sp": ["divider_binary.raw", "divider_ascii.raw"], "pm_clock.sp": ["pm_clock.raw"],
         "hbt_deck.sp": ["hbt_deck.raw"], "coarse_rc.sp": ["coarse_low.raw", "coarse_high.raw"]}


def pytest_sessionstart(session):
    # raw files are waveforms, so they are made here from their decks instead of being committed
    for deck, outputs in DECKS.items():
        for name in outputs:
            (CASES / name).unlink(missing_ok=True)
        done = subprocess.run(["ngspice", "-b", deck], cwd=CASES, capture_output=True, text=True)
        missing = [name for name in outputs if not (CASES / name).exists()]
        if done.returncode != 0 or missing:
            raise RuntimeError(f"ngspice could not make {missing or outputs} from tests/cases/{deck}:\n"
                               + done.stdout[-2000:] + done.stderr[-2000:])
