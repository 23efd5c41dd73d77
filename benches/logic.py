import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "flow"))

from run_flow import FlowError, run_flow  # noqa: E402
from volpin.digital import ReportError, bench_folder, read_equiv_status, read_failures  # noqa: E402
from volpin.netlist import NetlistError, kit_folder, spice_to_verilog  # noqa: E402

TOOLS = ("iverilog", "vvp", "yosys", "openroad", "make")
RTL = ROOT / "rtl" / "volpin_ctrl.sv"
TESTBENCH = ROOT / "tb" / "volpin_ctrl_tb.sv"
HAND_NETLIST = ROOT / "spice" / "volpin_ctrl.spice"
OUTPUT_BITS = 9


class BenchError(RuntimeError):
    """A tool failed or left out what the bench reads."""


def run_tool(command, log, cwd, allowed=(0,)):
    result = subprocess.run(command, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(result.stdout)
    if result.returncode not in allowed:
        raise BenchError(f"{command[0]} exit {result.returncode}; see {log}")
    return result.stdout


def kit_models():
    folder = kit_folder() / "verilog"
    models = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for path in models:
        if not path.is_file():
            raise BenchError(f"{path} does not exist")
    return models


# TESTBENCH

def testbench(run, name, sources, defines=()):
    """Failures that the testbench counts on one view of the logic."""
    image = run / f"tb_{name}.vvp"
    run_tool(["iverilog", "-g2012", "-s", "volpin_ctrl_tb", *defines, "-o", str(image),
              *map(str, sources), str(TESTBENCH)], run / f"tb_{name}_compile.log", run)
    return read_failures(run_tool(["vvp", "-n", str(image)], run / f"tb_{name}.log", run))


# EQUIVALENCE

def prove(run, hand, synthesised):
    """Unproven output bits between the hand netlist and the synthesised one, both as kit cells."""
    models = kit_models()[1]
    script = run / "equiv.ys"
    script.write_text("\n".join([
        f"read_verilog -DFUNCTIONAL -DUNIT_DELAY= {models}",
        f"read_verilog {hand}",
        "rename volpin_ctrl hand",
        f"read_verilog {synthesised}",
        "rename volpin_ctrl synthesised",
        "proc",
        "flatten hand synthesised",
        "select -assert-none hand/t:sky130_* synthesised/t:sky130_*",
        "equiv_make hand synthesised equiv",
        "hierarchy -top equiv",
        "equiv_simple",
        "equiv_induct",
        "equiv_status",
        "equiv_status -assert",
        "",
    ]))
    log = run / "equiv.log"
    run_tool(["yosys", "-l", str(log), "-s", str(script)], run / "equiv_stdout.log", run, allowed=(0, 1))
    return read_equiv_status(log.read_text(), OUTPUT_BITS)


def main():
    run = bench_folder("logic", TOOLS)

    try:
        models = kit_models()
        rtl_failures = testbench(run, "rtl", [RTL])

        hand = run / "volpin_ctrl_hand.v"
        hand.write_text(spice_to_verilog(HAND_NETLIST.read_text(), "volpin_ctrl"))
        hand_failures = testbench(run, "hand", [*models, hand], ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"])

        results = run_flow(run / "flow", "synth")
        synthesised = results / "1_2_yosys.v"
        if not synthesised.is_file():
            raise BenchError(f"{synthesised} does not exist")
        netlist_failures = testbench(run, "synthesised", [*models, synthesised],
                                     ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"])

        unproven = prove(run, hand, synthesised)
    except (BenchError, FlowError, NetlistError, ReportError, OSError) as error:
        sys.exit(f"logic: {error}")

    print(f"rtl_failures = {rtl_failures}")
    print(f"hand_netlist_failures = {hand_failures}")
    print(f"synthesised_failures = {netlist_failures}")
    print(f"unproven_bits = {unproven}")
    print(f"failures = {rtl_failures + hand_failures + netlist_failures + unproven}")


if __name__ == "__main__":
    main()
