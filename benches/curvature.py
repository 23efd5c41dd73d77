import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from volpin import sizing  # noqa: E402
from volpin.measure import best_code, box_tc_ppm, box_tilt, read_wrdata  # noqa: E402
from volpin.spice import (CODES, SWEEP_POINTS, TEMPERATURE_SWEEP, corner_supply,  # noqa: E402
                          curvature_branch, enable_sources, reference_blocks, run_ngspice, signoff_environment)

MODES = (0, 1)


def deck(header, netlist, run, vdd):
    lines = [
        "Volpin curvature branch on the core, both modes at every trim code over 0 to 70 C",
        f".include {header}",
        f".include {netlist}",
        ".param code = 16 curv = 0",
        f"Vsupply vdd 0 {vdd}",
    ] + enable_sources() + reference_blocks() + [
        "Ccomparator vref 0 200f",
    ] + curvature_branch()
    lines += [".control", "set num_threads=1"]
    for mode in MODES:
        for code in CODES:
            lines += [f"alterparam curv = {mode}", f"alterparam code = {code}", "reset", TEMPERATURE_SWEEP,
                      f"wrdata {run / f'curvature_m{mode}_code{code}.txt'} v(vref) i(vbranch) i(vsupply)"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def main():
    header, netlist, run = signoff_environment()
    run_ngspice(deck(header, netlist, run, corner_supply()), run, "curvature")

    curves = {}
    for mode in MODES:
        for code in CODES:
            temps, (vref, branch, supply) = read_wrdata(run / f"curvature_m{mode}_code{code}.txt", 3, SWEEP_POINTS)
            curves[mode, code] = (temps, vref, branch, -supply)

    # BEST CODE AND RESIDUAL CAP OF EACH MODE
    best = {}
    for mode in MODES:
        tc = {code: box_tc_ppm(*curves[mode, code][:2]) for code in CODES}
        best[mode] = best_code(tc)
        temps, vref = curves[mode, best[mode][0]][:2]
        cap = box_tc_ppm(temps, vref - box_tilt(temps, vref) * temps)
        name = "curv" if mode else "normal"
        print(f"{name}_best_code = {best[mode][0]}")
        print(f"{name}_tc_best_ppm = {best[mode][1]:.4g}")
        print(f"{name}_residual_cap_ppm = {cap:.4g}")

    # BRANCH SHARE AT THE CURVATURE MODE'S BEST CODE
    temps, vref_on, branch, supply = curves[1, best[1][0]]
    ratio = branch / supply
    for celsius in (0.0, 27.0, 70.0):
        print(f"ratio_{celsius:g}c_pct = {float(np.interp(celsius, temps, ratio)) * 100:.4g}")

    # The n2 that the simple model needs to give the run's own VREF shift at that code. The shift
    # also holds the switched M1 fingers' PTAT step, so both are fitted over the sweep.
    vref_off = curves[0, best[1][0]][1]
    branch_term = sizing.thermal_voltage(temps) * -np.log1p(-ratio)
    fingers_term = temps + sizing.ZERO_CELSIUS
    (n2, _), *_ = np.linalg.lstsq(np.column_stack([branch_term, fingers_term]), vref_on - vref_off, rcond=None)
    normal_temps, normal_vref = curves[0, best[0][0]][:2]
    target = sizing.curvature_target(normal_temps, normal_vref, ratio / ratio[-1], n2)
    print(f"n2_effective = {n2:.4g}")
    print(f"ratio_target_70c_pct = {target['ratio_hot'] * 100:.4g}")
    print(f"normal_bow_uv = {target['bow_before'] * 1e6:.4g}")

    off = curves[0, 16][2][-1] / curves[1, 16][2][-1]
    print(f"branch_off_share_70c_pct = {off * 100:.4g}")
    on_27 = float(np.interp(27.0, temps, curves[1, 16][3]))
    off_27 = float(np.interp(27.0, temps, curves[0, 16][3]))
    print(f"added_power_27c_nw = {corner_supply() * (on_27 - off_27) * 1e9:.4g}")


if __name__ == "__main__":
    main()
