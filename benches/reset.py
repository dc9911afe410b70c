import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from incalna.logic import read_figures  # noqa: E402
from incalna.measure import MeasureError  # noqa: E402

SOURCES = [ROOT / "benches" / "reset_tb.sv", ROOT / "rtl" / "sar_logic.sv"]
FIGURES = ("unknown_outputs", "checks", "reset_mismatches", "sync_mismatches")

# Icarus reports constructs it cannot handle with "sorry" and may still exit 0.
TOOL_TROUBLE = re.compile(r"^.*\b(error|sorry)\b.*$", re.IGNORECASE | re.MULTILINE)


def run(command, work, log):
    try:
        result = subprocess.run(command, cwd=work, capture_output=True, text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as failure:
        raise MeasureError(f"{command[0]}: {failure}") from None
    output = result.stdout + result.stderr
    (work / log).write_text(output)
    trouble = TOOL_TROUBLE.search(output)
    if result.returncode != 0 or trouble:
        line = trouble.group(0) if trouble else f"exit code {result.returncode}"
        raise MeasureError(f"{command[0]} failed ({line}); see {log}")
    return output


def main():
    try:
        work = Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        print("reset: sign-off variable SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        run(["iverilog", "-g2012", "-o", "reset_tb.vvp"] + [str(path) for path in SOURCES],
            work, "iverilog.log")
        output = run(["vvp", "-n", "reset_tb.vvp"], work, "vvp.log")
        figures = read_figures(output, FIGURES)
    except MeasureError as failure:
        print(f"reset: {failure}", file=sys.stderr)
        return 1
    print(output, end="")
    if figures["checks"] == 0:
        print("reset: no check ran", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
