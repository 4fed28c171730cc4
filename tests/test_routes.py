"""The top netlist's route capacitors."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import routes  # noqa: E402


def test_top_routes_are_the_extraction():
    # each within 3 % (or 0.5 fF) of what the whole IP's extraction gives now
    proc = subprocess.run(["make", "-s", "views"], cwd=ROOT, capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout[-2000:] + proc.stderr[-2000:]
    extracted = routes.routes()
    _inst, caps = routes.top_netlist()
    assert caps, "the top netlist holds no route capacitor"
    for name, (net, given) in caps.items():
        assert net in extracted, f"{name}: net {net} joins no block's port"
        assert given == pytest.approx(extracted[net], rel=0.03, abs=0.5e-15), \
            f"{name} on {net}: {given * 1e15:.2f} fF in the top, {extracted[net] * 1e15:.2f} fF extracted"
    signal = {n for n in extracted if n not in ("vdd", "vss")}
    missing = signal - {net for net, _c in caps.values()}
    assert not missing, f"nets with no route capacitor in the top: {sorted(missing)}"
