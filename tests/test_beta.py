import math
import shutil

import pytest

from volpin.beta import (BETA_COEFFICIENT, CORNERS, DEVICES, SAMPLES, BetaError, beta_sigma, combined_sigma,
                         device_area, scale_width, sensitivity, summary)

NETLIST = """.subckt volpin_buf VDD VSS IBIAS VIN OUT
xp1 D1 OUT TAIL VDD sky130_fd_pr__pfet_01v8 w=33 l=3 ad=9.57 as=9.57 pd=66.58 ps=66.58
xp2 D2 SENSE TAIL VDD sky130_fd_pr__pfet_01v8 w=33 l=3 ad=9.57 as=9.57 pd=66.58 ps=66.58
xn3 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xn4 D2 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xn30 OUT D2 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends
"""


# PATCHED COPIES

def test_scale_width_changes_only_the_named_device():
    text = scale_width(NETLIST, "xn3", 0.005)
    lines = text.splitlines()
    assert lines[3] == "xn3 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=20.1 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58"
    assert lines[5].startswith("xn30 OUT D2 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4")
    assert [a for a, b in zip(NETLIST.splitlines(), lines) if a != b] == [NETLIST.splitlines()[3]]


def test_scale_width_goes_down_with_a_negative_step():
    text = scale_width(NETLIST, "xp2", -0.005)
    assert "xp2 D2 SENSE TAIL VDD sky130_fd_pr__pfet_01v8 w=32.835 l=3 " in text


def test_scale_width_refuses_a_missing_or_repeated_device():
    with pytest.raises(BetaError):
        scale_width(NETLIST, "xn9", 0.005)
    with pytest.raises(BetaError):
        scale_width(NETLIST + NETLIST, "xn3", 0.005)


def test_device_area_and_kind():
    assert device_area(NETLIST, "xp1") == (99.0, "pfet")
    assert device_area(NETLIST, "xn4") == (160.0, "nfet")
    with pytest.raises(BetaError):
        device_area(NETLIST, "xq1")

FINGERS = """.subckt volpin_buf VDD VSS IBIAS VIN OUT
xp1_1 D1 OUT TAIL NW sky130_fd_pr__pfet_01v8 w=20 l=3.65 ad=5.8 as=5.8 pd=40.58 ps=40.58
xp1_2 D1 OUT TAIL NW sky130_fd_pr__pfet_01v8 w=20 l=3.65 ad=5.8 as=5.8 pd=40.58 ps=40.58
xn3_1 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=12.25 l=9.8 ad=3.5525 as=3.5525 pd=25.08 ps=25.08
xn3_2 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=12.25 l=9.8 ad=3.5525 as=3.5525 pd=25.08 ps=25.08
xn30 OUT D2 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends
"""


def test_scale_width_scales_every_finger_of_a_device():
    text = scale_width(FINGERS, "xn3", 0.005)
    changed = [line for a, line in zip(FINGERS.splitlines(), text.splitlines()) if a != line]
    assert changed == ["xn3_1 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=12.3112 l=9.8 ad=3.5525 as=3.5525 pd=25.08 ps=25.08",
                       "xn3_2 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=12.3112 l=9.8 ad=3.5525 as=3.5525 pd=25.08 ps=25.08"]


def test_device_area_sums_the_fingers():
    assert device_area(FINGERS, "xp1") == (pytest.approx(146.0), "pfet")
    assert device_area(FINGERS, "xn3") == (pytest.approx(240.1), "nfet")


def test_a_finger_named_twice_is_refused():
    doubled = FINGERS.replace("xp1_2 ", "xp1_1 ")
    with pytest.raises(BetaError):
        scale_width(doubled, "xp1", 0.005)
    with pytest.raises(BetaError):
        device_area(doubled, "xp1")


# FIGURES

def test_beta_sigma_follows_the_area_law():
    assert beta_sigma(100.0, "nfet") == pytest.approx(BETA_COEFFICIENT["nfet"] / 10)
    assert beta_sigma(400.0, "pfet") == pytest.approx(BETA_COEFFICIENT["pfet"] / 20)
    with pytest.raises(BetaError):
        beta_sigma(0.0, "nfet")
    with pytest.raises(BetaError):
        beta_sigma(10.0, "nokit")


def test_sensitivity_keeps_its_sign_and_scale():
    assert sensitivity(5.0, -5.0, step=0.005) == pytest.approx(1.0)
    assert sensitivity(-5.0, 5.0, step=0.005) == pytest.approx(-1.0)
    assert sensitivity(3.0, 1.0, step=0.001) == pytest.approx(1.0)
    with pytest.raises(BetaError):
        sensitivity(1.0, 0.0, step=0.0)


def test_combined_sigma_is_a_root_sum_of_squares():
    beta, total = combined_sigma(3.0, [4.0, -2.0], [0.1, 0.0])
    assert beta == pytest.approx(4.0)
    assert total == pytest.approx(5.0)
    beta, total = combined_sigma(0.0, [1.0, 1.0], [0.2, 0.1])
    assert beta == pytest.approx(math.sqrt(4 + 1))
    with pytest.raises(BetaError):
        combined_sigma(1.0, [1.0], [0.1, 0.1])


# SUMMARY OF A RUN

def _log(path, drift):
    path.mkdir(parents=True)
    (path / "run.log").write_text(f"offset_27c_uv = 77\ndrift_uv = {drift}\ndrift_abs_uv = {abs(drift)}\n")


def _runs(folder, per_device):
    for device in DEVICES:
        for direction, sign in (("up", 1), ("down", -1)):
            for corner in CORNERS:
                _log(folder / f"{device}-{direction}" / "run" / "spec" / "atest_drift" / corner,
                     sign * 5 * per_device[device])
    for corner in CORNERS:
        _log(folder / "threshold" / "run" / "spec" / "atest_drift" / corner, -1.0)
        for k in range(1, SAMPLES + 1):
            _log(folder / "threshold" / "run" / "spec" / "atest_drift" / f"{corner}_sample_{k}", 3.0 if k % 2 else -3.0)
            _log(folder / "threshold" / "held-out" / "spec" / "atest_drift" / f"{corner}_sample_{20000 + k}",
                 4.0 if k % 2 else -4.0)


def test_summary_of_known_runs(tmp_path):
    per_device = {"xn3": 2.0, "xn4": -2.0, "xp1": 0.0, "xp2": 1.0}
    _runs(tmp_path, per_device)
    lines = summary(tmp_path, NETLIST)
    row = next(line for line in lines if line.startswith("xn4"))
    assert row.split()[3:6] == ["-2.00", "-2.00", "-2.00"]
    sigma = {device: beta_sigma(*device_area(NETLIST, device)) for device in DEVICES}
    beta = math.sqrt(sum((per_device[d] * sigma[d] / 0.1) ** 2 for d in DEVICES))
    threshold = 3.0 * math.sqrt(SAMPLES / (SAMPLES - 1))
    total = [line for line in lines if line.startswith("total_sigma_uv_tt")]
    assert float(total[0].split("=")[1]) == pytest.approx(math.hypot(threshold, beta), rel=1e-3)
    held_out = [line for line in lines if line.startswith("total_sigma_held_out_uv_ff")]
    assert float(held_out[0].split("=")[1]) == pytest.approx(math.hypot(threshold * 4 / 3, beta), rel=1e-3)


def test_summary_fails_on_a_missing_run(tmp_path):
    _runs(tmp_path, dict.fromkeys(DEVICES, 1.0))
    (tmp_path / "xp1-down" / "run" / "spec" / "atest_drift" / "ss_0C_1v60" / "run.log").unlink()
    with pytest.raises(BetaError):
        summary(tmp_path, NETLIST)


def test_summary_fails_without_the_held_out_draw(tmp_path):
    _runs(tmp_path, dict.fromkeys(DEVICES, 1.0))
    (tmp_path / "threshold" / "held-out" / "spec" / "atest_drift" / "tt_27C_1v80_sample_20030" / "run.log").unlink()
    with pytest.raises(BetaError):
        summary(tmp_path, NETLIST)


def test_summary_fails_on_a_missing_sample_folder(tmp_path):
    _runs(tmp_path, dict.fromkeys(DEVICES, 1.0))
    shutil.rmtree(tmp_path / "threshold" / "run" / "spec" / "atest_drift" / "ss_0C_1v60_sample_4")
    with pytest.raises(BetaError):
        summary(tmp_path, NETLIST)


def test_summary_fails_on_a_garbled_figure(tmp_path):
    _runs(tmp_path, dict.fromkeys(DEVICES, 1.0))
    log = tmp_path / "threshold" / "run" / "spec" / "atest_drift" / "ff_70C_2v00_sample_7" / "run.log"
    log.write_text("drift_uv = nan\n")
    with pytest.raises(BetaError):
        summary(tmp_path, NETLIST)
