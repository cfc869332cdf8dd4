"""Mismatch spread tests"""
import csv
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from jalcmx import measure, mismatch

CASES = Path(__file__).parent / "cases" / "cm_mismatch"
ROOT = Path(__file__).parent.parent
LIMITS = ROOT / "signoff" / "jalcmx.limits.toml"

# what the function bench's post prints when its common mode has not settled, and a cut line
FAILED_REPORT = "function: common mode still moves 0.412 mV per cycle after 25 cycles\n"
GARBLED_REPORT = "error_pct = 0.19687\nidd_ma = 1.18794\ncm_offs"


def write_runs(out):
    """Lay the figures out as signoff sim's run folders, one post.log a run."""
    with open(CASES / "figures.csv", newline="") as handle:
        for row in csv.DictReader(handle):
            folder = out / f"seed-{row.pop('seed')}" / "spec" / "function" / row.pop("run")
            folder.mkdir(parents=True)
            (folder / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in row.items()))
    return out


def runs(folder, seeds=(0, 1), samples=3):
    return {seed: mismatch.read_run(folder / f"seed-{seed}", samples) for seed in seeds}


@pytest.fixture
def copied(tmp_path):
    return write_runs(tmp_path / "out")


def run_script(out, *seeds):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    command = [sys.executable, str(ROOT / "scripts" / "cm_mismatch.py"), "--out", str(out),
               "--seeds", *map(str, seeds), "--samples", "3", "--limits", str(LIMITS)]
    return subprocess.run(command, capture_output=True, text=True, env=environment)


# known spread

def test_common_mode_over_all_samples(copied):
    figures = mismatch.summary(runs(copied), -10, 10)["All"]
    assert figures["samples"] == 6
    assert figures["cm_mean"] == pytest.approx(2.0, abs=1e-12)
    assert figures["cm_sigma"] == pytest.approx(math.sqrt(280 / 5), rel=1e-12)
    assert figures["cm_least"] == -11
    assert figures["cm_greatest"] == 12
    assert figures["cm_outside"] == 2


def test_common_mode_of_each_seed(copied):
    columns = mismatch.summary(runs(copied), -10, 10)
    first, second = columns["Seed 0"], columns["Seed 1"]
    assert first["cm_mean"] == pytest.approx(-2.0, abs=1e-12)
    assert first["cm_sigma"] == pytest.approx(math.sqrt(61), rel=1e-12)
    assert (first["cm_least"], first["cm_greatest"], first["cm_outside"]) == (-11, 3, 1)
    assert second["cm_mean"] == pytest.approx(6.0, abs=1e-12)
    assert second["cm_sigma"] == pytest.approx(math.sqrt(31), rel=1e-12)
    assert (second["cm_least"], second["cm_greatest"], second["cm_outside"]) == (1, 12, 1)


def test_differential_offset_sigma(copied):
    columns = mismatch.summary(runs(copied), -10, 10)
    assert columns["Seed 0"]["vod_sigma"] == pytest.approx(2.0, rel=1e-12)
    assert columns["Seed 1"]["vod_sigma"] == pytest.approx(3.0, rel=1e-12)
    assert columns["All"]["vod_sigma"] == pytest.approx(math.sqrt(5.5), rel=1e-12)


def test_gain_error_worst_first_and_last(copied):
    columns = mismatch.summary(runs(copied), -10, 10)
    assert columns["Seed 0"]["error_worst"] == pytest.approx(0.3)
    assert columns["Seed 1"]["error_worst"] == pytest.approx(0.4)
    assert columns["All"]["error_worst"] == pytest.approx(0.4)
    assert columns["All"]["error_mean"] == pytest.approx(1.4 / 6, rel=1e-12)


def test_nominal_figures_of_each_seed(copied):
    columns = mismatch.summary(runs(copied), -10, 10)
    assert "nominal_cm_offset_mv" not in columns["All"]
    assert columns["Seed 0"]["nominal_cm_offset_mv"] == 3.5
    assert columns["Seed 1"]["nominal_vod_offset_mv"] == 0.01
    assert columns["Seed 1"]["nominal_error_pct"] == 0.2


@pytest.mark.parametrize("values", [[-11.0, 3.0, 2.0, 12.0], [12.0, 2.0, 3.0, -11.0]])
def test_spread_in_both_orders(values):
    found = mismatch.spread(values, -10, 10)
    assert (found["least"], found["greatest"], found["outside"]) == (-11.0, 12.0, 2)
    assert found["mean"] == pytest.approx(1.5, abs=1e-12)
    assert found["sigma"] == pytest.approx(math.sqrt(269 / 3), rel=1e-12)


def test_limits_themselves_are_inside():
    assert mismatch.spread([-10.0, 10.0, 10.01, -10.01], -10, 10)["outside"] == 2


def test_one_sample_has_no_sigma():
    with pytest.raises(measure.MeasureError, match="too few"):
        mismatch.spread([3.0])


def test_limit_from_the_specification():
    assert mismatch.limit(LIMITS, "cm_offset_mismatch") == (-10.0, 10.0)
    with pytest.raises(measure.MeasureError, match="0 rows"):
        mismatch.limit(LIMITS, "nokit_offset")


# the script

def test_script_writes_table(copied):
    result = run_script(copied, 0, 1)
    assert result.returncode == 0, result.stderr
    text = (copied / "table.rst").read_text()
    assert text in result.stdout
    assert "Samples outside -10 to 10 mV" in text
    assert "sigma (n - 1)" in text


def test_script_fails_on_missing_run(copied):
    result = run_script(copied, 0, 1, 2)
    assert result.returncode == 1
    assert "seed-2" in result.stderr and "missing" in result.stderr
    assert not (copied / "table.rst").exists()


# missing and garbled figures

def test_missing_report_fails(copied):
    (copied / "seed-1" / "spec" / "function" / "tt_sample_10002" / "post.log").unlink()
    with pytest.raises(measure.MeasureError, match="no such file"):
        runs(copied)


def test_missing_sample_fails(copied):
    shutil.rmtree(copied / "seed-0" / "spec" / "function" / "tt_sample_2")
    with pytest.raises(measure.MeasureError, match="2 sample folders, not 3"):
        runs(copied)


def test_missing_nominal_fails(copied):
    (copied / "seed-0" / "spec" / "function" / "tt" / "post.log").unlink()
    with pytest.raises(measure.MeasureError, match="no such file"):
        runs(copied)


def test_sample_without_figures_fails(copied):
    (copied / "seed-1" / "spec" / "function" / "tt_sample_10003" / "post.log").write_text(FAILED_REPORT)
    with pytest.raises(measure.MeasureError, match="no figures.*still moves"):
        runs(copied)


def test_garbled_report_fails(copied):
    (copied / "seed-0" / "spec" / "function" / "tt_sample_1" / "post.log").write_text(GARBLED_REPORT)
    with pytest.raises(measure.MeasureError, match="unparsed line 'cm_offs'"):
        runs(copied)


def test_figure_left_out_fails(copied):
    report = copied / "seed-0" / "spec" / "function" / "tt_sample_3" / "post.log"
    report.write_text("".join(line for line in report.read_text().splitlines(True) if "vod_offset" not in line))
    with pytest.raises(measure.MeasureError, match="no vod_offset_mv"):
        runs(copied)


def test_figure_that_is_not_a_number_fails(copied):
    report = copied / "seed-1" / "spec" / "function" / "tt_sample_10001" / "post.log"
    report.write_text(report.read_text().replace("cm_offset_mv = 12", "cm_offset_mv = nan"))
    with pytest.raises(measure.MeasureError, match="unparsed line 'cm_offset_mv = nan'"):
        runs(copied)


def test_seeds_with_the_same_draws_fail(copied):
    shutil.copytree(copied / "seed-0", copied / "seed-5")
    with pytest.raises(measure.MeasureError, match="both give draw 1"):
        mismatch.summary(runs(copied, (0, 5)), -10, 10)
