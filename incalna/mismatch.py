import argparse
import math
import re
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

FIGURES = ("code", "gm_error_pct", "r_in_eq_ohm", "s21_min_db")
LABELS = {
    "code": "Code",
    "gm_error_pct": "gm error (%)",
    "r_in_eq_ohm": "R_in_eq (ohm)",
    "s21_min_db": "S21 worst (dB)",
}
FORMS = {"code": "d", "gm_error_pct": ".2f", "r_in_eq_ohm": ".2f", "s21_min_db": ".2f"}

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$", re.MULTILINE)
SEED = re.compile(r"^\.option seed=(\d+)\b", re.MULTILINE)


class SummaryError(RuntimeError):
    pass


@dataclass
class Sample:
    index: int
    seed: int | None
    figures: dict


def parse_number(name, text):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise SummaryError(f"{name} reads '{text}', not a number")
    return value


def read_figures(folder, figures):
    """The FIGURES that one run printed in its command.log."""
    log = folder / "command.log"
    if not log.is_file():
        raise SummaryError(f"{folder.name}: no command.log")
    printed = {}
    for name, text in FIGURE.findall(log.read_text(errors="replace")):
        if name in printed:
            raise SummaryError(f"{folder.name}: {name} printed twice")
        printed[name] = parse_number(f"{folder.name}: {name}", text)
    missing = [name for name in figures if name not in printed]
    if missing:
        raise SummaryError(f"{folder.name}: no {', '.join(missing)} in command.log")
    kept = {name: printed[name] for name in figures}
    if "code" in kept and kept["code"] != int(kept["code"]):
        raise SummaryError(f"{folder.name}: code {kept['code']:g} is not a whole number")
    return kept


def read_seed(folder):
    header = folder / "header.spice"
    match = SEED.search(header.read_text()) if header.is_file() else None
    if not match:
        raise SummaryError(f"{folder.name}: no seed in header.spice")
    return int(match.group(1))


def read_run(folder, corner, figures=FIGURES, expected=None):
    """The nominal run (None if absent) and every sample of one bench at CORNER, by index.

    Samples must be numbered 1 to N with none missing, and N must equal EXPECTED when given.
    """
    folder = Path(folder)
    if not folder.is_dir():
        raise SummaryError(f"no run folder {folder}")
    pattern = re.compile(rf"^{re.escape(corner)}_sample_(\d+)$")
    found = {}
    for path in folder.iterdir():
        match = pattern.match(path.name)
        if match and path.is_dir():
            found[int(match.group(1))] = path
    if not found:
        raise SummaryError(f"no {corner} samples in {folder}")
    indices = sorted(found)
    if indices != list(range(1, len(indices) + 1)):
        missing = sorted(set(range(1, indices[-1] + 1)) - set(indices))
        raise SummaryError(f"samples {', '.join(map(str, missing))} missing in {folder}")
    if expected is not None and len(indices) != expected:
        raise SummaryError(f"{len(indices)} samples in {folder}, expected {expected}")

    samples = [Sample(index, read_seed(found[index]), read_figures(found[index], figures))
               for index in indices]
    seeds = [sample.seed for sample in samples]
    if len(set(seeds)) != len(seeds):
        raise SummaryError(f"two samples in {folder} share a seed")

    nominal = None
    if (folder / corner).is_dir():
        nominal = Sample(0, None, read_figures(folder / corner, figures))
    return nominal, samples


def spread(values):
    """Mean, standard deviation (over N - 1), least and greatest of two or more values."""
    if len(values) < 2:
        raise SummaryError(f"{len(values)} value(s) give no spread")
    return {
        "mean": statistics.fmean(values),
        "sigma": statistics.stdev(values),
        "least": min(values),
        "greatest": max(values),
    }


def rst_table(header, body):
    widths = [max(len(line[column]) for line in [header] + body) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return "\n".join([rule, line(header), rule] + [line(cells) for cells in body] + [rule]) + "\n"


def cell(name, value, form=None):
    form = form or FORMS.get(name, ".4g")
    return format(int(value) if form == "d" else value, form)


def summarise(bench, corner, nominal, samples, figures=FIGURES):
    """The samples' table with their spread, and the nominal run's line when there is one."""
    header = ["Sample", "Seed"] + [LABELS.get(name, name) for name in figures]
    body = [[str(sample.index), str(sample.seed)] + [cell(name, sample.figures[name]) for name in figures]
            for sample in samples]
    spreads = {name: spread([sample.figures[name] for sample in samples]) for name in figures}
    for key, label in (("mean", "Mean"), ("sigma", "Sigma"), ("least", "Least"), ("greatest", "Greatest")):
        row = [label, ""]
        for name in figures:
            # the mean and sigma of a code are not codes
            form = ".2f" if name == "code" and key in ("mean", "sigma") else None
            row.append(cell(name, spreads[name][key], form))
        body.append(row)
    if nominal is not None:
        body.append(["No mismatch", ""] + [cell(name, nominal.figures[name]) for name in figures])
    title = f"Bench {bench} at {corner}, {len(samples)} mismatch samples"
    return f"{title}\n\n" + rst_table(header, body), spreads


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Summarise one bench's mismatch samples.")
    parser.add_argument("folder", type=Path, help="the bench's run folder, holding CORNER_sample_N")
    parser.add_argument("--bench", required=True)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--samples", type=int, required=True, help="samples the run must hold")
    parser.add_argument("--figures", default=",".join(FIGURES))
    parser.add_argument("--commit", default="")
    parser.add_argument("--out", type=Path)
    options = parser.parse_args(arguments)

    figures = tuple(name for name in options.figures.split(",") if name)
    try:
        nominal, samples = read_run(options.folder, options.corner, figures, options.samples)
        text, _ = summarise(options.bench, options.corner, nominal, samples, figures)
    except SummaryError as failure:
        print(f"mismatch: {failure}", file=sys.stderr)
        return 1
    if options.commit:
        text = f"Run at commit {options.commit}.\n\n" + text
    if options.out:
        options.out.write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
