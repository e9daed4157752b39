"""The sequencer RTL compiles in Icarus and synthesises in Yosys."""
import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "karcv_seq.sv"


def test_icarus_compiles(tmp_path):
    out = tmp_path / "seq.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(out), str(RTL)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert out.stat().st_size > 0


def test_yosys_synthesises(tmp_path):
    env = dict(os.environ, TMPDIR="/tmp")
    result = subprocess.run(
        ["yosys", "-q", "-p", f"read_slang {RTL}; synth -top karcv_seq; check -assert"],
        capture_output=True, text=True, env=env, cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr


def test_cosim_wrapper_compiles(tmp_path):
    out = tmp_path / "cosim.vvp"
    wrapper = ROOT / "benches" / "cosim" / "karcv_seq_cosim.sv"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(out), str(RTL), str(wrapper)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert out.stat().st_size > 0
