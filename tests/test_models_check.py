"""Review R1: the project's cells inside their models' valid ranges, and the
specification's own example of `make sim` end to end.

The sign-off command, and the drivers with it, start ngspice with `set ng_nomodcheck`,
which skips BSIM4's parameter check. Here every cell (the whole circuit, which
instantiates all five) runs once at each locked corner with that check on: no device may
stop ngspice or draw a "Fatal" from it.
"""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import simlib  # noqa: E402


@pytest.mark.parametrize("name", sorted(simlib.NAMED))
def test_cells_pass_the_model_check(name, tmp_path):
    c = simlib.corner(name)
    nets = simlib.netlists()
    lines = ["* the whole circuit with BSIM4's parameter check on"] + simlib.header(c)
    lines.append(f".include {os.path.join(ROOT, 'cells', 'units.spice')}")
    lines += simlib.kit_cells(nets)
    lines += [f".include {net}" for net, _ in nets.values()]
    lines += [
        f".include {os.path.join(ROOT, 'top', 'appraise_rc.spice')}",
        f"vdd vdd 0 {c['vdd']:g}",
        f"vc c2 0 {c['vdd']:g}",
        "vz cz 0 0",
        "xdut vdd 0 vdd cz cz c2 osc appraise_rc",
        ".ic v(xdut.xlat.q)={vdd} v(xdut.xlat.qb)=0 v(xdut.va)=0 v(xdut.vb)=0",
        ".control", "tran 1n 20n 0 1n", "echo modcheck_done = 1", ".endc", ".end"]
    deck = tmp_path / "check.sp"
    deck.write_text("\n".join(lines) + "\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    p = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                       text=True, timeout=600)
    log = p.stdout + p.stderr
    fatal = [l for l in log.splitlines() if "Fatal" in l or "is not positive" in l]
    assert not fatal, f"{name}: " + "; ".join(fatal[:4])
    assert "modcheck_done = 1" in log, f"{name}: the run did not finish:\n{log[-2000:]}"


def test_specification_example_make_sim():
    """`make sim CORNER=ss TEMP=-40 VDD=1.62 CODE=4`, the specification's own example."""
    env = dict(os.environ)
    p = subprocess.run(["make", "-s", "sim", "CORNER=ss", "TEMP=-40", "VDD=1.62", "CODE=4"],
                       cwd=ROOT, capture_output=True, text=True, timeout=1800, env=env)
    assert p.returncode == 0, p.stdout + p.stderr
    out = p.stdout
    assert "corner ss, 1.62 V, -40 C, RC typ, code 4" in out
    for word in ("period ", "period / unit RC", "supply current"):
        line = next((l for l in out.splitlines() if l.startswith(word)), None)
        assert line is not None, out
        assert "from the " in line, line
