import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from volpin.measure import read_wrdata, settle_time, step_overshoot, worst_figure  # noqa: E402

EDGES = ("rise", "fall")
EDGE = 1e-3
LEAD = 1e-6
BAND = 0.5e-3


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    kicks = {}
    settles = {}
    for edge in EDGES:
        times, (vref,) = read_wrdata(run / f"mode_{edge}.txt", 1)
        kicks[edge] = step_overshoot(times, vref, EDGE, LEAD) * 1e3
        after = times >= EDGE
        final = vref[-1]
        settles[edge] = (settle_time(times[after], vref[after], BAND / final, final) - EDGE) * 1e3
        print(f"kick_{edge}_mv = {kicks[edge]:.4g}")
        print(f"settle_{edge}_ms = {settles[edge]:.4g}")
        print(f"step_{edge}_mv = {(final - vref[0]) * 1e3:.4g}")
    print(f"mode_kick_mv = {worst_figure(kicks)[1]:.4g}")
    print(f"mode_settle_ms = {worst_figure(settles)[1]:.4g}")


if __name__ == "__main__":
    main()
