"""The make drivers: each bad argument's error, the netlist choice, the run deck."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import simlib  # noqa: E402


def test_process_defaults():
    c = simlib.corner("ss", "-40", "1.62", "")
    assert c == {"process": "ss", "vdd": 1.62, "temp": -40.0, "rc": "typ"}


def test_locked_corner_name():
    assert simlib.corner("ff_hot") == {"process": "ff", "vdd": 1.98, "temp": 85.0, "rc": "low"}


@pytest.mark.parametrize("args, words", [
    (("xx",), "unknown corner 'xx'"),
    (("tt", "-41"), "outside the specification's -40 to 85 C"),
    (("tt", "86"), "outside the specification's -40 to 85 C"),
    (("tt", "cold"), "TEMP='cold' is not a number"),
    (("tt", "", "1.5"), "outside the specification's 1.62 to 1.98 V"),
    (("tt", "", "2.0"), "outside the specification's 1.62 to 1.98 V"),
    (("tt", "", "", "mid"), "unknown RC corner 'mid'"),
    (("ss_cold", "27"), "corner ss_cold is at TEMP=-40"),
    (("ff_hot", "", "1.8"), "corner ff_hot is at VDD=1.98"),
    (("ss_cold", "", "", "low"), "corner ss_cold has RC=high"),
])
def test_bad_corner(args, words):
    with pytest.raises(simlib.DriverError, match=words.replace("(", r"\(").replace(")", r"\)")):
        simlib.corner(*args)


@pytest.mark.parametrize("raw", ["8", "-1", "4.5", "a", ""])
def test_bad_code(raw):
    with pytest.raises(simlib.DriverError):
        simlib.code(raw)


def test_codes():
    assert [simlib.code(str(k)) for k in range(8)] == list(range(8))


def test_missing_kit(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(simlib.DriverError, match="PDK_ROOT is not set"):
        simlib.kit_dir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(simlib.DriverError, match="combined models are missing"):
        simlib.kit_dir()


def test_missing_tool(monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(simlib.DriverError, match="'ngspice' is not on PATH"):
        simlib.need_tool("ngspice")


def test_schematic_until_drawn():
    nets = simlib.netlists()
    assert set(nets) == {"bias", "vtoi", "capbank", "comparator", "srlatch"}
    for cell, (path, src) in nets.items():
        if src == "schematic":
            assert path.endswith(f"cells/{cell}.spice")


def _config(tmp_path, extra):
    cfg = tmp_path / "c.toml"
    cfg.write_text('[library]\ncells = ["capbank", "bias"]\nschematic = "cells/{cell}.spice"\n' + extra)
    return str(cfg)


def test_drawn_cell_takes_extracted(tmp_path, monkeypatch):
    monkeypatch.setattr(simlib, "ROOT", str(tmp_path))
    (tmp_path / "cells").mkdir()
    for cell in ("capbank", "bias"):
        (tmp_path / "cells" / f"{cell}.spice").write_text("* x\n")
    cfg = _config(tmp_path, '[[cell]]\nname = "capbank"\nlayout = "build/gds/capbank.gds"\n')
    with pytest.raises(simlib.DriverError, match="run 'make extract'"):
        simlib.netlists(cfg)
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    (tmp_path / "build" / "extracted" / "capbank.spice").write_text("* x\n")
    nets = simlib.netlists(cfg)
    assert nets["capbank"][1] == "extracted layout"
    assert nets["bias"][1] == "schematic"
    assert "capbank: extracted layout" in simlib.source_note({k: v[1] for k, v in nets.items()})


def test_deck_includes_corner_files():
    text, sources = simlib.build_deck("units", simlib.corner("ss_cold"))
    assert "parameters_fet_ss.spice" in text
    assert "rescap/res_high__cap_high.spice" in text
    assert ".temp -40" in text and ".param vdd=1.62" in text
    # every block is drawn and simulated from its extraction
    assert sources == {c: "extracted layout" for c in ("bias", "vtoi", "capbank", "comparator",
                                                       "srlatch")}
    assert simlib.source_note(sources).startswith("extracted layout of every block")


def test_missing_bench():
    with pytest.raises(simlib.DriverError, match="missing bench"):
        simlib.build_deck("nobench", simlib.corner("tt"))


@pytest.mark.parametrize("script, args, words", [
    ("sim.py", ["--code", "9"], "CODE=9 lies outside the 3-bit trim"),
    ("sim.py", ["--corner", "nokit"], "unknown corner 'nokit'"),
    ("codes.py", ["--corner", "ff", "--vdd", "2.5"], "VDD=2.5 V lies outside"),
    ("testmode.py", ["--code", "x"], "CODE='x' is not a whole number"),
])
def test_cli_refuses(script, args, words):
    p = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", script)] + args,
                       capture_output=True, text=True, cwd=ROOT)
    assert p.returncode == 2
    assert words in p.stderr
    assert not os.path.exists(os.path.join(ROOT, "build", "sim", "sim_nokit_4"))


# --- the start-up bench's post-processing (review R9, R10) ----------------------------
# Synthetic waveforms in the files that benches/startup.sp writes: a clean run gives every
# figure; starts 1 and 2 beginning alike, a comparator that lets go only after the forcing
# window, or a false swap among the settled periods each give an "error:" line, no
# t_start_us and a non-zero exit.

POST = os.path.join(ROOT, "benches", "startup_post.py")
VDD = 1.8


def _square(t, t0, period, glitch=None):
    """osc: low until t0, then high for the first half of each period from t0."""
    out = []
    for x in t:
        v = VDD if x >= t0 and ((x - t0) % period) < period / 2 else 0.0
        if glitch and glitch[0] <= x < glitch[1]:
            v = VDD - v
        out.append(v)
    return out


def _write(path, t, cols):
    with open(path, "w") as f:
        for i, x in enumerate(t):
            f.write(" ".join(f"{x:.6e} {c[i]:.6e}" for c in cols) + "\n")


def _startup_run(folder, firsts=(1, 0, 1), release=1.3e-6, glitch=None):
    step = 5e-9
    t = [k * step for k in range(int(60e-6 / step))]
    tset, tpulse = 1e-6, 1e-6
    (folder / "startup_set.txt").write_text(f"{tset:e} {tpulse:e}\n")
    oscs = [_square(t, 2e-6 + n * 0.3e-6, 5e-6, glitch if n == 1 else None) for n in range(3)]
    _write(folder / "startup_osc.txt", t, oscs)
    since = [release, release, tset + tpulse]
    ramps = []
    for n in range(3):
        up = [0.36e6 * max(0.0, x - since[n]) for x in t]
        zero = [0.0] * len(t)
        ramps += [up, zero] if firsts[n] else [zero, up]
    _write(folder / "startup_ramps.txt", t, ramps)
    # s and r follow the supply until the comparators let go at `release`
    sr = [[VDD if x < release else 0.0 for x in t] for _ in range(6)]
    _write(folder / "startup_sr.txt", t, sr)


def _post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, POST], capture_output=True, text=True, env=env)


def test_startup_post_clean(tmp_path):
    _startup_run(tmp_path)
    p = _post(tmp_path)
    assert p.returncode == 0, p.stdout
    assert "start1_first = 1" in p.stdout and "start2_first = 0" in p.stdout
    assert "t_start_us = " in p.stdout and "t_good_us = " in p.stdout
    assert "error" not in p.stdout


@pytest.mark.parametrize("kw, words", [
    ({"firsts": (0, 0, 1)}, "starts 1 and 2 both begin with bank B"),
    ({"firsts": (1, 1, 1)}, "starts 1 and 2 both begin with bank A"),
    ({"firsts": (0, 1, 1)}, "against the states forced"),
    ({"release": 1.99e-6}, "after the forcing window"),
    ({"glitch": (50.0e-6, 50.04e-6)}, "the last five periods differ by"),
    ({"glitch": (49.801e-6, 50.2e-6)}, "from T/2 (a false swap)"),
])
def test_startup_post_fails(tmp_path, kw, words):
    _startup_run(tmp_path, **kw)
    p = _post(tmp_path)
    assert p.returncode != 0
    assert words in p.stdout
    assert "t_start_us" not in p.stdout and "t_good_us" not in p.stdout


def test_startup_post_missing_file(tmp_path):
    _startup_run(tmp_path)
    os.remove(tmp_path / "startup_sr.txt")
    p = _post(tmp_path)
    assert p.returncode != 0 and "error: the deck wrote no startup_sr.txt" in p.stdout
