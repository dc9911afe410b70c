import argparse
import dataclasses
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from incalna import trim  # noqa: E402

TOP_CODES = {1: 2 ** trim.BITS - 1, 2: 2 ** trim.BITS_HB - 1}
VREF_SPREAD = 0.01
SIDES = (("low", 1 - VREF_SPREAD), ("high", 1 + VREF_SPREAD))


def corner_vref():
    text = os.environ.get("SIGNOFF_VREF")
    if text is None:
        raise trim.SimulationError("sign-off variable 'SIGNOFF_VREF' is not set")
    try:
        return float(text)
    except ValueError:
        raise trim.SimulationError(f"SIGNOFF_VREF {text!r} is not a number") from None


def rail_margin(codes, top_code=TOP_CODES[1]):
    """Fewest DAC steps between any of CODES and the nearer rail."""
    steps = []
    for code in codes:
        if code != int(code) or not 0 <= code <= top_code:
            raise trim.SimulationError(f"code {code} is not a DAC code")
        steps.append(min(code, top_code - code))
    if not steps:
        raise trim.SimulationError("no code to judge")
    return min(steps)


def main(band=1):
    corner = dataclasses.replace(trim.Corner.from_environment(), band=band)
    vref = corner_vref()

    # ONE TRIM SEARCH AT EACH END OF VREF
    figures = {}
    for side, scale in SIDES:
        run = dataclasses.replace(corner, vref=scale * vref, deck_prefix=f"vref_{side}_")
        code, trials = trim.search(run)
        for bit, trial, levels in trials:
            print(f"vref {run.vref:.4f} bit {bit} trial {trial:0{trim.BITS if band == 1 else trim.BITS_HB}b}: "
                  f"hold_lo {levels['hold_lo']:.4f} "
                  f"hold_hi {levels['hold_hi']:.4f} cmp {int(levels['high'])}")
        figures[f"vref_{side}_v"] = run.vref
        figures[f"code_vref_{side}"] = code

    return {
        **figures,
        "code_margin_steps": rail_margin([figures["code_vref_low"], figures["code_vref_high"]], TOP_CODES[band]),
        "cpu_s": trim.cpu_seconds(),
    }


if __name__ == "__main__":
    parser = argparse.ArgumentParser(prog="benches/margin.py")
    parser.add_argument("--band", type=int, choices=(1, 2), default=1)
    arguments = parser.parse_args()
    trim.report("margin" if arguments.band == 1 else "margin_hb", lambda: main(arguments.band))
