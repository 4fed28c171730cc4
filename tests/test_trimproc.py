"""The tester's trim procedure (model/trim.py, scripts/trimproc.py): rejected parts (a dead
oscillator's 4095, counts of 350 and 1000), the code and residual worked by hand, the refusal
of missing figures, and each locked corner's count from the model.

The last group runs make trimproc's own model runs at the five locked corners (scripts/
trimproc.py, TRIMPROC_JOBS at a time, default 5: about three minutes on 5 free cores)."""
import json
import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import appraise_model as am  # noqa: E402
import simlib  # noqa: E402
import trim  # noqa: E402
import trimproc  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot", "ss_cold_lowrc", "ff_hot_highrc")


# --- rejected parts ------------------------------------------------------------------------
def test_dead_part_rejected():
    with pytest.raises(trim.Rejected, match="watchdog"):
        trim.procedure(4095)


def test_dead_part_from_no_period():
    # a period so long that the counter saturates reads 4095 and is rejected as dead
    n = trim.count_from_period(1e-3)
    assert n == 4095
    with pytest.raises(trim.Rejected, match="dead part"):
        trim.procedure(n)


@pytest.mark.parametrize("count, words", [(350, "below 440"), (1000, "above 900"),
                                          (439, "below 440"), (901, "above 900")])
def test_count_out_of_range_rejected(count, words):
    with pytest.raises(trim.Rejected, match=words):
        trim.procedure(count)


@pytest.mark.parametrize("count", [440, 640, 900])
def test_count_in_range_accepted(count):
    assert trim.procedure(count)["count"] == count


def test_count_not_whole():
    with pytest.raises(am.ModelError, match="not a whole number"):
        trim.procedure(640.5)


# --- count, code and residual worked by hand --------------------------------------------------
def test_count_from_period():
    # 4·5.00 us·32 MHz = 640; 4·3.4375 us·32 MHz = 440
    assert trim.count_from_period(5.00e-6) == 640
    assert trim.count_from_period(3.4375e-6) == 440


def test_typical_part():
    r = trim.procedure(640)
    assert r["code"] == 4 and r["residual_pct"] == pytest.approx(0.0, abs=1e-12) and r["centred"]


def test_low_rc_part():
    # count 461 → R·C 461/640 = 0.7203; the ideal code 17/0.7203 − 13 = 10.6 lies beyond 7:
    # code 7, residual 0.7203·20/17 − 1 = −15.26 %; not centred
    r = trim.procedure(461)
    assert r["code"] == 7
    assert r["ideal_code"] == pytest.approx(10.601, abs=1e-3)
    assert r["residual_pct"] == pytest.approx(-15.257, abs=1e-3)
    assert not r["centred"]


def test_high_rc_part():
    # count 851 → 1.3297; 13/17·1.3297 = 1.0168 (+1.682 %), 14/17·1.3297 = 1.0950: code 0
    r = trim.procedure(851)
    assert r["code"] == 0
    assert r["residual_pct"] == pytest.approx(1.682, abs=1e-3)
    assert r["centred"]


def test_residual_against_true_rc():
    # the code from the count (640 → 4), the residual from the part's own R·C (1.02 → +2 %)
    r = trim.procedure(640, k_true=1.02)
    assert r["code"] == 4 and r["residual_pct"] == pytest.approx(2.0, abs=1e-9)


def test_code_out_of_range_refused():
    with pytest.raises(am.ModelError, match="3-bit"):
        trim.rc_factor(8)


# --- missing figures are refused ----------------------------------------------------------------
def test_cached_run_missing(tmp_path, monkeypatch):
    monkeypatch.setattr(simlib, "ROOT", str(tmp_path))
    with pytest.raises(simlib.DriverError, match="no model run at tt"):
        trimproc.cached("tt")


def test_cached_run_without_period(tmp_path, monkeypatch):
    monkeypatch.setattr(simlib, "ROOT", str(tmp_path))
    d = tmp_path / "build" / "model_tt"
    d.mkdir(parents=True)
    (d / "model.json").write_text(json.dumps({"corner": "tt", "vdd": 1.8, "temp": "27",
                                              "figures": {}, "written": "x"}))
    with pytest.raises(simlib.DriverError, match="has no period_model_s"):
        trimproc.cached("tt")


# --- each corner's count from the model (runs the model at the five corners) ---------------------
@pytest.fixture(scope="module")
def trimproc_run():
    jobs = os.environ.get("TRIMPROC_JOBS", "5")
    proc = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "trimproc.py"), "--jobs", jobs],
                          cwd=ROOT, capture_output=True, text=True)
    return proc


def test_trimproc_runs(trimproc_run):
    assert trimproc_run.returncode == 0, trimproc_run.stderr
    assert "model runs made now" in trimproc_run.stdout


@pytest.mark.parametrize("corner", CORNERS)
def test_corner_count_from_model(trimproc_run, corner):
    assert trimproc_run.returncode == 0, trimproc_run.stderr
    with open(os.path.join(ROOT, "build", f"model_{corner}", "model.json")) as f:
        rec = json.load(f)
    count = round(4 * rec["period_model_s"] * 32e6)
    assert trim.COUNT_MIN <= count <= trim.COUNT_MAX
    line = [l for l in trimproc_run.stdout.splitlines() if l.startswith(corner + " ")]
    assert len(line) == 1, trimproc_run.stdout
    words = line[0].split()
    assert int(words[3]) == count
    r = trim.procedure(count)
    assert int(words[7]) == r["code"]
