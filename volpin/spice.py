import os
import subprocess
from pathlib import Path

from volpin.measure import read_wrdata

ROOT = Path(__file__).resolve().parent.parent


class SimulationError(RuntimeError):
    """ngspice failed or left out what the deck asked for."""


def signoff_environment():
    """Header, netlist and run folder that the sign-off tool gives a command bench."""
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        run = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise SimulationError(f"{missing.args[0]} is not set; run this through signoff") from None
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"{path} does not exist")
    run.mkdir(parents=True, exist_ok=True)
    return header, netlist, run


def corner_supply():
    """The corner's VDD that the sign-off tool gives a command bench."""
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise SimulationError("SIGNOFF_VDD is missing or not a number") from None


def chip_mode():
    """The level of CURV_EN that a row sets with at = {curv = ...}: 0 (normal) unless set."""
    text = os.environ.get("SIGNOFF_CURV", "0")
    try:
        level = float(text)
    except ValueError:
        raise SimulationError(f"SIGNOFF_CURV is {text!r}, not 0 or 1") from None
    if level not in (0.0, 1.0):
        raise SimulationError(f"SIGNOFF_CURV is {text!r}, not 0 or 1")
    return int(level)


def run_ngspice(deck_text, run, name):
    """Write a deck into the run folder and run ngspice on it from the project root.

    Relative includes in the deck resolve against the project root.
    """
    deck = run / f"{name}.sp"
    log = run / f"{name}.log"
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=ROOT,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(result.stdout)
    failed = [line for line in result.stdout.splitlines()
              if "error" in line.lower() and "abstol" not in line.lower()]
    if result.returncode != 0 or failed:
        raise SimulationError(f"ngspice failed on {deck}: " + "; ".join(failed[:3] or [f"exit {result.returncode}"]))
    return log


# TRIM CODE SWEEPS

CODES = range(32)
MID_CODE = 16
TRIM_BITS = 5


def enable_sources():
    """EN pins that follow the supply as the logic drives them, from the code parameter."""
    return [f"Een{bit} en{bit} 0 vdd 0 {{floor(code / {2 ** bit}) - 2 * floor(code / {2 ** (bit + 1)})}}"
            for bit in range(TRIM_BITS)]


def reference_blocks():
    """The core, trim array and filter between vdd, vx, vref and ground."""
    return ["Xcore vdd 0 vx vref volpin_core",
            "Xtrim vx vref 0 en0 en1 en2 en3 en4 volpin_trim",
            "Xfilter vref 0 volpin_filter"]


def curvature_branch():
    """volpin_curv from vx into vref through a 0 V meter, Vbranch, switched by the curv parameter."""
    return ["Vbranch vx vx_branch 0",
            "Xcurv vdd 0 vx_branch vref curv curv_n volpin_curv",
            "Ecurv curv 0 vdd 0 {curv}",
            "Ecurv_n curv_n 0 vdd 0 {1 - curv}"]


TEMPERATURE_SWEEP = "dc temp 0 70 5"
SWEEP_POINTS = 15


def code_sweep(run, prefix):
    """Control lines that sweep VREF over 0 to 70 C at every trim code."""
    lines = []
    for code in CODES:
        lines += [f"alterparam code = {code}", "reset", TEMPERATURE_SWEEP,
                  f"wrdata {run / f'{prefix}_code{code}.txt'} v(vref)"]
    return lines


def read_code_sweep(run, prefix, code):
    """Temperatures and VREF of one code of a code_sweep, checked for its range."""
    temps, (vref,) = read_wrdata(run / f"{prefix}_code{code}.txt", 1)
    if len(temps) != SWEEP_POINTS or temps[0] != 0 or temps[-1] != 70:
        raise SimulationError(f"code {code}: the sweep did not cover 0 to 70 C in {SWEEP_POINTS} points")
    return temps, vref


def trim_search_deck(header, netlist, run, vdd, prefix, title, curv=0):
    """The whole macro in the given mode, VREF over 0 to 70 C at every trim code."""
    lines = [
        title,
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'benches' / 'macro.spice'}",
        f".param curv = {curv}",
        f"Vsupply vdd 0 {vdd}",
        "Rbias_out ibias 0 100Meg",
        "Vtest test_en 0 0",
        ".control",
        "set num_threads=1",
        "save v(vref)",
    ]
    lines += code_sweep(run, prefix)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)
