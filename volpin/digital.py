import json
import math
import os
import re
import shutil
import sys
from pathlib import Path


class ReportError(ValueError):
    """A tool's output that is missing, cut short or not understood."""


def bench_folder(bench, tools):
    """Run folder of a command bench, once every tool that it calls is found."""
    try:
        run = Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        sys.exit(f"{bench}: SIGNOFF_DIR is not set; run this through signoff")
    missing = [tool for tool in tools if shutil.which(tool) is None]
    if missing:
        sys.exit(f"{bench}: missing tools: " + ", ".join(missing))
    run.mkdir(parents=True, exist_ok=True)
    return run


# TESTBENCH AND PROOF

def read_failures(text):
    """The one failure count that the testbench prints at its end."""
    counts = re.findall(r"^failures = (\d+)\s*$", text, re.M)
    if len(counts) != 1:
        raise ReportError(f"expected one failure count from the testbench, found {len(counts)}")
    if "$finish called" not in text:
        raise ReportError("the testbench did not reach its end")
    return int(counts[0])


def read_equiv_status(text, outputs):
    """Unproven $equiv cells of the last equiv_status, which must cover every output bit."""
    if re.search(r"^ERROR: Can't match (gold|gate) port", text, re.M):
        return outputs
    statuses = re.findall(r"^Found (\d+) \$equiv cells in \w+:\s*\n\s*Of those cells (\d+) are proven "
                          r"and (\d+) are unproven\.", text, re.M)
    if not statuses:
        raise ReportError("no equiv_status result in the proof's log")
    total, proven, unproven = (int(value) for value in statuses[-1])
    if proven + unproven != total:
        raise ReportError("equiv_status counts do not add up")
    if total < outputs:
        raise ReportError(f"the proof holds {total} $equiv cells for {outputs} output bits")
    if unproven == 0 and "Equivalence successfully proven!" not in text:
        raise ReportError("equiv_status did not report the proof")
    return unproven


# ROUTING REPORTS

def count_drc_violations(text):
    """Violations in a detailed router's DRC report, which is empty when clean."""
    return len(re.findall(r"^\s*violation type:", text, re.M))


def read_metric(text, key):
    """One number from a flow step's metrics JSON."""
    try:
        value = json.loads(text)[key]
    except (json.JSONDecodeError, KeyError, TypeError):
        raise ReportError(f"no {key} in the metrics") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0:
        raise ReportError(f"{key} is {value!r}, not a count")
    return value


def read_antenna_nets(log):
    """Violating nets of the last antenna check in a flow step's log."""
    counts = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log)
    if not counts:
        raise ReportError("no antenna check in the log")
    return int(counts[-1])


# TIMING

def read_outputs(text):
    outputs = re.findall(r"^output (\S+)$", text, re.M)
    if not outputs:
        raise ReportError("the timing run listed no output ports")
    return outputs


def read_endpoint_slacks(text, group):
    """Slack of each endpoint in a report_checks -format end table of max or min paths."""
    heading = {"max": "max_delay/setup", "min": "min_delay/hold"}[group]
    match = re.search(rf"^{heading} group \S+\n(.*?)(?:\n\s*\n\S|\Z)", text, re.M | re.S)
    if not match:
        raise ReportError(f"no {heading} table")
    slacks = {}
    for line in match.group(1).splitlines():
        row = re.fullmatch(r"(\S+) \((?:output|input)\)\s+(\S+)\s+(\S+)\s+(\S+) \((MET|VIOLATED)\)",
                           line.strip())
        if row:
            slack = float(row.group(4))
            if not math.isfinite(slack):
                raise ReportError(f"slack of {row.group(1)} is {row.group(4)}")
            slacks[row.group(1)] = slack
    if not slacks:
        raise ReportError(f"the {heading} table lists no endpoint")
    return slacks


def worst_slack(text):
    """Worst setup or hold slack over the listed outputs, each of which must be timed both ways."""
    outputs = read_outputs(text)
    if "Found 0 unannotated drivers." not in text or "Found 0 partially unannotated drivers." not in text:
        raise ReportError("parasitics missing or not fully annotated")
    worst = math.inf
    for group in ("max", "min"):
        slacks = read_endpoint_slacks(text, group)
        missing = [port for port in outputs if port not in slacks]
        if missing:
            raise ReportError(f"untimed {group} paths to " + ", ".join(missing))
        worst = min(worst, min(slacks[port] for port in outputs))
    return worst
