# Test raw files

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "tests" / "cases"
BUILT = ROOT / "build" / "cases"


def pytest_configure(config):
    """Run every deck of tests/cases into build/cases, so the raw files are made here and never committed."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH, so the test raw files cannot be made")
    # Start empty, so a deck that stops writing a file never leaves a stale one behind
    shutil.rmtree(BUILT, ignore_errors=True)
    BUILT.mkdir(parents=True)
    for deck in sorted(DECKS.glob("*.cir")):
        print(f"tests: running {deck.name}", flush=True)
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=BUILT, capture_output=True, text=True)
        if done.returncode != 0 or "rror" in done.stdout + done.stderr:
            raise RuntimeError(f"ngspice failed on {deck.name}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")

    # Cut the binary probe inside its first data block
    (BUILT / "raw_probe_truncated.raw").write_bytes((BUILT / "raw_probe_binary.raw").read_bytes()[:1000])
