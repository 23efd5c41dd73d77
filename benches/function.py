import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from volpin.measure import read_echoed, read_wrdata, settle_time, value_at  # noqa: E402
from volpin.tester import ibias_wait  # noqa: E402

TEST_START = 60e-3
TEST_STOP = 119.9e-3
BAND = 0.5e-3


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    final = read_echoed(run / "run.log", "atest_mv") * 1e-3
    times, (atest, vref) = read_wrdata(run / "function_atest.txt", 2)
    inside = (times >= TEST_START) & (times <= TEST_STOP)
    # time from IBIAS and TEST_EN until ATEST stays within 0.5 mV of its reading
    wait = settle_time(times[inside], atest[inside], BAND / final, final=final) - TEST_START
    print(f"atest_wait_ms = {wait * 1e3:.4g}")

    read = TEST_START + ibias_wait(float(os.environ["SIGNOFF_TEMP"]))
    error = abs(value_at(times, atest, read) - value_at(times, vref, read))
    print(f"atest_error_at_wait_mv = {error * 1e3:.4g}")


if __name__ == "__main__":
    main()
