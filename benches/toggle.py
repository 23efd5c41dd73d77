import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from volpin.measure import edge_kick, read_wrdata, worst_figure  # noqa: E402

EVENTS = (
    "enter_atest_low", "exit_atest_low", "enter_atest_high", "exit_atest_high",
    "test_rise_atest_low", "test_fall_atest_low", "test_rise_atest_high", "test_fall_atest_high",
    "ibias_on", "ibias_off",
)
EDGE = 0.1e-3
WINDOW = 1e-3
LEAD = 1e-6


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    kicks = {}
    for event in EVENTS:
        times, (vref,) = read_wrdata(run / f"toggle_{event}.txt", 1)
        kicks[event] = edge_kick(times, vref, EDGE, WINDOW, LEAD) * 1e3
        print(f"kick_{event}_mv = {kicks[event]:.4g}")
    event, worst = worst_figure(kicks)
    print(f"worst event: {event}")
    print(f"vref_kick_mv = {worst:.4g}")


if __name__ == "__main__":
    main()
