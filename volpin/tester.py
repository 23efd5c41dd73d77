import math
import re
from pathlib import Path

import numpy as np
from scipy.spatial import Delaunay

from volpin.measure import MeasureError, best_code, box_tc_ppm
from volpin.spice import CODES, MID_CODE, ROOT

READ_TEMPERATURES = (27.0, 70.0)
TESTER_VDD = 1.8  # V, the supply at which the tester reads every die
WINDOW = 10e-3        # s, the shortest mean that a reading may take
# A 40 ms mean adds 30 ms to each reading. Counted from 0.1 Hz it took the reading noise
# from 17.4 to 12.4 uV rms at tt, 27 C against a 10 ms mean (.noise estimate, tester bench,
# the earlier buffer). Counted from 1/READ_SEPARATION it is 13.8 uV for the nominal tt die
# and 14.2 uV rms over 30 tt samples at 27 C. The noise is mostly flicker below 100 Hz, so a
# longer mean gains little more.
READ_WINDOW = 40e-3   # s, the mean that the production procedure takes
# The oven takes about ten minutes from 27 to 70 C, and flicker slower than
# that moves both readings alike, so the reading noise is counted from
# 1/READ_SEPARATION (1.7 mHz) up.
READ_SEPARATION = 600.0  # s, between the readings at 27 and 70 C
MINIMUM_SAMPLES = 10
TC_EXCESS = 5.0  # ppm/C, the budget of the TC at the pick above a die's own best
KELVIN = 273.15


class ProcedureError(MeasureError):
    """A reading or a model table that the procedure cannot use."""


# DATASHEET WAITS

def ibias_wait(celsius):
    """Wait after IBIAS is applied and TEST_EN raised: 50 ms below 27 C, 30 ms from 27 C up."""
    return 50e-3 if celsius < 27 else 30e-3


def code_wait(celsius):
    """Wait after a trim code change in test mode: 80 ms below 27 C, 30 ms from 27 C up."""
    return 80e-3 if celsius < 27 else 30e-3


# READINGS

def reading(times, atest, event, wait, start=None, window=WINDOW):
    """Mean of the ATEST samples from start to start + window.

    The window starts at event + wait unless a later start is given. The
    samples must be evenly spaced, as a digitiser takes them.
    """
    try:
        times = np.asarray(times, dtype=float)
        atest = np.asarray(atest, dtype=float)
    except (TypeError, ValueError) as error:
        raise ProcedureError(f"record is not numeric: {error}") from None
    if times.ndim != 1 or atest.ndim != 1 or times.size != atest.size:
        raise ProcedureError("record needs one time and one ATEST vector of equal length")
    if times.size == 0:
        raise ProcedureError("record is empty")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(atest))):
        raise ProcedureError("record holds a value that is not finite")
    if np.any(np.diff(times) <= 0):
        raise ProcedureError("record time does not rise")
    if window < WINDOW * (1 - 1e-9):
        raise ProcedureError(f"window of {window * 1e3:.3g} ms is shorter than {WINDOW * 1e3:.3g} ms")
    earliest = event + wait
    if start is None:
        start = earliest
    if start < earliest - 1e-9:
        raise ProcedureError(f"window starts {(earliest - start) * 1e3:.3g} ms before the wait ends")
    stop = start + window
    tolerance = 1e-9 * max(1.0, stop)
    if times[0] > start + tolerance or times[-1] < stop - tolerance:
        raise ProcedureError(f"record from {times[0]:.6g} to {times[-1]:.6g} s does not cover the window "
                          f"from {start:.6g} to {stop:.6g} s")

    inside = (times >= start - tolerance) & (times <= stop + tolerance)
    if inside.sum() < MINIMUM_SAMPLES:
        raise ProcedureError(f"{inside.sum()} samples in the window, at least {MINIMUM_SAMPLES} needed")
    spacing = np.diff(times[inside])
    if spacing.max() > 1.01 * spacing.min():
        raise ProcedureError("samples in the window are not evenly spaced")
    return float(atest[inside].mean())


# MODEL TABLES

def _tables(temperatures, vref, offset, codes):
    temperatures = np.asarray(temperatures, dtype=float)
    vref = np.asarray(vref, dtype=float)
    offset = np.asarray(offset, dtype=float)
    codes = list(codes)
    if codes != list(CODES):
        raise ProcedureError("model tables must hold every code from 0 to 31 in order")
    if temperatures.ndim != 1 or temperatures.size < 3:
        raise ProcedureError("model tables need at least three temperatures")
    if np.any(np.diff(temperatures) <= 0):
        raise ProcedureError("model temperatures do not rise")
    if temperatures[0] != 0 or temperatures[-1] != 70:
        raise ProcedureError("model temperatures must run from 0 to 70 C")
    if vref.shape != (temperatures.size, len(codes)):
        raise ProcedureError(f"model VREF table is {vref.shape}, expected {(temperatures.size, len(codes))}")
    if offset.shape != temperatures.shape:
        raise ProcedureError(f"model offset table is {offset.shape}, expected {temperatures.shape}")
    if not (np.all(np.isfinite(vref)) and np.all(np.isfinite(offset))):
        raise ProcedureError("model table holds a value that is not finite")
    if np.any(vref <= 0):
        raise ProcedureError("model VREF is not positive")
    return temperatures, vref, offset, codes


def model_best_code(temperatures, vref, codes=CODES):
    """Code of least box-method TC in the model, and that TC in ppm/C."""
    temperatures, vref, _, codes = _tables(temperatures, vref, np.zeros(len(temperatures)), codes)
    tc = {code: box_tc_ppm(temperatures, vref[:, column]) for column, code in enumerate(codes)}
    return best_code(tc)


# READINGS AT CODE 16

def _checked_readings(readings):
    if set(readings) != set(READ_TEMPERATURES):
        raise ProcedureError(f"readings at {sorted(readings)} C, expected {list(READ_TEMPERATURES)} C")
    for celsius in READ_TEMPERATURES:
        value = readings[celsius]
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) or not np.isfinite(value):
            raise ProcedureError(f"reading at {celsius:g} C is {value!r}")
    return {celsius: float(readings[celsius]) for celsius in READ_TEMPERATURES}


def atest_slope(readings):
    """Slope of ATEST at code 16 between the two reading temperatures, V/K."""
    readings = _checked_readings(readings)
    low, high = READ_TEMPERATURES
    return (readings[high] - readings[low]) / (high - low)


def offset_change(temperatures, offset):
    """Buffer offset at the upper reading temperature less that at the lower, V."""
    low, high = READ_TEMPERATURES
    return float(np.interp(high, temperatures, offset) - np.interp(low, temperatures, offset))


# CARD CHOICE
# A die is placed among the cards by both readings at code 16, the ATEST slope from 27 to 70 C and
# the level at 27 C. Mismatch moves every die by nearly the same amount from its corner's nominal
# die, almost along the fs-ss edge, so that mean shift is taken off before the die is placed, and
# both axes are counted in the mismatch sigmas. Inside the hull of the card points the cards are
# blended by barycentric weights on a Delaunay triangulation, which joins tt to the hull corners
# and never solves weights on the flat ff-tt-ss triangle. A die outside takes the nearest point of
# the hull and is never extrapolated. What the blend leaves of the die's difference from the card
# goes to the a + b/T term of pick_code.
PLACEMENT_FILE = ROOT / "model" / "volpin_placement.txt"
PLACEMENT_NAMES = {  # name in the file: (key, scale to SI)
    "slope_shift_uv_per_k": ("slope_shift", 1e-6),
    "slope_sigma_uv_per_k": ("slope_sigma", 1e-6),
    "level_shift_mv": ("level_shift", 1e-3),
    "level_sigma_mv": ("level_sigma", 1e-3),
    "bound_sigmas": ("bound", 1.0),
}
COLLINEAR = 1e-9  # sigmas squared, the least area of a set of card points that spans two dimensions


def _checked_placement(placement):
    keys = [key for key, _ in PLACEMENT_NAMES.values()]
    if not isinstance(placement, dict) or set(placement) != set(keys):
        raise ProcedureError(f"placement needs exactly {', '.join(keys)}")
    checked = {}
    for key in keys:
        value = placement[key]
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) or not math.isfinite(value):
            raise ProcedureError(f"placement {key} is {value!r}")
        if key in ("slope_sigma", "level_sigma", "bound") and value <= 0:
            raise ProcedureError(f"placement {key} must be positive, got {value!r}")
        checked[key] = float(value)
    return checked


def read_placement(path=PLACEMENT_FILE):
    """The placement constants of the card choice, in V, V/K and sigmas."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ProcedureError(f"placement file {path}: {error}; run make tester-fit") from None
    found = {}
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        where = f"{path}:{number}"
        match = re.fullmatch(r"([a-z_]+)\s*=\s*(\S+)", line)
        if match is None:
            raise ProcedureError(f"{where}: cannot read {line!r}")
        name, value = match.groups()
        if name not in PLACEMENT_NAMES:
            raise ProcedureError(f"{where}: unknown constant {name}")
        if name in found:
            raise ProcedureError(f"{where}: {name} given twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise ProcedureError(f"{where}: {name} is not a number: {value}") from None
    missing = [name for name in PLACEMENT_NAMES if name not in found]
    if missing:
        raise ProcedureError(f"{path} lacks " + ", ".join(missing) + "; run make tester-fit")
    return _checked_placement({PLACEMENT_NAMES[name][0]: found[name] * PLACEMENT_NAMES[name][1] for name in found})


def card_readings(temperatures, vref, offset):
    """ATEST that a card predicts at code 16 at each reading temperature."""
    temperatures, vref, offset, codes = _tables(temperatures, vref, offset, CODES)
    mid = codes.index(MID_CODE)
    return {celsius: float(np.interp(celsius, temperatures, vref[:, mid] + offset)) for celsius in READ_TEMPERATURES}


def _nearest_on_segment(point, start, end):
    """Nearest point of the segment to the point, as the weight of end, and the distance."""
    edge = end - start
    weight = float(np.clip(np.dot(point - start, edge) / np.dot(edge, edge), 0.0, 1.0))
    return weight, float(np.linalg.norm(point - start - weight * edge))


def _place(point, corners):
    """Weights of the card points (rows of corners, in sigmas) for a die at point, and its distance outside.

    A set that spans two dimensions is triangulated; one that lies on a line is cut into segments.
    """
    count = len(corners)
    weights = np.zeros(count)
    if count == 1:
        weights[0] = 1.0
        return weights, float(np.linalg.norm(point - corners[0]))

    centred = corners - corners.mean(axis=0)
    spread = np.linalg.svd(centred, compute_uv=False)
    if count >= 3 and spread[1] ** 2 > COLLINEAR:
        mesh = Delaunay(corners)
        simplex = int(mesh.find_simplex(point))
        if simplex >= 0:
            transform = mesh.transform[simplex]
            partial = transform[:2].dot(point - transform[2])
            barycentric = np.clip(np.append(partial, 1.0 - partial.sum()), 0.0, 1.0)
            weights[mesh.simplices[simplex]] = barycentric / barycentric.sum()
            return weights, 0.0
        edges = {tuple(sorted(edge)) for edge in mesh.convex_hull}
    else:
        # the set lies on a line, so its hull is the segments between neighbours along it
        direction = centred[np.argmax(np.linalg.norm(centred, axis=1))]
        order = np.argsort(centred @ direction)
        edges = set(zip(order[:-1], order[1:]))

    best = None
    for first, second in sorted(edges):
        weight, distance = _nearest_on_segment(point, corners[first], corners[second])
        if best is None or distance < best[0]:
            best = (distance, first, second, weight)
    distance, first, second, weight = best
    weights[first] += 1.0 - weight
    weights[second] += weight
    return weights, distance


def choose_card(readings, cards, placement=None):
    """Card tables for a die, blended from the cards by its place among them.

    cards maps a card's name to its (temperatures, VREF, offset) tables on a
    common temperature grid, any number of cards from one. placement holds the
    mean mismatch shift and sigma of slope and level and the refusal bound;
    None reads the committed file.

    Returns the blended tables, the share of each card, the measured slope and
    level, the die's distance outside the hull in sigmas, and each card's
    predicted slope and level.
    """
    readings = _checked_readings(readings)
    placement = read_placement() if placement is None else _checked_placement(placement)
    if not isinstance(cards, dict) or not cards:
        raise ProcedureError("no cards to choose from")
    tables = {}
    for name, card in cards.items():
        try:
            temperatures, vref, offset = card
        except (TypeError, ValueError):
            raise ProcedureError(f"card {name} is not a (temperatures, VREF, offset) triple") from None
        tables[name] = _tables(temperatures, vref, offset, CODES)[:3]
    grid = next(iter(tables.values()))[0]
    for name, (temperatures, _, _) in tables.items():
        if temperatures.shape != grid.shape or np.any(temperatures != grid):
            raise ProcedureError(f"card {name} is tabled at other temperatures")

    # card points and the die, in sigmas
    low, high = READ_TEMPERATURES
    names = list(tables)
    predicted = {name: card_readings(*tables[name]) for name in names}
    card_slope = {name: (atest[high] - atest[low]) / (high - low) for name, atest in predicted.items()}
    card_level = {name: atest[low] for name, atest in predicted.items()}
    scale = np.array([placement["slope_sigma"], placement["level_sigma"]])
    corners = np.array([[card_slope[name], card_level[name]] for name in names]) / scale
    for index, name in enumerate(names):
        for other in names[:index]:
            if np.linalg.norm(corners[index] - corners[names.index(other)]) < 1e-6:
                raise ProcedureError(f"cards {other} and {name} predict the same slope and level")
    slope = atest_slope(readings)
    level = readings[low]
    point = np.array([slope - placement["slope_shift"], level - placement["level_shift"]]) / scale

    # weights, or a refusal
    weights, distance = _place(point, corners)
    if distance > placement["bound"]:
        excess = point - weights @ corners
        parts = [f"its {axis} lies {abs(value):.3g} sigmas {'above' if value > 0 else 'below'}"
                 for axis, value in zip(("slope", "level"), excess) if abs(value) >= 0.05 * distance]
        raise ProcedureError(
            f"ATEST at code {MID_CODE} ({slope * 1e6:.4g} uV/K, {level * 1e3:.5g} mV at {low:g} C) lies "
            f"{distance:.3g} sigmas outside the card set, beyond the bound of {placement['bound']:.3g}; "
            + " and ".join(parts) + " the nearest point of the set, after the mean mismatch shift")
    share = {name: float(weight) for name, weight in zip(names, weights)}

    vref = sum(share[name] * tables[name][1] for name in names)
    offset = sum(share[name] * tables[name][2] for name in names)
    return {"temperatures": grid, "vref": vref, "offset": offset, "share": share,
            "slope": float(slope), "level": float(level), "distance": float(distance),
            "card_slope": card_slope, "card_level": card_level}


def trim(readings, cards, placement=None):
    """The tester's code for a die: the card chosen from its readings, then the pick on that card."""
    choice = choose_card(readings, cards, placement)
    pick = pick_code(readings, choice["temperatures"], choice["vref"], choice["offset"])
    return pick, choice


# CURVATURE MODE
# The readings with CURV_EN low choose the card as in the normal mode. The step of VREF between
# the readings with CURV_EN low and high at 27 and 70 C is the die's own mode step, which the card
# splits into the switched M1 fingers' step, close to PTAT, and the branch's term, which rises
# steeply. Both are scaled to fit the die's two steps and added to the blended normal tables.
STRENGTH_RANGE = (0.25, 4.0)  # the die's finger step and branch term over the card's


def mode_strengths(low_readings, high_readings, temperatures, normal, fingers, full, normal_offset, curv_offset):
    """Scales of the card's finger step and branch term that give the die's mode step at both readings.

    normal, fingers and full are the card's VREF tables with CURV_EN low, with the fingers
    switched in alone, and with the whole curvature mode; the offsets are the card's buffer
    offset in each mode.
    """
    low_readings = _checked_readings(low_readings)
    high_readings = _checked_readings(high_readings)
    temperatures, normal, normal_offset, _ = _tables(temperatures, normal, normal_offset, CODES)
    _, fingers, curv_offset, _ = _tables(temperatures, fingers, curv_offset, CODES)
    _, full, _, _ = _tables(temperatures, full, curv_offset, CODES)
    mid = list(CODES).index(MID_CODE)

    def at(table, celsius):
        return float(np.interp(celsius, temperatures, table))

    step = [high_readings[c] - at(curv_offset, c) - low_readings[c] + at(normal_offset, c) for c in READ_TEMPERATURES]
    terms = np.array([[at(fingers[:, mid] - normal[:, mid], c), at(full[:, mid] - fingers[:, mid], c)]
                      for c in READ_TEMPERATURES])
    if abs(np.linalg.det(terms)) < 1e-12:
        raise ProcedureError("the card's finger step and branch term do not differ in shape")
    finger_scale, branch_scale = np.linalg.solve(terms, step)
    for name, value in (("finger step", finger_scale), ("branch term", branch_scale)):
        if not STRENGTH_RANGE[0] <= value <= STRENGTH_RANGE[1]:
            raise ProcedureError(f"the die's {name} is {value:.3g} times the card's, outside "
                                 f"{STRENGTH_RANGE[0]:g} to {STRENGTH_RANGE[1]:g}")
    return float(finger_scale), float(branch_scale)


def curvature_tables(normal, fingers, full, finger_scale, branch_scale):
    """The card's curvature-mode VREF table with its finger step and branch term scaled to the die."""
    normal, fingers, full = (np.asarray(table, dtype=float) for table in (normal, fingers, full))
    return normal + finger_scale * (fingers - normal) + branch_scale * (full - fingers)


def trim_curvature(low_readings, high_readings, cards, placement=None):
    """The tester's curvature-mode code for a die.

    cards maps a card's name to a dict of (temperatures, VREF, offset) triples under the
    keys normal, fingers and full. The low readings choose the card's blend, the mode step
    scales its finger step and branch term, and the high readings pick the code on the result.
    """
    if not isinstance(cards, dict) or not cards:
        raise ProcedureError("no cards to choose from")
    for name, card in cards.items():
        if not isinstance(card, dict) or set(card) != {"normal", "fingers", "full"}:
            raise ProcedureError(f"card {name} does not hold normal, fingers and full tables")
    choice = choose_card(low_readings, {name: card["normal"] for name, card in cards.items()}, placement)
    share = choice["share"]

    def blend(key, index):
        return sum(share[name] * np.asarray(cards[name][key][index], dtype=float) for name in share)

    grid = choice["temperatures"]
    fingers, full, curv_offset = blend("fingers", 1), blend("full", 1), blend("full", 2)
    finger_scale, branch_scale = mode_strengths(low_readings, high_readings, grid, choice["vref"], fingers,
                                                full, choice["offset"], curv_offset)
    vref = curvature_tables(choice["vref"], fingers, full, finger_scale, branch_scale)
    pick = pick_code(high_readings, grid, vref, curv_offset)
    choice.update(finger_scale=finger_scale, branch_scale=branch_scale, curv_vref=vref, curv_offset=curv_offset)
    return pick, choice


# CODE PICK
# The procedure takes the plain pick, the least TC at the measured slope. The
# expected-TC pick, the least TC averaged over a normal error of SLOPE_SIGMA
# on the slope, chose another code on 1 of 150 dies of the fitting draw and
# scored no better there, so the tester bench only prints it beside the plain.
# 14.7 and 14.4 uV of reading noise (nominal tt die, an earlier estimate) and 8.3 uV of buffer
# spread, over 43 K
SLOPE_SIGMA = 0.52e-6  # V/K
QUADRATURE_POINTS = 9


def die_error(readings, temperatures, vref, offset, codes=CODES):
    """The die's difference from the card at code 16 over the card's temperatures, V.

    Each reading loses the card's buffer offset at its temperature, and the
    difference from the card's VREF at code 16 is taken as a + b/T through
    the two temperatures (T in kelvin).
    """
    temperatures, vref, offset, codes = _tables(temperatures, vref, offset, codes)
    readings = _checked_readings(readings)
    low, high = READ_TEMPERATURES
    mid = codes.index(MID_CODE)
    die = {celsius: readings[celsius] - np.interp(celsius, temperatures, offset) for celsius in READ_TEMPERATURES}
    model = {celsius: np.interp(celsius, temperatures, vref[:, mid]) for celsius in READ_TEMPERATURES}
    # A die differs from the card mostly by the M1 fingers' mismatch, whose sum of weak-inversion
    # currents is stronger than its mean device by sigma^2/(2 n phi_t), so its error goes as 1/T. A
    # straight line through 27 and 70 C understates that error at 0 C and picked ss dies a code high.
    return die[low] - model[low] + (die[high] - model[high] - die[low] + model[low]) * _reading_weight(temperatures)


def _reading_weight(temperatures):
    """0 at the lower reading temperature and 1 at the upper, going as 1/T."""
    inverse = 1 / (np.asarray(temperatures, dtype=float) + KELVIN)
    inverse_low, inverse_high = (1 / (celsius + KELVIN) for celsius in READ_TEMPERATURES)
    return (inverse - inverse_low) / (inverse_high - inverse_low)


def pick_code(readings, temperatures, vref, offset, codes=CODES, slope_sigma=0.0):
    """Trim code from the ATEST readings at code 16 at 27 C and 70 C.

    The die's error against the card (die_error) moves every code's card
    curve, and the code whose moved curve has the least box-method TC over 0
    to 70 C is picked, so a die past the end of the trim range gets code 0 or
    31. With a slope_sigma above zero (V/K) the TC of each code is its mean over
    a normal error of that sigma on the measured slope, by Gauss-Hermite
    quadrature, the reading at the lower temperature held.

    Returns a dict with the code, its predicted TC and its expected TC in
    ppm/C, and the measured and model slopes at code 16 in V/K.
    """
    temperatures, vref, offset, codes = _tables(temperatures, vref, offset, codes)
    readings = _checked_readings(readings)
    slope_sigma = _positive_or_zero(slope_sigma, "slope sigma")
    low, high = READ_TEMPERATURES
    mid = codes.index(MID_CODE)

    error = die_error(readings, temperatures, vref, offset, codes)
    die = {celsius: readings[celsius] - np.interp(celsius, temperatures, offset) for celsius in READ_TEMPERATURES}
    slope = (die[high] - die[low]) / (high - low)
    model = [np.interp(celsius, temperatures, vref[:, mid]) for celsius in READ_TEMPERATURES]
    model_slope = (model[1] - model[0]) / (high - low)

    tc = {code: box_tc_ppm(temperatures, vref[:, column] + error) for column, code in enumerate(codes)}
    if slope_sigma == 0:
        expected = tc
    else:
        nodes, weights = np.polynomial.hermite.hermgauss(QUADRATURE_POINTS)
        moves = [math.sqrt(2) * slope_sigma * node * (high - low) * _reading_weight(temperatures) for node in nodes]
        expected = {code: float(sum(weight * box_tc_ppm(temperatures, vref[:, column] + error + move)
                                    for weight, move in zip(weights, moves)) / math.sqrt(math.pi))
                    for column, code in enumerate(codes)}
    code, expected_pick = best_code(expected)
    return {"code": code, "tc_ppm": tc[code], "expected_tc_ppm": expected_pick, "slope": float(slope),
            "model_slope": float(model_slope)}


# SLOPE-ERROR BUDGET

def _positive_or_zero(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) or not math.isfinite(value):
        raise ProcedureError(f"{name} is {value!r}")
    if value < 0:
        raise ProcedureError(f"{name} is negative: {value!r}")
    return float(value)


def _integrated_cdf(t, sigma):
    """Integral of the normal CDF of sigma from minus infinity to t."""
    if sigma == 0:
        return max(t, 0.0)
    z = t / sigma
    return sigma * (z * 0.5 * (1 + math.erf(z / math.sqrt(2))) + math.exp(-z * z / 2) / math.sqrt(2 * math.pi))


def _slope_error(noise, buffer_sigma, card_residue, step, placement_sigma):
    """Mean and sigma of the slope error that the pick sees, in codes of the slope step."""
    try:
        noise = [noise] * len(READ_TEMPERATURES) if np.ndim(noise) == 0 else list(noise)
    except TypeError:
        raise ProcedureError(f"reading noise is {noise!r}") from None
    if len(noise) != len(READ_TEMPERATURES):
        raise ProcedureError(f"reading noise needs one value or {len(READ_TEMPERATURES)}, got {len(noise)}")
    noise = [_positive_or_zero(value, "reading noise") for value in noise]
    buffer_sigma = _positive_or_zero(buffer_sigma, "buffer offset-change sigma")
    placement_sigma = _positive_or_zero(placement_sigma, "placement sigma")
    if isinstance(card_residue, bool) or not isinstance(card_residue, (int, float, np.floating)) \
            or not math.isfinite(card_residue):
        raise ProcedureError(f"card residue is {card_residue!r}")
    step = _positive_or_zero(step, "slope step")
    if step == 0:
        raise ProcedureError("slope step is zero")

    low, high = READ_TEMPERATURES
    span = high - low
    sigma = math.sqrt(sum(value ** 2 for value in noise) + buffer_sigma ** 2 + placement_sigma ** 2) / span / step
    return float(card_residue) / span / step, sigma


def _share_picked(code, mean, sigma, start, stop):
    """Integral over u from start to stop of the chance that u + error rounds to code."""
    if stop <= start:
        return 0.0
    upper, lower = code + 0.5 - mean, code - 0.5 - mean
    return (_integrated_cdf(upper - start, sigma) - _integrated_cdf(upper - stop, sigma)
            - _integrated_cdf(lower - start, sigma) + _integrated_cdf(lower - stop, sigma))


def pick_rate(noise, buffer_sigma, card_residue, step, codes=0, placement_sigma=0.0):
    """Expected share of dies picked within `codes` of their best code.

    The slope that the pick sees is wrong by the reading noise of the two
    window means (noise, V rms each, one value or one a reading), the die's own
    buffer offset change from 27 to 70 C (buffer_sigma, V), the spread of the
    card's error over the dies' placements (placement_sigma, V) and the mean
    error of the card in that change (card_residue, V), each over the 43 K
    between the readings. The error is taken as normal and counted in codes of
    the slope step (V/K per code) near the best code, and the die's own
    optimum as uniform within its best code, so a die is picked within k codes
    where the optimum plus the error rounds to within k codes of it.
    """
    mean, sigma = _slope_error(noise, buffer_sigma, card_residue, step, placement_sigma)
    if isinstance(codes, bool) or not isinstance(codes, (int, np.integer)) or codes < 0:
        raise ProcedureError(f"codes is {codes!r}, expected a whole number of at least 0")
    # the share of u + e within k + 1/2 codes, u uniform over one code
    rate = (_integrated_cdf(codes + 1 - mean, sigma) - _integrated_cdf(codes - mean, sigma)
            - _integrated_cdf(-codes - mean, sigma) + _integrated_cdf(-codes - 1 - mean, sigma))
    return min(max(rate, 0.0), 1.0)


def exact_pick_rate(noise, buffer_sigma, card_residue, step, placement_sigma=0.0):
    """Expected share of dies picked at exactly their best code; see pick_rate."""
    return pick_rate(noise, buffer_sigma, card_residue, step, codes=0, placement_sigma=placement_sigma)


def tc_excess_rate(noise, buffer_sigma, card_residue, step, tc_step, excess=TC_EXCESS, placement_sigma=0.0):
    """Expected share of dies whose TC at the pick lies more than `excess` ppm/C above their own best.

    The slope error is that of pick_rate. The die's TC is taken as a V of
    tc_step ppm/C per code about its continuous optimum u, uniform within its
    best code, so a pick k codes off costs tc_step (|k - u| - |u|).
    """
    mean, sigma = _slope_error(noise, buffer_sigma, card_residue, step, placement_sigma)
    tc_step = _positive_or_zero(tc_step, "TC step")
    excess = _positive_or_zero(excess, "TC excess")
    if tc_step == 0:
        return 0.0
    threshold = excess / tc_step
    rate = 0.0
    # one code past |mean| and twelve sigmas, where no pick lands
    for code in range(1, int(math.ceil(abs(mean) + 12 * sigma)) + 2):
        if code <= threshold:
            continue
        # k high costs tc_step k for u below 0 and tc_step (k - 2u) above it
        edge = (code - threshold) / 2
        rate += _share_picked(code, mean, sigma, -0.5, min(0.5, edge))
        rate += _share_picked(-code, mean, sigma, max(-0.5, -edge), 0.5)
    return min(max(rate, 0.0), 1.0)


def excess_allowance(rate, samples, chance=0.02):
    """Most dies of `samples` past the TC budget that a procedure at `rate` exceeds with under `chance`.

    The count of dies past the budget is binomial, so the allowance is the
    least k with P(count > k) < chance.
    """
    rate = _positive_or_zero(rate, "TC-excess rate")
    chance = _positive_or_zero(chance, "chance")
    if rate > 1 or not 0 < chance < 1:
        raise ProcedureError(f"rate {rate!r} and chance {chance!r} must lie within 0 to 1")
    if isinstance(samples, bool) or not isinstance(samples, (int, np.integer)) or samples < 1:
        raise ProcedureError(f"samples is {samples!r}, expected a whole number of at least 1")
    below = 0.0
    for count in range(samples + 1):
        below += math.comb(samples, count) * rate ** count * (1 - rate) ** (samples - count)
        if 1 - below < chance:
            return count
    return samples


# NOISE

def noise_rms(frequencies, density, low, high, window=None):
    """rms in V of a noise density in V/sqrt(Hz) over low to high Hz.

    With a window in seconds, the rms of the mean over that window, whose
    response is sinc(f * window). The density is interpolated in log-log onto
    a grid fine enough for the sinc lobes.
    """
    try:
        frequencies = np.asarray(frequencies, dtype=float)
        density = np.asarray(density, dtype=float)
    except (TypeError, ValueError) as error:
        raise ProcedureError(f"noise spectrum is not numeric: {error}") from None
    if frequencies.ndim != 1 or frequencies.shape != density.shape or frequencies.size < 2:
        raise ProcedureError("noise spectrum needs equal frequency and density vectors")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(density))):
        raise ProcedureError("noise spectrum holds a value that is not finite")
    if np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0) or np.any(density < 0):
        raise ProcedureError("noise spectrum needs rising positive frequencies and a density of at least 0")
    if not 0 < low < high or frequencies[0] > low * (1 + 1e-9) or frequencies[-1] < high * (1 - 1e-9):
        raise ProcedureError(f"noise spectrum from {frequencies[0]:g} to {frequencies[-1]:g} Hz "
                             f"does not cover {low:g} to {high:g} Hz")

    grid = np.geomspace(low, high, int(200 * np.log10(high / low)) + 2)
    if window is not None:
        grid = np.union1d(grid, np.arange(low, high, 1 / (40 * window)))
    floor = max(density.max(), 1e-30) * 1e-12
    log_density = np.interp(np.log(grid), np.log(frequencies), np.log(np.maximum(density, floor)))
    power = np.exp(2 * log_density)
    if window is not None:
        power = power * np.sinc(grid * window) ** 2
    return float(np.sqrt(np.trapezoid(power, grid)))
