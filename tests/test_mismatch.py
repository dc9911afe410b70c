import shutil
from pathlib import Path

import pytest

from incalna import mismatch
from incalna.mismatch import SummaryError

CASES = Path(__file__).resolve().parent / "cases" / "mismatch" / "rf"


@pytest.fixture
def run(tmp_path):
    """A copy of the three-sample run, free to be broken."""
    folder = tmp_path / "rf"
    shutil.copytree(CASES, folder)
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# KNOWN ANSWER
def test_samples_are_read_in_order_with_their_seeds():
    nominal, samples = mismatch.read_run(CASES, "tt", expected=3)
    assert [sample.index for sample in samples] == [1, 2, 3]
    assert [sample.seed for sample in samples] == [1, 2, 3]
    assert [sample.figures["gm_error_pct"] for sample in samples] == [1.0, -2.0, 4.0]
    assert [sample.figures["code"] for sample in samples] == [10, 12, 14]
    assert nominal.figures["gm_error_pct"] == pytest.approx(0.117518)


def test_known_spread():
    _, samples = mismatch.read_run(CASES, "tt")
    _, spreads = mismatch.summarise("rf", "tt", None, samples)
    gm = spreads["gm_error_pct"]
    # deviations 0, -3 and +3 over N - 1 = 2 give exactly 3, where N would give 2.449
    assert gm["mean"] == pytest.approx(1.0)
    assert gm["sigma"] == pytest.approx(3.0)
    assert (gm["least"], gm["greatest"]) == (-2.0, 4.0)
    assert spreads["code"]["sigma"] == pytest.approx(2.0)
    assert spreads["r_in_eq_ohm"]["mean"] == pytest.approx(28.3333, abs=1e-4)
    assert spreads["s21_min_db"]["least"] == pytest.approx(12.4)


@pytest.mark.parametrize("values", [[-2.0, 1.0, 4.0], [4.0, 1.0, -2.0]])
def test_extremes_in_either_order(values):
    spread = mismatch.spread(values)
    assert (spread["least"], spread["greatest"]) == (-2.0, 4.0)


def test_table_holds_every_sample_and_the_spread():
    nominal, samples = mismatch.read_run(CASES, "tt")
    text, _ = mismatch.summarise("rf", "tt", nominal, samples)
    lines = text.splitlines()
    assert lines[0] == "Bench rf at tt, 3 mismatch samples"
    assert any(line.split() == ["2", "2", "12", "-2.00", "28.50", "12.40"] for line in lines)
    assert any(line.split() == ["Sigma", "2.00", "3.00", "0.76", "0.15"] for line in lines)
    assert any(line.split() == ["Greatest", "14", "4.00", "29.00", "12.70"] for line in lines)
    assert any(line.split()[:3] == ["No", "mismatch", "11"] for line in lines)


def test_command_line_writes_the_summary(tmp_path):
    out = tmp_path / "rf.rst"
    code = mismatch.main([str(CASES), "--bench", "rf", "--samples", "3", "--commit", "abc1234", "--out", str(out)])
    assert code == 0
    text = out.read_text()
    assert text.startswith("Run at commit abc1234.")
    assert "Bench rf at tt, 3 mismatch samples" in text


# MISSING OR GARBLED INPUT
def test_fewer_samples_than_asked_fail():
    with pytest.raises(SummaryError, match="3 samples"):
        mismatch.read_run(CASES, "tt", expected=24)


def test_a_gap_in_the_samples_fails(run):
    shutil.rmtree(run / "tt_sample_2")
    with pytest.raises(SummaryError, match="samples 2 missing"):
        mismatch.read_run(run, "tt")


def test_no_samples_fail(tmp_path):
    with pytest.raises(SummaryError, match="no tt samples"):
        mismatch.read_run(tmp_path, "tt")


def test_missing_folder_fails(tmp_path):
    with pytest.raises(SummaryError, match="no run folder"):
        mismatch.read_run(tmp_path / "absent", "tt")


def test_missing_log_fails(run):
    (run / "tt_sample_3" / "command.log").unlink()
    with pytest.raises(SummaryError, match="tt_sample_3: no command.log"):
        mismatch.read_run(run, "tt")


def test_missing_figure_fails(run):
    edit(run / "tt_sample_1" / "command.log", "gm_error_pct = 1.0\n", "")
    with pytest.raises(SummaryError, match="no gm_error_pct"):
        mismatch.read_run(run, "tt")


def test_failed_run_fails(run):
    (run / "tt_sample_2" / "command.log").write_text("rf: trial4: ngspice failed (exit code 1); see trial4.log\n")
    with pytest.raises(SummaryError, match="tt_sample_2: no code"):
        mismatch.read_run(run, "tt")


@pytest.mark.parametrize("garbled", ["nan", "1.2.3", "inf", "-"])
def test_garbled_value_fails(run, garbled):
    edit(run / "tt_sample_3" / "command.log", "r_in_eq_ohm = 29.0", f"r_in_eq_ohm = {garbled}")
    with pytest.raises(SummaryError, match="not a number"):
        mismatch.read_run(run, "tt")


def test_figure_printed_twice_fails(run):
    path = run / "tt_sample_1" / "command.log"
    path.write_text(path.read_text() + "gm_error_pct = 0.5\n")
    with pytest.raises(SummaryError, match="printed twice"):
        mismatch.read_run(run, "tt")


def test_fractional_code_fails(run):
    edit(run / "tt_sample_1" / "command.log", "code = 10", "code = 10.5")
    with pytest.raises(SummaryError, match="not a whole number"):
        mismatch.read_run(run, "tt")


def test_missing_seed_fails(run):
    edit(run / "tt_sample_2" / "header.spice", ".option seed=2 ", ".option ")
    with pytest.raises(SummaryError, match="no seed"):
        mismatch.read_run(run, "tt")


def test_repeated_seed_fails(run):
    edit(run / "tt_sample_2" / "header.spice", "seed=2", "seed=1")
    with pytest.raises(SummaryError, match="share a seed"):
        mismatch.read_run(run, "tt")


def test_one_sample_gives_no_spread():
    with pytest.raises(SummaryError):
        mismatch.spread([1.0])


def test_command_line_fails_on_a_short_run(tmp_path):
    assert mismatch.main([str(CASES), "--bench", "rf", "--samples", "24"]) == 1
