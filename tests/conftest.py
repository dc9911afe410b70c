import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))


@pytest.fixture
def ngspice():
    """Run a deck text in a folder of its own and return the log."""
    def run(deck_text, directory):
        deck = directory / "deck.sp"
        deck.write_text(deck_text)
        (directory / ".spiceinit").write_text("set num_threads=1\n")
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(directory))
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, env=environment,
                                capture_output=True, text=True, timeout=300)
        log = result.stdout + result.stderr
        assert result.returncode == 0, log
        assert "Error" not in log and "Cannot open" not in log, log
        return log
    return run
