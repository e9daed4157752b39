"""Known-answer tests of the sequencer bench's log parsing and the flow's report parsing."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


seq_bench = load("seq_bench", "benches/seq/seq_bench.py")
seq_flow = load("seq_flow", "flow/seq_flow.py")


def case(name):
    return (CASES / name).read_text()


# bench log

def test_log_counts():
    assert seq_bench.parse_summary(case("seq_bench_log.txt")) == {"failures": 3, "unknown_outputs": 7}


def test_log_garbled_count():
    with pytest.raises(seq_bench.BenchError, match="not a count"):
        seq_bench.parse_summary(case("seq_bench_log_garbled.txt"))


def test_log_unfinished():
    with pytest.raises(seq_bench.BenchError, match="failures"):
        seq_bench.parse_summary(case("seq_bench_log_unfinished.txt"))


def test_log_missing_one_figure():
    text = case("seq_bench_log.txt").replace("unknown_outputs = 7\n", "")
    with pytest.raises(seq_bench.BenchError, match="unknown_outputs"):
        seq_bench.parse_summary(text)


def test_log_repeated_figure():
    text = case("seq_bench_log.txt") + "failures = 0\n"
    with pytest.raises(seq_bench.BenchError, match="2 'failures ='"):
        seq_bench.parse_summary(text)


def test_log_without_coverage_line():
    text = case("seq_bench_log.txt").replace("checked 12586", "looked at 12586")
    with pytest.raises(seq_bench.BenchError, match="did not finish"):
        seq_bench.parse_summary(text)


def test_log_empty():
    with pytest.raises(seq_bench.BenchError):
        seq_bench.parse_summary("")


def test_plusargs_carry_the_design_centre():
    args = seq_bench.plusargs()
    assert "+ca_gain_high_v_per_ff=0.0005" in args
    assert "+demod_gain=-0.788" in args
    assert "+noise=0" in args


# slack

def test_slack_negative_setup_and_positive_hold():
    # the report lists hold first, so an order-based parser swaps them
    setup, hold = seq_flow.parse_worst_slack(case("seq_sta_negative.log"))
    assert setup == pytest.approx(-1.2345, abs=1e-9)
    assert hold == pytest.approx(0.0567, abs=1e-9)


def test_slack_positive_both():
    setup, hold = seq_flow.parse_worst_slack(case("seq_sta_unannotated.log"))
    assert setup == pytest.approx(297.5542, abs=1e-9)
    assert hold == pytest.approx(0.7475, abs=1e-9)


def test_slack_missing_hold():
    text = case("seq_sta_negative.log").replace("worst slack min 0.0567\n", "")
    with pytest.raises(seq_flow.FlowError, match="worst slack min"):
        seq_flow.parse_worst_slack(text)


def test_slack_not_a_number():
    text = case("seq_sta_negative.log").replace("-1.2345", "INF")
    with pytest.raises(seq_flow.FlowError):
        seq_flow.parse_worst_slack(text)


def test_annotation_floating_drivers_only():
    seq_flow.check_annotation(case("seq_sta_negative.log"))


def test_annotation_loaded_driver_without_parasitics():
    with pytest.raises(seq_flow.FlowError, match="_31_/Y"):
        seq_flow.check_annotation(case("seq_sta_unannotated.log"))


def test_annotation_unconstrained_endpoints():
    with pytest.raises(seq_flow.FlowError, match="unconstrained"):
        seq_flow.check_annotation(case("seq_sta_unconstrained.log"))


def test_annotation_unfinished_run():
    text = case("seq_sta_negative.log").replace("timing done\n", "")
    with pytest.raises(seq_flow.FlowError, match="did not finish"):
        seq_flow.check_annotation(text)


# route DRC

def test_drc_three_violations():
    assert seq_flow.count_drc_violations(case("seq_route_drc.rpt"), case("seq_route.log")) == 3


def test_drc_clean():
    log = case("seq_route.log").replace("= 3.", "= 0.")
    assert seq_flow.count_drc_violations("", log) == 0


def test_drc_report_disagrees_with_log():
    log = case("seq_route.log").replace("= 3.", "= 6.")
    with pytest.raises(seq_flow.FlowError, match="6 violations"):
        seq_flow.count_drc_violations(case("seq_route_drc.rpt"), log)


def test_drc_empty_report_with_violations_in_log():
    with pytest.raises(seq_flow.FlowError):
        seq_flow.count_drc_violations("", case("seq_route.log"))


def test_drc_log_without_count():
    with pytest.raises(seq_flow.FlowError, match="no violation count"):
        seq_flow.count_drc_violations("", "[INFO DRT-0198] Complete detail routing.\n")


def test_drc_router_unfinished():
    log = case("seq_route.log").replace("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(seq_flow.FlowError, match="did not complete"):
        seq_flow.count_drc_violations(case("seq_route_drc.rpt"), log)
