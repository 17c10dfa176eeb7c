# =============================================================================
# test_mismatch.py                 Output statistics over mismatch samples
# =============================================================================

import math
import shutil
from pathlib import Path

import pytest

from ledro import mismatch
from ledro.mismatch import MismatchError

CASES = Path(__file__).resolve().parent / "cases"
SAMPLE = CASES / "mismatch_sample.log"


def write_run(folder, samples, corner="typical"):
    """A signoff sim folder whose sample logs print the given figures."""
    for index, figures in enumerate(samples, 1):
        log = folder / "spec" / "regulation" / f"{corner}_sample_{index}" / "run.log"
        log.parent.mkdir(parents=True)
        lines = ["", "No. of Data Rows : 200"]
        lines += [f"{name} = {value}" for name, value in figures.items()]
        log.write_text("\n".join(lines) + "\n")
    return folder


def sample(error, low, high):
    return {"vout_error_pct": error, "vout_min_v": low, "vout_max_v": high}


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_reads_a_regulation_log():
    assert mismatch.read_sample(SAMPLE) == {
        "vout_error_pct": 1.8515, "vout_min_v": 1.21826, "vout_max_v": 1.22222}


def test_sample_sigma_and_bounds():
    # sum of squares 5e-4 over 3 degrees of freedom
    result = mismatch.statistics([1.19, 1.20, 1.21, 1.22])
    sigma = math.sqrt(5e-4 / 3)
    assert result["mean"] == pytest.approx(1.205, rel=1e-12)
    assert result["sigma"] == pytest.approx(sigma, rel=1e-9)
    assert result["high"] == pytest.approx(1.205 + 3 * sigma, rel=1e-9)
    assert result["low"] == pytest.approx(1.205 - 3 * sigma, rel=1e-9)


@pytest.mark.parametrize("values", [[0.5, 3.5, 1.0], [1.0, 3.5, 0.5]])
def test_extremes_in_either_order(values):
    result = mismatch.statistics(values)
    assert (result["least"], result["greatest"]) == (0.5, 3.5)


def test_run_summary(tmp_path):
    folder = write_run(tmp_path, [sample(0.5, 1.194, 1.196), sample(3.2, 1.161, 1.170),
                                  sample(1.0, 1.188, 1.212), sample(3.1, 1.230, 1.237)])
    table, over = mismatch.summarise(mismatch.read_run(folder, "typical", 4))
    assert over == [2, 4]
    assert table["vout_min_v"]["mean"] == pytest.approx(1.19325, rel=1e-12)
    assert table["vout_error_pct"]["greatest"] == 3.2


def test_report_names_the_run_folder(tmp_path):
    folder = write_run(tmp_path, [sample(1.0, 1.19, 1.20), sample(2.0, 1.18, 1.21)])
    output = tmp_path / "report.txt"
    assert mismatch.main([str(folder), "--samples", "2", "--output", str(output)]) == 0
    text = output.read_text()
    assert f"Run folder: {folder}" in text
    assert "2 mismatch samples" in text


# -----------------------------------------------------------------------------
# Missing or garbled input
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["mismatch_not_a_number.log", "mismatch_no_max.log",
                                  "mismatch_truncated.log", "mismatch_simulator_error.log",
                                  "mismatch_nan.log"])
def test_garbled_log_fails(case):
    with pytest.raises(MismatchError):
        mismatch.read_sample(CASES / case)


def test_missing_log_fails(tmp_path):
    with pytest.raises(MismatchError):
        mismatch.read_sample(tmp_path / "run.log")


def test_missing_sample_fails(tmp_path):
    folder = write_run(tmp_path, [sample(1.0, 1.19, 1.20), sample(2.0, 1.18, 1.21)])
    with pytest.raises(MismatchError):
        mismatch.read_run(folder, "typical", 3)


def test_missing_folder_fails(tmp_path):
    assert mismatch.main([str(tmp_path / "absent"), "--samples", "2"]) == 1


def test_garbled_sample_in_a_run_fails(tmp_path):
    folder = write_run(tmp_path, [sample(1.0, 1.19, 1.20), sample(2.0, 1.18, 1.21)])
    shutil.copy(CASES / "mismatch_not_a_number.log",
                folder / "spec" / "regulation" / "typical_sample_2" / "run.log")
    assert mismatch.main([str(folder), "--samples", "2"]) == 1


def test_one_sample_has_no_sigma():
    with pytest.raises(MismatchError):
        mismatch.statistics([1.2])
