"""Known-answer tests of the noise bench's post step."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "post"
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(POST))

import noise  # noqa: E402

ESTIMATE = "resolution 0.0861\nktc 20.87\n"
FULL_SCALE = "resolution_fs 0.1038\n"


def run(folder):
    return subprocess.run([sys.executable, str(POST / "noise.py")], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})


def noise_folder(tmp_path, terms="noise_terms_sound.txt", terms_fs="noise_terms_sound.txt",
                 estimate=ESTIMATE, estimate_fs=FULL_SCALE):
    for name, case in (("noise_terms.txt", terms), ("noise_terms_fs.txt", terms_fs)):
        if case is not None:
            (tmp_path / name).write_text((CASES / case).read_text())
    for name, text in (("noise_estimate.txt", estimate), ("noise_estimate_fs.txt", estimate_fs)):
        if text is not None:
            (tmp_path / name).write_text(text)
    return tmp_path


def assert_no_figure(result, message):
    assert result.returncode != 0
    assert message in result.stderr
    assert "resolution_af" not in result.stdout and "resolution_fs_af" not in result.stdout


# sound runs

def test_sound_terms_give_the_figures(tmp_path):
    result = run(noise_folder(tmp_path))
    assert result.returncode == 0, result.stderr
    assert "resolution_af = 0.0861" in result.stdout
    assert "resolution_fs_af = 0.1038" in result.stdout
    assert "ktc_af = 20.87" in result.stdout
    assert ".noise estimates" in result.stdout
    # device totals of each run are listed, largest first, and their parts are not
    terms = [line.split()[1] for line in result.stdout.splitlines() if line.startswith("term ")]
    assert terms == ["m.xca.xfolda.msky130_fd_pr__nfet_g5v0d10v5", "m.xca.xina1.msky130_fd_pr__pfet_g5v0d10v5",
                     "r.xbias.xr1.rbody"] * 2


@pytest.mark.parametrize("run_name, label", [("terms", "dC = 10 fF"), ("terms_fs", "dC = +2 pF")])
def test_negligible_negative_term_is_named_and_passes(tmp_path, run_name, label):
    result = run(noise_folder(tmp_path, **{run_name: "noise_terms_negligible_negative.txt"}))
    assert result.returncode == 0, result.stderr
    # the device total and its thermal part are both named, in the run that holds them
    notes = [line for line in result.stdout.splitlines() if "xswran" in line and line.startswith("note:")]
    assert len(notes) == 2
    assert all(note.startswith(f"note: {label}: ") and "counted as zero" in note for note in notes)
    assert "resolution_af = 0.0861" in result.stdout


def test_drop_rule_at_its_edge():
    terms = {"m.a": 1e-16, "m.b": -1e-25, "m.c": -1.01e-25}
    cleaned, dropped = noise.drop_negligible_negatives(terms)
    assert dropped == ["m.b"]
    assert cleaned["m.b"] == 0.0 and cleaned["m.c"] == -1.01e-25
    assert noise.unsound(cleaned) == ["m.c"]


# void runs

@pytest.mark.parametrize("case", ["noise_terms_negative_part.txt", "noise_terms_nan.txt"])
@pytest.mark.parametrize("run_name", ["terms", "terms_fs"])
def test_large_negative_or_nan_term_withholds_the_figures(tmp_path, case, run_name):
    result = run(noise_folder(tmp_path, **{run_name: case}))
    assert_no_figure(result, "negative or not a number")


@pytest.mark.parametrize("case", ["noise_terms_resistors_zero.txt", "noise_terms_resistors_absent.txt"])
@pytest.mark.parametrize("run_name", ["terms", "terms_fs"])
def test_silent_resistors_withhold_the_figures(tmp_path, case, run_name):
    result = run(noise_folder(tmp_path, **{run_name: case}))
    assert_no_figure(result, "res_high_po resistors make no noise")


def test_resistor_rule_reads_only_the_kit_resistor_terms():
    terms = noise.read_terms(CASES / "noise_terms_resistors_zero.txt")
    assert "rcar" in terms
    assert noise.poly_resistor_noise(terms) == 0.0
    assert noise.poly_resistor_noise(noise.read_terms(CASES / "noise_terms_sound.txt")) > 0


def test_full_scale_figure_missing(tmp_path):
    assert_no_figure(run(noise_folder(tmp_path, estimate_fs=None)), "missing")


@pytest.mark.parametrize("text, message", [("resolution_fs\n", "expected one line"),
                                           ("resolution_fs 0.1\nresolution_fs 0.1\n", "expected one line"),
                                           ("resolution_fs nan\n", "positive"),
                                           ("resolution_fs abc\n", "not a number")])
def test_full_scale_figure_garbled(tmp_path, text, message):
    assert_no_figure(run(noise_folder(tmp_path, estimate_fs=text)), message)


def test_missing_terms(tmp_path):
    assert_no_figure(run(noise_folder(tmp_path, terms=None)), "missing")


def test_missing_full_scale_terms(tmp_path):
    assert_no_figure(run(noise_folder(tmp_path, terms_fs=None)), "missing")


def test_missing_estimate(tmp_path):
    assert_no_figure(run(noise_folder(tmp_path, estimate=None)), "missing")


@pytest.mark.parametrize("text, message", [("resolution 0.0861\nktc -1\n", "positive"),
                                           ("resolution\n", "unexpected line")])
def test_garbled_estimate(tmp_path, text, message):
    assert_no_figure(run(noise_folder(tmp_path, estimate=text)), message)
