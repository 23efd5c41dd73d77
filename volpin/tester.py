import numpy as np

from volpin.measure import MeasureError, best_code, box_tc_ppm
from volpin.spice import CODES, MID_CODE

READ_TEMPERATURES = (27.0, 70.0)
WINDOW = 10e-3
MINIMUM_SAMPLES = 10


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


# CODE PICK

def pick_code(readings, temperatures, vref, offset, codes=CODES):
    """Trim code from the ATEST readings at code 16 at 27 C and 70 C.

    Each reading loses the model's buffer offset at its temperature. The die's
    error against the model at code 16, taken as a straight line through the
    two temperatures, moves every code's model curve, and the code whose moved
    curve has the least box-method TC over 0 to 70 C is picked, so a die past
    the end of the trim range gets code 0 or 31.

    Returns a dict with the code, its predicted TC in ppm/C, and the measured
    and model slopes at code 16 in V/K.
    """
    temperatures, vref, offset, codes = _tables(temperatures, vref, offset, codes)
    if set(readings) != set(READ_TEMPERATURES):
        raise ProcedureError(f"readings at {sorted(readings)} C, expected {list(READ_TEMPERATURES)} C")
    low, high = READ_TEMPERATURES
    for celsius in READ_TEMPERATURES:
        value = readings[celsius]
        if not isinstance(value, (int, float, np.floating)) or not np.isfinite(value):
            raise ProcedureError(f"reading at {celsius:g} C is {value!r}")

    mid = codes.index(MID_CODE)
    die = {celsius: readings[celsius] - np.interp(celsius, temperatures, offset)
           for celsius in READ_TEMPERATURES}
    model = {celsius: np.interp(celsius, temperatures, vref[:, mid]) for celsius in READ_TEMPERATURES}
    slope = (die[high] - die[low]) / (high - low)
    model_slope = (model[high] - model[low]) / (high - low)
    error = die[low] - model[low] + (slope - model_slope) * (temperatures - low)

    tc = {code: box_tc_ppm(temperatures, vref[:, column] + error) for column, code in enumerate(codes)}
    code, tc_pick = best_code(tc)
    return {"code": code, "tc_ppm": tc_pick, "slope": float(slope), "model_slope": float(model_slope)}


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
