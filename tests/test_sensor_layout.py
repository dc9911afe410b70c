import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RULES = ROOT / "layout" / "rules.py"
SENSOR_GDS = ROOT / "build" / "gds" / "gm_sensor.gds"


def rules(gds):
    result = subprocess.run([sys.executable, str(RULES), str(gds)],
                            capture_output=True, text=True, timeout=300)
    found = re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)
    return result.returncode, {name: float(value) for name, value in found}


def test_sensor_meets_both_rules():
    # make builds the GDS before the tests, and a missing one must fail here
    code, figures = rules(SENSOR_GDS)
    assert code == 0
    assert figures["lu_b_violations"] == 0
    assert 0 < figures["lu_b_tie_distance_max_um"] <= 20
    assert figures["wide_space_violations"] == 0
