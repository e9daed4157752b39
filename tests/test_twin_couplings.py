"""Known answers of the twin coupling table for extracted netlists."""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "twin_couplings.py"
CASES = Path(__file__).resolve().parent / "cases"


def run(case, *options):
    return subprocess.run([sys.executable, str(SCRIPT), str(CASES / case), *options],
                          capture_output=True, text=True)


def rows(result):
    """Table rows keyed by (net, other net): twin pair, both values in fF and the flag."""
    found = {}
    for line in result.stdout.splitlines()[1:]:
        words = line.split()
        if len(words) < 6:
            continue
        net, other, value, mirror, mate = words[:5]
        found[(net, other)] = (mirror, float(value), float(mate), words[6:] == ["MISS"])
    return found


def test_balanced_twins_pass():
    result = run("twin_couplings_balanced.spice")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == "twin_misses = 0"
    assert rows(result) == {
        ("inp", "avss"): ("avss/inn", 10.0, 10.4, False),
        ("inp", "clka"): ("clkb/inn", 7.0, 7.2, False),
        ("inp", "outn"): ("inn/outp", 6.0, 6.3, False),
        ("outp", "avdd"): ("avdd/outn", 6.0, 5.8, False),
    }


def test_unbalanced_twin_misses():
    result = run("twin_couplings_unbalanced.spice")
    assert result.returncode == 1
    assert result.stdout.splitlines()[-1] == "twin_misses = 1"
    found = rows(result)
    assert found[("inp", "avss")] == ("avss/inn", 10.0, 8.0, True)
    assert found[("outp", "avss")] == ("avss/outn", 6.0, 6.1, False)


def test_coupling_under_threshold_is_left_out():
    # outp to avss is 2 fF and has no twin, so it would miss if it were listed
    assert ("outp", "avss") not in rows(run("twin_couplings_balanced.spice"))

    result = run("twin_couplings_balanced.spice", "--threshold", "1")
    assert result.returncode == 1
    assert rows(result)[("outp", "avss")] == ("avss/outn", 2.0, 0.0, True)


def test_wider_limit_passes_the_unbalanced_twin():
    result = run("twin_couplings_unbalanced.spice", "--limit", "0.25")
    assert result.returncode == 0
    assert result.stdout.splitlines()[-1] == "twin_misses = 0"


def test_netlist_without_wiring_fails():
    result = run("twin_couplings_unwired.spice")
    assert result.returncode != 0
    assert "no wiring capacitors" in result.stderr


def test_missing_netlist_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_gate_lines_named_alone_are_their_own_twins():
    # by name gp and gn pair up and the case looks balanced; each switches both outputs,
    # so outp to gp must match outn to gp, which it does not
    assert run("twin_couplings_gate_line.spice", "outp", "outn").returncode == 0
    result = run("twin_couplings_gate_line.spice", "outp", "outn", "--alone", "gp", "gn")
    assert result.returncode == 1
    assert rows(result)[("outp", "gp")] == ("gp/outn", 10.0, 0.0, True)
