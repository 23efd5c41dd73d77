import importlib.util
from pathlib import Path

import numpy as np
import pytest

from volpin.spice import SimulationError

SPEC = importlib.util.spec_from_file_location("tester_bench", Path(__file__).parent.parent / "benches" / "tester.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def test_the_noise_band_starts_at_the_reading_separation():
    assert bench.NOISE_RANGE[0] == pytest.approx(1 / 600)
    assert bench.NOISE_RANGE[1] == pytest.approx(100e3)


def test_each_corner_draws_its_own_reading_noise(monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "71010003")
    tt = bench.noise_draw(1.0, 27.0, "tt_27C_1v80")
    assert bench.noise_draw(1.0, 27.0, "tt_27C_1v80") == tt
    assert bench.noise_draw(1.0, 27.0, "fs_27C_1v80") != tt
    assert bench.noise_draw(1.0, 70.0, "tt_27C_1v80") != tt
    assert bench.noise_draw(2.0, 27.0, "tt_27C_1v80") == pytest.approx(2 * tt)
    monkeypatch.setenv("SIGNOFF_SEED", "71010004")
    assert bench.noise_draw(1.0, 27.0, "tt_27C_1v80") != tt


def test_the_readings_with_curv_en_high_draw_apart_from_the_low_ones(monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "71010003")
    low = bench.noise_draw(1.0, 27.0, "tt_27C_1v80")
    assert bench.noise_draw(1.0, 27.0, "tt_27C_1v80", curv=0) == low
    assert bench.noise_draw(1.0, 27.0, "tt_27C_1v80", curv=1) != low
    assert bench.noise_draw(1.0, 27.0, "tt_27C_1v80", curv=1) == bench.noise_draw(1.0, 27.0, "tt_27C_1v80", curv=1)


def test_the_draws_over_many_dies_have_the_noise_sigma(monkeypatch):
    draws = []
    for seed in range(1, 2001):
        monkeypatch.setenv("SIGNOFF_SEED", str(seed))
        draws.append(bench.noise_draw(15e-6, 27.0, "sf_27C_1v80"))
    assert np.std(draws) == pytest.approx(15e-6, rel=0.05)
    assert abs(np.mean(draws)) < 1.5e-6


def test_a_missing_seed_or_corner_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    with pytest.raises(SimulationError):
        bench.noise_draw(1.0, 27.0, "tt_27C_1v80")
    monkeypatch.setenv("SIGNOFF_SEED", "seven")
    with pytest.raises(SimulationError):
        bench.noise_draw(1.0, 27.0, "tt_27C_1v80")
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(SimulationError):
        bench.corner_name()


@pytest.mark.parametrize("bow", [-0.05e-6, 0.08e-6])
def test_the_curvature_gap_of_a_parabola(bow):
    # a + b T + c T^2: chords of b + 97 c from 27 to 70 C and b + 70 c from 0 to 70 C, a gap of 27 c
    temperatures = np.arange(0, 71, 1.0)
    vref = 0.15 + 2e-6 * temperatures + bow * temperatures ** 2
    assert bench.curvature_gap(temperatures, vref) == pytest.approx(27 * bow, rel=1e-6)
    assert bench.curvature_gap(temperatures, 0.15 + 2e-6 * temperatures) == pytest.approx(0, abs=1e-15)
