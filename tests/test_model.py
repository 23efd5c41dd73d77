import math
import re

import numpy as np
import pytest

from volpin import model
from volpin.model import ModelError
from volpin.spice import ROOT

# Of the order of the typical corner's fit, with every term nonzero.
KNOWN = {
    "tref": 27.0, "dvt": 0.232, "dalpha": 4.8e-5, "curvature": -1.4e-7,
    "n1": 1.32, "n2": 1.18, "a": -0.028, "b": 1.062, "b_tc": -7.8e-5,
    "isq1": 6.3e-8, "isq2": 1.07e-7, "s1": 145.45, "unit_aspect": 7 / 3, "base_units": 18.0,
    "i_core": 1.38e-9, "i_core_tc": 0.0497, "i_core_tc2": -1.67e-4, "line": 4.4e-7, "vdd_ref": 1.8,
    "s1_curv": 6 / 0.22, "i_core_curv": 1.031, "i_comb": 1.4e-12, "e_comb": 0.85, "i_native": 1.36e-8,
    "e_native": 0.326,
    "n_out": 1.0, "c_vref": 9.1e-12, "c_supply": 7.5e-14,
    "offset": -3.2e-5, "offset_tc": -8.5e-6, "offset_tc2": -3.0e-8, "r_buffer": 1.04e5,
    "ibias_nominal": 1e-6, "ibias_sat": 1.28e-14, "n_bias": 1.32, "r_on": 1.13e3,
}
FITTED_CORE = ("dvt", "dalpha", "curvature", "b", "b_tc")


def synthetic_grid(params, codes=model.FIT_CODES, temps=model.FIT_TEMPERATURES):
    return np.array([model.vref_equation(params, np.array(temps), code, params["vdd_ref"]) for code in codes])


def fixed(params):
    return {key: value for key, value in params.items() if key not in FITTED_CORE + ("line",)}


# VREF EQUATION

def test_equation_rises_by_phi_t_over_b_per_unit_ratio():
    low = model.vref_equation(KNOWN, 27.0, 0, 1.8)
    high = model.vref_equation(KNOWN, 27.0, 31, 1.8)
    ratio = KNOWN["n1"] / KNOWN["n2"]
    b_eff = 1 + ratio * (KNOWN["b"] - 1)
    expected = model.sizing.thermal_voltage(27.0) / b_eff * math.log(49 / 18)
    assert high - low == pytest.approx(expected, rel=1e-9)
    assert 0.12 < float(model.vref_equation(KNOWN, 27.0, 16, 1.8)) < 0.18


def test_equation_rejects_a_code_outside_the_trim_range():
    for code in (-1, 32, 1.5, True):
        with pytest.raises(ModelError):
            model.vref_equation(KNOWN, 27.0, code, 1.8)


# CURVATURE MODE

def b_effective(params, celsius):
    return 1 + params["n1"] / params["n2"] * (params["b"] + params["b_tc"] * (np.asarray(celsius) - 27.0) - 1)


def test_branch_share_is_of_the_order_that_the_branch_was_sized_for():
    share = model.branch_share(KNOWN, np.array([0.0, 27.0, 70.0]), 16, 1.8)
    assert share == pytest.approx([0.022, 0.031, 0.058], abs=0.003)


def test_curvature_mode_adds_phi_t_ln_of_one_over_one_minus_x_over_b():
    temps = np.array([0.0, 27.0, 70.0])
    plain = dict(KNOWN, s1_curv=0.0, i_core_curv=1.0)
    share = model.branch_share(plain, temps, 16, 1.8)
    step = model.mode_step(plain, temps, 16, 1.8)
    expected = -model.sizing.thermal_voltage(temps) * np.log1p(-share) / b_effective(plain, temps)
    assert step == pytest.approx(expected, rel=1e-9)
    assert model.branch_term(plain, temps, 16, 1.8) == pytest.approx(expected, rel=1e-9)

    # x is that of the leakers at the VREF that it gives, the native's source being VREF
    vref = model.vref_equation(plain, temps, 16, 1.8, curv=1)
    found = model.branch_current(plain, temps, vref) / model.core_current(plain, temps, curv=1)
    assert found == pytest.approx(share, rel=1e-4)


def test_switched_fingers_step_vref_down_as_a_larger_s1():
    temps = np.array([0.0, 27.0, 70.0])
    fingers = dict(KNOWN, i_comb=0.0, i_native=0.0, i_core_curv=1.0)
    wider = dict(fingers, s1=KNOWN["s1"] + KNOWN["s1_curv"])
    for code in (0, 16, 31):
        assert model.vref_equation(fingers, temps, code, 1.8, curv=1) == pytest.approx(
            model.vref_equation(wider, temps, code, 1.8), abs=1e-12)
    ratio = (KNOWN["s1"] + KNOWN["s1_curv"]) / KNOWN["s1"]
    expected = -KNOWN["n1"] / KNOWN["n2"] * model.sizing.thermal_voltage(temps) * math.log(ratio) / b_effective(
        KNOWN, temps)
    assert model.mode_step(fingers, temps, 16, 1.8) == pytest.approx(expected, rel=1e-9)


def test_core_current_steps_into_the_curvature_mode():
    temps = np.array([0.0, 70.0])
    assert model.core_current(KNOWN, temps, curv=1) == pytest.approx(1.031 * model.core_current(KNOWN, temps))


def test_leakers_follow_their_laws():
    phit = model.sizing.thermal_voltage
    comb = dict(KNOWN, i_native=0.0)
    cooling = 1 / phit(27.0) - 1 / phit(70.0)
    assert model.branch_current(comb, 70.0, 0.15) == pytest.approx(1.4e-12 * math.exp(0.85 * cooling))
    assert model.branch_current(comb, 27.0, 0.10) == pytest.approx(model.branch_current(comb, 27.0, 0.20))
    native = dict(KNOWN, i_comb=0.0)
    assert model.branch_current(native, 27.0, 0.0) == pytest.approx(1.36e-8)
    lower = model.branch_current(native, 27.0, 0.15 + phit(27.0) * math.log(2))
    assert lower == pytest.approx(model.branch_current(native, 27.0, 0.15) / 2)


def test_normal_mode_needs_no_branch_parameters():
    core = {key: KNOWN[key] for key in model.CORE}
    assert model.vref_equation(core, 27.0, 16, 1.8) == model.vref_equation(KNOWN, 27.0, 16, 1.8)
    with pytest.raises(ModelError, match="s1_curv"):
        model.vref_equation(core, 27.0, 16, 1.8, curv=1)


def test_mode_is_zero_or_one():
    for curv in (2, -1, 0.5, True, "1"):
        with pytest.raises(ModelError):
            model.vref_equation(KNOWN, 27.0, 16, 1.8, curv=curv)
    with pytest.raises(ModelError):
        model.macro_lines(KNOWN, curv=2)


def test_a_branch_that_takes_all_of_the_core_current_fails():
    with pytest.raises(ModelError, match="all of I_core"):
        model.vref_equation(dict(KNOWN, i_comb=1e-6), 70.0, 16, 1.8, curv=1)


def test_term_slopes_are_the_chord_and_the_mean_slope():
    for term in (model.branch_term, model.mode_step):
        cold, warm, hot = term(KNOWN, np.array([0.0, 27.0, 70.0]), 16, 1.8)
        slopes = model.term_slopes(term, KNOWN, 16, 1.8)
        assert slopes["chord_27_70"] == pytest.approx((hot - warm) / 43)
        assert slopes["mean_0_70"] == pytest.approx((hot - cold) / 70)
    # the branch term rises over temperature, and steeper when hot
    slopes = model.term_slopes(model.branch_term, KNOWN, 16, 1.8)
    assert slopes["chord_27_70"] > slopes["mean_0_70"] > 0
    with pytest.raises(ModelError):
        model.term_slopes(model.vref_equation, KNOWN, 16, 1.8)


def test_switched_fingers_are_read_from_the_branch():
    text = (ROOT / "spice" / "volpin_curv.spice").read_text()
    assert model.sizing.curvature_fingers(text) == pytest.approx(6 / 0.22)
    without = re.sub(r"^XM1_\d .*$", "", text, flags=re.MULTILINE)
    with pytest.raises(model.sizing.SizingError):
        model.sizing.curvature_fingers(without)


# BRANCH FIT

def branch_points(params, codes=model.FIT_CODES, temps=model.FIT_TEMPERATURES):
    """The curvature mode's VREF, I_c and I_core, and the normal mode's I_core, at every fit point."""
    celsius = np.tile(np.array(temps), len(codes))
    vref = np.concatenate([model.vref_equation(params, np.array(temps), code, 1.8, curv=1) for code in codes])
    branch = model.branch_current(params, celsius, vref)
    return celsius, vref, branch, model.core_current(params, celsius, curv=1), model.core_current(params, celsius)


def test_branch_fit_recovers_known_laws():
    found = model.fit_branch(*branch_points(KNOWN))
    for key in ("i_core_curv", "i_comb", "e_comb", "i_native", "e_native"):
        assert found[key] == pytest.approx(KNOWN[key], rel=1e-5), key


def test_branch_fit_rejects_bad_input():
    celsius, vref, branch, on, off = branch_points(KNOWN)
    with pytest.raises(ModelError):
        model.fit_branch(celsius, vref, -branch, on, off)
    with pytest.raises(ModelError):
        model.fit_branch(celsius, vref, branch[:-1], on, off)
    with pytest.raises(ModelError):
        model.fit_branch(np.full_like(celsius, 27.0), vref, branch, on, off)
    bad = branch.copy()
    bad[3] = math.nan
    with pytest.raises(ModelError):
        model.fit_branch(celsius, vref, bad, on, off)


def test_branch_fit_fails_where_the_laws_cannot_follow_the_current():
    celsius, vref, branch, on, off = branch_points(KNOWN)
    bent = branch * (1 + 0.2 * np.sin(celsius / 7))
    with pytest.raises(ModelError, match="miss the branch current"):
        model.fit_branch(celsius, vref, bent, on, off)


# CORE FIT

@pytest.mark.parametrize("sign", [1, -1])
def test_core_fit_recovers_known_parameters(sign):
    truth = dict(KNOWN, dalpha=sign * KNOWN["dalpha"], curvature=sign * KNOWN["curvature"],
                 b_tc=sign * KNOWN["b_tc"])
    grid = synthetic_grid(truth)
    found = model.fit_core(model.FIT_TEMPERATURES, model.FIT_CODES, grid, fixed(truth))
    for key in FITTED_CORE:
        assert found[key] == pytest.approx(truth[key], rel=1e-6), key


@pytest.mark.parametrize("n1, n2", [(1.32, 1.18), (1.18, 1.32)])
def test_core_fit_holds_with_either_slope_factor_larger(n1, n2):
    truth = dict(KNOWN, n1=n1, n2=n2)
    found = model.fit_core(model.FIT_TEMPERATURES, model.FIT_CODES, synthetic_grid(truth), fixed(truth))
    rebuilt = dict(truth, **found)
    for code in range(32):
        assert model.vref_equation(rebuilt, 27.0, code, 1.8) == pytest.approx(
            model.vref_equation(truth, 27.0, code, 1.8), abs=1e-9)


def test_core_fit_rejects_missing_and_garbled_input():
    grid = synthetic_grid(KNOWN)
    temps, codes = model.FIT_TEMPERATURES, model.FIT_CODES
    bad = grid.copy()
    bad[2, 3] = math.nan
    with pytest.raises(ModelError):
        model.fit_core(temps, codes, bad, fixed(KNOWN))
    with pytest.raises(ModelError):
        model.fit_core(temps, codes, grid[:, :-1], fixed(KNOWN))
    with pytest.raises(ModelError):
        model.fit_core(temps[:2], codes, grid[:, :2], fixed(KNOWN))
    with pytest.raises(ModelError):
        model.fit_core(temps, (16,), grid[2:3], fixed(KNOWN))
    with pytest.raises(ModelError):
        model.fit_core(temps, (0, 8, 16, 24, 32), grid, fixed(KNOWN))
    incomplete = fixed(KNOWN)
    del incomplete["n2"]
    with pytest.raises(ModelError):
        model.fit_core(temps, codes, grid, incomplete)
    with pytest.raises(ModelError):
        model.fit_core(temps, codes, "garbled", fixed(KNOWN))


# CURRENT, LINE AND OFFSET

def test_current_fit_recovers_known_growth():
    temps = np.array(model.FIT_TEMPERATURES)
    found = model.fit_current(temps, model.core_current(KNOWN, temps))
    for key in ("i_core", "i_core_tc", "i_core_tc2"):
        assert found[key] == pytest.approx(KNOWN[key], rel=1e-6)


def test_current_fit_rejects_bad_input():
    temps = np.array(model.FIT_TEMPERATURES)
    with pytest.raises(ModelError):
        model.fit_current(temps, -model.core_current(KNOWN, temps))
    with pytest.raises(ModelError):
        model.fit_current(temps, model.core_current(KNOWN, temps)[:-1])
    with pytest.raises(ModelError):
        model.fit_current([27.0, 27.0, 27.0], [1e-9, 1.1e-9, 1.2e-9])


def test_line_fit_slope_and_sign():
    assert model.fit_line([1.6, 2.0], [0.150, 0.1504]) == pytest.approx(1e-3)
    assert model.fit_line([2.0, 1.6], [0.150, 0.1504]) == pytest.approx(-1e-3)
    with pytest.raises(ModelError):
        model.fit_line([1.8, 1.8], [0.150, 0.151])
    with pytest.raises(ModelError):
        model.fit_line([1.6], [0.150])


def test_offset_fit_recovers_a_parabola():
    temps = np.array(model.BUFFER_TEMPERATURES)
    delta = temps - 27.0
    offsets = 0.3e-3 - 8e-6 * delta + 5e-8 * delta ** 2
    found = model.fit_offset(temps, offsets)
    assert found["offset"] == pytest.approx(0.3e-3, rel=1e-9)
    assert found["offset_tc"] == pytest.approx(-8e-6, rel=1e-9)
    assert found["offset_tc2"] == pytest.approx(5e-8, rel=1e-6)
    with pytest.raises(ModelError):
        model.fit_offset(temps[:2], offsets[:2])
    with pytest.raises(ModelError):
        model.fit_offset(temps, [0.3e-3, math.inf, 0.1e-3])


# VREF POLE AND BUFFER

def model_response(n_out, c_vref, c_supply, line, current, celsius, frequency=100.0):
    omega = 2 * math.pi * frequency
    conductance = current / (n_out * model.sizing.thermal_voltage(celsius))
    admittance = complex(conductance, omega * (c_vref + c_supply))
    psr = complex(line * conductance, omega * c_supply) / admittance
    return admittance, abs(psr)


@pytest.mark.parametrize("c_vref, c_supply", [(9e-12, 7.5e-14), (7.5e-14, 9e-12 / 200)])
def test_output_fit_recovers_the_pole_and_the_coupling(c_vref, c_supply):
    admittance, psr = model_response(1.02, c_vref, c_supply, 4e-7, 7.3e-10, 0.0)
    found = model.fit_output(admittance, psr, 7.3e-10, 0.0, 4e-7)
    assert found["n_out"] == pytest.approx(1.02, rel=1e-9)
    assert found["c_vref"] == pytest.approx(c_vref, rel=1e-6)
    assert found["c_supply"] == pytest.approx(c_supply, rel=1e-6)


def test_output_fit_rejects_bad_input():
    admittance, psr = model_response(1.0, 9e-12, 7.5e-14, 0.0, 1e-9, 27.0)
    with pytest.raises(ModelError):
        model.fit_output(admittance, 1.5, 1e-9, 27.0, 0.0)
    with pytest.raises(ModelError):
        model.fit_output(-admittance, psr, 1e-9, 27.0, 0.0)
    with pytest.raises(ModelError):
        model.fit_output(complex(math.nan, 1.0), psr, 1e-9, 27.0, 0.0)
    with pytest.raises(ModelError):
        model.fit_output(admittance, psr, 0.0, 27.0, 0.0)


def test_buffer_fit_splits_the_output_resistance():
    step = 10e-9
    found = model.fit_buffer(0.62, step, -step * (1.04e5 + 1.13e3), -step * 1.04e5, 1.32)
    assert found["r_buffer"] == pytest.approx(1.04e5)
    assert found["r_on"] == pytest.approx(1.13e3)
    phit = model.sizing.thermal_voltage(27.0)
    assert found["ibias_sat"] * math.expm1(0.62 / (1.32 * phit)) == pytest.approx(1e-6)
    with pytest.raises(ModelError):
        model.fit_buffer(0.62, step, step * 1.05e5, step * 1.04e5, 1.32)
    with pytest.raises(ModelError):
        model.fit_buffer(-0.1, step, -step * 1.05e5, -step * 1.04e5, 1.32)


# CARD AND FILES

def test_card_lists_every_parameter_of_the_verilog_a_model():
    source = (ROOT / "model" / "volpin.va").read_text()
    declared = set(re.findall(r"^\s*parameter\s+real\s+(\w+)", source, re.MULTILINE))
    assert set(model.PARAMETERS) <= declared
    card = model.model_card(KNOWN)
    assert card.splitlines()[0] == ".model volpin_model volpin"
    assert [line.split("=")[0][2:] for line in card.splitlines()[1:]] == list(model.PARAMETERS)


def test_card_rejects_missing_unknown_and_garbled_values():
    with pytest.raises(ModelError):
        model.model_card({key: value for key, value in KNOWN.items() if key != "dvt"})
    with pytest.raises(ModelError):
        model.model_card(dict(KNOWN, width=1.0))
    with pytest.raises(ModelError):
        model.model_card(dict(KNOWN, dvt=math.nan))
    with pytest.raises(ModelError):
        model.model_card(dict(KNOWN, dvt="x"))
    with pytest.raises(ModelError):
        model.model_card(KNOWN, name="volpin model")


def test_header_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss_0C_1v60\n.option seed=1\n.temp 0\n.param vdd=1.6\n")
    assert model.header_temperature(header) == 0.0
    header.write_text(".temp 0\n.temp 70\n")
    with pytest.raises(ModelError):
        model.header_temperature(header)
    header.write_text(".param vdd=1.6\n")
    with pytest.raises(ModelError):
        model.header_temperature(header)
    with pytest.raises(ModelError):
        model.header_temperature(tmp_path / "missing.spice")


def test_rows_reader_rejects_garbled_and_short_files(tmp_path):
    path = tmp_path / "rows.txt"
    path.write_text(" 0 0.15 0 0.16\n 27 0.15 27 0.16\n")
    scale, (first, second) = model.read_wrdata_rows(path, 2, 2)
    assert list(scale) == [0, 27] and second[1] == 0.16
    with pytest.raises(ModelError):
        model.read_wrdata_rows(path, 2, 3)
    path.write_text(" 0 0.15 0\n")
    with pytest.raises(ModelError):
        model.read_wrdata_rows(path, 2, 1)
    path.write_text(" 0 0.15 0 nan\n")
    with pytest.raises(ModelError):
        model.read_wrdata_rows(path, 2, 1)


# MODEL IN NGSPICE

@pytest.mark.parametrize("curv", model.MODES)
def test_compiled_model_follows_its_equation(tmp_path, curv):
    temps = (0.0, 27.0, 70.0)
    codes = (0, 5, 16, 31)
    vref, offset = model.model_tables(KNOWN, tmp_path, 1.8, temps, codes, curv=curv)
    assert vref.shape == (3, 4) and offset.shape == (3,)
    for column, code in enumerate(codes):
        expected = model.vref_equation(KNOWN, np.array(temps), code, 1.8, curv)
        assert vref[:, column] == pytest.approx(expected, abs=2e-6)
    delta = np.array(temps) - 27.0
    expected = KNOWN["offset"] + KNOWN["offset_tc"] * delta + KNOWN["offset_tc2"] * delta ** 2
    assert offset == pytest.approx(expected, abs=2e-6)


def test_curv_en_switches_the_mode_at_half_the_supply(tmp_path):
    lines = ["Volpin model, CURV_EN about its threshold", ".param vdd = 1.8", "Vsupply vdd 0 {vdd}"]
    lines += model.macro_lines(KNOWN) + [".control", f"pre_osdi {model.OSDI}", "set num_threads=1"]
    levels = (0.0, 0.45, 0.55, 1.0)
    for index, level in enumerate(levels):
        lines += [f"alterparam curv = {level}", "reset", "op", f"echo level{index} $&v(vref)"]
    lines += [".endc", ".end", ""]
    log = model.run_ngspice("\n".join(lines), tmp_path, "curv_en").read_text()
    found = [float(re.search(rf"^level{index} (\S+)", log, re.MULTILINE).group(1)) for index in range(len(levels))]
    normal = float(model.vref_equation(KNOWN, 27.0, 16, 1.8))
    curvature = float(model.vref_equation(KNOWN, 27.0, 16, 1.8, curv=1))
    assert found == pytest.approx([normal, normal, curvature, curvature], abs=2e-6)
    assert abs(curvature - normal) > 1e-3


def test_macro_lines_carry_the_curv_en_pin_after_test_en():
    lines = model.macro_lines(KNOWN, curv=1)
    pins = next(line for line in lines if line.startswith("Ndut")).split()[1:-1]
    assert pins[7:9] == ["test_en", "curv_en"] and len(pins) == 12
    assert ".param curv = 1" in lines
    source = (ROOT / "model" / "volpin.va").read_text()
    ports = re.search(r"module volpin\(([^)]*)\)", source).group(1).replace(" ", "").split(",")
    assert ports[7:9] == ["TEST_EN", "CURV_EN"] and len(ports) == 12


def test_block_decks_hold_the_branch_and_fit_both_modes(tmp_path):
    deck = model.core_deck("header.spice", "cells.spice", tmp_path, 1.8)
    assert "Xcurv vdd 0 vx_branch vref curv curv_n volpin_curv" in deck
    for code in model.FIT_CODES:
        assert f"model_core_code{code}.txt" in deck and f"model_curv_code{code}.txt" in deck
    assert deck.count("alterparam curv = 1") == len(model.FIT_CODES)
    for other in (model.line_deck("h", "n", tmp_path), model.buffer_deck("h", "n", tmp_path, 1.8),
                  model.output_deck("h", "n", tmp_path, 1.8)):
        assert "volpin_curv" in other and "curv = 0" in other and "alterparam curv" not in other
