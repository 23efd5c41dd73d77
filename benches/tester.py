import os
import sys
import zlib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from volpin import cards, model  # noqa: E402
from volpin.measure import MeasureError, best_code, box_tc_ppm, box_tilt, read_echoed, read_wrdata  # noqa: E402
from volpin.spice import (CODES, ROOT, SimulationError, chip_mode, corner_supply, read_code_sweep,  # noqa: E402
                          run_ngspice, signoff_environment, trim_search_deck)
from volpin.tester import (MID_CODE, READ_SEPARATION, READ_TEMPERATURES, READ_WINDOW, SLOPE_SIGMA,  # noqa: E402
                           TC_EXCESS, TESTER_VDD, ProcedureError, die_error, ibias_wait, model_best_code, noise_rms,
                           offset_change, pick_code, reading, trim, trim_curvature)

EVENT = 1e-3
SAMPLE = 50e-6
MODEL_TEMPERATURES = [float(t) for t in sorted(set(range(0, 75, 5)) | {27})]
SAME_DIE = 0.1e-3
NOISE_RANGE = (1 / READ_SEPARATION, 100e3)  # Hz


# DECKS

def tester_lines(header, netlist, celsius, curv):
    return [
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'benches' / 'macro.spice'}",
        f".param curv = {curv}",
        "* The header sets the corner's temperature, and the last .temp wins.",
        f".temp {celsius:g}",
    ]


def reading_name(celsius, curv):
    return f"tester_{celsius:g}c" + ("_curv" if curv else "")


def reading_deck(header, netlist, run, vdd, celsius, curv):
    stop = EVENT + ibias_wait(celsius) + READ_WINDOW + 1e-3
    return "\n".join([
        f"Volpin tester reading at code {MID_CODE} and {celsius:g} C" + (", curvature mode" if curv else ""),
        *tester_lines(header, netlist, celsius, curv),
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
        f"wrdata {run / f'{reading_name(celsius, curv)}.txt'} v(atest) v(vref)",
        ".endc",
        ".end",
        "",
    ])


def noise_deck(header, netlist, run, vdd, celsius, curv):
    """ATEST noise at the reading's operating point: code 16, test mode."""
    return "\n".join([
        f"Volpin tester reading noise at code {MID_CODE} and {celsius:g} C" + (", curvature mode" if curv else ""),
        *tester_lines(header, netlist, celsius, curv),
        f"Vsupply vdd_src 0 DC {vdd} AC 1",
        "Rsupply vdd_src vdd 1",
        "",
        "* TESTER",
        "Ibias 0 ibias 1u",
        "Rbias_out ibias 0 100Meg",
        f"Vtest test_en_drv 0 {vdd}",
        "Rtest test_en_drv test_en 1k",
        "Rhold atest 0 10G",
        "",
        ".control",
        "set num_threads=1",
        "* KLU breaks .noise, so the sparse solver is set here.",
        "option sparse",
        f"noise v(atest) Vsupply dec 20 {NOISE_RANGE[0]:g} {NOISE_RANGE[1]:g}",
        "setplot noise1",
        f"wrdata {run / f'{reading_name(celsius, curv)}_noise.txt'} onoise_spectrum",
        "setplot noise2",
        "let noise_total_uv = onoise_total*1e6",
        'echo "noise_total_uv = $&noise_total_uv"',
        ".endc",
        ".end",
        "",
    ])


# READINGS

def take_reading(run, celsius, curv):
    times, (atest, vref) = read_wrdata(run / f"{reading_name(celsius, curv)}.txt", 2)
    wait = ibias_wait(celsius)
    window = {"window": READ_WINDOW}
    return reading(times, atest, EVENT, wait, **window), reading(times, vref, EVENT, wait, **window), float(vref[0])


def reading_noise(header, netlist, run, vdd, celsius, curv):
    """rms of the window mean of ATEST from .noise, checked against ngspice's own total."""
    name = f"{reading_name(celsius, curv)}_noise"
    log = run_ngspice(noise_deck(header, netlist, run, vdd, celsius, curv), run, name)
    frequencies, (density,) = read_wrdata(run / f"{name}.txt", 1)
    total = read_echoed(log, "noise_total_uv")
    wide = noise_rms(frequencies, density, frequencies[0], frequencies[-1]) * 1e6
    if abs(wide - total) > 0.02 * total:
        raise MeasureError(f"integrated noise {wide:.4g} uV against ngspice's {total:.4g} uV at {celsius:g} C")
    return noise_rms(frequencies, density, frequencies[0], frequencies[-1], READ_WINDOW)


def corner_name():
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise SimulationError("SIGNOFF_CORNER is not set; run this through signoff")
    return corner


def noise_draw(sigma, celsius, corner, curv=0):
    """One seeded draw of the reading noise, so that a run repeats."""
    # signoff sets an empty seed for the nominal die, which draws as seed 0
    text = os.environ.get("SIGNOFF_SEED")
    if text is None:
        raise SimulationError("SIGNOFF_SEED is not set; run this through signoff")
    try:
        seed = int(text) if text else 0
    except ValueError:
        raise SimulationError(f"SIGNOFF_SEED is {text!r}, not a whole number") from None
    if seed < 0:
        raise SimulationError(f"SIGNOFF_SEED is {seed}, below 0")
    # The fixed seeds repeat at every corner, so the corner's name goes into the draw too.
    # The readings with CURV_EN high take a stream of their own.
    generator = np.random.default_rng([seed, zlib.crc32(corner.encode()), round(celsius)] + ([1] if curv else []))
    return float(sigma * generator.standard_normal())


def curvature_gap(temperatures, vref):
    """Chord slope from 27 to 70 C less that from 0 to 70 C, V/K."""
    low, high = READ_TEMPERATURES
    at = {celsius: float(np.interp(celsius, temperatures, vref)) for celsius in (0.0, low, high)}
    return (at[high] - at[low]) / (high - low) - (at[high] - at[0.0]) / high


# PRODUCT CARDS

def card_tables(run, curv):
    """Every product card tabled at the tester's supply, at which every die is read.

    In the curvature mode each card holds its normal tables, its tables with the
    switched fingers alone, and its tables of the whole mode.
    """
    tables = {}
    for corner, params in cards.product_cards().items():
        vref, offset = model.model_tables(params, run, TESTER_VDD, MODEL_TEMPERATURES, list(CODES),
                                          f"card_{corner}")
        normal = (MODEL_TEMPERATURES, vref, offset)
        if not curv:
            tables[corner] = normal
            continue
        fingers_alone = dict(params, i_comb=0.0, i_native=0.0)
        tables[corner] = {"normal": normal}
        for key, card in (("fingers", fingers_alone), ("full", params)):
            vref, offset = model.model_tables(card, run, TESTER_VDD, MODEL_TEMPERATURES, list(CODES),
                                              f"card_{corner}_{key}", curv=1)
            tables[corner][key] = (MODEL_TEMPERATURES, vref, offset)
    return tables


def trim_die(readings, high_readings, tables):
    """The procedure in the chip's mode: high_readings is None in the normal mode."""
    if high_readings is None:
        return trim(readings, tables)
    return trim_curvature(readings, high_readings, tables)


def read_die(header, netlist, run, corner, curv):
    """ATEST at code 16 at both temperatures with its noise draw, VREF over the same window, and VREF before it."""
    suffix = "_curv" if curv else ""
    readings, vref_reading, settled_vref, offset_die = {}, {}, {}, {}
    for celsius in READ_TEMPERATURES:
        run_ngspice(reading_deck(header, netlist, run, TESTER_VDD, celsius, curv), run, reading_name(celsius, curv))
        atest, vref_reading[celsius], settled_vref[celsius] = take_reading(run, celsius, curv)
        offset_die[celsius] = atest - vref_reading[celsius]
        sigma = reading_noise(header, netlist, run, TESTER_VDD, celsius, curv)
        draw = noise_draw(sigma, celsius, corner, curv)
        readings[celsius] = atest + draw
        print(f"atest_{celsius:g}c{suffix}_mv = {readings[celsius] * 1e3:.6g}")
        print(f"atest_minus_vref_{celsius:g}c{suffix}_mv = {offset_die[celsius] * 1e3:.4g}")
        print(f"noise_{celsius:g}c{suffix}_uv = {sigma * 1e6:.4g}")
        print(f"noise_draw_{celsius:g}c{suffix}_uv = {draw * 1e6:.4g}")
    low, high = READ_TEMPERATURES
    print(f"offset_change{suffix}_uv = {(offset_die[high] - offset_die[low]) * 1e6:.4g}")
    return readings, vref_reading, settled_vref


def print_choice(choice):
    print("card: " + " + ".join(f"{share:.3f} {cards.card_name(corner)}"
                                for corner, share in choice["share"].items() if share > 0))
    for corner, share in choice["share"].items():
        print(f"card_share_{corner.split('_')[0]} = {share:.4g}")
    print(f"atest_slope_uv_per_k = {choice['slope'] * 1e6:.4g}")
    print(f"atest_level_mv = {choice['level'] * 1e3:.6g}")
    print(f"card_distance_sigmas = {choice['distance']:.4g}")
    if "branch_scale" in choice:
        print(f"finger_scale = {choice['finger_scale']:.4g}")
        print(f"branch_scale = {choice['branch_scale']:.4g}")
    for corner in choice["card_slope"]:
        name = corner.split("_")[0]
        print(f"card_atest_slope_{name}_uv_per_k = {choice['card_slope'][corner] * 1e6:.4g}")
        print(f"card_atest_level_{name}_mv = {choice['card_level'][corner] * 1e3:.6g}")


def main():
    header, netlist, run = signoff_environment()
    corner = corner_name()
    vdd = corner_supply()

    # READINGS
    # at the tester's one supply, while the die's own search below runs at the corner's. In the
    # curvature mode the die is read with CURV_EN low, which chooses the card, and then high.
    curv = chip_mode()
    readings, vref_reading, settled_vref = read_die(header, netlist, run, corner, 0)
    high_readings = None
    if curv:
        high_readings, vref_reading, settled_vref = read_die(header, netlist, run, corner, 1)

    # DIE'S OWN TRIM SEARCH
    deck = trim_search_deck(header, netlist, run, vdd, "tester_trim",
                            "Volpin trim search of the die over 0 to 70 C", curv)
    run_ngspice(deck, run, "tester_trim")
    tc = {}
    slope = {}
    for code in CODES:
        temps, vref = read_code_sweep(run, "tester_trim", code)
        tc[code] = box_tc_ppm(temps, vref)
        slope[code] = float(np.polyfit(temps, vref, 1)[0])
        if code == MID_CODE:
            die_temperatures, die_vref = temps, vref
            # the readings and the search must see the same mismatch draws
            sweep_vref = float(np.interp(READ_TEMPERATURES[0], temps, vref))
            if abs(sweep_vref - settled_vref[READ_TEMPERATURES[0]]) > SAME_DIE:
                raise SimulationError(f"VREF at code {MID_CODE} is {sweep_vref * 1e3:.4f} mV in the trim search "
                                      f"and {settled_vref[READ_TEMPERATURES[0]] * 1e3:.4f} mV before the reading")
    code, tc_best = best_code(tc)
    neighbours = [other for other in (code - 1, code + 1) if other in slope]
    step = np.mean([abs(slope[other] - slope[code]) for other in neighbours])
    die_gap = curvature_gap(die_temperatures, die_vref)
    print(f"sample_best_code = {code}")
    print(f"sample_best_tc_ppm = {tc_best:.4g}")
    print(f"slope_step_uv_per_k = {step * 1e6:.4g}")
    print(f"tc_step_ppm = {max(tc[other] for other in neighbours) - tc_best:.4g}")
    print(f"die_gap_uv_per_k = {die_gap * 1e6:.4g}")

    # CARD CHOICE AND PICK
    tables = card_tables(run, curv)
    try:
        pick, choice = trim_die(readings, high_readings, tables)
    except ProcedureError as error:
        # a refused die leaves the rows on the pick without a figure
        print("refused = 1")
        print(f"refusal: {error}")
    else:
        print("refused = 0")
        print_choice(choice)
        grid, card_vref, card_offset = choice["temperatures"], choice["vref"], choice["offset"]
        if curv:
            card_vref, card_offset = choice["curv_vref"], choice["curv_offset"]
        die_readings = high_readings if curv else readings
        print(f"card_offset_change_uv = {offset_change(grid, card_offset) * 1e6:.4g}")
        print(f"slope_uv_per_k = {pick['slope'] * 1e6:.4g}")
        print(f"model_slope_uv_per_k = {pick['model_slope'] * 1e6:.4g}")
        model_code, model_tc = model_best_code(grid, card_vref)
        print(f"pick_code = {pick['code']}")
        print(f"model_best_code = {model_code}")
        print(f"model_best_tc_ppm = {model_tc:.4g}")
        print(f"pick_error_codes = {pick['code'] - model_code}")
        print(f"pick_minus_best_codes = {pick['code'] - code}")
        print(f"tc_at_pick_ppm = {tc[pick['code']]:.4g}")
        print(f"tc_pick_excess_ppm = {tc[pick['code']] - tc_best:.4g}")
        print(f"tc_pick_within_budget = {int(tc[pick['code']] - tc_best <= TC_EXCESS)}")

        # both picks on the same card, for the choice between them on the fitting draw
        for name, sigma in (("plain", 0.0), ("expected", SLOPE_SIGMA)):
            other = pick_code(die_readings, grid, card_vref, card_offset, slope_sigma=sigma)["code"]
            print(f"pick_{name}_code = {other}")
            print(f"tc_excess_{name}_ppm = {tc[other] - tc_best:.4g}")

        # the card's own error on this die, without noise or buffer drift
        mid = list(CODES).index(MID_CODE)
        clean = {celsius: vref_reading[celsius] + float(np.interp(celsius, grid, card_offset))
                 for celsius in READ_TEMPERATURES}
        moved = card_vref[:, mid] + die_error(clean, grid, card_vref, card_offset)
        # in the tilt that the box-method TC sees, since the pick and the die's own best code both
        # minimise it: the least-squares slope puts a bowed curve's error elsewhere
        moved_tilt = box_tilt(die_temperatures, np.interp(die_temperatures, grid, moved))
        print(f"card_tilt_error_uv_per_k = {(moved_tilt - box_tilt(die_temperatures, die_vref)) * 1e6:.4g}")
        print(f"gap_error_uv_per_k = {(curvature_gap(grid, card_vref[:, mid]) - die_gap) * 1e6:.4g}")

    # LEAVE ONE OUT
    # the die's own corner's card removed, so that the die lies off the set as a new process would
    if corner in tables:
        others = {name: table for name, table in tables.items() if name != corner}
        try:
            pick, choice = trim_die(readings, high_readings, others)
        except ProcedureError as error:
            print("loo_refused = 1")
            print(f"loo_refusal: {error}")
        else:
            mid = list(CODES).index(MID_CODE)
            gap = curvature_gap(choice["temperatures"], choice["curv_vref" if curv else "vref"][:, mid])
            print("loo_refused = 0")
            print(f"loo_pick_code = {pick['code']}")
            print(f"loo_pick_minus_best_codes = {pick['code'] - code}")
            print(f"loo_tc_pick_excess_ppm = {tc[pick['code']] - tc_best:.4g}")
            print(f"loo_gap_error_uv_per_k = {(gap - die_gap) * 1e6:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, model.ModelError) as error:
        kind = "procedure" if isinstance(error, ProcedureError) else "bench"
        raise SystemExit(f"tester {kind} failed: {error}")
