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
    assert nets["capbank"][1] == "extracted core"
    assert nets["bias"][1] == "schematic"
    assert "capbank: extracted core" in simlib.source_note({k: v[1] for k, v in nets.items()})


def test_deck_includes_corner_files():
    text, sources = simlib.build_deck("units", simlib.corner("ss_cold"))
    assert "parameters_fet_ss.spice" in text
    assert "rescap/res_high__cap_high.spice" in text
    assert ".temp -40" in text and ".param vdd=1.62" in text
    # the drawn core (capbank, comparator) is simulated from its extraction, the rest from
    # the schematics
    assert sources == {"bias": "schematic", "vtoi": "schematic", "capbank": "extracted core",
                       "comparator": "extracted core", "srlatch": "schematic"}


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
