import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RULES = ROOT / "layout" / "rules.py"
FAULT = ROOT / "tests" / "faults" / "tie_ring_short_side.patch"
CORE_GDS = ROOT / "build" / "gds" / "lna_core.gds"
DRAWN = ("lna_core", "gm_sensor", "strongarm")


def rules(gds):
    result = subprocess.run([sys.executable, str(RULES), str(gds)],
                            capture_output=True, text=True, timeout=300)
    found = re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)
    return result.returncode, {name: float(value) for name, value in found}


def draw(script, gds):
    """Build a core GDS from a layout script with the kit's PCells."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
    environment = dict(os.environ, KLAYOUT_PATH=str(kit))
    result = subprocess.run(["klayout", "-zz", "-rd", f"gds={gds}", "-r", str(script)],
                            capture_output=True, text=True, timeout=300, env=environment)
    assert result.returncode == 0, result.stdout + result.stderr
    assert gds.stat().st_size > 0


# DRAWN BLOCKS
@pytest.mark.parametrize("cell", DRAWN)
def test_drawn_block_meets_both_rules(cell):
    # make builds the GDS before the tests, and a missing one must fail here
    code, figures = rules(ROOT / "build" / "gds" / f"{cell}.gds")
    assert code == 0
    assert figures["lu_b_violations"] == 0
    assert 0 < figures["lu_b_tie_distance_max_um"] <= 20
    assert figures["wide_space_violations"] == 0


def test_tie_ring_fault_breaks_lu_b(tmp_path):
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    applied = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    gds = tmp_path / "lna_core.gds"
    draw(tmp_path / "layout" / "lna_core.py", gds)
    code, figures = rules(gds)
    assert code == 1
    assert figures["lu_b_violations"] > 0
    # the far end of M1's row lies 37 um from the one tie left
    assert 30 <= figures["lu_b_tie_distance_max_um"] <= 42
