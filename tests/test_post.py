"""Known-answer tests of the measurement scripts that benches run as their post step."""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "post"
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(POST))

import frame  # noqa: E402
import transfer  # noqa: E402

POINTS = [-2.0, -1.0, 0.0, 1.0, 2.0]


def run(script, folder, *args):
    return subprocess.run([sys.executable, str(POST / script), *args], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})


def write_points(folder, rows):
    (folder / "transfer_points.txt").write_text("".join(f"{x} {y!r}\n" for x, y in rows))


# transfer

def test_transfer_straight_line():
    points = np.array([[x, 1.6e-3 * x * 1e3 + 0.02] for x in POINTS])
    slope, nonlinearity = transfer.transfer(points, POINTS, 2.0)
    assert slope == pytest.approx(1.6, rel=1e-9)
    assert nonlinearity == pytest.approx(0.0, abs=1e-9)


def test_transfer_bow_at_centre():
    # 32 mV at the centre: the fit moves up by a fifth, so the centre residual is 25.6 mV of 3200 mV
    points = np.array([[x, 1.6 * x + (0.032 if x == 0 else 0.0)] for x in POINTS])
    slope, nonlinearity = transfer.transfer(points, POINTS, 2.0)
    assert slope == pytest.approx(1.6, rel=1e-9)
    assert nonlinearity == pytest.approx(0.8, rel=1e-6)


@pytest.mark.parametrize("where", [-1.0, 1.0])
def test_transfer_picks_the_larger_residual_in_both_orders(where):
    other = -where
    points = np.array([[x, 1.6 * x + (0.040 if x == where else 0.010 if x == other else 0.0)] for x in POINTS])
    _, nonlinearity = transfer.transfer(points, POINTS, 2.0)
    fit = np.polyfit(points[:, 0], points[:, 1], 1)
    residual = points[:, 1] - np.polyval(fit, points[:, 0])
    # residual in V against the fitted full scale, slope times 2 pF
    assert nonlinearity == pytest.approx(100 * np.max(np.abs(residual)) / (fit[0] * 2.0), rel=1e-6)
    assert nonlinearity > 100 * 0.020 / 3.2


def test_transfer_keeps_sign_and_scale():
    inverted = np.array([[x, -1.6 * x] for x in POINTS])
    doubled = np.array([[x, 3.2 * x] for x in POINTS])
    assert transfer.transfer(inverted, POINTS, 2.0)[0] == pytest.approx(-1.6)
    assert transfer.transfer(doubled, POINTS, 2.0)[0] == pytest.approx(3.2)


def test_transfer_low_range_full_scale():
    points = np.array([[x, 6.4 * x + (0.016 if x == 0 else 0.0)] for x in (-0.5, 0.0, 0.5)])
    slope, nonlinearity = transfer.transfer(points, [-0.5, 0.0, 0.5], 0.5)
    assert slope == pytest.approx(6.4, rel=1e-9)
    # residual at centre is two thirds of 16 mV, over 3200 mV
    assert nonlinearity == pytest.approx(100 * (2 / 3) * 16 / 3200, rel=1e-6)


def test_transfer_cli_prints_figures(tmp_path):
    write_points(tmp_path, [(x, 1.6 * x) for x in POINTS])
    result = run("transfer.py", tmp_path, "--points=-2,-1,0,1,2", "--full-scale", "2")
    assert result.returncode == 0, result.stderr
    assert "sens_mv_per_ff = 1.6" in result.stdout
    assert "nonlin_pct = " in result.stdout


def test_transfer_cli_missing_file(tmp_path):
    result = run("transfer.py", tmp_path, "--points=-2,-1,0,1,2", "--full-scale", "2")
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert "=" not in result.stdout


def test_transfer_cli_garbled_file(tmp_path):
    (tmp_path / "transfer_points.txt").write_text((CASES / "transfer_points_garbled.txt").read_text())
    result = run("transfer.py", tmp_path, "--points=-2,-1,0,1,2", "--full-scale", "2")
    assert result.returncode != 0
    assert "not two" in result.stderr
    assert "=" not in result.stdout


def test_transfer_cli_wrong_inputs(tmp_path):
    write_points(tmp_path, [(x, 1.6 * x) for x in (2.0, 1.0, 0.0, -1.0, -2.0)])
    result = run("transfer.py", tmp_path, "--points=-2,-1,0,1,2", "--full-scale", "2")
    assert result.returncode != 0
    assert "expected" in result.stderr


# frame

def frame_record(gain_v_per_pf=1.6, lag=4e-6, am_pf=2.0, am_hz=2750.0, bump_at=None, bump=0.0):
    time = np.arange(0, 560e-6, 20e-9)
    vout = gain_v_per_pf * am_pf * np.sin(2 * np.pi * am_hz * (time - lag))
    rst = np.where((time < 33e-6) | ((time >= 544e-6) & (time < 545e-6)), 5.0, 0.0)
    valid = np.where((time >= 80e-6) & (time < 544e-6), 1.8, 0.0)
    if bump_at is not None:
        vout = vout + np.where(np.abs(time - bump_at) < 2e-6, bump, 0.0)
    return time, vout, rst, valid


LEVELS = {"rst": 2.5, "valid": 0.9}


def test_frame_gain_known_answer():
    gain, error = frame.frame_figures(*frame_record(), 2000, 2750, LEVELS)
    assert gain == pytest.approx(1.6, rel=1e-3)
    assert error == pytest.approx(0.0, abs=0.05)


def test_frame_gain_sign_and_scale():
    assert frame.frame_figures(*frame_record(gain_v_per_pf=-1.6), 2000, 2750, LEVELS)[0] == pytest.approx(-1.6, rel=1e-3)
    assert frame.frame_figures(*frame_record(gain_v_per_pf=3.2), 2000, 2750, LEVELS)[0] == pytest.approx(3.2, rel=1e-3)
    assert frame.frame_figures(*frame_record(), 1000, 2750, LEVELS)[0] == pytest.approx(3.2, rel=1e-3)


def test_frame_gain_counts_the_blank():
    # the whole-frame gain includes the held output, while the valid-edge error is judged
    # against the sine through the valid samples alone
    time, vout, rst, valid = frame_record()
    held = np.where((time < 60e-6) | (time >= 544.5e-6), 0.0, vout)
    gain, error = frame.frame_figures(time, held, rst, valid, 2000, 2750, LEVELS)
    full_gain, _ = frame.frame_figures(time, vout, rst, valid, 2000, 2750, LEVELS)
    assert full_gain == pytest.approx(1.6, rel=1e-3)
    assert gain < full_gain * 0.99
    assert error < 0.5


def test_frame_error_at_valid_edge():
    # 10% of the 3.2 V amplitude sits on the output where valid first rises
    _, error = frame.frame_figures(*frame_record(bump_at=80e-6, bump=0.32), 2000, 2750, LEVELS)
    assert error == pytest.approx(10.0, rel=0.02)


def test_frame_ignores_releases_before_its_start():
    # a fall of rst while the supplies ramp, ahead of the real first frame
    time, vout, rst, valid = frame_record()
    rst = np.where((time >= 0.3e-6) & (time < 0.5e-6), 0.0, rst)
    gain, _ = frame.frame_figures(time, vout, rst, valid, 2000, 2750, LEVELS, after=2e-6)
    assert gain == pytest.approx(1.6, rel=1e-3)
    with pytest.raises(frame.MeasurementError, match="less than half"):
        frame.frame_figures(time, vout, rst, valid, 2000, 2750, LEVELS)


def test_frame_needs_two_releases():
    time, vout, rst, valid = frame_record()
    rst = np.where(time < 33e-6, 5.0, 0.0)
    with pytest.raises(frame.MeasurementError, match="reset releases"):
        frame.frame_figures(time, vout, rst, valid, 2000, 2750, LEVELS)


def test_frame_needs_a_whole_modulation_period():
    # 300 us of valid at 2.75 kHz is less than one period
    time, vout, rst, valid = frame_record()
    rst = np.where((time < 33e-6) | ((time >= 380e-6) & (time < 381e-6)), 5.0, 0.0)
    valid = np.where((time >= 80e-6) & (time < 380e-6), 1.8, 0.0)
    with pytest.raises(frame.MeasurementError, match="shorter than one period"):
        frame.frame_figures(time, vout, rst, valid, 2000, 2750, LEVELS)


def test_frame_cli(tmp_path):
    time, vout, rst, valid = frame_record()
    np.savetxt(tmp_path / "frame_out.txt", np.column_stack([time, vout, time, rst, time, valid]))
    result = run("frame.py", tmp_path, "--am-ff", "2000", "--am-hz", "2750", "--after-us", "2")
    assert result.returncode == 0, result.stderr
    assert "am_sens_mv_per_ff = 1.6" in result.stdout
    assert "valid_edge_error_pct = " in result.stdout


def test_frame_cli_missing_and_garbled(tmp_path):
    result = run("frame.py", tmp_path, "--am-ff", "2000", "--am-hz", "2750")
    assert result.returncode != 0 and "missing" in result.stderr and "=" not in result.stdout
    (tmp_path / "frame_out.txt").write_text((CASES / "frame_out_garbled.txt").read_text())
    result = run("frame.py", tmp_path, "--am-ff", "2000", "--am-hz", "2750")
    assert result.returncode != 0 and "frame:" in result.stderr and "=" not in result.stdout


# modes

import modes  # noqa: E402

EDGES = (80e-6, 232e-6, 417e-6)
EDGE_NAMES = "power_up,range_change,reset_release"


def modes_record(settle_tau=5e-6, edges=EDGES, level=3.15):
    time = np.arange(0, 520e-6, 20e-9)
    vout = np.full_like(time, level)
    valid = np.zeros_like(time)
    for edge in edges:
        # output steps at the blank before each edge and settles with settle_tau
        start = edge - 31e-6
        vout = np.where(time >= start, level - 0.75 * level * np.exp(-(time - start) / settle_tau), vout)
        valid = np.where((time >= edge) & (time < edge + 102e-6), 1.8, valid)
    return time, vout, valid


def printed(stdout, name):
    values = [line.split("=", 1)[1] for line in stdout.splitlines() if line.split("=", 1)[0].strip() == name]
    assert len(values) == 1, stdout
    return float(values[0])


def test_modes_settled_output_has_small_error():
    edges, errors = modes.valid_errors(*modes_record(settle_tau=3e-6), 0.9)
    assert len(errors) == 3
    assert edges == pytest.approx(EDGES, abs=0.1e-6)
    assert max(errors) < 0.01


def test_modes_slow_filter_is_caught():
    # 31 us after the step with a 10 us time constant leaves 0.75*exp(-3.1) of the level
    _, errors = modes.valid_errors(*modes_record(settle_tau=10e-6), 0.9)
    assert max(errors) == pytest.approx(100 * 0.75 * np.exp(-3.1), rel=0.05)


def test_modes_refuses_an_event_before_the_comparison():
    time, vout, valid = modes_record(settle_tau=3e-6)
    valid = np.where((time >= 150e-6) & (time < 152e-6), 0.0, valid)
    with pytest.raises(modes.MeasurementError, match="falls within 100 cycles"):
        modes.valid_errors(time, vout, valid, 0.9)


@pytest.mark.parametrize("bad", [1, 3])
def test_modes_cli_prints_the_worst_edge_in_both_orders(tmp_path, bad):
    time, vout, valid = modes_record(settle_tau=3e-6)
    edge = EDGES[bad - 1]
    worse = np.where((time >= edge) & (time < edge + 1e-6), vout * 1.05, vout)
    np.savetxt(tmp_path / "modes_out.txt", np.column_stack([time, worse, time, valid]))
    result = run("modes.py", tmp_path, "--edges", EDGE_NAMES)
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout, "valid_error_pct") == pytest.approx(5.0, rel=0.02)
    assert printed(result.stdout, "valid_worst_edge") == bad
    assert f"worst edge: {EDGE_NAMES.split(',')[bad - 1]}," in result.stdout
    for number in {1, 2, 3} - {bad}:
        assert printed(result.stdout, f"valid_rise{number}_error_pct") < 0.01


def test_modes_cli_counts_edges(tmp_path):
    time, vout, valid = modes_record()
    np.savetxt(tmp_path / "modes_out.txt", np.column_stack([time, vout, time, valid]))
    result = run("modes.py", tmp_path, "--edges", EDGE_NAMES)
    assert result.returncode == 0, result.stderr
    assert "valid_error_pct = " in result.stdout
    result = run("modes.py", tmp_path, "--edges", EDGE_NAMES + ",another")
    assert result.returncode != 0 and "expected 4" in result.stderr and "valid_error_pct" not in result.stdout
    result = run("modes.py", tmp_path, "--edges", "power_up,,reset_release")
    assert result.returncode != 0 and "valid_error_pct" not in result.stdout


def test_modes_cli_missing_and_garbled(tmp_path):
    result = run("modes.py", tmp_path, "--edges", EDGE_NAMES)
    assert result.returncode != 0 and "missing" in result.stderr
    (tmp_path / "modes_out.txt").write_text((CASES / "frame_out_garbled.txt").read_text())
    result = run("modes.py", tmp_path, "--edges", EDGE_NAMES)
    assert result.returncode != 0 and "modes:" in result.stderr and "=" not in result.stdout
