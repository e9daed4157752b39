import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "net_wiring.py"
CASE = ROOT / "tests" / "cases" / "net_wiring_small.spice"


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def test_sums_every_capacitor_on_a_net():
    result = run(CASE, "a", "b", "c")
    assert result.returncode == 0
    assert result.stdout.split("\n")[:3] == ["a_wiring_ff = 5.0", "b_wiring_ff = 3.0", "c_wiring_ff = 4.0"]


def test_unknown_net_fails():
    assert run(CASE, "d").returncode != 0


def test_short_capacitor_line_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt cell a b\nCw0 a b\n.ends cell\n")
    assert run(bad, "a").returncode != 0


def test_missing_file_fails(tmp_path):
    assert run(tmp_path / "none.spice", "a").returncode != 0
