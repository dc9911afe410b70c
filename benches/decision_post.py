import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from incalna import decision  # noqa: E402
from incalna.measure import MeasureError  # noqa: E402


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        found = decision.figures(decision.read_waves(work / "decision.txt"), vdd)
    except MeasureError as error:
        print(f"decision: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
