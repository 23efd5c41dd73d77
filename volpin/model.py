import math
import re
from pathlib import Path

import numpy as np
from scipy import optimize

from volpin import sizing
from volpin.measure import MeasureError, read_wrdata
from volpin.spice import (CODES, MID_CODE, ROOT, SimulationError, curvature_branch, enable_sources,
                          reference_blocks, run_ngspice)

OSDI = ROOT / "build" / "model" / "volpin.osdi"
MODULE = "volpin"
REFERENCE_CELSIUS = 27.0
BITS = 5

FIT_CODES = (0, 8, 16, 24, 31)
FIT_TEMPERATURES = (0.0, 10.0, 20.0, 30.0, 40.0, 50.0, 60.0, 70.0)
BUFFER_TEMPERATURES = (0.0, 27.0, 70.0)
LINE_SUPPLIES = (1.6, 2.0)  # V, ends of the supply range
IBIAS_NOMINAL = 1e-6        # A, from the tester
LOAD_STEP = 10e-9           # A into ATEST for the output resistance
PSR_FREQUENCY = 100.0       # Hz
CHORD_TEMPERATURES = (0.0, 27.0, 70.0)
BRANCH_FIT_TOLERANCE = 0.03  # largest |ln| miss of the leakers' laws on the branch current

# Every parameter that the fit sets, in the order of the card.
PARAMETERS = (
    "tref", "dvt", "dalpha", "curvature", "n1", "n2", "a", "b", "b_tc",
    "isq1", "isq2", "s1", "unit_aspect", "base_units",
    "i_core", "i_core_tc", "i_core_tc2", "line", "vdd_ref",
    "s1_curv", "i_core_curv", "i_comb", "e_comb", "i_native", "e_native",
    "n_out", "c_vref", "c_supply",
    "offset", "offset_tc", "offset_tc2", "r_buffer", "ibias_nominal", "ibias_sat", "n_bias", "r_on",
)


class ModelError(ValueError):
    """An input to the model fit is missing, malformed or out of range."""


def _array(values, name, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not an array of numbers") from None
    if array.size < minimum:
        raise ModelError(f"{name} needs at least {minimum} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{name} holds a value that is not finite")
    return array


def _number(value, name, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number) or (positive and number <= 0):
        raise ModelError(f"{name} must be {'positive and ' if positive else ''}finite, got {value!r}")
    return number


def _distinct(values, name, count):
    if np.unique(values).size < count:
        raise ModelError(f"{name} needs at least {count} distinct values")


def _code(code):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < 2 ** BITS:
        raise ModelError(f"trim code {code!r} is not an integer from 0 to {2 ** BITS - 1}")
    return int(code)


def _params(params, names=PARAMETERS):
    if not isinstance(params, dict):
        raise ModelError("the parameters are not a dictionary")
    missing = [name for name in names if name not in params]
    if missing:
        raise ModelError("missing parameters: " + ", ".join(missing))
    unknown = [name for name in params if name not in PARAMETERS]
    if unknown:
        raise ModelError("unknown parameters: " + ", ".join(unknown))
    return {name: _number(params[name], name) for name in params}


# VREF EQUATION
# The same equation as model/volpin.va, for the fit and its tests.

CORE = ("tref", "dvt", "dalpha", "curvature", "n1", "n2", "a", "b", "b_tc", "isq1", "isq2", "s1",
        "unit_aspect", "base_units", "i_core", "i_core_tc", "i_core_tc2", "line", "vdd_ref")
BRANCH = ("s1_curv", "i_core_curv", "i_comb", "e_comb", "i_native", "e_native")
MODES = (0, 1)
MODE_NAMES = ("normal", "curvature")
# The native leaker's source is VREF, so x is found by substitution from VREF without the branch.
# Each pass shrinks the error by about x_native/B', under a tenth, so four leave well under 1 uV.
BRANCH_PASSES = 4


def _mode(curv):
    if isinstance(curv, bool) or curv not in MODES:
        raise ModelError(f"mode {curv!r} is neither 0 (normal) nor 1 (curvature)")
    return int(curv)


def core_current(params, celsius, curv=0):
    p = _params(params, ("tref", "i_core", "i_core_tc", "i_core_tc2") + (("i_core_curv",) if _mode(curv) else ()))
    delta = np.asarray(celsius, dtype=float) - p["tref"]
    current = p["i_core"] * np.exp(p["i_core_tc"] * delta + p["i_core_tc2"] * delta ** 2)
    return current * p["i_core_curv"] if curv else current


def branch_current(params, celsius, vref):
    """I_c of the curvature branch: the comb's leakage and the native leaker's, whose source sits at VREF."""
    p = _params(params, ("tref", "i_comb", "e_comb", "i_native", "e_native"))
    phit = sizing.thermal_voltage(np.asarray(celsius, dtype=float))
    arrhenius = 1 / sizing.thermal_voltage(p["tref"]) - 1 / phit
    return (p["i_comb"] * np.exp(p["e_comb"] * arrhenius)
            + p["i_native"] * np.exp(p["e_native"] * arrhenius - np.asarray(vref, dtype=float) / phit))


def _solve(params, celsius, code, vdd, curv):
    """DC VREF, and in the curvature mode the share x of I_core that the branch takes."""
    p = _params(params, CORE + (BRANCH if _mode(curv) else ()))
    celsius = np.asarray(celsius, dtype=float)
    phit = sizing.thermal_voltage(celsius)
    delta = celsius - p["tref"]
    s1 = p["s1"] + curv * p.get("s1_curv", 0.0)
    s2 = p["unit_aspect"] * (p["base_units"] + _code(code))
    vt_difference = p["dvt"] - p["dalpha"] * delta + p["curvature"] * delta ** 2
    current = core_current(p, celsius, curv)
    ratio = p["n1"] / p["n2"]
    b_eff = 1 + ratio * (p["b"] + p["b_tc"] * delta - 1)
    core = (vt_difference / p["n2"]
            + phit * np.log(s2 * p["isq2"] / (s1 * p["isq1"]))
            + (ratio - 1) * phit * np.log(current / (2 * math.e * s1 * p["isq1"]))
            - ratio * p["a"] * phit)
    line = p["line"] * (vdd - p["vdd_ref"])
    vref, share = core / b_eff + line, np.zeros_like(phit)
    if curv:
        for _ in range(BRANCH_PASSES):
            share = branch_current(p, celsius, vref) / current
            if np.any(share >= 1):
                raise ModelError("the curvature branch takes all of I_core")
            vref = (core - phit * np.log1p(-share)) / b_eff + line
    return vref, share


def vref_equation(params, celsius, code, vdd, curv=0):
    """DC VREF of the model at one code, against temperature, in the normal (0) or curvature (1) mode."""
    return _solve(params, celsius, code, vdd, curv)[0]


def branch_share(params, celsius, code, vdd):
    """x = I_c/I_core in the curvature mode."""
    return _solve(params, celsius, code, vdd, 1)[1]


def branch_term(params, celsius, code, vdd):
    """VREF that the branch current adds in the curvature mode, phi_t ln(1/(1 - x))/B'."""
    p = _params(params, CORE)
    celsius = np.asarray(celsius, dtype=float)
    delta = celsius - p["tref"]
    b_eff = 1 + p["n1"] / p["n2"] * (p["b"] + p["b_tc"] * delta - 1)
    return -sizing.thermal_voltage(celsius) * np.log1p(-branch_share(p, celsius, code, vdd)) / b_eff


def mode_step(params, celsius, code, vdd):
    """VREF in the curvature mode less VREF in the normal mode: the branch term with the S1 and I_core steps."""
    return vref_equation(params, celsius, code, vdd, 1) - vref_equation(params, celsius, code, vdd, 0)


def term_slopes(term, params, code, vdd):
    """A term's chord slope from 27 to 70 C and its mean slope over 0 to 70 C, in V/K.

    term is branch_term or mode_step.
    """
    if term not in (branch_term, mode_step):
        raise ModelError("term_slopes takes branch_term or mode_step")
    cold, warm, hot = (float(value) for value in term(params, np.array(CHORD_TEMPERATURES), code, vdd))
    return {"chord_27_70": (hot - warm) / (CHORD_TEMPERATURES[2] - CHORD_TEMPERATURES[1]),
            "mean_0_70": (hot - cold) / (CHORD_TEMPERATURES[2] - CHORD_TEMPERATURES[0])}


# FITS

def fit_current(celsius, currents, reference=REFERENCE_CELSIUS):
    """I_core at the reference temperature and the first two orders of ln(I_core)."""
    temps = _array(celsius, "temperatures", minimum=3).ravel()
    amps = _array(currents, "core currents", minimum=3).ravel()
    if temps.size != amps.size:
        raise ModelError("temperatures and core currents differ in length")
    if np.any(amps <= 0):
        raise ModelError("core current must be positive")
    _distinct(temps, "the current fit", 3)
    second, first, zeroth = np.polyfit(temps - reference, np.log(amps), 2)
    return {"i_core": float(math.exp(zeroth)), "i_core_tc": float(first), "i_core_tc2": float(second)}


def fit_core(celsius, codes, vref, fixed):
    """VT1 - VT2 and B, each with its orders in temperature, from VREF at several codes.

    With the devices' n, I_SQ, A and the core current fixed, B' VREF - (VT1 - VT2)/n2 is
    known at every point. B' and VT1 - VT2 are polynomials in temperature, so their
    coefficients follow by linear least squares.
    """
    temps = _array(celsius, "temperatures", minimum=3)
    grid = _array(vref, "VREF", minimum=6)
    if temps.ndim != 1:
        raise ModelError("temperatures must be a vector")
    codes = [_code(code) for code in codes]
    if grid.shape != (len(codes), temps.size):
        raise ModelError(f"VREF has shape {grid.shape}, expected {(len(codes), temps.size)}")
    _distinct(temps, "the core fit", 3)
    _distinct(codes, "the core fit", 2)
    p = _params(fixed, [name for name in CORE if name not in ("dvt", "dalpha", "curvature", "b", "b_tc", "line")])

    phit = sizing.thermal_voltage(temps)
    delta = temps - p["tref"]
    ratio = p["n1"] / p["n2"]
    current = core_current(p, temps)
    known = (np.log(p["isq2"] / (p["s1"] * p["isq1"]))
             + (ratio - 1) * np.log(current / (2 * math.e * p["s1"] * p["isq1"])) - ratio * p["a"])
    rows, rhs = [], []
    for index, code in enumerate(codes):
        s2 = p["unit_aspect"] * (p["base_units"] + code)
        for k in range(temps.size):
            rows.append([grid[index, k], grid[index, k] * delta[k], -1.0, -delta[k], -delta[k] ** 2])
            rhs.append(phit[k] * (math.log(s2) + known[k]))
    solution, *_ = np.linalg.lstsq(np.array(rows), np.array(rhs), rcond=None)
    b_eff, b_eff_tc, order0, order1, order2 = solution
    if not np.all(b_eff + b_eff_tc * delta > 0):
        raise ModelError(f"the fit gives B' = {b_eff:.4g}, so VREF does not rise with S2")
    return {"dvt": float(p["n2"] * order0), "dalpha": float(-p["n2"] * order1),
            "curvature": float(p["n2"] * order2), "b": float(1 + (b_eff - 1) / ratio),
            "b_tc": float(b_eff_tc / ratio)}


def fit_branch(celsius, vref, branch, current_on, current_off, reference=REFERENCE_CELSIUS):
    """I_core's step into the curvature mode and the laws of the branch's two leakers.

    All arrays run over the same points, each a temperature and code of the curvature mode, with the
    normal mode's I_core at the same point. Each leaker follows an Arrhenius law, and the native's
    current falls as exp(-VREF/phi_t) with its source on VREF. The fit is least squares in ln(I_c)
    from activation energies of 1 and 0.3 eV, with the two currents at those energies as the start.
    """
    temps = _array(celsius, "temperatures", minimum=4).ravel()
    arrays = [_array(values, name, minimum=4).ravel() for values, name in (
        (vref, "VREF"), (branch, "branch currents"), (current_on, "core currents"), (current_off, "core currents"))]
    if any(array.size != temps.size for array in arrays):
        raise ModelError("the branch fit's arrays differ in length")
    vref, branch, current_on, current_off = arrays
    if np.any(branch <= 0) or np.any(current_on <= 0) or np.any(current_off <= 0):
        raise ModelError("branch and core currents must be positive")
    _distinct(temps, "the branch fit", 4)

    phit = sizing.thermal_voltage(temps)
    arrhenius = 1 / sizing.thermal_voltage(reference) - 1 / phit
    start_energies = np.array([1.0, 0.3])

    def leakers(energies):
        return np.column_stack([np.exp(energies[0] * arrhenius),
                                np.exp(energies[1] * arrhenius - vref / phit)])

    # Amplitudes at the starting energies, each point weighted by its own current. A leaker that
    # this leaves at zero starts at a thousandth of the branch current instead, since ln needs it positive.
    basis = leakers(start_energies)
    amplitudes, _ = optimize.nnls(basis / branch[:, None], np.ones_like(branch))
    floor = 1e-3 * np.median(branch) / np.median(basis, axis=0)
    amplitudes = np.maximum(amplitudes, floor)

    def residual(values):
        return np.log(leakers(values[2:]) @ np.exp(values[:2]) / branch)

    found = optimize.least_squares(residual, np.concatenate([np.log(amplitudes), start_energies]))
    worst = float(np.max(np.abs(residual(found.x))))
    if not found.success or worst > BRANCH_FIT_TOLERANCE:
        raise ModelError(f"the leakers' laws miss the branch current by {worst:.1%}")
    return {"i_core_curv": float(np.exp(np.mean(np.log(current_on / current_off)))),
            "i_comb": float(np.exp(found.x[0])), "e_comb": float(found.x[2]),
            "i_native": float(np.exp(found.x[1])), "e_native": float(found.x[3])}


def fit_line(supplies, vrefs):
    """VREF against VDD, V/V."""
    vdd = _array(supplies, "supplies", minimum=2)
    vref = _array(vrefs, "VREF", minimum=2)
    if vdd.size != vref.size:
        raise ModelError("supplies and VREF differ in length")
    _distinct(vdd, "the line fit", 2)
    return float(np.polyfit(vdd, vref, 1)[0])


def fit_offset(celsius, offsets, reference=REFERENCE_CELSIUS):
    """Buffer offset at the reference temperature and its first two orders."""
    temps = _array(celsius, "temperatures", minimum=3)
    volts = _array(offsets, "offsets", minimum=3)
    if temps.size != volts.size:
        raise ModelError("temperatures and offsets differ in length")
    _distinct(temps, "the offset fit", 3)
    second, first, zeroth = np.polyfit(temps - reference, volts, 2)
    return {"offset": float(zeroth), "offset_tc": float(first), "offset_tc2": float(second)}


def fit_output(admittance, psr, current, celsius, line, frequency=PSR_FREQUENCY):
    """n_out, C_VREF and C from VDD to VREF, from the block's VREF admittance and PSR at one frequency.

    The model's VREF node is g = I_core/(n_out phi_t) to its DC value in parallel with C_VREF,
    plus C_supply from VDD. Its admittance is g + jw(C_VREF + C_supply), and its PSR is
    (line g + jw C_supply)/(g + jw(C_VREF + C_supply)), so C_supply matches |PSR| exactly.
    """
    try:
        admittance = complex(admittance)
    except (TypeError, ValueError):
        raise ModelError(f"admittance is not a number: {admittance!r}") from None
    if not (math.isfinite(admittance.real) and math.isfinite(admittance.imag)):
        raise ModelError("admittance is not finite")
    gain = _number(psr, "|PSR|", positive=True)
    current = _number(current, "core current", positive=True)
    line = _number(line, "line")
    omega = 2 * math.pi * _number(frequency, "frequency", positive=True)
    conductance, total = admittance.real, admittance.imag / omega
    if conductance <= 0 or total <= 0:
        raise ModelError(f"VREF admittance {admittance} is not that of a resistor and a capacitor")
    if gain >= 1:
        raise ModelError(f"|PSR| of {gain} is not an attenuation")
    square = gain ** 2 * (conductance ** 2 + (omega * total) ** 2) - (line * conductance) ** 2
    coupling = math.sqrt(square) / omega if square > 0 else 0.0
    if coupling >= total:
        raise ModelError("the PSR needs more coupling from VDD than VREF has capacitance")
    return {"n_out": current / (conductance * sizing.thermal_voltage(celsius)),
            "c_vref": total - coupling, "c_supply": coupling}


def fit_buffer(ibias_voltage, load_step, atest_step, output_step, n_bias, celsius=REFERENCE_CELSIUS):
    """Follower output resistance, switch on-resistance and IBIAS diode from one load step."""
    step = _number(load_step, "load step", positive=True)
    atest = _number(atest_step, "ATEST step")
    output = _number(output_step, "buffer output step")
    voltage = _number(ibias_voltage, "IBIAS voltage", positive=True)
    n_bias = _number(n_bias, "n_bias", positive=True)
    r_buffer = -output / step
    r_on = -(atest - output) / step
    if r_buffer <= 0 or r_on <= 0:
        raise ModelError(f"a load step of {step} A gave ATEST {atest} V and output {output} V")
    sat = IBIAS_NOMINAL / math.expm1(voltage / (n_bias * sizing.thermal_voltage(celsius)))
    return {"r_buffer": r_buffer, "r_on": r_on, "ibias_sat": sat, "n_bias": n_bias,
            "ibias_nominal": IBIAS_NOMINAL}


# BLOCK DECKS

def _test_path(test_on):
    return ["Xbuf vdd 0 ibias vref bufout volpin_buf",
            "Xgate bufout atest on on_n vdd 0 volpin_tgate",
            f"Eon on 0 vdd 0 {1 if test_on else 0}",
            f"Eon_n on_n 0 vdd 0 {0 if test_on else 1}",
            "Ctester atest 0 10p",
            "Rhold atest 0 10G"]


def _title_and_includes(title, header, netlist):
    return [title, f".include {header}", f".include {netlist}"]


def _result(run, name):
    return run / f"model_{name}.txt"


def core_deck(header, netlist, run, vdd):
    """The reference blocks and the branch over temperature at the fit codes, in both modes."""
    lines = _title_and_includes("Volpin model fit, reference blocks and curvature branch over temperature",
                                header, netlist)
    lines += [".param code = 0 curv = 0", f"Vsupply vdd 0 {vdd}"]
    lines += enable_sources() + reference_blocks() + curvature_branch()
    lines += [".control", "set num_threads=1", "save v(vref) i(Vsupply) i(Vbranch)"]
    sweep = f"dc temp {FIT_TEMPERATURES[0]} {FIT_TEMPERATURES[-1]} {FIT_TEMPERATURES[1] - FIT_TEMPERATURES[0]}"
    for code in FIT_CODES:
        lines += [f"alterparam code = {code}", "alterparam curv = 0", "reset", sweep,
                  "let current = -i(Vsupply)",
                  f"wrdata {_result(run, f'core_code{code}')} v(vref) current",
                  "alterparam curv = 1", "reset", sweep,
                  "let current = -i(Vsupply)",
                  f"wrdata {_result(run, f'curv_code{code}')} v(vref) current i(Vbranch)"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def line_deck(header, netlist, run):
    """Operating points at the supply ends, each from a reset, since a sweep hides steps under reltol."""
    lines = _title_and_includes("Volpin model fit, VREF against supply", header, netlist)
    lines += [f".param code = {MID_CODE}", ".param supply = 1.8 curv = 0", "Vsupply vdd 0 {supply}"]
    lines += enable_sources() + reference_blocks() + curvature_branch()
    lines += [".control", "set num_threads=1", "save v(vref)"]
    for index, supply in enumerate(LINE_SUPPLIES):
        lines += [f"alterparam supply = {supply}", "reset", "op",
                  f"wrdata {_result(run, f'line{index}')} v(vref)"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def buffer_deck(header, netlist, run, vdd):
    """Test mode at mid code: offset at each temperature, then a load step into ATEST."""
    lines = _title_and_includes("Volpin model fit, test buffer and switch", header, netlist)
    lines += [f".param code = {MID_CODE}", ".param load = 0 curv = 0", f"Vsupply vdd 0 {vdd}"]
    lines += enable_sources() + reference_blocks() + curvature_branch() + _test_path(True)
    lines += [f"Ibias 0 ibias {IBIAS_NOMINAL}", "Rbias_out ibias 0 100Meg", "Iload atest 0 {load}",
              ".control", "set num_threads=1", "save v(vref) v(atest) v(bufout) v(ibias)"]
    for index, celsius in enumerate(BUFFER_TEMPERATURES):
        lines += [f"dc temp {celsius} {celsius} 1",
                  f"wrdata {_result(run, f'buffer_t{index}')} v(vref) v(atest) v(bufout) v(ibias)"]
    lines += [f"dc temp {REFERENCE_CELSIUS} {REFERENCE_CELSIUS} 1",
              f"wrdata {_result(run, 'buffer_load0')} v(atest) v(bufout)",
              f"alterparam load = {LOAD_STEP}", "reset",
              f"dc temp {REFERENCE_CELSIUS} {REFERENCE_CELSIUS} 1",
              f"wrdata {_result(run, 'buffer_load1')} v(atest) v(bufout)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def output_deck(header, netlist, run, vdd):
    """VREF's admittance and PSR in normal mode at mid code, at the corner's temperature."""
    lines = _title_and_includes("Volpin model fit, VREF pole and supply coupling", header, netlist)
    lines += [f".param code = {MID_CODE} curv = 0", f"Vsupply vsupply 0 DC {vdd} AC 1", "Rsupply vsupply vdd 1"]
    lines += enable_sources() + reference_blocks() + curvature_branch() + _test_path(False)
    lines += ["Rbias_out ibias 0 100Meg", "Iprobe 0 vref DC 0 AC 0",
              ".control", "set num_threads=1", "save v(vref)",
              "ac dec 10 10 1k",
              "let real_part = real(v(vref))", "let imaginary_part = imag(v(vref))",
              f"wrdata {_result(run, 'psr')} real_part imaginary_part",
              "alter @Vsupply[acmag] = 0", "alter @Iprobe[acmag] = 1",
              "ac dec 10 10 1k",
              "let real_part = real(v(vref))", "let imaginary_part = imag(v(vref))",
              f"wrdata {_result(run, 'impedance')} real_part imaginary_part",
              ".endc", ".end", ""]
    return "\n".join(lines)


# READING BLOCK RUNS

def header_temperature(header):
    """The corner temperature that a header sets with .temp, exactly once."""
    try:
        text = Path(header).read_text()
    except OSError as error:
        raise ModelError(str(error)) from None
    found = re.findall(r"^\s*\.temp\s+(\S+)\s*$", text, re.IGNORECASE | re.MULTILINE)
    if len(found) != 1:
        raise ModelError(f"{header}: .temp set {len(found)} times, expected once")
    return _number(found[0], ".temp")


def complex_at(path, frequency):
    scale, (real, imaginary) = read_wrdata(path, 2)
    if not scale[0] <= frequency <= scale[-1]:
        raise ModelError(f"{path}: {frequency} Hz lies outside the run")
    log_f = np.log(scale)
    return complex(np.interp(math.log(frequency), log_f, real), np.interp(math.log(frequency), log_f, imaginary))


def _single(path, columns):
    _, vectors = read_wrdata_rows(path, columns, 1)
    return [float(vector[0]) for vector in vectors]


def read_wrdata_rows(path, columns, rows):
    """A wrdata file of exactly `rows` rows, every value finite."""
    try:
        scale, vectors = read_wrdata(path, columns, rows)
    except MeasureError as error:
        raise ModelError(str(error)) from None
    if not (np.all(np.isfinite(scale)) and all(np.all(np.isfinite(vector)) for vector in vectors)):
        raise ModelError(f"{path}: a value is not finite")
    return scale, vectors


def _clear(run, prefix):
    for path in Path(run).glob(f"{prefix}*.txt"):
        path.unlink()


def fit_model(header, netlist, run, vdd):
    """Every card parameter of model/volpin.va, fitted from block runs at this corner."""
    run = Path(run)
    vdd = _number(vdd, "vdd", positive=True)
    corner_celsius = header_temperature(header)
    _clear(run, "model_")

    # devices and geometry from the sizing script
    devices = sizing.size(header, netlist, run, vdd)
    geometry = devices["geometry"]
    a, _ = sizing.fit_ab(*sizing.fit_range(*sizing.VREF_RANGE, FIT_TEMPERATURES[0], FIT_TEMPERATURES[-1]))
    params = {"tref": REFERENCE_CELSIUS, "n1": devices["m1"].n, "n2": devices["m2"].n, "a": a,
              "isq1": devices["m1"].isq, "isq2": devices["m2"].isq, "s1": geometry.s1,
              "unit_aspect": geometry.unit_aspect, "base_units": float(geometry.base_units),
              "vdd_ref": vdd}

    # core over temperature at the fit codes
    run_ngspice(core_deck(header, netlist, run, vdd), run, "model_core")
    grid, currents, temps = [], [], None
    for code in FIT_CODES:
        scale, (vref, current) = read_wrdata(_result(run, f"core_code{code}"), 2)
        if temps is None:
            temps = scale
        elif not np.array_equal(scale, temps):
            raise ModelError(f"code {code} was swept over other temperatures")
        grid.append(vref)
        currents.append(current)
    if not np.allclose(temps, FIT_TEMPERATURES):
        raise ModelError(f"the core sweep ran at {list(temps)} C")
    params.update(fit_current(np.tile(temps, len(FIT_CODES)), np.concatenate(currents)))
    params.update(fit_core(temps, FIT_CODES, np.array(grid), params))

    # curvature branch at the same codes and temperatures
    params["s1_curv"] = sizing.curvature_fingers(Path(netlist).read_text())
    curv_vref, curv_current, curv_branch = [], [], []
    for code in FIT_CODES:
        scale, (vref, current, branch) = read_wrdata(_result(run, f"curv_code{code}"), 3)
        if not np.array_equal(scale, temps):
            raise ModelError(f"code {code} was swept over other temperatures in the curvature mode")
        curv_vref.append(vref)
        curv_current.append(current)
        curv_branch.append(branch)
    params.update(fit_branch(np.tile(temps, len(FIT_CODES)), np.concatenate(curv_vref),
                             np.concatenate(curv_branch), np.concatenate(curv_current), np.concatenate(currents)))

    # line
    run_ngspice(line_deck(header, netlist, run), run, "model_line")
    line_vref = [_single(_result(run, f"line{index}"), 1)[0] for index in range(len(LINE_SUPPLIES))]
    params["line"] = fit_line(LINE_SUPPLIES, line_vref)

    # buffer and switch
    run_ngspice(buffer_deck(header, netlist, run, vdd), run, "model_buffer")
    offsets, ibias = [], None
    for index, celsius in enumerate(BUFFER_TEMPERATURES):
        scale, (vref, atest, _, bias) = read_wrdata_rows(_result(run, f"buffer_t{index}"), 4, 1)
        if scale[0] != celsius:
            raise ModelError(f"the buffer run at {celsius} C reports {scale[0]} C")
        offsets.append(atest[0] - vref[0])
        if celsius == REFERENCE_CELSIUS:
            ibias = bias[0]
    if ibias is None:
        raise ModelError("the buffer runs miss the reference temperature")
    params.update(fit_offset(BUFFER_TEMPERATURES, offsets))
    atest0, output0 = _single(_result(run, "buffer_load0"), 2)
    atest1, output1 = _single(_result(run, "buffer_load1"), 2)
    params.update(fit_buffer(ibias, LOAD_STEP, atest1 - atest0, output1 - output0, params["n1"]))

    # VREF pole and supply coupling
    run_ngspice(output_deck(header, netlist, run, vdd), run, "model_output")
    psr = complex_at(_result(run, "psr"), PSR_FREQUENCY)
    impedance = complex_at(_result(run, "impedance"), PSR_FREQUENCY)
    if impedance == 0:
        raise ModelError("VREF impedance is zero")
    current = float(core_current(params, corner_celsius))
    params.update(fit_output(1 / impedance, abs(psr), current, corner_celsius, params["line"]))

    missing = [name for name in PARAMETERS if name not in params]
    if missing:
        raise ModelError("the fit left out " + ", ".join(missing))
    return {name: float(params[name]) for name in PARAMETERS}


# MODEL CARD AND DECKS

def model_card(params, name="volpin_model"):
    """The .model line of the fitted parameters."""
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", str(name)):
        raise ModelError(f"{name!r} is not a model name")
    p = _params(params)
    lines = [f".model {name} {MODULE}"]
    lines += [f"+ {key}={p[key]:.10g}" for key in PARAMETERS]
    return "\n".join(lines) + "\n"


def macro_lines(params, name="volpin_model", curv=0):
    """The model in place of the macro, with the pins, loads and tester channels of benches/macro.spice."""
    lines = [model_card(params, name).rstrip("\n"),
             f"Ndut vdd 0 trim0 trim1 trim2 trim3 trim4 test_en curv_en ibias vref atest {name}",
             ".param code = 16"]
    for bit in range(BITS):
        lines += [f"Etrim{bit} trim{bit}_drv 0 vdd 0 {{floor(code / {2 ** bit}) - 2 * floor(code / {2 ** (bit + 1)})}}",
                  f"Rtrim{bit} trim{bit}_drv trim{bit} 2k"]
    lines += [f".param curv = {_mode(curv)}", "Ecurv curv_en_drv 0 vdd 0 {curv}", "Rcurv curv_en_drv curv_en 2k"]
    lines += ["Ccomparator vref 0 200f", "Ctester atest 0 10p",
              ".param ibias_on = 0 test_on = 0",
              "Ibias 0 ibias {1u * ibias_on}", "Rbias_out ibias 0 100Meg",
              "Vtest test_en_drv 0 {vdd * test_on}", "Rtest test_en_drv test_en 1k",
              "Rhold atest 0 10G"]
    return lines


def table_deck(params, run, vdd, temperatures, codes, prefix="table", curv=0):
    lines = [f"Volpin model, VREF at each code and temperature and the buffer offset, {MODE_NAMES[_mode(curv)]} mode",
             f".param vdd = {vdd}", "Vsupply vsupply 0 {vdd}", "Rsupply vsupply vdd 1"]
    lines += macro_lines(params, curv=curv)
    lines += [".control", f"pre_osdi {OSDI}", "set num_threads=1", "set appendwrite",
              "save v(vref) v(atest)"]
    for code in codes:
        lines += [f"alterparam code = {code}", "reset"]
        for celsius in temperatures:
            lines += [f"dc temp {celsius} {celsius} 1", f"wrdata {_result(run, f'{prefix}_code{code}')} v(vref)"]
    lines += [f"alterparam code = {MID_CODE}", "alterparam ibias_on = 1", "alterparam test_on = 1", "reset"]
    for celsius in temperatures:
        lines += [f"dc temp {celsius} {celsius} 1", f"wrdata {_result(run, f'{prefix}_offset')} v(vref) v(atest)"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _check_grid(temperatures, codes):
    temps = _array(temperatures, "temperatures")
    if temps.ndim != 1:
        raise ModelError("temperatures must be a vector")
    codes = [_code(code) for code in codes]
    if not codes:
        raise ModelError("no codes")
    return temps, codes


def read_temperature_rows(path, temperatures, columns):
    scale, vectors = read_wrdata_rows(path, columns, len(temperatures))
    if not np.allclose(scale, temperatures):
        raise ModelError(f"{path}: ran at {list(scale)} C, expected {list(temperatures)}")
    return vectors


def model_tables(params, run, vdd, temperatures, codes, prefix="table", curv=0):
    """VREF[temperature, code] and the buffer offset[temperature], in V, simulated in ngspice.

    The prefix names the run's files, so that several cards can be tabled in one folder. curv is the
    level of CURV_EN: 0 for the normal mode, 1 for the curvature mode.
    """
    run = Path(run)
    temps, codes = _check_grid(temperatures, codes)
    vdd = _number(vdd, "vdd", positive=True)
    if not re.fullmatch(r"[A-Za-z0-9_]+", str(prefix)):
        raise ModelError(f"{prefix!r} cannot name a table run")
    if not OSDI.is_file():
        raise SimulationError(f"{OSDI} does not exist; run make model")
    _clear(run, f"model_{prefix}_")
    run_ngspice(table_deck(params, run, vdd, temps, codes, prefix, curv), run, f"model_{prefix}")
    vref = np.empty((temps.size, len(codes)))
    for column, code in enumerate(codes):
        (vref[:, column],) = read_temperature_rows(_result(run, f"{prefix}_code{code}"), temps, 1)
    vref_test, atest = read_temperature_rows(_result(run, f"{prefix}_offset"), temps, 2)
    return vref, atest - vref_test


def model_psr_deck(params, run, vdd, celsius, curv=0):
    lines = [f"Volpin model, supply rejection in {MODE_NAMES[_mode(curv)]} mode", f".temp {celsius}",
             f".param vdd = {vdd}", "Vsupply vsupply 0 DC {vdd} AC 1", "Rsupply vsupply vdd 1"]
    lines += macro_lines(params, curv=curv)
    lines += [".control", f"pre_osdi {OSDI}", "set num_threads=1", "save v(vref)",
              "ac dec 10 10 1k", "let real_part = real(v(vref))", "let imaginary_part = imag(v(vref))",
              f"wrdata {_result(run, 'psr_model')} real_part imaginary_part", ".endc", ".end", ""]
    return "\n".join(lines)


def model_psr_db(params, run, vdd, celsius, frequency=PSR_FREQUENCY, curv=0):
    """The model's VREF over VDD at one frequency and temperature, in dB, at mid code in the given mode."""
    run = Path(run)
    if not OSDI.is_file():
        raise SimulationError(f"{OSDI} does not exist; run make model")
    _clear(run, "model_psr_model")
    deck = model_psr_deck(params, run, _number(vdd, "vdd", positive=True), _number(celsius, "temperature"), curv)
    run_ngspice(deck, run, "model_psr")
    return 20 * math.log10(abs(complex_at(_result(run, "psr_model"), frequency)))
