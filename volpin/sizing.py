import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from volpin.measure import MeasureError, box_tilt, read_wrdata
from volpin.spice import MID_CODE, corner_supply, run_ngspice, signoff_environment

K_OVER_Q = 8.617333262e-5  # V/K
ZERO_CELSIUS = 273.15
TEMPERATURES = (0.0, 10.0, 20.0, 30.0, 40.0, 50.0, 60.0, 70.0)
REFERENCE_CELSIUS = 35.0  # middle of the range, where the slope is set to zero
VREF_RANGE = (0.120, 0.180)  # V, range of the A, B fit
VREF_NOMINAL = 0.150  # V, M1 drain and M2 source in the device sweeps
VDS2_NOMINAL = 0.150  # V, M2 drain to source in its sweep
GATE_STEP = 0.002  # V
GATE_STOP = 1.2  # V

M1_MODEL = "sky130_fd_pr__nfet_01v8"
M2_MODEL = "sky130_fd_pr__nfet_01v8_lvt"


class SizingError(ValueError):
    """An input to the sizing maths is missing, malformed or out of range."""


def thermal_voltage(celsius):
    return K_OVER_Q * (celsius + ZERO_CELSIUS)


def _finite_array(values, name, minimum=2):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise SizingError(f"{name} is not a list of numbers") from None
    if array.ndim != 1 or array.size < minimum:
        raise SizingError(f"{name} needs at least {minimum} values")
    if not np.all(np.isfinite(array)):
        raise SizingError(f"{name} holds a value that is not finite")
    return array


def _positive(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise SizingError(f"{name} is not a number") from None
    if not math.isfinite(number) or number <= 0:
        raise SizingError(f"{name} must be positive and finite, got {value!r}")
    return number


# LINEARISED VREF EQUATION

def fit_ab(x_low, x_high, points=201):
    """Least-squares A, B of ln(exp(x) - 1) ~ A + B*x over x_low <= x <= x_high (x = VREF/phi_t)."""
    low = _positive(x_low, "x_low")
    high = _positive(x_high, "x_high")
    if high <= low:
        raise SizingError(f"the fit range is empty: {low} to {high}")
    x = np.linspace(low, high, points)
    y = x + np.log(-np.expm1(-x))  # ln(e^x - 1) without overflow
    slope, intercept = np.polyfit(x, y, 1)
    return float(intercept), float(slope)


def fit_range(vref_low, vref_high, celsius_low, celsius_high):
    """The x range that VREF covers over the temperature range."""
    return (_positive(vref_low, "vref_low") / thermal_voltage(celsius_high),
            _positive(vref_high, "vref_high") / thermal_voltage(celsius_low))


# DEVICE PARAMETERS

@dataclass
class Device:
    vt: float        # V, bulk-referenced, at the reference temperature
    alpha: float     # V/K, VT(T) = vt - alpha * (T - T_ref)
    n: float
    isq: float       # A, specific current per square at the reference temperature


def extract_parameters(gate, current, aspect, celsius, source=0.0):
    """VT, n and I_SQ from one saturated gate sweep, by the g_m/I_D method.

    In the ACM model the peak of g_m/I_D is 1/(n phi_t), and VP = VS (inversion level 3)
    is where g_m/I_D falls to two thirds of that peak. There I_D = 3 S I_SQ and
    VG = VT + n VS, which gives a bulk-referenced VT for a sweep with the source raised.
    """
    vg = _finite_array(gate, "gate", minimum=10)
    ids = _finite_array(current, "current", minimum=10)
    ratio = _positive(aspect, "aspect")
    if vg.size != ids.size:
        raise SizingError("gate and current differ in length")
    if np.any(np.diff(vg) <= 0):
        raise SizingError("gate voltages must rise")
    if np.any(ids <= 0):
        raise SizingError("drain current must be positive")
    phit = thermal_voltage(float(celsius))

    gm_over_id = np.gradient(np.log(ids), vg)
    peak_index = int(np.argmax(gm_over_id))
    peak = gm_over_id[peak_index]
    if peak <= 0 or peak_index >= vg.size - 2:
        raise SizingError("the sweep has no weak-inversion peak of gm/ID")
    n = 1.0 / (phit * peak)
    if not 1.0 < n < 3.0:
        raise SizingError(f"slope factor {n:.3f} is not that of a MOSFET in weak inversion")

    after = gm_over_id[peak_index:]
    target = 2.0 / 3.0 * peak
    below = np.nonzero(after < target)[0]
    if below.size == 0:
        raise SizingError("the sweep stops before moderate inversion")
    k = peak_index + int(below[0])
    fraction = (gm_over_id[k - 1] - target) / (gm_over_id[k - 1] - gm_over_id[k])
    vg_threshold = vg[k - 1] + fraction * (vg[k] - vg[k - 1])
    id_threshold = math.exp(np.interp(vg_threshold, vg, np.log(ids)))
    return vg_threshold - n * source, n, id_threshold / (3.0 * ratio)


def gate_at_density(gate, current, aspect, density, celsius):
    """Gate voltage that gives a current per square, and the local slope factor there."""
    vg = _finite_array(gate, "gate", minimum=10)
    ids = _finite_array(current, "current", minimum=10)
    ratio = _positive(aspect, "aspect")
    target = math.log(_positive(density, "density"))
    if vg.size != ids.size or np.any(ids <= 0) or np.any(np.diff(vg) <= 0):
        raise SizingError("the sweep must have rising gate voltages and positive currents")
    log_density = np.log(ids / ratio)

    # Currents far below abstol can repeat at the foot of a cold sweep, so only the part
    # above the last repeat is used.
    rising = np.diff(log_density) > 0
    if not rising.all():
        start = int(np.flatnonzero(~rising)[-1]) + 1
        vg, log_density = vg[start:], log_density[start:]
    if vg.size < 2:
        raise SizingError("drain current does not rise with the gate")
    if not log_density[0] < target < log_density[-1]:
        raise SizingError("the operating current density lies outside the sweep")
    voltage = float(np.interp(target, log_density, vg))
    slope = float(np.interp(voltage, vg, np.gradient(log_density, vg)))
    return voltage, 1.0 / (thermal_voltage(float(celsius)) * slope)


def fit_device(celsius, gate_voltages, slope_factors, isqs, density, source=0.0,
               reference=REFERENCE_CELSIUS):
    """Reference VT, dVT/dT, n and I_SQ of one device from its sweeps at several temperatures.

    The thesis holds I_SQ constant in temperature. The g_m/I_D values of I_SQ rise two to three
    times from 0 to 70 C in these models, so VT(T) is taken as the gate voltage that carries the
    operating current density with I_SQ held at its reference value. Its slope is -alpha.
    """
    temps = _finite_array(celsius, "temperatures")
    vg = _finite_array(gate_voltages, "gate voltages")
    n = _finite_array(slope_factors, "n")
    isq = _finite_array(isqs, "I_SQ")
    if not (temps.size == vg.size == n.size == isq.size):
        raise SizingError("device parameters differ in length")
    if np.any(n <= 1.0) or np.any(isq <= 0):
        raise SizingError("n must exceed 1 and I_SQ must be positive")
    n_ref = float(np.interp(reference, temps, n))
    isq_ref = float(math.exp(np.interp(reference, temps, np.log(isq))))
    log_level = math.log(_positive(density, "density") / (2 * math.e * isq_ref))
    vt = vg - n_ref * source - n_ref * thermal_voltage(temps) * log_level
    slope, _ = np.polyfit(temps, vt, 1)
    return Device(vt=float(np.interp(reference, temps, vt)), alpha=float(-slope), n=n_ref, isq=isq_ref)


def current_fit(celsius, currents, reference=REFERENCE_CELSIUS):
    """I_core and d(ln I_core)/dT at the reference temperature from a simulated I_core(T)."""
    temps = _finite_array(celsius, "temperatures", minimum=3)
    amps = _finite_array(currents, "I_core", minimum=3)
    if temps.size != amps.size:
        raise SizingError("temperatures and I_core differ in length")
    if np.any(amps <= 0):
        raise SizingError("I_core must be positive")
    log_current = np.log(amps)
    coefficients = np.polyfit(temps, log_current, 2)
    value = math.exp(np.polyval(coefficients, reference))
    gradient = float(np.polyval(np.polyder(coefficients), reference))
    return value, gradient


# OPTIMUM S2/S1

def optimum_ratio(m1, m2, s1, a, b, current, dln_current_dt, reference=REFERENCE_CELSIUS):
    """S2/S1 that zeroes dVREF/dT at the reference temperature.

    Equating M1 (triode, source on VSS) and M2 (saturated, source on VREF) in weak
    inversion gives, with x = VREF/phi_t,

        x + (n1/n2) ln(1 - e^-x) = (VT1 - VT2)/(n2 phi_t) + ln(S2 I_SQ2 / (S1 I_SQ1))
                                   + ((n1 - n2)/n2) ln(I_core / (2e S1 I_SQ1)),

    which for n1 = n2 is eq. (3.29) of the thesis. With ln(e^x - 1) ~ A + B x the left side is
    B' x + A' (B' = 1 + (n1/n2)(B - 1), A' = (n1/n2) A), and setting the temperature derivative
    to zero with VT(T) = VT - alpha (T - T_ref) and I_SQ constant gives eq. (3.32) plus the
    I_core term. I_core rises steeply with temperature, so that term is not small.
    """
    for device, name in ((m1, "m1"), (m2, "m2")):
        if not isinstance(device, Device):
            raise SizingError(f"{name} is not a Device")
        _positive(device.n, f"{name}.n")
        _positive(device.isq, f"{name}.isq")
        if not (math.isfinite(device.vt) and math.isfinite(device.alpha)):
            raise SizingError(f"{name} has a value that is not finite")
    s1 = _positive(s1, "s1")
    current = _positive(current, "current")
    if not all(math.isfinite(float(v)) for v in (a, b, dln_current_dt, reference)):
        raise SizingError("A, B, dlnI/dT and the reference temperature must be finite")

    kelvin = reference + ZERO_CELSIUS
    weight = m1.n / m2.n
    a_eff = weight * float(a)
    log_ratio = (math.log(m1.isq / m2.isq) + a_eff + (m1.alpha - m2.alpha) / (m2.n * K_OVER_Q)
                 - (m1.n - m2.n) / m2.n * (math.log(current / (2 * math.e * s1 * m1.isq))
                                           + kelvin * float(dln_current_dt)))
    return math.exp(log_ratio)


def predicted_vref(m1, m2, s1, s2, a, b, current, celsius, dln_current_dt=0.0,
                   reference=REFERENCE_CELSIUS):
    """VREF of the linearised equation at one temperature."""
    phit = thermal_voltage(celsius)
    delta = celsius - reference
    vt1 = m1.vt - m1.alpha * delta
    vt2 = m2.vt - m2.alpha * delta
    amps = current * math.exp(dln_current_dt * delta)
    weight = m1.n / m2.n
    b_eff = 1.0 + weight * (b - 1.0)
    rhs = ((vt1 - vt2) / (m2.n * phit) + math.log(s2 * m2.isq / (s1 * m1.isq))
           + (m1.n - m2.n) / m2.n * math.log(amps / (2 * math.e * s1 * m1.isq)))
    return phit * (rhs - weight * a) / b_eff


# CURVATURE BRANCH
# A current x I_core drawn from VX into VREF bypasses M2 while M1 keeps I_core, so VREF rises by
# n2 phi_t ln(1/(1 - x)). The branch is sized from the bow of the linearly trimmed curve: the ratio
# at 70 C is the one that leaves the least box height once the best tilt is taken off.
HOT_CELSIUS = 70.0
RATIO_LIMIT = 0.3  # the largest ratio at 70 C searched
RATIO_STEPS = 601


def branch_shape(temperatures, fall):
    """x(T)/x(70 C) of a branch whose ratio to I_core falls by `fall` from 70 to 0 C, exponential in T."""
    temperatures = _finite_array(temperatures, "temperatures", minimum=1)
    fall = _positive(fall, "fall")
    return fall ** ((temperatures - HOT_CELSIUS) / HOT_CELSIUS)


def branch_term(temperatures, ratio_hot, shape, n2):
    """VREF that the branch adds, in V, at each temperature."""
    temperatures = _finite_array(temperatures, "temperatures", minimum=1)
    shape = _finite_array(shape, "shape", minimum=1)
    if shape.shape != temperatures.shape or np.any(shape < 0):
        raise SizingError("the branch shape needs one value of at least zero at each temperature")
    ratio = float(ratio_hot) * shape
    if not math.isfinite(float(ratio_hot)) or ratio_hot < 0 or np.any(ratio >= 1):
        raise SizingError(f"a branch ratio of {ratio_hot!r} at 70 C takes all of I_core")
    phit = K_OVER_Q * (temperatures + ZERO_CELSIUS)
    return _positive(n2, "n2") * phit * -np.log1p(-ratio)


def _box_height(temperatures, values):
    tilt = box_tilt(temperatures, values)
    residue = values - tilt * temperatures
    return float(residue.max() - residue.min())


def curvature_target(temperatures, vref, shape, n2):
    """Branch ratio at 70 C that flattens a trimmed VREF curve, and the bow before and after, in V.

    The ratio is searched on a grid up to RATIO_LIMIT and refined between its neighbours.
    """
    temperatures = _finite_array(temperatures, "temperatures", minimum=3)
    vref = _finite_array(vref, "vref", minimum=3)
    if vref.shape != temperatures.shape:
        raise SizingError("VREF needs one value at each temperature")
    peak = float(np.max(shape)) if np.size(shape) else 0.0
    if not peak > 0:
        raise SizingError("the branch shape is zero everywhere")
    limit = min(RATIO_LIMIT, 0.999 / peak)

    def height(ratio):
        return _box_height(temperatures, vref + branch_term(temperatures, ratio, shape, n2))

    grid = np.linspace(0.0, limit, RATIO_STEPS)
    heights = [height(ratio) for ratio in grid]
    best = int(np.argmin(heights))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]
    for _ in range(60):
        first, second = low + (high - low) / 3, high - (high - low) / 3
        if height(first) <= height(second):
            high = second
        else:
            low = first
    ratio = (low + high) / 2
    return {"ratio_hot": ratio, "bow_before": heights[0], "bow_after": height(ratio)}


# CORE GEOMETRY

@dataclass
class Geometry:
    s1: float            # sum of W/L over the M1 fingers
    unit_aspect: float   # W/L of one M2 unit
    base_units: int
    trim_units: int


_INSTANCE = re.compile(r"^\s*(x\S+)\s+(.*)$", re.IGNORECASE)


def _subcircuit(text, name):
    match = re.search(rf"^\s*\.subckt\s+{name}\b(.*?)^\s*\.ends", text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise SizingError(f"the netlist has no subcircuit {name}")
    return match.group(1).splitlines()


def _devices(lines, model):
    found = []
    for line in lines:
        match = _INSTANCE.match(line)
        if not match:
            continue
        fields = match.group(2).split()
        if model.lower() not in (f.lower() for f in fields):
            continue

        # layout dummies come back from extraction with drain, gate and source on one net
        if len(fields) > 3 and fields[0].lower() == fields[1].lower() == fields[2].lower():
            continue
        values = dict(re.findall(r"(\w+)\s*=\s*([0-9.eE+-]+)", match.group(2)))
        try:
            found.append((float(values["w"]), float(values["l"])))
        except KeyError:
            raise SizingError(f"no w or l on {match.group(1)}") from None
    return found


def core_geometry(text):
    core = _subcircuit(text, "volpin_core")
    trim = _subcircuit(text, "volpin_trim")
    m1 = _devices(core, M1_MODEL)
    base = _devices(core, M2_MODEL)
    units = _devices(trim, M2_MODEL)
    if not m1 or not base:
        raise SizingError("volpin_core lacks M1 or M2 devices")
    if len(set(base + units)) != 1:
        raise SizingError("M2 base and trim units differ in W or L")
    width, length = base[0]
    return Geometry(s1=sum(w / l for w, l in m1), unit_aspect=width / length,
                    base_units=len(base), trim_units=len(units))


def curvature_fingers(text):
    """W/L that volpin_curv adds to S1: its M1 fingers, the nfets with their gate on VX."""
    total = 0.0
    for line in _subcircuit(text, "volpin_curv"):
        match = _INSTANCE.match(line)
        if not match:
            continue
        fields = match.group(2).split()
        if len(fields) < 5 or fields[4].lower() != M1_MODEL or fields[1].upper() != "VX":
            continue
        values = dict(re.findall(r"(\w+)\s*=\s*([0-9.eE+-]+)", match.group(2)))
        try:
            total += float(values["w"]) / float(values["l"])
        except KeyError:
            raise SizingError(f"no w or l on {match.group(1)}") from None
    if total <= 0:
        raise SizingError("volpin_curv holds no M1 fingers on VX")
    return total


def code_for_ratio(ratio, geometry):
    return ratio * geometry.s1 / geometry.unit_aspect - geometry.base_units


# SIMULATIONS

def _m1_size(text):
    sizes = _devices(_subcircuit(text, "volpin_core"), M1_MODEL)
    return sizes[0]


def device_deck(header, run, m1_size, m2_size):
    w1, l1 = m1_size
    w2, l2 = m2_size
    lines = [
        "Volpin sizing, single-device sweeps",
        f".include {header}",
        "Vgate g 0 0",
        f"Vdrain1 d1 0 {VREF_NOMINAL}",
        f"XM1 d1 g 0 0 {M1_MODEL} w={w1} l={l1} ad={w1 * 0.29:.4g} as={w1 * 0.29:.4g} "
        f"pd={2 * (w1 + 0.29):.4g} ps={2 * (w1 + 0.29):.4g}",
        f"Vsource2 s2 0 {VREF_NOMINAL}",
        f"Vdrain2 d2 0 {VREF_NOMINAL + VDS2_NOMINAL}",
        f"XM2 d2 g s2 0 {M2_MODEL} w={w2} l={l2} ad={w2 * 0.29:.4g} as={w2 * 0.29:.4g} "
        f"pd={2 * (w2 + 0.29):.4g} ps={2 * (w2 + 0.29):.4g}",
        ".control",
        "set num_threads=1",
    ]
    for index, celsius in enumerate(TEMPERATURES):
        lines += [f"set temp = {celsius}", f"dc Vgate 0 {GATE_STOP} {GATE_STEP}",
                  "let id1 = -i(Vdrain1)", "let id2 = -i(Vdrain2)",
                  f"wrdata {run / f'sizing_device_t{index}.txt'} id1 id2"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def current_deck(header, netlist, run, vdd):
    bits = [(MID_CODE >> bit) & 1 for bit in range(5)]
    lines = [
        "Volpin sizing, core current against temperature",
        f".include {header}",
        f".include {netlist}",
        f"Vsupply vdd 0 {vdd}",
    ]
    lines += [f"Ven{bit} en{bit} 0 {vdd if on else 0}" for bit, on in enumerate(bits)]
    lines += [
        "Xcore vdd 0 vx vref volpin_core",
        "Xtrim vx vref 0 en0 en1 en2 en3 en4 volpin_trim",
        ".control",
        "set num_threads=1",
        f"dc temp {TEMPERATURES[0]} {TEMPERATURES[-1]} 5",
        "let icore = -i(Vsupply)",
        f"wrdata {run / 'sizing_current.txt'} icore",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def size(header, netlist, run, vdd):
    """Extract the devices at this corner, fit A and B, and solve S2/S1."""
    text = Path(netlist).read_text()
    geometry = core_geometry(text)
    m1_size = _m1_size(text)
    m2_size = _devices(_subcircuit(text, "volpin_core"), M2_MODEL)[0]

    run_ngspice(device_deck(header, run, m1_size, m2_size), run, "sizing_devices")
    run_ngspice(current_deck(header, netlist, run, vdd), run, "sizing_current")

    temps, (supply,) = read_wrdata(run / "sizing_current.txt", 1)
    current, gradient = current_fit(temps, supply)

    s2_mid = (geometry.base_units + MID_CODE) * geometry.unit_aspect
    setups = {"m1": (m1_size[0] / m1_size[1], 0.0, current / geometry.s1),
              "m2": (m2_size[0] / m2_size[1], VREF_NOMINAL, current / s2_mid)}
    sweeps = {key: ([], [], []) for key in setups}
    for index, celsius in enumerate(TEMPERATURES):
        gate, columns = read_wrdata(run / f"sizing_device_t{index}.txt", 2)
        for (key, (aspect, source, density)), ids in zip(setups.items(), columns):
            usable = ids > 0
            _, _, isq = extract_parameters(gate[usable], ids[usable], aspect, celsius, source)
            voltage, n = gate_at_density(gate[usable], ids[usable], aspect, density, celsius)
            for store, value in zip(sweeps[key], (voltage, n, isq)):
                store.append(value)
    m1 = fit_device(TEMPERATURES, *sweeps["m1"], setups["m1"][2], setups["m1"][1])
    m2 = fit_device(TEMPERATURES, *sweeps["m2"], setups["m2"][2], setups["m2"][1])

    a, b = fit_ab(*fit_range(*VREF_RANGE, TEMPERATURES[0], TEMPERATURES[-1]))
    ratio = optimum_ratio(m1, m2, geometry.s1, a, b, current, gradient)
    vref = predicted_vref(m1, m2, geometry.s1, ratio * geometry.s1, a, b, current,
                          REFERENCE_CELSIUS, gradient)
    return {"m1": m1, "m2": m2, "a": a, "b": b, "current": current, "dln_current_dt": gradient,
            "geometry": geometry, "ratio": ratio,
            "code": code_for_ratio(ratio, geometry), "vref": vref}


def report(result):
    m1, m2 = result["m1"], result["m2"]
    lines = [
        f"sizing_a = {result['a']:.5g}",
        f"sizing_b = {result['b']:.5g}",
        f"vt1_mv = {m1.vt * 1e3:.5g}",
        f"vt2_mv = {m2.vt * 1e3:.5g}",
        f"alpha1_uv_per_k = {m1.alpha * 1e6:.5g}",
        f"alpha2_uv_per_k = {m2.alpha * 1e6:.5g}",
        f"n1 = {m1.n:.4g}",
        f"n2 = {m2.n:.4g}",
        f"isq1_na = {m1.isq * 1e9:.5g}",
        f"isq2_na = {m2.isq * 1e9:.5g}",
        f"icore_ref_na = {result['current'] * 1e9:.5g}",
        f"icore_tc_pct_per_k = {result['dln_current_dt'] * 100:.4g}",
        f"s1 = {result['geometry'].s1:.5g}",
        f"ratio_opt = {result['ratio']:.5g}",
        f"code_opt = {result['code']:.4g}",
        f"vref_opt_mv = {result['vref'] * 1e3:.5g}",
    ]
    return "\n".join(lines)


def main():
    header, netlist, run = signoff_environment()
    vdd = corner_supply()
    try:
        print(report(size(header, netlist, run, vdd)))
    except (SizingError, MeasureError) as error:
        raise SystemExit(f"sizing failed: {error}")


if __name__ == "__main__":
    sys.exit(main())
