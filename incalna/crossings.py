import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

BENCHES = ("rf", "cal", "margin")
STATUS = re.compile(r"^signoff sim exit status (\d+)\s*$", re.MULTILINE)
FIGURE = re.compile(r"^([a-z][a-z0-9_]*)=(\S+)$")
MISSED = re.compile(r"^row \S+, missed on ", re.MULTILINE)
NOT_MEASURED = re.compile(r"^row \S+, not measured.*$", re.MULTILINE)


@dataclass(frozen=True)
class Row:
    bench: str
    figure: str
    label: str
    unit: str = ""
    form: str = ".4g"
    minimum: float | None = None
    maximum: float | None = None
    judged: bool = True


# ROWS
# The idd row of the specification stands at the typical corner alone, so its
# limit is shown beside the crossings and never judged there.
ROWS = (
    Row("rf", "code", "Code (rf)", form="code"),
    Row("rf", "rd_min_v", "RD least", "V"),
    Row("rf", "rd_max_v", "RD most", "V"),
    Row("rf", "gm_error_pct", "gm error", "%", ".3g", minimum=-2, maximum=2),
    Row("rf", "nf_max_db", "NF worst", "dB", maximum=5),
    Row("rf", "s11_max_db", "S11 worst", "dB", maximum=-7),
    Row("rf", "s21_min_db", "S21 worst", "dB", minimum=10),
    Row("rf", "mu_min", "mu least", "", ".5g", minimum=1),
    Row("rf", "r_in_eq_ohm", "Gate input resistance", "ohm", maximum=50),
    Row("cal", "settle_cycles", "Settling", "cycles", ".4g", maximum=48),
    Row("cal", "idd_ma", "IDD", "mA", maximum=9, judged=False),
    Row("cal", "code", "Code (cal)", form="code"),
    Row("cal", "tran_gain_db", "Tone gain at 4 GHz", "dB", minimum=10),
    Row("margin", "code_vref_low", "Code, VREF 1 % low", form="code"),
    Row("margin", "code_vref_high", "Code, VREF 1 % high", form="code"),
    Row("margin", "code_margin_steps", "Code margin", "steps", ".4g", minimum=2),
)


class Run:
    """The figures that one signoff sim printed for one bench at one corner."""

    def __init__(self, bench, corner, text):
        self.bench = bench
        self.corner = corner
        self.figures = {}
        self.fault = None
        self.detail = ""
        if text is None:
            self.fault = "no log"
            return

        # signoff sim also exits 1 when a row is missed, so a non-zero status
        # fails the run only when no missed row accounts for it.
        status = STATUS.findall(text)
        if not status:
            self.fail("run unfinished")
        if NOT_MEASURED.search(text):
            self.fail("run failed", NOT_MEASURED.search(text).group(0))
        if status and int(status[-1]) != 0 and not MISSED.search(text):
            self.fail(f"run failed ({status[-1]})")

        prefix = f"{bench} {corner}:"
        lines = [line[len(prefix):].strip() for line in text.splitlines() if line.startswith(prefix)]
        messages = [line for line in lines if "=" not in line]
        printed = [line for line in lines if "=" in line]
        if messages:
            self.fail("run failed", messages[0])
        if len(printed) > 1:
            self.fail("figures printed twice")
        for line in printed[:1]:
            for item in line.split(","):
                match = FIGURE.match(item.strip())
                value = parse_number(match.group(2)) if match else None
                if value is None:
                    self.fail("garbled line", item.strip())
                    self.figures.clear()
                    break
                self.figures[match.group(1)] = value

    def fail(self, fault, detail=""):
        if not self.fault:
            self.fault = fault
            self.detail = detail


def parse_number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


# CELLS
def judge(row, run):
    """Return the cell text and whether it is a miss and whether it is a failure."""
    if run.fault:
        return run.fault.upper(), False, True
    if row.figure not in run.figures:
        return "NO FIGURE", False, True

    value = run.figures[row.figure]
    if row.form == "code":
        if value != int(value) or not 0 <= value < 32:
            return f"{value:g} NOT A CODE", False, True
        text = f"{int(value)} ({int(value):05b})"
    else:
        text = format(value, row.form)

    miss = row.judged and (
        (row.minimum is not None and value < row.minimum)
        or (row.maximum is not None and value > row.maximum))
    return (f"{text} MISS" if miss else text), miss, False


def limit_text(row):
    parts = []
    if row.minimum is not None:
        parts.append(f"≥ {row.minimum:g}")
    if row.maximum is not None:
        parts.append(f"≤ {row.maximum:g}")
    text = " ".join(parts)
    if text and not row.judged:
        text += " (tt)"
    return text


def rst_table(header, body):
    widths = [max(len(line[column]) for line in [header] + body) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return "\n".join([rule, line(header), rule] + [line(cells) for cells in body] + [rule]) + "\n"


# TABLE
def tabulate(folder, corners):
    """Build the table from FOLDER's logs; return its text, the misses and the failures."""
    runs = {}
    for bench in BENCHES:
        for corner in corners:
            log = Path(folder) / f"{bench}_{corner}.log"
            text = log.read_text(errors="replace") if log.is_file() else None
            runs[bench, corner] = Run(bench, corner, text)

    misses = []
    failures = []
    for (bench, corner), run in runs.items():
        if run.fault:
            detail = f": {run.detail}" if run.detail else ""
            failures.append(f"{bench} at {corner}: {run.fault}{detail}")

    body = []
    for row in ROWS:
        cells = [row.label, row.unit, limit_text(row)]
        for corner in corners:
            text, miss, failure = judge(row, runs[row.bench, corner])
            cells.append(text)
            if miss:
                misses.append(f"{row.bench}.{row.figure} at {corner}")
            if failure and not runs[row.bench, corner].fault:
                failures.append(f"{row.bench}.{row.figure} at {corner}: {text.lower()}")
        body.append(cells)

    table = rst_table(["Figure", "Unit", "Limit"] + list(corners), body)
    return table, misses, failures


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Tabulate the bench runs at the range crossings.")
    parser.add_argument("folder", type=Path)
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--commit", default="")
    options = parser.parse_args(arguments)

    table, misses, failures = tabulate(options.folder, options.corners)
    if options.commit:
        table = f"Run at commit {options.commit}.\n\n" + table
    (options.folder / "crossings.rst").write_text(table)
    print(table)

    print(f"{len(misses)} misses, {len(failures)} failures")
    for miss in misses:
        print(f"missed: {miss}")
    for failure in failures:
        print(f"failed: {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
