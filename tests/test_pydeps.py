"""Review R13: make sets up the Python packages of requirements.txt itself, or stops with a
clear error naming the command that installs them.

The installing branch needs PyPI and is run by hand from a fresh clone (the review table names
that run); here the refusing branch runs offline: a Python without pip and without the packages.
"""
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_pydeps_names_the_install_command(tmp_path):
    env_dir = tmp_path / "bare"
    subprocess.run([sys.executable, "-m", "venv", "--without-pip", str(env_dir)], check=True)
    py = env_dir / "bin" / "python3"
    probe = subprocess.run([str(py), "-c", "import numpy"], capture_output=True)
    assert probe.returncode != 0, "the bare environment imports numpy: the test proves nothing"
    p = subprocess.run(["make", "-s", "pydeps", f"PYTHON={py}"], cwd=ROOT, capture_output=True,
                       text=True, timeout=120)
    assert p.returncode != 0, p.stdout + p.stderr
    assert f"Install them with: {py} -m pip install -r requirements.txt" in p.stderr, p.stderr


def test_pydeps_passes_here():
    p = subprocess.run(["make", "-s", "pydeps", f"PYTHON={sys.executable}"], cwd=ROOT,
                       capture_output=True, text=True, timeout=600)
    assert p.returncode == 0, p.stdout + p.stderr
