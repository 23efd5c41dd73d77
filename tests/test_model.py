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

def test_compiled_model_follows_its_equation(tmp_path):
    temps = (0.0, 27.0, 70.0)
    codes = (0, 5, 16, 31)
    vref, offset = model.model_tables(KNOWN, tmp_path, 1.8, temps, codes)
    assert vref.shape == (3, 4) and offset.shape == (3,)
    for column, code in enumerate(codes):
        expected = model.vref_equation(KNOWN, np.array(temps), code, 1.8)
        assert vref[:, column] == pytest.approx(expected, abs=2e-6)
    delta = np.array(temps) - 27.0
    expected = KNOWN["offset"] + KNOWN["offset_tc"] * delta + KNOWN["offset_tc2"] * delta ** 2
    assert offset == pytest.approx(expected, abs=2e-6)
