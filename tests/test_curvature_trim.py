import numpy as np
import pytest

from volpin.measure import box_tc_ppm
from volpin.spice import CODES
from volpin.tester import (ProcedureError, curvature_tables, model_best_code, mode_strengths, pick_code,
                           trim_curvature)

TEMPERATURES = np.array([0, 5, 10, 15, 20, 25, 27, 30, 35, 40, 45, 50, 55, 60, 65, 70], dtype=float)
KELVIN = TEMPERATURES + 273.15
PLACEMENT = {"slope_shift": 0.0, "slope_sigma": 1.5e-6, "level_shift": 0.0, "level_sigma": 2.5e-3, "bound": 8.0}


def normal_card():
    """A normal-mode card with a cap near 40 C and a slope step of 2.2 uV/K a code."""
    temps = TEMPERATURES[:, None]
    codes = np.array(CODES, dtype=float)[None, :]
    vref = (0.153 + 0.5e-3 * (codes - 16) + 2.2e-6 * (codes - 18) * (temps - 27)
            - 0.1e-6 * (temps - 40) ** 2)
    offset = 0.08e-3 - 1e-6 * (TEMPERATURES - 27)
    return vref, offset


def mode_terms():
    """The fingers' PTAT step and the branch's steep rise, the same at every code."""
    fingers = -4.5e-3 * KELVIN / 300.15
    branch = 0.94 * 8.617e-5 * KELVIN * -np.log1p(-0.056 * np.exp(0.045 * (TEMPERATURES - 70)))
    return fingers[:, None] * np.ones((1, len(CODES))), branch[:, None] * np.ones((1, len(CODES)))


def card_set(curv_offset_shift=-2e-6):
    normal, offset = normal_card()
    fingers, branch = mode_terms()
    curv_offset = offset + curv_offset_shift
    return {"tt": {"normal": (TEMPERATURES, normal, offset),
                   "fingers": (TEMPERATURES, normal + fingers, curv_offset),
                   "full": (TEMPERATURES, normal + fingers + branch, curv_offset)}}


def die_readings(card, finger_scale=1.0, branch_scale=1.0):
    """ATEST at code 16 in both modes of a die whose steps are the card's scaled."""
    _, normal, offset = card["normal"]
    fingers, branch = mode_terms()
    curv = normal + finger_scale * fingers + branch_scale * branch
    curv_offset = card["full"][2]
    low = {c: float(np.interp(c, TEMPERATURES, normal[:, 16] + offset)) for c in (27.0, 70.0)}
    high = {c: float(np.interp(c, TEMPERATURES, curv[:, 16] + curv_offset)) for c in (27.0, 70.0)}
    return low, high, curv


def strengths(card, low, high):
    return mode_strengths(low, high, TEMPERATURES, card["normal"][1], card["fingers"][1], card["full"][1],
                          card["normal"][2], card["full"][2])


def test_a_die_like_the_card_has_unit_strengths_and_gets_the_card_best_code():
    card = card_set()["tt"]
    low, high, curv = die_readings(card)
    assert strengths(card, low, high) == pytest.approx((1.0, 1.0), rel=1e-9)
    pick, choice = trim_curvature(low, high, card_set(), PLACEMENT)
    assert pick["code"] == model_best_code(TEMPERATURES, curv)[0]
    assert choice["share"] == {"tt": 1.0}


@pytest.mark.parametrize("finger_scale, branch_scale", [(0.8, 1.0), (1.0, 1.4), (1.15, 0.7)])
def test_the_die_own_finger_step_and_branch_term_are_found(finger_scale, branch_scale):
    card = card_set()["tt"]
    low, high, curv = die_readings(card, finger_scale, branch_scale)
    assert strengths(card, low, high) == pytest.approx((finger_scale, branch_scale), rel=1e-9)
    scaled = curvature_tables(card["normal"][1], card["fingers"][1], card["full"][1], finger_scale, branch_scale)
    assert scaled == pytest.approx(curv, abs=1e-12)
    pick, _ = trim_curvature(low, high, card_set(), PLACEMENT)
    tc = {code: box_tc_ppm(TEMPERATURES, curv[:, code]) for code in CODES}
    assert tc[pick["code"]] == pytest.approx(min(tc.values()), abs=1e-9)


def test_a_pick_from_the_unscaled_card_misses_a_strong_branch():
    card = card_set()["tt"]
    low, high, curv = die_readings(card, 1.0, 1.6)
    scaled_pick, _ = trim_curvature(low, high, card_set(), PLACEMENT)
    plain_pick = pick_code(high, TEMPERATURES, card["full"][1], card["full"][2])
    assert scaled_pick["code"] == model_best_code(TEMPERATURES, curv)[0]
    assert plain_pick["code"] != scaled_pick["code"]


@pytest.mark.parametrize("finger_scale, branch_scale", [(0.1, 1.0), (1.0, 5.0), (1.0, -0.5)])
def test_a_step_far_from_the_card_is_refused(finger_scale, branch_scale):
    card = card_set()["tt"]
    low, high, _ = die_readings(card, finger_scale, branch_scale)
    with pytest.raises(ProcedureError):
        trim_curvature(low, high, card_set(), PLACEMENT)


def test_a_card_without_its_mode_tables_fails():
    cards = card_set()
    low, high, _ = die_readings(cards["tt"])
    del cards["tt"]["fingers"]
    with pytest.raises(ProcedureError):
        trim_curvature(low, high, cards, PLACEMENT)
    with pytest.raises(ProcedureError):
        trim_curvature(low, high, {}, PLACEMENT)
