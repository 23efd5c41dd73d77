import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from volpin import model  # noqa: E402
from volpin.measure import best_code, box_tc_ppm, read_wrdata  # noqa: E402
from volpin.spice import (CODES, ROOT, SimulationError, corner_supply, read_code_sweep,  # noqa: E402
                          run_ngspice, signoff_environment, trim_search_deck)
from volpin.tester import (MID_CODE, READ_TEMPERATURES, WINDOW, ibias_wait,  # noqa: E402
                           model_best_code, pick_code, reading)

# Parameters fitted by a nominal run of this bench. A mismatch run that names them fits nothing,
# since production never fits on the die, and adds the die's own trim search.
PARAMETERS_VARIABLE = "VOLPIN_TESTER_MODEL"
PARAMETERS_FILE = "model_parameters.json"

EVENT = 1e-3
SAMPLE = 50e-6
MODEL_TEMPERATURES = [float(t) for t in sorted(set(range(0, 75, 5)) | {27})]
SAME_DIE = 0.1e-3


# DECKS

def reading_deck(header, netlist, run, vdd, celsius):
    stop = EVENT + ibias_wait(celsius) + WINDOW + 1e-3
    return "\n".join([
        f"Volpin tester reading at code {MID_CODE} and {celsius:g} C",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'benches' / 'macro.spice'}",
        "* The header sets the corner's temperature, and the last .temp wins.",
        f".temp {celsius:g}",
        f"Vsupply vdd_src 0 {vdd}",
        "Rsupply vdd_src vdd 1",
        "",
        "* TESTER",
        "* From the normal-mode operating point, IBIAS (1 us edge) and TEST_EN (5 ns edge) together.",
        f"Ibias 0 ibias PWL(0 0 {EVENT:.9g} 0 {EVENT + 1e-6:.9g} 1u)",
        "Rbias_out ibias 0 100Meg",
        f"Vtest test_en_drv 0 PWL(0 0 {EVENT:.9g} 0 {EVENT + 5e-9:.9g} {vdd})",
        "Rtest test_en_drv test_en 1k",
        "Rhold atest 0 10G",
        "",
        ".control",
        "set num_threads=1",
        "save v(atest) v(vref)",
        f"tran {SAMPLE:.9g} {stop:.9g} 0 200u",
        "* evenly spaced samples, as the tester's digitiser takes them",
        "linearize v(atest) v(vref)",
        f"wrdata {run / f'tester_{celsius:g}c.txt'} v(atest) v(vref)",
        ".endc",
        ".end",
        "",
    ])


# MODEL

def plain(value):
    if hasattr(value, "tolist"):
        return value.tolist()
    raise TypeError(f"model parameter of type {type(value).__name__} cannot be written")


def model_parameters(header, netlist, run, vdd):
    """Parameters fitted at the corner, or those of a nominal run named in the environment."""
    source = os.environ.get(PARAMETERS_VARIABLE)
    if source:
        path = Path(source)
        if not path.is_file():
            raise SimulationError(f"{PARAMETERS_VARIABLE} names {path}, which does not exist")
        return json.loads(path.read_text()), True
    params = model.fit_model(header, netlist, run, vdd)
    (run / PARAMETERS_FILE).write_text(json.dumps(params, indent=1, sort_keys=True, default=plain) + "\n")
    (run / "volpin_model.card").write_text(model.model_card(params))
    return params, False


# READINGS

def take_reading(run, celsius):
    times, (atest, vref) = read_wrdata(run / f"tester_{celsius:g}c.txt", 2)
    wait = ibias_wait(celsius)
    return reading(times, atest, EVENT, wait), reading(times, vref, EVENT, wait), float(vref[0])


def main():
    header, netlist, run = signoff_environment()
    vdd = corner_supply()

    readings = {}
    normal_vref = {}
    for celsius in READ_TEMPERATURES:
        run_ngspice(reading_deck(header, netlist, run, vdd, celsius), run, f"tester_{celsius:g}c")
        readings[celsius], vref, normal_vref[celsius] = take_reading(run, celsius)
        print(f"atest_{celsius:g}c_mv = {readings[celsius] * 1e3:.6g}")
        print(f"atest_minus_vref_{celsius:g}c_mv = {(readings[celsius] - vref) * 1e3:.4g}")

    params, from_nominal = model_parameters(header, netlist, run, vdd)
    vref_table, offset = model.model_tables(params, run, vdd, MODEL_TEMPERATURES, list(CODES))
    model_code, model_tc = model_best_code(MODEL_TEMPERATURES, vref_table)
    pick = pick_code(readings, MODEL_TEMPERATURES, vref_table, offset)
    for celsius in READ_TEMPERATURES:
        model_offset = np.interp(celsius, MODEL_TEMPERATURES, np.asarray(offset, dtype=float))
        print(f"model_offset_{celsius:g}c_mv = {model_offset * 1e3:.4g}")
    print(f"slope_uv_per_k = {pick['slope'] * 1e6:.4g}")
    print(f"model_slope_uv_per_k = {pick['model_slope'] * 1e6:.4g}")
    print(f"pick_code = {pick['code']}")
    print(f"model_best_code = {model_code}")
    print(f"model_best_tc_ppm = {model_tc:.4g}")
    print(f"pick_error_codes = {pick['code'] - model_code}")
    if not from_nominal:
        return

    # SAMPLE'S OWN TRIM SEARCH
    deck = trim_search_deck(header, netlist, run, vdd, "tester_trim",
                            "Volpin trim search of the sample over 0 to 70 C")
    run_ngspice(deck, run, "tester_trim")
    tc = {}
    for code in CODES:
        temps, vref = read_code_sweep(run, "tester_trim", code)
        tc[code] = box_tc_ppm(temps, vref)
        if code == MID_CODE:
            # the readings and the search must see the same mismatch draws
            sweep_vref = float(np.interp(READ_TEMPERATURES[0], temps, vref))
            if abs(sweep_vref - normal_vref[READ_TEMPERATURES[0]]) > SAME_DIE:
                raise SimulationError(f"VREF at code {MID_CODE} is {sweep_vref * 1e3:.4f} mV in the trim search "
                                      f"and {normal_vref[READ_TEMPERATURES[0]] * 1e3:.4f} mV before the reading")
    code, tc_best = best_code(tc)
    print(f"sample_best_code = {code}")
    print(f"sample_best_tc_ppm = {tc_best:.4g}")
    print(f"pick_minus_best_codes = {pick['code'] - code}")
    print(f"tc_at_pick_ppm = {tc[pick['code']]:.4g}")


if __name__ == "__main__":
    main()
