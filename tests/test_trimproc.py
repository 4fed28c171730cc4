"""The tester's trim procedure (model/trim.py, scripts/trimproc.py): rejected parts (a dead
oscillator's 4095, counts of 350 and 1000), the code and residual worked by hand, the refusal
of missing figures, and each locked corner's count from the model.

The last group runs make trimproc's own model runs (scripts/trimproc.py, TRIMPROC_JOBS at a
time, default 3, each without the whole circuit): the five locked corners and the five process
and R·C pairs at the tester's 27 C, about three minutes on 3 free cores. Bad input (a TEMP out
of the specification's range, an unknown corner) is refused before any run."""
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


# --- bad input is refused before any run -------------------------------------------------------
@pytest.mark.parametrize("args, words", [
    (["--temp", "90"], "TEMP=90 C lies outside the specification's -40 to 85 C"),
    (["--temp", "warm"], "TEMP='warm' is not a number"),
    (["--corners", "tt,ss_hot"], "unknown corner ss_hot"),
    (["--jobs", "0"], "--jobs must be 1 or more"),
])
def test_trimproc_refuses(args, words):
    proc = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "trimproc.py")] + args,
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert proc.returncode == 2
    assert words in proc.stderr


def test_make_trimproc_refuses_temp():
    proc = subprocess.run(["make", "-s", "trimproc", "TEMP=-55"], cwd=ROOT, capture_output=True,
                          text=True, timeout=120)
    assert proc.returncode != 0
    assert "TEMP=-55 C lies outside" in proc.stderr


# --- each corner's count from the model (runs the model at the five corners) ---------------------
@pytest.fixture(scope="module")
def trimproc_run():
    jobs = os.environ.get("TRIMPROC_JOBS", "3")
    proc = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "trimproc.py"), "--jobs", jobs],
                          cwd=ROOT, capture_output=True, text=True)
    return proc


def test_trimproc_runs(trimproc_run):
    assert trimproc_run.returncode == 0, trimproc_run.stderr
    assert "model runs made now" in trimproc_run.stdout
    assert "the whole circuit was not run" in trimproc_run.stdout


def _table(out, n):
    lines = out.splitlines()
    start = [i for i, l in enumerate(lines) if l.startswith(f"table {n}:")]
    assert len(start) == 1, out
    return lines[start[0] + 2:]


@pytest.mark.parametrize("corner", CORNERS)
def test_corner_count_from_model(trimproc_run, corner):
    assert trimproc_run.returncode == 0, trimproc_run.stderr
    with open(os.path.join(ROOT, "build", f"model_{corner}", "model.json")) as f:
        rec = json.load(f)
    count = round(4 * rec["period_model_s"] * 32e6)
    assert trim.COUNT_MIN <= count <= trim.COUNT_MAX
    line = [l for l in _table(trimproc_run.stdout, 1) if l.startswith(corner + " ")]
    assert len(line) == 1, trimproc_run.stdout
    words = line[0].split()
    assert int(words[2]) == count
    r = trim.procedure(count)
    assert int(words[5]) == r["code"]


@pytest.mark.parametrize("process, rc", [("tt", "typ"), ("ss", "high"), ("ff", "low"), ("ss", "low"),
                                         ("ff", "high")])
def test_tester_temperature_table(trimproc_run, process, rc):
    # the code chosen at 27 C and 1.8 V from that run's count, and the residual at 27 C
    # from the replica's R_u·C_u: RC/ref·(13 + code)/17 − 1
    assert trimproc_run.returncode == 0, trimproc_run.stderr
    run = "model_tt" if (process, rc) == ("tt", "typ") else f"model_{process}_27C_1.8V_rc{rc}"
    with open(os.path.join(ROOT, "build", run, "model.json")) as f:
        rec = json.load(f)
    assert float(rec["temp"]) == 27 and float(rec["vdd"]) == 1.8
    assert rec["period_transistor_s"] is None
    count = round(4 * rec["period_model_s"] * 32e6)
    line = [l for l in _table(trimproc_run.stdout, 2) if l.startswith(f"{process}/{rc} ")]
    assert len(line) == 1, trimproc_run.stdout
    words = line[0].split()
    assert int(words[2]) == count
    code = trim.procedure(count)["code"]
    assert int(words[3]) == code
    k27 = float(words[5])
    assert float(words[8].rstrip("%")) == pytest.approx(trim.residual_pct(k27, code), abs=0.01)
