import math

import numpy as np
import pytest

from volpin.measure import (MeasureError, best_code, box_tc_ppm, box_tilt, edge_kick, peak_deviation,
                            read_echoed, read_wrdata, settle_time, slope_per_kelvin, step_overshoot, value_at,
                            worst_figure)


# TEMPERATURE COEFFICIENT

def test_box_tc_of_a_straight_line():
    temps = np.arange(0, 75, 5.0)
    vref = 0.150 * (1 + 100e-6 * (temps - 35))
    assert box_tc_ppm(temps, vref) == pytest.approx(100, rel=1e-9)


def test_box_tc_of_a_parabola_uses_the_box_not_the_ends():
    temps = np.arange(0, 75, 5.0)
    vref = 0.150 + 1e-6 * (temps - 35) ** 2
    height = 1e-6 * 35 ** 2
    assert box_tc_ppm(temps, vref) == pytest.approx(height / (vref.mean() * 70) * 1e6)


def test_box_tc_rejects_bad_input():
    with pytest.raises(MeasureError):
        box_tc_ppm([0, 70], [0.15])
    with pytest.raises(MeasureError):
        box_tc_ppm([0, 70], [0.15, math.nan])
    with pytest.raises(MeasureError):
        box_tc_ppm([27, 27], [0.15, 0.16])
    with pytest.raises(MeasureError):
        box_tc_ppm([0, 70], [-0.15, -0.16])
    with pytest.raises(MeasureError):
        box_tc_ppm([], [])


def test_best_code_picks_the_lowest_in_either_order():
    assert best_code({3: 40.0, 4: 12.0, 5: 90.0}) == (4, 12.0)
    assert best_code({5: 90.0, 4: 12.0, 3: 40.0}) == (4, 12.0)
    assert best_code({7: 5.0, 2: 5.0}) == (2, 5.0)


def test_best_code_rejects_bad_input():
    with pytest.raises(MeasureError):
        best_code({})
    with pytest.raises(MeasureError):
        best_code({0: math.nan, 1: 3.0})


def test_slope_sign():
    temps = [0.0, 35.0, 70.0]
    assert slope_per_kelvin(temps, [0.10, 0.11, 0.12]) == pytest.approx(0.02 / 70)
    assert slope_per_kelvin(temps, [0.12, 0.11, 0.10]) == pytest.approx(-0.02 / 70)


# SETTLING

def test_settle_time_of_an_exponential():
    tau = 5e-3
    t = np.linspace(0, 100e-3, 20001)
    v = 0.15 * (1 - np.exp(-t / tau))
    # 1% band around the final value is reached at tau * ln(100)
    assert settle_time(t, v, 0.01, final=0.15) == pytest.approx(tau * math.log(100), rel=1e-3)


def test_settle_time_sees_a_late_excursion():
    t = np.linspace(0, 10, 1001)
    v = np.ones_like(t)
    v[:101] = 0.0
    v[600] = 1.5
    assert settle_time(t, v, 0.01) == pytest.approx(6.0, abs=0.011)


def test_settle_time_from_above_and_below_agree():
    t = np.linspace(0, 1, 1001)
    rise = 1 - np.exp(-t / 0.05)
    fall = 1 + np.exp(-t / 0.05)
    assert settle_time(t, rise, 0.01, final=1.0) == pytest.approx(settle_time(t, fall, 0.01, final=1.0))


def test_settle_time_fails_when_not_settled():
    t = np.linspace(0, 1, 101)
    with pytest.raises(MeasureError):
        settle_time(t, t, 0.01, final=2.0)
    with pytest.raises(MeasureError):
        settle_time(t[::-1], t, 0.01)


# DEVIATION

def test_peak_deviation_takes_the_larger_side():
    t = np.linspace(0, 1, 1001)
    v = np.full_like(t, 0.150)
    v[400] = 0.1503
    v[700] = 0.1495
    assert peak_deviation(t, v, 0.1, 0.9) == pytest.approx(0.0005)
    v[400], v[700] = 0.1495, 0.1503
    assert peak_deviation(t, v, 0.1, 0.9) == pytest.approx(0.0005)


def test_peak_deviation_ignores_what_lies_outside_the_window():
    t = np.linspace(0, 1, 1001)
    v = np.full_like(t, 0.150)
    v[50] = 0.2
    assert peak_deviation(t, v, 0.1, 0.9) == pytest.approx(0.0)
    assert peak_deviation(t, v, 0.1, 0.9, reference=0.149) == pytest.approx(0.001)


def test_window_outside_the_run_fails():
    t = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        peak_deviation(t, t, 0.5, 2.0)
    with pytest.raises(MeasureError):
        value_at(t, t, -1.0)


def kick_signal():
    t = np.linspace(0, 1.2e-3, 1201)
    v = np.full_like(t, 0.150)
    v[t >= 0.05e-3] = 0.152
    v[(t > 0.5e-3) & (t < 0.6e-3)] -= 0.0004
    v[t > 1.15e-3] += 0.003
    return t, v


def test_edge_kick_against_the_value_just_before_the_edge():
    t, v = kick_signal()
    assert edge_kick(t, v, 0.1e-3, 1e-3, 1e-6) == pytest.approx(0.0004)
    assert edge_kick(t, 2 * 0.152 - v, 0.1e-3, 1e-3, 1e-6) == pytest.approx(0.0004)


def test_edge_kick_sees_only_its_own_window():
    t, v = kick_signal()
    # the edge placed after the dip misses it, and the later step falls inside
    assert edge_kick(t, v, 0.7e-3, 0.3e-3, 1e-6) == pytest.approx(0.0)
    assert edge_kick(t, v, 0.7e-3, 0.49e-3, 1e-6) == pytest.approx(0.003)


def test_edge_kick_rejects_bad_input():
    t, v = kick_signal()
    with pytest.raises(MeasureError):
        edge_kick(t, v, 0.5e-3, 1e-3, 1e-6)
    with pytest.raises(MeasureError):
        edge_kick(t, v, 0.1e-3, 1e-3, 0.0)
    with pytest.raises(MeasureError):
        edge_kick(t[:1], v[:1], 0.1e-3, 1e-3, 1e-6)


def test_worst_figure_in_either_order():
    assert worst_figure({"enter": 0.21, "exit": 0.34}) == ("exit", 0.34)
    assert worst_figure({"exit": 0.34, "enter": 0.21}) == ("exit", 0.34)
    assert worst_figure({"enter": 0.3, "exit": 0.3}) == ("enter", 0.3)


def test_worst_figure_rejects_bad_input():
    with pytest.raises(MeasureError):
        worst_figure({})
    with pytest.raises(MeasureError):
        worst_figure({"enter": math.nan, "exit": 0.1})
    with pytest.raises(MeasureError):
        worst_figure({"enter": -0.2, "exit": 0.1})


# NGSPICE OUTPUT

def test_read_wrdata(tmp_path):
    path = tmp_path / "two.txt"
    path.write_text(" 0.0 1.0 0.0 2.0\n 1e-3 1.5 1e-3 2.5\n")
    scale, (a, b) = read_wrdata(path, 2)
    assert list(scale) == [0.0, 1e-3]
    assert list(a) == [1.0, 1.5] and list(b) == [2.0, 2.5]


def test_read_wrdata_holds_the_row_count(tmp_path):
    path = tmp_path / "one.txt"
    path.write_text(" 27 0.15 27 0.16\n")
    scale, (first, second) = read_wrdata(path, 2, rows=1)
    assert list(scale) == [27] and first[0] == 0.15 and second[0] == 0.16
    with pytest.raises(MeasureError):
        read_wrdata(path, 2)
    with pytest.raises(MeasureError):
        read_wrdata(path, 2, rows=2)


def test_read_wrdata_rejects_garbled_files(tmp_path):
    short = tmp_path / "short.txt"
    short.write_text("0 1 0\n1 2 1\n")
    with pytest.raises(MeasureError):
        read_wrdata(short, 2)
    text = tmp_path / "text.txt"
    text.write_text("0 1\n1 nope\n")
    with pytest.raises(MeasureError):
        read_wrdata(text, 1)
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "missing.txt", 1)


def test_read_echoed(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: x\nvref_final_mv = 1.5200e+02\nother = 3\n")
    assert read_echoed(log, "vref_final_mv") == pytest.approx(152.0)
    with pytest.raises(MeasureError):
        read_echoed(log, "missing")
    log.write_text("a = 1\na = 2\nb = nan\nc = x1\n")
    for name in ("a", "b", "c"):
        with pytest.raises(MeasureError):
            read_echoed(log, name)


def test_the_box_tilt_of_a_line_is_its_slope_and_a_bow_adds_none():
    temps = np.arange(0.0, 75.0, 5.0)
    assert box_tilt(temps, 0.15 + 2e-6 * temps) == pytest.approx(2e-6, abs=1e-15)
    bow = -1e-7 * (temps - 35.0) ** 2
    assert box_tilt(temps, 0.15 + 2e-6 * temps + bow) == pytest.approx(2e-6, abs=1e-15)


def test_the_box_tilt_leaves_the_least_height_where_the_least_squares_slope_does_not():
    temps = np.array(sorted(set(np.arange(0.0, 75.0, 5.0)) | {27.0}))
    values = 0.15 - 3e-9 * (temps - 45.0) ** 3 / 45.0 + 4e-7 * np.sin(temps / 9.0)

    def height(slope):
        residue = values - slope * temps
        return residue.max() - residue.min()

    tilt = box_tilt(temps, values)
    grid = np.linspace(tilt - 1e-6, tilt + 1e-6, 20001)
    assert height(tilt) <= min(height(slope) for slope in grid) + 1e-15
    assert height(tilt) < height(np.polyfit(temps, values, 1)[0])


def test_the_box_tilt_needs_a_temperature_span():
    with pytest.raises(MeasureError):
        box_tilt([27.0, 27.0], [0.15, 0.16])


def test_step_overshoot_counts_only_what_passes_either_value():
    t = np.linspace(0, 10e-3, 10001)
    clean = np.where(t < 1e-3, 0.1527, 0.1488 + 0.0039 * np.exp(-(t - 1e-3) / 0.4e-3))
    assert step_overshoot(t, clean, 1e-3, 1e-6) == pytest.approx(0.0)
    kicked = clean + np.where((t >= 1e-3) & (t < 1.1e-3), 0.0024, 0.0)
    assert step_overshoot(t, kicked, 1e-3, 1e-6) == pytest.approx(0.0024, abs=2e-5)
    undershoot = clean - np.where(t > 5e-3, 0.0003 * np.exp(-(t - 5e-3) / 1e-3), 0.0)
    assert step_overshoot(t, undershoot, 1e-3, 1e-6) == pytest.approx(0.0003, abs=1e-5)


def test_step_overshoot_needs_samples_after_the_edge():
    t = np.linspace(0, 1e-3, 11)
    with pytest.raises(MeasureError):
        step_overshoot(t, t, 2e-3, 1e-6)
