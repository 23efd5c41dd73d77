import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from volpin.measure import best_code, box_tc_ppm, box_tilt, slope_per_kelvin  # noqa: E402
from volpin.spice import (CODES, chip_mode, corner_supply, read_code_sweep, run_ngspice,  # noqa: E402
                          signoff_environment, trim_search_deck)


def main():
    header, netlist, run = signoff_environment()
    vdd = corner_supply()
    deck = trim_search_deck(header, netlist, run, vdd, "trim", "Volpin trim search over 0 to 70 C", chip_mode())
    run_ngspice(deck, run, "trim")

    tc = {}
    slope = {}
    rows = ["code,tc_ppm,slope_uv_per_k,vref_27c_mv"]
    for code in CODES:
        temps, vref = read_code_sweep(run, "trim", code)
        tc[code] = box_tc_ppm(temps, vref)
        slope[code] = slope_per_kelvin(temps, vref) * 1e6
        vref_27 = float(np.interp(27.0, temps, vref)) * 1e3
        rows.append(f"{code},{tc[code]:.3f},{slope[code]:.4f},{vref_27:.3f}")
    (run / "trim_codes.csv").write_text("\n".join(rows) + "\n")

    code, tc_best = best_code(tc)

    # The cap left with the slope trimmed continuously: the best code's curve less its box tilt
    temps, vref = read_code_sweep(run, "trim", code)
    residual_cap = box_tc_ppm(temps, vref - box_tilt(temps, vref) * temps)

    step = max(abs(slope[c + 1] - slope[c]) for c in CODES if c + 1 in slope)
    print(f"tc_best_ppm = {tc_best:.4g}")
    print(f"best_code = {code}")
    print(f"residual_cap_ppm = {residual_cap:.4g}")
    print(f"tc_code16_ppm = {tc[16]:.4g}")
    print(f"slope_step_max_uv_per_k = {step:.4g}")
    print(f"slope_code0_uv_per_k = {slope[0]:.4g}")
    print(f"slope_code31_uv_per_k = {slope[31]:.4g}")


if __name__ == "__main__":
    main()
