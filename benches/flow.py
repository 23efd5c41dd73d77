import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "flow"))

from run_flow import FlowError, flow_variable, run_flow  # noqa: E402
from volpin.digital import (ReportError, bench_folder, count_drc_violations, read_antenna_nets,  # noqa: E402
                            read_metric, worst_slack)

TOOLS = ("yosys", "openroad", "make")
STA_SCRIPT = ROOT / "benches" / "flow_sta.tcl"
CORNERS = ("slow", "fast")
STA_SECONDS = 600


class BenchError(RuntimeError):
    """A report is missing or a tool failed."""


def read_report(path):
    if not path.is_file():
        raise BenchError(f"{path} does not exist")
    return path.read_text()


# ROUTING

def violations(work, results):
    """DRC violations left by detailed routing and antenna violations, from the flow's own reports."""
    reports = work / "reports" / "sky130hd" / "volpin_ctrl" / "base"
    logs = work / "logs" / "sky130hd" / "volpin_ctrl" / "base"
    metrics = read_report(logs / "5_2_route.json")

    drc = count_drc_violations(read_report(reports / "5_route_drc.rpt"))
    if drc != read_metric(metrics, "detailedroute__route__drc_errors"):
        raise BenchError("the DRC report and the router's metrics disagree")

    read_report(reports / "drt_antennas.log")
    antenna = read_antenna_nets(read_report(logs / "5_2_route.log"))
    if antenna != read_metric(metrics, "detailedroute__antenna__violating__nets"):
        raise BenchError("the antenna check's log and the router's metrics disagree")
    if not (results / "6_final.odb").is_file():
        raise BenchError("the flow wrote no final database")
    return drc, antenna


# TIMING

def corner_slack(run, work, results, corner):
    """Worst setup or hold slack with only this corner's Liberty loaded, as the flow gave it."""
    files = flow_variable(work, f"{corner.upper()}_LIB_FILES")
    if len(files) != 1 or not Path(files[0]).is_file():
        raise BenchError(f"{corner.upper()}_LIB_FILES is not one Liberty file: {files}")
    liberty = files[0]
    sdc = flow_variable(work, "SDC_FILE")
    env = dict(os.environ, FLOW_RESULTS=str(results), FLOW_LIBERTY=liberty, FLOW_SDC=" ".join(sdc))
    log = run / f"sta_{corner}.log"
    try:
        result = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(STA_SCRIPT)],
                                cwd=run, env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, timeout=STA_SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"timing at the {corner} corner ran past {STA_SECONDS} s") from None
    log.write_text(result.stdout)
    if result.returncode != 0 or "[ERROR" in result.stdout:
        raise BenchError(f"timing at the {corner} corner failed; see {log}")
    return worst_slack(result.stdout)


def cell_figures(work):
    """Logic cells of the result and their area, without well taps (fill is not counted)."""
    metrics = read_report(work / "logs" / "sky130hd" / "volpin_ctrl" / "base" / "6_report.json")
    cells = read_metric(metrics, "finish__design__instance__count__stdcell")
    area = read_metric(metrics, "finish__design__instance__area__stdcell")
    cells -= read_metric(metrics, "finish__design__instance__count__class:tap_cell")
    area -= read_metric(metrics, "finish__design__instance__area__class:tap_cell")
    return cells, area


def main():
    run = bench_folder("flow", TOOLS)

    work = run / "flow"
    try:
        results = run_flow(work, "finish")
        drc, antenna = violations(work, results)
        slacks = {corner: corner_slack(run, work, results, corner) for corner in CORNERS}
        cells, area = cell_figures(work)
    except (BenchError, FlowError, ReportError, OSError) as error:
        sys.exit(f"flow: {error}")

    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antenna}")
    print(f"violations = {drc + antenna}")
    print(f"slack_slow_ns = {slacks['slow']:.4f}")
    print(f"slack_fast_ns = {slacks['fast']:.4f}")
    print(f"logic_cells = {cells}")
    print(f"logic_area_um2 = {area:.2f}")


if __name__ == "__main__":
    main()
