#!/usr/bin/env python3
"""Stock ORFS flow on karcv_seq (sky130hd), slack at each corner, route DRC and the gate-level bench."""

import importlib.util
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
DESIGN = "karcv_seq"
PLATFORM = "sky130hd"

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
LIB_DIR = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
CELL_MODELS = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
CORNER_LIBS = {
    "slow": LIB_DIR / "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": LIB_DIR / "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}

STA_SCRIPT = """\
read_liberty {liberty}
read_db {odb}
set ::clock_tree_built 1
read_sdc {sdc}
read_spef {spef}
report_parasitic_annotation -report_unannotated

# outputs that drive nothing, which the SPEF leaves out
set floating {{}}
foreach pin [get_pins -hierarchical *] {{
    if {{[get_property $pin direction] ne "output"}} {{ continue }}
    set net [get_nets -quiet -of_objects $pin]
    if {{$net eq "" || [llength [get_pins -quiet -of_objects $net]] + [llength [get_ports -quiet -of_objects $net]] <= 1}} {{
        lappend floating [get_full_name $pin]
    }}
}}
puts "floating outputs: $floating"

puts "check_setup begin"
check_setup -verbose
puts "check_setup end"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "timing done"
exit
"""


class FlowError(Exception):
    pass


def load_bench():
    path = ROOT / "benches" / "seq" / "seq_bench.py"
    spec = importlib.util.spec_from_file_location("seq_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# report parsing

def parse_worst_slack(text):
    """Setup and hold worst slack (ns) from report_worst_slack -max and -min."""
    slack = {}
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind}\s+(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"expected one 'worst slack {kind}' line, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"'worst slack {kind} {found[0]}' is not a number")
        if value != value or abs(value) > 1e6:
            raise FlowError(f"'worst slack {kind} {found[0]}' is not a real slack")
        slack[kind] = value
    return slack["max"], slack["min"]


def check_annotation(text):
    """Every driver that has a load carries parasitics, and check_setup is clean."""
    if not re.search(r"^timing done$", text, re.MULTILINE):
        raise FlowError("the timing run did not finish")
    match = re.search(r"^Found (\d+) unannotated drivers\.\n((?:[ \t]+\S+\n)*)", text, re.MULTILINE)
    floating = re.search(r"^floating outputs: (.*)$", text, re.MULTILINE)
    if match is None or floating is None:
        raise FlowError("the timing run printed no parasitic annotation")
    unannotated = match.group(2).split()
    if len(unannotated) != int(match.group(1)):
        raise FlowError(f"{match.group(1)} unannotated drivers announced, {len(unannotated)} listed")
    loaded = sorted(set(unannotated) - set(floating.group(1).split()))
    if loaded:
        raise FlowError(f"drivers without parasitics from the SPEF: {' '.join(loaded)}")
    setup = re.search(r"^check_setup begin\n(.*?)^check_setup end$", text, re.MULTILINE | re.DOTALL)
    if setup is None:
        raise FlowError("check_setup did not run")
    if setup.group(1).strip():
        raise FlowError(f"check_setup: {setup.group(1).strip().splitlines()[0]}")


def count_drc_violations(report_text, log_text):
    """Violations in the detailed router's report, which must agree with its own last count."""
    markers = len(re.findall(r"^\s*violation type:", report_text, re.MULTILINE))
    counts = re.findall(r"Number of violations = (\d+)\.", log_text)
    if not counts:
        raise FlowError("the detailed router's log has no violation count")
    if "Complete detail routing" not in log_text:
        raise FlowError("the detailed router did not complete")
    if int(counts[-1]) != markers:
        raise FlowError(f"the router's log ends at {counts[-1]} violations, its report lists {markers}")
    return markers


# steps

def run(command, log, cwd, env=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=stream, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        sys.stdout.write(Path(log).read_text()[-3000:])
        raise FlowError(f"{command[0]} exited with {result.returncode} (log {log})")
    return Path(log).read_text()


def run_flow(work):
    env = dict(os.environ, PDK_ROOT=str(PDK_ROOT), FLOW_HOME=str(FLOW_HOME))
    command = ["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "NUM_CORES=1", "finish"]
    run(command, work / "flow.log", ROOT, env)
    results = work / "results" / PLATFORM / DESIGN / "base"
    outputs = {name: results / name for name in ("6_final.odb", "6_final.spef", "6_final.v")}
    for path in outputs.values():
        if not path.is_file():
            raise FlowError(f"the flow left no {path}")
    return outputs


def time_corner(work, corner, outputs):
    script = work / f"sta_{corner}.tcl"
    script.write_text(STA_SCRIPT.format(liberty=CORNER_LIBS[corner], odb=outputs["6_final.odb"],
                                        sdc=SDC, spef=outputs["6_final.spef"]))
    text = run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], work / f"sta_{corner}.log", work)
    if re.search(r"^\[ERROR", text, re.MULTILINE):
        raise FlowError(f"the timing run at the {corner} corner reported an error (log sta_{corner}.log)")
    check_annotation(text)
    return parse_worst_slack(text)


def route_violations(work):
    report = work / "reports" / PLATFORM / DESIGN / "base" / "5_route_drc.rpt"
    log = work / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.log"
    for path in (report, log):
        if not path.is_file():
            raise FlowError(f"{path} is missing")
    return count_drc_violations(report.read_text(), log.read_text())


def main():
    base = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "seq_work" / "flow"))
    work = base / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    bench = load_bench()
    start = time.monotonic()
    try:
        for path in CORNER_LIBS.values():
            if not path.is_file():
                raise FlowError(f"{path} is missing")
        outputs = run_flow(work)
        flow_minutes = (time.monotonic() - start) / 60
        figures = {"route_violations": route_violations(work)}
        for corner in ("slow", "fast"):
            setup, hold = time_corner(work, corner, outputs)
            figures[f"setup_slack_{corner}_ns"] = setup
            figures[f"hold_slack_{corner}_ns"] = hold

        # The routed netlist, with the tree and the hold buffers, is the one that was timed.
        cells = [CELL_MODELS / "primitives.v", CELL_MODELS / "sky130_fd_sc_hd.v"]
        gate = bench.run_bench(cells + [outputs["6_final.v"]], base / "gate", "seq_gate",
                               defines=("-DFUNCTIONAL", "-DUNIT_DELAY=#1"))
    except (FlowError, bench.BenchError) as error:
        print(f"seq_flow: {error}", file=sys.stderr)
        return 1

    print(f"flow took {flow_minutes:.1f} min, everything {(time.monotonic() - start) / 60:.1f} min")
    print(f"route_violations = {figures['route_violations']}")
    for corner in ("slow", "fast"):
        print(f"setup_slack_{corner}_ns = {figures[f'setup_slack_{corner}_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures[f'hold_slack_{corner}_ns']:.4f}")
    print(f"gate_failures = {gate['failures']}")
    print(f"gate_unknown_outputs = {gate['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
