#!/usr/bin/env python3

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from volpin.measure import best_code, read_wrdata  # noqa: E402

CORNERS = {"tt_27C_1v80": "tt, 27 C, 1.8 V", "ss_0C_1v60": "ss, 0 C, 1.6 V",
           "ff_70C_2v00": "ff, 70 C, 2.0 V"}
DOC = Path(__file__).resolve().parent
MODES = {0: "normal", 1: "curvature"}


def run_folder(spec, bench, corner, curv=0):
    """The folder of one run; make plots sets the mode with --at, which names the folder."""
    return spec / bench / f"{corner}_curv_{curv:.1f}"


def trim_table(spec, corner, curv=0):
    with open(run_folder(spec, "trim", corner, curv) / "trim_codes.csv") as handle:
        return [{key: float(value) for key, value in row.items()} for row in csv.DictReader(handle)]


def figure():
    fig, axis = plt.subplots(figsize=(5.0, 3.4), dpi=110)
    axis.grid(True, alpha=0.3)
    return fig, axis


def save(fig, axis, name, labels, source):
    axis.set_xlabel(labels[0])
    axis.set_ylabel(labels[1])
    axis.legend(fontsize=7)
    fig.text(0.99, 0.01, source, ha="right", va="bottom", fontsize=6, color="0.4")
    fig.tight_layout()
    fig.savefig(DOC / name)
    plt.close(fig)


def main():
    run = Path(sys.argv[1] if len(sys.argv) > 1 else "build/plots")
    spec = run / "spec"
    source = "core, trim, filter and branch extracted, other blocks schematic; make plots (signoff sim)"

    # VREF AGAINST TEMPERATURE, BOTH MODES
    fig, axis = figure()
    for (corner, label), color in zip(CORNERS.items(), ("C0", "C1", "C2")):
        for curv, style in ((0, "-"), (1, "--")):
            table = trim_table(spec, corner, curv)
            code, tc = best_code({int(row["code"]): row["tc_ppm"] for row in table})
            temps, (vref,) = read_wrdata(run_folder(spec, "trim", corner, curv) / f"trim_code{code}.txt", 1)
            axis.plot(temps, vref * 1e3, color=color, linestyle=style, marker="o", markersize=2,
                      label=f"{label}, {MODES[curv]}, code {code}, {tc:.1f} ppm/C")
    save(fig, axis, "vref_temperature.png", ("temperature (C)", "VREF at the best code (mV)"), source)

    # SLOPE AGAINST CODE
    fig, axis = figure()
    for corner, label in CORNERS.items():
        table = trim_table(spec, corner)
        axis.plot([row["code"] for row in table], [row["slope_uv_per_k"] for row in table],
                  marker="o", markersize=3, label=label)
    axis.axhline(0, color="0.3", linewidth=0.8)
    save(fig, axis, "trim_slope.png", ("trim code", "VREF slope (uV/K)"), source)

    # START-UP
    fig, axis = figure()
    for corner, label in CORNERS.items():
        times, (vref,) = read_wrdata(run_folder(spec, "startup", corner) / "startup_code16.txt", 1)
        axis.plot(times * 1e3, vref * 1e3, label=label)
    axis.set_xlim(0, 40)
    save(fig, axis, "startup.png", ("time after the supply ramp starts (ms)", "VREF at code 16 (mV)"), source)

    # SUPPLY REJECTION
    fig, axis = figure()
    for corner, label in CORNERS.items():
        frequency, (gain,) = read_wrdata(run_folder(spec, "psr", corner) / "psr_curve.txt", 1)
        axis.semilogx(frequency, gain, label=label)
    save(fig, axis, "psr.png", ("frequency (Hz)", "VREF / VDD (dB)"), source)

    # MODEL AGAINST TRANSISTORS, EACH MODE
    # the check runs at 0, 27 and 70 C at each corner's process and supply
    for curv, name in ((0, "model_error.png"), (1, "model_error_curvature.png")):
        fig, axis = figure()
        for (corner, label), color in zip(CORNERS.items(), ("C0", "C1", "C2")):
            with open(run_folder(spec, "model", corner, curv) / "model_codes.csv") as handle:
                rows = [{key: float(value) for key, value in row.items()} for row in csv.DictReader(handle)]
            process, _, supply = label.split(", ")
            for celsius, style in ((0, ":"), (27, "-"), (70, "--")):
                points = [row for row in rows if row["temperature_c"] == celsius]
                axis.plot([row["code"] for row in points],
                          [(row["vref_model_mv"] - row["vref_transistor_mv"]) * 1e3 for row in points],
                          color=color, linestyle=style, marker="o", markersize=2,
                          label=f"{process}, {supply}, at {celsius} C")
        axis.axhline(0, color="0.3", linewidth=0.8)
        save(fig, axis, name, ("trim code", "model minus transistors (uV)"),
             f"{MODES[curv]} mode; model fitted from block runs against the whole macro, drawn blocks extracted; "
             "make plots (signoff sim)")


if __name__ == "__main__":
    main()
