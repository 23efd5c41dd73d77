import math
import re
import sys
from pathlib import Path

import numpy as np

from volpin.measure import MeasureError, read_echoed

BENCH = "atest_drift"
CORNERS = ("tt_27C_1v80", "ss_0C_1v60", "ff_70C_2v00")
DEVICES = ("xn3", "xn4", "xp1", "xp2")
STEP = 0.005  # relative width step of each patched copy, taken up and down
UNIT = 0.001  # sensitivities are given per 0.1% of current factor
SAMPLES = 30

# CURRENT-FACTOR MISMATCH
# Pelgrom's area law, sigma(dbeta/beta) = A / sqrt(W L) for one device. A device drawn as fingers
# is the group of them, with W L their sum, since each finger draws its own term. The kit's own mismatch
# corners give the oxide term (toxe_slope, 0.344 %um for nfet_01v8 and 0.444 %um for pfet_01v8),
# and beta goes as 1/tox. The models that the benches load leave it out, and no kit file carries
# a mobility term, so the budget takes twice the oxide term.
BETA_COEFFICIENT = {"nfet": 2 * 0.3443, "pfet": 2 * 0.4443}  # % um, one device


class BetaError(ValueError):
    """A patch or a run of the current-factor study is missing or cannot be read."""


def _fingers(device):
    """Lines of a device drawn as one finger (xn3) or as numbered fingers (xn3_1, xn3_2)."""
    return rf"^({re.escape(device)}(?:_\d+)?)(?=\s)"


def _finger_names(netlist, device):
    names = re.findall(_fingers(device), netlist, re.MULTILINE)
    if not names:
        raise BetaError(f"device {device} not found")
    if len(set(names)) != len(names):
        raise BetaError(f"device {device} has a finger named twice: {sorted(names)}")
    return names


def scale_width(netlist, device, fraction):
    """The netlist with the W of every finger of one device scaled by (1 + fraction), L and everything else kept."""
    names = _finger_names(netlist, device)
    pattern = re.compile(_fingers(device) + r"(.*?\sw=)([0-9.eE+-]+)(\s)", re.MULTILINE)
    matches = pattern.findall(netlist)
    if len(matches) != len(names):
        raise BetaError(f"device {device}: {len(names)} fingers, {len(matches)} with a w=")

    def scaled(match):
        width = float(match.group(3))
        if not width > 0:
            raise BetaError(f"finger {match.group(1)} has width {width}")
        return match.group(1) + match.group(2) + f"{width * (1 + fraction):.6g}" + match.group(4)

    return pattern.sub(scaled, netlist)


def device_area(netlist, device):
    """Gate area W L of one device in um2, summed over its fingers, and whether it is an nfet or a pfet."""
    names = _finger_names(netlist, device)
    pattern = re.compile(_fingers(device) + r".*?sky130_fd_pr__([np]fet)_01v8\s.*?\bw=([0-9.eE+-]+)\s+l=([0-9.eE+-]+)",
                         re.MULTILINE)
    matches = pattern.findall(netlist)
    if len(matches) != len(names):
        raise BetaError(f"device {device} is no nfet_01v8 or pfet_01v8 with w= and l= on every finger")
    kinds = {kind for _, kind, _, _ in matches}
    if len(kinds) != 1:
        raise BetaError(f"device {device} mixes {sorted(kinds)}")
    return sum(float(width) * float(length) for _, _, width, length in matches), kinds.pop()


def beta_sigma(area, kind):
    """Relative current-factor sigma of one device in %, from the area law."""
    if area <= 0:
        raise BetaError(f"gate area {area} um2")
    try:
        coefficient = BETA_COEFFICIENT[kind]
    except KeyError:
        raise BetaError(f"no current-factor coefficient for {kind}") from None
    return coefficient / math.sqrt(area)


def sensitivity(drift_up, drift_down, step=STEP, unit=UNIT):
    """Central-difference drift change per unit of relative current-factor step."""
    if not step > 0:
        raise BetaError(f"step {step}")
    return (drift_up - drift_down) / (2 * step) * unit


def combined_sigma(threshold_sigma, sensitivities, sigmas_pct, unit=UNIT):
    """Current-factor drift sigma as the root sum of squares over the devices, and the total with the threshold term."""
    if len(sensitivities) != len(sigmas_pct) or not sensitivities:
        raise BetaError("one sensitivity and one sigma needed for each device")
    terms = [s * (sigma / 100) / unit for s, sigma in zip(sensitivities, sigmas_pct)]
    beta = math.sqrt(sum(term * term for term in terms))
    return beta, math.hypot(threshold_sigma, beta)


def _drift(run, corner):
    log = Path(run) / "spec" / BENCH / corner / "run.log"
    try:
        return read_echoed(log, "drift_uv")
    except MeasureError as error:
        raise BetaError(str(error)) from None


def _threshold_sigma(run, corner, samples=SAMPLES):
    """Sigma of the drift over the samples of one corner. A draw of its own numbers them from another base."""
    folder = Path(run) / "spec" / BENCH
    names = sorted(path.name for path in folder.glob(f"{corner}_sample_*"))
    if len(names) != samples or not all(name.rsplit("_", 1)[1].isdigit() for name in names):
        raise BetaError(f"{folder}: {len(names)} samples of {corner}, expected {samples}")
    drifts = [_drift(run, name) for name in names]
    return float(np.std(drifts, ddof=1))


def summary(folder, netlist):
    """Lines of the table: sensitivity of each device at each corner, and the drift sigma's terms."""
    folder = Path(folder)
    sigmas = {}
    lines = ["device  W*L um2  sigma %   " + "  ".join(f"{corner:>12}" for corner in CORNERS) + "   (uV per 0.1%)"]
    table = {}
    for device in DEVICES:
        area, kind = device_area(netlist, device)
        sigmas[device] = beta_sigma(area, kind)
        row = []
        for corner in CORNERS:
            up = _drift(folder / f"{device}-up" / "run", corner)
            down = _drift(folder / f"{device}-down" / "run", corner)
            row.append(sensitivity(up, down))
        table[device] = row
        lines.append(f"{device:6}  {area:7.1f}  {sigmas[device]:7.4f}   "
                     + "  ".join(f"{value:+12.2f}" for value in row))
    lines.append("")
    lines.append("corner        nominal uV  threshold sigma uV  current-factor sigma uV  total sigma uV")
    lines.append("                          fixed  held-out                             fixed  held-out")
    for index, corner in enumerate(CORNERS):
        nominal = _drift(folder / "threshold" / "run", corner)
        beta = None
        figures = []
        for draw in ("run", "held-out"):
            threshold = _threshold_sigma(folder / "threshold" / draw, corner)
            beta, total = combined_sigma(threshold, [table[device][index] for device in DEVICES],
                                         [sigmas[device] for device in DEVICES])
            figures.append((threshold, total))
        lines.append(f"{corner:12}  {nominal:+10.2f}  {figures[0][0]:5.2f}  {figures[1][0]:8.2f}  {beta:23.2f}"
                     f"  {figures[0][1]:10.2f}  {figures[1][1]:8.2f}")
        lines.append(f"total_sigma_uv_{corner} = {figures[0][1]:.4g}")
        lines.append(f"total_sigma_held_out_uv_{corner} = {figures[1][1]:.4g}")
    return lines


def main(argv):
    if len(argv) == 5 and argv[0] == "patch":
        device, fraction, source, target = argv[1], float(argv[2]), Path(argv[3]), Path(argv[4])
        try:
            text = source.read_text()
        except OSError as error:
            raise BetaError(str(error)) from None
        target.write_text(scale_width(text, device, fraction))
        return 0
    if len(argv) == 3 and argv[0] == "summary":
        try:
            netlist = Path(argv[2]).read_text()
        except OSError as error:
            raise BetaError(str(error)) from None
        print("\n".join(summary(argv[1], netlist)))
        return 0
    print("usage: python3 -m volpin.beta patch DEVICE FRACTION SOURCE TARGET\n"
          "       python3 -m volpin.beta summary FOLDER NETLIST", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
