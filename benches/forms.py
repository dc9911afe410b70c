import dataclasses
import shutil
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import rf  # noqa: E402
from incalna import forms, measure, trim  # noqa: E402

EXTRACTED = "extracted"


def form_figures(corner, form, code):
    """Worst in-band NF, S11 and S21 at CODE, by bench rf's own S-parameter and noise decks."""
    run = dataclasses.replace(corner, deck_prefix=f"{form}_")
    calibrated = rf.s_parameters(dataclasses.replace(run, deck_prefix=""), code, f"{form}_cal")
    frequency, inoise = rf.noise(run, code)
    # bench rf's noise deck always writes noise.txt, so each form's copy is kept beside its deck
    shutil.copyfile(corner.work / "noise.txt", corner.work / f"{form}_noise.txt")
    band = measure.band_figures(calibrated)
    return {
        "nf_max_db": measure.nf_max_db(frequency, inoise, source_resistance=rf.SOURCE_OHMS),
        "s11_max_db": band["s11_max_db"],
        "s21_min_db": band["s21_min_db"],
    }


def main():
    corner = trim.Corner.from_environment()

    # ALTERED NETLISTS
    # Written before any simulation, so that an extraction they cannot be made from fails at once.
    netlists = {EXTRACTED: corner.netlist}
    netlists.update({form: forms.write_form(corner.netlist, form, corner.work) for form in forms.FORMS})

    # CODE
    # Found on the extraction as bench rf finds it, and held there in every form. rfmode=1 adds
    # gate and bulk resistance and NQS charge but leaves the DC operating point, so the loop would
    # land on the same code. The multi form moves M1's bias by a fraction of a millivolt, which
    # could shift the code by a step, and is left out so that the forms are compared at one bias.
    code, trials = trim.search(corner)
    for bit, trial, levels in trials:
        print(f"bit {bit} trial {trial:05b}: rd_lo {levels['rd_lo']:.4f} rd_hi {levels['rd_hi']:.4f} "
              f"hold_lo {levels['hold_lo']:.4f} hold_hi {levels['hold_hi']:.4f} cmp {int(levels['high'])}")

    # FORMS
    figures = {}
    for form, netlist in netlists.items():
        run = dataclasses.replace(corner, netlist=netlist)
        figures.update({f"{name}_{form}": value for name, value in form_figures(run, form, code).items()})
    return {**figures, "code": code, "cpu_s": trim.cpu_seconds()}


if __name__ == "__main__":
    trim.report("forms", main)
