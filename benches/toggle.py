import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from volpin.measure import edge_kick, peak_deviation, read_wrdata, settle_time, value_at, worst_figure  # noqa: E402

EVENTS = (
    "enter_atest_low", "exit_atest_low", "enter_atest_high", "exit_atest_high",
    "test_rise_atest_low", "test_fall_atest_low", "test_rise_atest_high", "test_fall_atest_high",
    "ibias_on", "ibias_off",
)
EDGE = 0.1e-3
WINDOW = 1e-3
LEAD = 1e-6
RECOVERY_BAND = 0.05e-3


def recovery(times, vref):
    """Peak excursion over the whole record and the time after the edge to stay within the band."""
    before = value_at(times, vref, EDGE - LEAD)
    after = times >= EDGE
    peak = peak_deviation(times, vref, EDGE, times[-1], before)
    back = settle_time(times[after], vref[after], RECOVERY_BAND / before, final=before) - EDGE
    return peak, back


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    long_record = sys.argv[1:] == ["recovery"]
    kicks = {}
    for event in EVENTS:
        times, (vref,) = read_wrdata(run / f"toggle_{event}.txt", 1)
        kicks[event] = edge_kick(times, vref, EDGE, WINDOW, LEAD) * 1e3
        print(f"kick_{event}_mv = {kicks[event]:.4g}")
        if long_record:
            peak, back = recovery(times, vref)
            print(f"peak_{event}_mv = {peak * 1e3:.4g}")
            print(f"recovery_{event}_ms = {back * 1e3:.4g}")
    event, worst = worst_figure(kicks)
    print(f"worst event: {event}")
    print(f"vref_kick_mv = {worst:.4g}")


if __name__ == "__main__":
    main()
