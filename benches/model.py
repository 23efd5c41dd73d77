import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from volpin import cards, model  # noqa: E402
from volpin.measure import MeasureError  # noqa: E402
from volpin.sizing import SizingError  # noqa: E402
from volpin.spice import ROOT, SimulationError, chip_mode, corner_supply, run_ngspice, signoff_environment  # noqa: E402
from volpin.tester import offset_change  # noqa: E402

CHECK_TEMPERATURES = (0.0, 27.0, 70.0)


def macro_deck(header, netlist, run, vdd, curv):
    """The whole macro on transistors in one mode: VREF at every code and check temperature, its PSR, and test mode."""
    lines = [
        f"Volpin model check, whole macro at every code in the {model.MODE_NAMES[curv]} mode",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'benches' / 'macro.spice'}",
        f".param curv = {curv}",
        f".include {ROOT / 'benches' / 'tester.spice'}",
        ".param ibias_on=0 test_on=0 atest_hold=0",
        f"Vsupply vdd_src 0 DC {vdd} AC 1",
        "Rsupply vdd_src vdd 1",
        ".control",
        "set num_threads=1",
        "set appendwrite",
        "save v(vref)",
    ]
    for code in model.CODES:
        lines += [f"alterparam code = {code}", "reset"]
        for celsius in CHECK_TEMPERATURES:
            lines += [f"dc temp {celsius} {celsius} 1", f"wrdata {run / f'check_code{code}.txt'} v(vref)"]
    lines += [f"alterparam code = {model.MID_CODE}", "reset", "ac dec 10 10 1k",
              "let real_part = real(v(vref))", "let imaginary_part = imag(v(vref))",
              f"wrdata {run / 'check_psr.txt'} real_part imaginary_part",
              "alterparam ibias_on = 1", "alterparam test_on = 1", "reset"]
    for celsius in CHECK_TEMPERATURES:
        lines += [f"dc temp {celsius} {celsius} 1", f"wrdata {run / 'check_offset.txt'} v(vref) v(atest)"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def slope_errors(temperatures, transistor, fitted):
    """Per-code difference of the end-to-end slopes, model minus transistors, V/K."""
    temps = np.asarray(temperatures, dtype=float)
    low, high = int(np.argmin(temps)), int(np.argmax(temps))
    span = temps[high] - temps[low]
    if span <= 0:
        raise MeasureError("temperatures span no range")
    return ((fitted[high] - fitted[low]) - (transistor[high] - transistor[low])) / span


def main():
    header, netlist, run = signoff_environment()
    vdd = corner_supply()
    curv = chip_mode()
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise SimulationError("SIGNOFF_CORNER is not set; run this through signoff")
    card = cards.card_for(corner)

    params = model.fit_model(header, netlist, run, vdd)
    (run / "volpin_model.spice").write_text(model.model_card(params))

    # TRANSISTORS
    for path in run.glob("check_*.txt"):
        path.unlink()
    run_ngspice(macro_deck(header, netlist, run, vdd, curv), run, "model_check")
    transistor = np.empty((len(CHECK_TEMPERATURES), len(model.CODES)))
    for code in model.CODES:
        (transistor[:, code],) = model.read_temperature_rows(run / f"check_code{code}.txt", CHECK_TEMPERATURES, 1)
    psr_transistor = 20 * math.log10(abs(model.complex_at(run / "check_psr.txt", model.PSR_FREQUENCY)))
    vref_test, atest = model.read_temperature_rows(run / "check_offset.txt", CHECK_TEMPERATURES, 2)
    offset_transistor = atest - vref_test

    # MODEL
    fitted, offset = model.model_tables(params, run, vdd, CHECK_TEMPERATURES, model.CODES, curv=curv)
    psr_model = model.model_psr_db(params, run, vdd, model.header_temperature(header), curv=curv)

    # PRODUCT CARD OF THIS CORNER
    card_vref, card_offset = model.model_tables(card, run, vdd, CHECK_TEMPERATURES, model.CODES, "card", curv)

    error = fitted - transistor
    slope = slope_errors(CHECK_TEMPERATURES, transistor, fitted)
    worst = np.unravel_index(int(np.argmax(np.abs(error))), error.shape)
    rows = ["code,temperature_c,vref_transistor_mv,vref_model_mv"]
    for code in model.CODES:
        for index, celsius in enumerate(CHECK_TEMPERATURES):
            rows.append(f"{code},{celsius:g},{transistor[index, code] * 1e3:.5f},{fitted[index, code] * 1e3:.5f}")
    (run / "model_codes.csv").write_text("\n".join(rows) + "\n")

    print(f"mode: {model.MODE_NAMES[curv]}")
    print(f"max_error_mv = {np.max(np.abs(error)) * 1e3:.4g}")
    print(f"worst_code = {model.CODES[worst[1]]}")
    print(f"worst_temperature_c = {CHECK_TEMPERATURES[worst[0]]:g}")
    print(f"slope_error_max_uv_per_k = {np.max(np.abs(slope)) * 1e6:.4g}")
    print(f"psr_error_db = {psr_model - psr_transistor:.4g}")
    print(f"psr_transistor_db = {psr_transistor:.4g}")
    print(f"psr_model_db = {psr_model:.4g}")
    print(f"offset_error_max_mv = {np.max(np.abs(offset - offset_transistor)) * 1e3:.4g}")
    for index, celsius in enumerate(CHECK_TEMPERATURES):
        print(f"offset_{celsius:g}c_mv = {offset[index] * 1e3:.4g}")

    print(f"card: {cards.card_name(corner)} of {cards.CARD_FILE.relative_to(ROOT)}")
    print(f"card_difference_mv = {np.max(np.abs(card_vref - fitted)) * 1e3:.4g}")
    print(f"card_error_mv = {np.max(np.abs(card_vref - transistor)) * 1e3:.4g}")
    change = {name: offset_change(CHECK_TEMPERATURES, values)
              for name, values in (("transistor", offset_transistor), ("model", offset), ("card", card_offset))}
    for name, value in change.items():
        print(f"offset_change_{name}_uv = {value * 1e6:.4g}")
    print(f"card_offset_change_difference_uv = {abs(change['card'] - change['model']) * 1e6:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, SizingError, model.ModelError) as error:
        raise SystemExit(f"model bench failed: {error}")
