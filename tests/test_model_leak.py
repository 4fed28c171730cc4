"""Review R8: the model predicts from block runs, so a change made only in the top netlist
moves the transistors' period and leaves the model's where it was.

tests/faults/top_leak.patch (a deliberate test bug) adds 5 MOhm from va and from vb to vss in
top/appraise_rc.spice alone. The test copies what the model bench needs (cells, top, model,
scripts, benches, signoff, the drawn core's GDS and extraction under build/) twice into a
temporary folder, applies the patch to one copy, and runs `scripts/model.py --corner tt
--codes 4` on both at once (the clean copy with two ngspice runs at a time, the leaky one
with one: three in all). It asserts that the transistors' T moved by more than 3 %, that the
model's T did not move (within one part in a million), and that the clean model_match
figure is within 1 %. About two minutes.
"""
import json
import os
import shutil
import subprocess
import sys
import time

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PATCH = os.path.join(ROOT, "tests", "faults", "top_leak.patch")
COPY = ("cells", "top", "model", "scripts", "benches", "signoff")
BUILD = ("extracted", "gds")


def _copy(dest):
    for d in COPY:
        shutil.copytree(os.path.join(ROOT, d), os.path.join(dest, d),
                        ignore=shutil.ignore_patterns("pending", "__pycache__"))
    for d in BUILD:
        src = os.path.join(ROOT, "build", d)
        if not os.path.isdir(src):
            pytest.fail(f"missing {src}: run 'make extract' first")
        shutil.copytree(src, os.path.join(dest, "build", d))


def _start(tree, jobs):
    env = dict(os.environ, APPRAISE_MODEL_JOBS=str(jobs))
    log = open(os.path.join(tree, "model_run.log"), "w")
    return subprocess.Popen([sys.executable, os.path.join(tree, "scripts", "model.py"),
                             "--corner", "tt", "--codes", "4"],
                            cwd=tree, env=env, stdout=log, stderr=subprocess.STDOUT), log


def _record(tree, proc, log):
    rc = proc.wait(timeout=900)
    log.close()
    text = open(os.path.join(tree, "model_run.log")).read()
    assert rc == 0, f"make model failed in {tree}:\n{text[-2000:]}"
    with open(os.path.join(tree, "build", "model_tt", "model.json")) as f:
        return json.load(f)


def test_top_leak_moves_transistors_not_model(tmp_path):
    for tool in ("ngspice", "patch"):
        if shutil.which(tool) is None:
            pytest.fail(f"'{tool}' is not on PATH: the leak test cannot run")
    clean, leak = str(tmp_path / "clean"), str(tmp_path / "leak")
    _copy(clean)
    _copy(leak)
    with open(PATCH) as f:
        first = f.readline()
    assert "deliberate test bug" in first.lower()
    p = subprocess.run(["patch", "-p1", "-i", PATCH], cwd=leak, capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    with open(os.path.join(leak, "top", "appraise_rc.spice")) as f:
        assert "rleaka va vss 5meg" in f.read()
    t0 = time.time()
    runs = [(clean, *_start(clean, 2)), (leak, *_start(leak, 1))]
    rec_clean, rec_leak = (_record(t, p, l) for t, p, l in runs)
    wall = time.time() - t0
    tr_move = 100 * (rec_leak["period_transistor_s"] / rec_clean["period_transistor_s"] - 1)
    model_move = 100 * (rec_leak["period_model_s"] / rec_clean["period_model_s"] - 1)
    print(f"leak test (tt): transistors' T {rec_clean['period_transistor_s'] * 1e6:.5f} -> "
          f"{rec_leak['period_transistor_s'] * 1e6:.5f} us ({tr_move:+.3f} %), model's T "
          f"{rec_clean['period_model_s'] * 1e6:.6f} -> {rec_leak['period_model_s'] * 1e6:.6f} us "
          f"({model_move:+.6f} %), clean model_match {rec_clean['period_err_pct']:.3f} %, "
          f"{wall:.0f} s")
    assert tr_move > 3.0
    assert abs(model_move) < 1e-4
    assert rec_clean["period_err_pct"] <= 1.0
