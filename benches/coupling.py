import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from volpin.spice import SimulationError, signoff_environment  # noqa: E402
from volpin.wires import subcircuit  # noqa: E402

LOGIC = ("EN0", "EN1", "EN2", "EN3", "EN4", "ON", "ON_N", "CURV", "CURV_N")
SENSE = ("XBUF_SENSE", "XBUF/SENSE")


def between(pairs, one, others):
    return sum(pairs.get(frozenset((one, other)), 0.0) for other in others)


def main():
    _, netlist, _ = signoff_environment()
    _, pairs = subcircuit(netlist, "volpin")
    if not pairs:
        raise SimulationError(f"{netlist} holds no capacitor of the macro")
    nets = set().union(*pairs)
    sense = [name for name in SENSE if name in nets]
    if not sense or "VREF" not in nets or "VDD" not in nets:
        raise SimulationError("the extracted netlist names no VREF, VDD or buffer SENSE net")

    # VDD AND THE LOGIC LINES ONTO VREF
    # Every logic line may sit high and follow the supply.
    direct = between(pairs, "VDD", ["VREF"])
    logic = between(pairs, "VREF", LOGIC)
    print(f"c_vdd_vref_ff = {direct:.4g}")
    print(f"c_logic_vref_ff = {logic:.4g}")
    print(f"c_supply_vref_ff = {direct + logic:.4g}")

    # ONTO SENSE
    print(f"c_vdd_sense_ff = {between(pairs, 'VDD', sense):.4g}")
    print(f"c_on_sense_ff = {between(pairs, 'ON', sense):.4g}")
    print(f"c_on_n_sense_ff = {between(pairs, 'ON_N', sense):.4g}")


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        sys.exit(f"coupling: {error}")
