import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from volpin.measure import (MeasureError, read_echoed, read_wrdata, settle_time,  # noqa: E402
                            value_at, worst_figure)
from volpin.tester import WINDOW, code_wait, noise_rms, reading  # noqa: E402

STEPS = {"16_to_31": 1e-3, "31_to_0": 91e-3, "0_to_16": 181e-3}
PERIOD = 90e-3
SAMPLE = 50e-6
BAND = 0.5e-3
NOISE_BAND = (0.1, 100.0)


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    celsius = float(os.environ["SIGNOFF_TEMP"])
    wait = code_wait(celsius)
    times, (atest, vref) = read_wrdata(run / "tester_sequence.txt", 2)

    # CODE STEPS
    # The tester's digitiser samples evenly, so the record is resampled before the window mean.
    even = np.arange(0, round(times[-1] / SAMPLE) + 1) * SAMPLE
    even_atest = np.interp(even, times, atest)
    even_vref = np.interp(even, times, vref)
    at_wait = {}
    in_window = {}
    settle = {}
    for name, step in STEPS.items():
        read = step + wait
        at_wait[name] = abs(value_at(times, atest, read) - value_at(times, vref, read)) * 1e3
        final = reading(even, even_atest, step, wait)
        in_window[name] = abs(final - reading(even, even_vref, step, wait)) * 1e3
        held = (times >= step) & (times <= step + PERIOD)
        settle[name] = (settle_time(times[held], atest[held], BAND / final, final=final) - step) * 1e3
        print(f"error_{name}_mv = {at_wait[name]:.4g}")
        print(f"settle_{name}_ms = {settle[name]:.4g}")
    print(f"worst step at the wait: {worst_figure(at_wait)[0]}")
    print(f"error_at_wait_mv = {worst_figure(at_wait)[1]:.4g}")
    print(f"error_window_mv = {worst_figure(in_window)[1]:.4g}")
    print(f"atest_settle_ms = {worst_figure(settle)[1]:.4g}")

    # NOISE
    frequencies, (density,) = read_wrdata(run / "tester_sequence_noise.txt", 1)
    total = read_echoed(run / "run.log", "noise_total_uv")
    wide = noise_rms(frequencies, density, frequencies[0], frequencies[-1]) * 1e6
    if abs(wide - total) > 0.02 * total:
        raise MeasureError(f"integrated noise {wide:.4g} uV against ngspice's {total:.4g} uV")
    print(f"atest_noise_uv = {noise_rms(frequencies, density, *NOISE_BAND) * 1e6:.4g}")
    averaged = noise_rms(frequencies, density, frequencies[0], frequencies[-1], WINDOW) * 1e6
    print(f"atest_noise_10ms_uv = {averaged:.4g}")


if __name__ == "__main__":
    main()
