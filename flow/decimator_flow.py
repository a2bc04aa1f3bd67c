# ==============================================================================
# decimator_flow.py            stock OpenROAD flow of the sinc3 decimator
# ==============================================================================

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "sinc3.sdc"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{}.lib"
CORNERS = {"slow": "ss_100C_1v60", "fast": "ff_n40C_1v95"}
STAGE = "sky130hd/sinc3/base"
PHYSICAL = ("sky130_fd_sc_hd__fill", "sky130_fd_sc_hd__decap", "sky130_fd_sc_hd__tapvpwrvgnd")


class FlowError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Report parsing
# ------------------------------------------------------------------------------

def parse_slack(text, kind):
    """Worst slack in ns from the 'worst slack max|min' line of report_worst_slack."""
    found = re.findall(rf"^worst slack {kind} (\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{len(found)} 'worst slack {kind}' lines, 1 expected")
    try:
        slack = float(found[0])
    except ValueError:
        slack = math.nan
    # an unconstrained design reports INF
    if not math.isfinite(slack):
        raise FlowError(f"worst slack {kind} reads '{found[0]}'")
    return slack


def parse_count(text, name):
    """An integer printed as 'name = N' by the timing script."""
    found = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{len(found)} '{name}' lines, 1 expected")
    return int(found[0])


def count_drc(text):
    """Markers in the router's DRC report, one 'violation type' line each."""
    return len(re.findall(r"^\s*violation type:", text, re.MULTILINE))


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run(command, log, cwd, env=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")
    return Path(log).read_text()


def timing_script(corner, results, with_design_checks):
    lines = [
        f"read_liberty {Path(os.environ['PDK_ROOT']) / LIBERTY.format(CORNERS[corner])}",
        f"read_db {results / '6_final.odb'}",
        f"read_sdc {SDC}",
        "set_propagated_clock [all_clocks]",
        f"read_spef {results / '6_final.spef'}",
        "report_worst_slack -max -digits 3",
        "report_worst_slack -min -digits 3",
        "report_checks -path_delay min_max -format full_clock_expanded -digits 3",
    ]
    if with_design_checks:
        lines += [
            "set violations [check_antennas]",
            'puts "antenna_nets = $violations"',
            "set logic 0",
            "foreach inst [[ord::get_db_block] getInsts] {",
            "  set master [[$inst getMaster] getName]",
            f"  if {{![regexp {{^({'|'.join(PHYSICAL)})}} $master]}} {{ incr logic }}",
            "}",
            'puts "logic_cells = $logic"',
        ]
    return "\n".join(lines + ["exit"]) + "\n"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    work = folder / "orfs"
    work.mkdir(parents=True, exist_ok=True)
    results = work / "results" / STAGE
    reports = work / "reports" / STAGE
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))

    env = dict(os.environ, WORK_HOME=str(work), FLOW_HOME=str(flow_home),
               NUM_CORES=os.environ.get("NUM_CORES", "2"))
    start = time.monotonic()
    run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"],
        folder / "flow.log", work, env)
    seconds = time.monotonic() - start

    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow wrote no {name}")
    drc_report = reports / "5_route_drc.rpt"
    if not drc_report.is_file():
        raise FlowError(f"the flow wrote no {drc_report.name}")
    drc = count_drc(drc_report.read_text())

    setup = []
    hold = []
    antenna = logic_cells = None
    for corner in CORNERS:
        script = folder / f"timing_{corner}.tcl"
        script.write_text(timing_script(corner, results, corner == "slow"))
        text = run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                   folder / f"timing_{corner}.log", folder)
        setup.append(parse_slack(text, "max"))
        hold.append(parse_slack(text, "min"))
        if corner == "slow":
            antenna = parse_count(text, "antenna_nets")
            logic_cells = parse_count(text, "logic_cells")
        print(f"# {corner}: setup {setup[-1]:.3f} ns, hold {hold[-1]:.3f} ns", file=sys.stderr)

    print(f"setup_slack_ns = {min(setup):.3f}")
    print(f"hold_slack_ns = {min(hold):.3f}")
    print(f"violations = {drc + antenna}")
    print(f"drc_markers = {drc}")
    print(f"antenna_nets = {antenna}")
    print(f"logic_cells = {logic_cells}")
    print(f"flow_s = {seconds:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, KeyError) as error:
        sys.exit(f"Error: {error}")
