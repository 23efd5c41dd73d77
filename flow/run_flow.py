#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys
from pathlib import Path

CONFIG = Path(__file__).resolve().parent / "config.mk"
MAX_CORES = 2


class FlowError(RuntimeError):
    """The stock flow stopped or could not start."""


def results_folder(work):
    return Path(work).resolve() / "results" / "sky130hd" / "volpin_ctrl" / "base"


def make_command(work, target):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at the stock flow")
    cores = min(MAX_CORES, os.cpu_count() or 1)
    return ["make", "-f", str(Path(flow_home, "Makefile")), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={Path(work).resolve()}", f"NUM_CORES={cores}", target]


def run_flow(work, target="finish"):
    """Run the stock flow up to target in its own work folder and return the results folder."""
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    log = work / f"{target}.log"
    with log.open("w") as stream:
        result = subprocess.run(make_command(work, target), cwd=work, stdout=stream,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"the flow stopped at {target} (exit {result.returncode}); see {log}")
    return results_folder(work)


def flow_variable(work, name):
    """A variable as the flow sees it with this configuration, such as SLOW_LIB_FILES."""
    result = subprocess.run(make_command(work, f"print-{name}"), cwd=work, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    prefix = f"{name}: "
    lines = [line for line in result.stdout.splitlines() if line.startswith(prefix)]
    if result.returncode != 0 or len(lines) != 1:
        raise FlowError(f"the flow did not print {name}")
    return lines[0][len(prefix):].split()


def main():
    parser = argparse.ArgumentParser(description="volpin_ctrl through the stock OpenROAD flow")
    parser.add_argument("work", type=Path, help="work folder, never inside FLOW_HOME")
    parser.add_argument("target", nargs="?", default="finish", help="flow target, such as synth")
    args = parser.parse_args()
    try:
        print(run_flow(args.work, args.target))
    except FlowError as error:
        sys.exit(f"run_flow: {error}")


if __name__ == "__main__":
    main()
