import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from volpin.cards import CORNERS
from volpin.tester import (READ_TEMPERATURES, TC_EXCESS, exact_pick_rate, excess_allowance, pick_rate,
                           tc_excess_rate)

BENCH = "tester"
SAMPLES = 30
YIELD = 0.95  # share of each corner's dies whose TC at the pick must lie within TC_EXCESS of their best
MISS_CHANCE = 0.02  # chance that a procedure at its budget's rate is blamed for the count past TC_EXCESS
SPAN = READ_TEMPERATURES[1] - READ_TEMPERATURES[0]

EVERY_DIE = ("refused", "sample_best_code", "sample_best_tc_ppm", "slope_step_uv_per_k", "tc_step_ppm",
             "offset_change_uv", "atest_27c_mv") + tuple(f"noise_{celsius:g}c_uv" for celsius in READ_TEMPERATURES)
ACCEPTED = ("pick_code", "pick_minus_best_codes", "tc_at_pick_ppm", "tc_pick_excess_ppm", "tc_pick_within_budget",
            "card_offset_change_uv", "card_tilt_error_uv_per_k", "gap_error_uv_per_k", "card_distance_sigmas",
            "tc_excess_plain_ppm", "tc_excess_expected_ppm")
LEAVE_ONE_OUT = ("loo_pick_minus_best_codes", "loo_tc_pick_excess_ppm", "loo_gap_error_uv_per_k")


class SummaryError(ValueError):
    """A run of the tester bench is missing or printed no figure that the summary needs."""


class BudgetMissed(Exception):
    """A die was refused or picked more than one code off, or too many lie past the TC budget."""


# RUNS

def _flag(found, name, path):
    if found[name] not in (0.0, 1.0):
        raise SummaryError(f"{path}: {name} is {found[name]:g}, not 0 or 1")
    return bool(found[name])


def figures(path):
    """Every `name = number` line of one die's tester output, each name once, checked for what the summary needs."""
    found = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SummaryError(str(error)) from None
    for line in lines:
        match = re.fullmatch(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*", line)
        if match is None:
            continue
        name, text = match.groups()
        if name in found:
            raise SummaryError(f"{path}: {name} printed twice")
        try:
            found[name] = float(text)
        except ValueError:
            raise SummaryError(f"{path}: {name} is not a number: {text}") from None
        if not math.isfinite(found[name]):
            raise SummaryError(f"{path}: {name} is {text}")

    def require(names):
        missing = [name for name in names if name not in found]
        if missing:
            raise SummaryError(f"{path}: no " + ", ".join(missing))

    require(EVERY_DIE)
    if _flag(found, "refused", path):
        printed = [name for name in ACCEPTED if name in found]
        if printed:
            raise SummaryError(f"{path}: a refused die with " + ", ".join(printed))
    else:
        require(ACCEPTED)
    if "loo_refused" in found and not _flag(found, "loo_refused", path):
        require(LEAVE_ONE_OUT)
    return found


def _run_name(corner, tag):
    """signoff's folder name of a corner's run, with the tag that a parameter set by --at adds."""
    return f"{corner}_{tag}" if tag else corner


def _sample_number(folder, name):
    return int(folder.name.removeprefix(f"{name}_sample_"))


def corner_runs(run_folder, corner, samples=SAMPLES, tag=""):
    """The sample runs of one corner by sample number; signoff numbers them from the draw's seed."""
    bench = Path(run_folder) / "spec" / BENCH
    name = _run_name(corner, tag)
    folders = [folder for folder in bench.glob(f"{name}_sample_*")
               if re.fullmatch(r"\d+", folder.name.removeprefix(f"{name}_sample_"))]
    if len(folders) != samples:
        raise SummaryError(f"{bench}: {len(folders)} sample runs at {name}, expected {samples}")
    return {_sample_number(folder, name): figures(folder / "command.log")
            for folder in sorted(folders, key=lambda folder: _sample_number(folder, name))}


def nominal_run(run_folder, corner, tag=""):
    return figures(Path(run_folder) / "spec" / BENCH / _run_name(corner, tag) / "command.log")


# SUMMARY

def _range(values, digits=4):
    return f"{min(values):.{digits}g} to {max(values):.{digits}g}"


def budget(runs, current_factor_sigma=0.0):
    """Slope-error budget of one corner from its accepted dies, in volts and V/K, or None with under two."""
    accepted = [run for run in runs.values() if not run["refused"]]
    if len(accepted) < 2:
        return None

    def column(name, dies=accepted):
        return np.array([run[name] for run in dies])

    dies = list(runs.values())
    noise = [float(np.sqrt(np.mean(column(f"noise_{celsius:g}c_uv", dies) ** 2))) * 1e-6
             for celsius in READ_TEMPERATURES]
    buffer_sigma = math.hypot(float(np.std(column("offset_change_uv", dies), ddof=1)), current_factor_sigma) * 1e-6
    # the card's error in the tilt that the box-method TC sees, which the pick follows
    card = (column("card_tilt_error_uv_per_k") * SPAN - column("card_offset_change_uv")) * 1e-6
    residue = float(np.mean(column("offset_change_uv")) * 1e-6 + np.mean(card))
    placement_sigma = float(np.std(card, ddof=1))
    step = float(np.mean(column("slope_step_uv_per_k", dies))) * 1e-6
    tc_step = float(np.mean(column("tc_step_ppm", dies)))
    inputs = (noise, buffer_sigma, residue, step)
    return {"noise": noise, "buffer_sigma": buffer_sigma, "residue": residue, "placement_sigma": placement_sigma,
            "step": step, "tc_step": tc_step,
            "exact": exact_pick_rate(*inputs, placement_sigma=placement_sigma),
            "within": pick_rate(*inputs, codes=1, placement_sigma=placement_sigma),
            "excess": tc_excess_rate(*inputs, tc_step, placement_sigma=placement_sigma)}


def summary(corner, runs, nominal, current_factor_sigma=0.0):
    """Lines of the summary of one corner, and its counts."""
    count = len(runs)
    refused = [sample for sample, run in runs.items() if run["refused"]]
    accepted = {sample: run for sample, run in runs.items() if not run["refused"]}
    exact = sum(run["pick_minus_best_codes"] == 0 for run in accepted.values())
    within = sum(abs(run["pick_minus_best_codes"]) <= 1 for run in accepted.values())
    above = sum(run["tc_pick_excess_ppm"] > TC_EXCESS for run in accepted.values())
    misses = [f"{sample}: {int(run['pick_code'])} against {int(run['sample_best_code'])}"
              for sample, run in accepted.items() if run["pick_minus_best_codes"] != 0]

    lines = [
        f"{corner}: {count} samples",
        f"  picked exactly: {exact} of {count}",
        f"  picked within one code: {within} of {count}",
        f"  refused: {len(refused)} of {count}" + (f" (samples {', '.join(map(str, refused))})" if refused else ""),
        "  misses (sample: pick against best): " + ("; ".join(misses) if misses else "none"),
    ]
    if accepted:
        excess = [run["tc_pick_excess_ppm"] for run in accepted.values()]
        distance = [run["card_distance_sigmas"] for run in accepted.values()]
        lines += [
            f"  TC at the pick: {_range([run['tc_at_pick_ppm'] for run in accepted.values()])} ppm/C, "
            f"at the samples' own best: {_range([run['sample_best_tc_ppm'] for run in accepted.values()])} ppm/C, "
            f"worst excess {max(excess):.4g} ppm/C, {above} of {len(accepted)} more than {TC_EXCESS:g} ppm/C above",
            f"  placement: {sum(value > 0 for value in distance)} of {len(accepted)} outside the card hull, "
            f"at most {max(distance):.3g} sigmas",
            "  curvature gap of the card less the die's: "
            f"{_range([run['gap_error_uv_per_k'] for run in accepted.values()], 3)} uV/K",
        ]
        for name in ("plain", "expected"):
            values = [run[f"tc_excess_{name}_ppm"] for run in accepted.values()]
            lines.append(f"  {name} pick: {sum(value > TC_EXCESS for value in values)} of {len(values)} more than "
                         f"{TC_EXCESS:g} ppm/C above, mean excess {np.mean(values):.3g} ppm/C")

    loo = [run for run in runs.values() if "loo_refused" in run]
    if loo and len(loo) != count:
        raise SummaryError(f"{corner}: {len(loo)} of {count} samples ran the leave-one-out case")
    if loo:
        kept = [run for run in loo if not run["loo_refused"]]
        line = (f"  without its own card: {sum(run['loo_pick_minus_best_codes'] == 0 for run in kept)} exact, "
                f"{sum(abs(run['loo_pick_minus_best_codes']) <= 1 for run in kept)} within one code, "
                f"{count - len(kept)} refused, of {count}")
        if kept:
            line += (f"; curvature gap error {_range([run['loo_gap_error_uv_per_k'] for run in kept], 3)} uV/K, "
                     f"worst TC excess {max(run['loo_tc_pick_excess_ppm'] for run in kept):.4g} ppm/C")
        lines.append(line)

    if nominal["refused"]:
        lines.append("  nominal die: refused")
    else:
        lines.append(f"  nominal die: pick {int(nominal['pick_code'])}, best {int(nominal['sample_best_code'])}, "
                     f"TC {nominal['tc_at_pick_ppm']:.4g} against {nominal['sample_best_tc_ppm']:.4g} ppm/C")

    figures_of_budget = budget(runs, current_factor_sigma)
    if figures_of_budget is None:
        lines.append("  budget: fewer than two dies accepted")
    else:
        b = figures_of_budget
        lines += [
            "  budget: reading noise " + " and ".join(f"{value * 1e6:.3g}" for value in b["noise"])
            + f" uV rms at {' and '.join(f'{celsius:g}' for celsius in READ_TEMPERATURES)} C, "
            f"buffer offset-change sigma {b['buffer_sigma'] * 1e6:.3g} uV "
            f"(current factor {current_factor_sigma:.3g} uV), placement sigma {b['placement_sigma'] * 1e6:.3g} uV, "
            f"card residue {b['residue'] * 1e6:.3g} uV, step {b['step'] * 1e6:.3g} uV/K, "
            f"TC step {b['tc_step']:.3g} ppm/C",
            f"  expected from the budget: {b['exact'] * 100:.0f}% exact, {b['within'] * 100:.1f}% within one code, "
            f"{b['excess'] * 100:.1f}% more than {TC_EXCESS:g} ppm/C above; "
            f"measured {exact / count * 100:.0f}%, {within / count * 100:.0f}% and "
            f"{(above / len(accepted) * 100) if accepted else 0:.1f}%",
        ]

    missed = []
    if refused:
        missed.append(f"{corner}: {len(refused)} refused")
    if within < len(accepted):
        missed.append(f"{corner}: {len(accepted) - within} picked more than one code off")
    if figures_of_budget is not None:
        rate = figures_of_budget["excess"]
        allowed = excess_allowance(rate, len(accepted), MISS_CHANCE)
        lines.append(f"  TC yield: the budget's rate {rate * 100:.1f}% against at most {(1 - YIELD) * 100:.0f}%; "
                     f"{above} of {len(accepted)} above, {allowed} allowed at that rate")
        if rate > 1 - YIELD:
            missed.append(f"{corner}: the budget puts {rate * 100:.1f}% more than {TC_EXCESS:g} ppm/C above their best")
        if above > allowed:
            missed.append(f"{corner}: {above} of {len(accepted)} more than {TC_EXCESS:g} ppm/C above their best, "
                          f"{allowed} allowed")
    counts = {"count": count, "exact": exact, "within": within, "refused": len(refused), "above": above,
              "accepted": len(accepted), "budget": figures_of_budget}
    return lines, counts, missed


def report(run_folder, corners=CORNERS, samples=SAMPLES, current_factor_sigma=0.0, out=None, tag=""):
    """Print the summary of every corner that could be read, then raise for what could not or missed."""
    out = sys.stdout if out is None else out
    errors = []
    missed = []
    totals = []
    for corner in corners:
        folder = Path(run_folder) / corner
        try:
            lines, counts, corner_missed = summary(corner, corner_runs(folder, corner, samples, tag),
                                                   nominal_run(folder, corner, tag), current_factor_sigma)
        except SummaryError as error:
            errors.append(str(error))
            print(f"{corner}: not summarised: {error}", file=out)
            continue
        print("\n".join(lines), file=out)
        totals.append(counts)
        missed += corner_missed

    if totals:
        count = sum(item["count"] for item in totals)
        expected = [item for item in totals if item["budget"] is not None]
        line = (f"all corners: {sum(item['exact'] for item in totals)} of {count} exact, "
                f"{sum(item['within'] for item in totals)} of {count} within one code, "
                f"{sum(item['refused'] for item in totals)} refused, "
                f"{sum(item['above'] for item in totals)} of {sum(item['accepted'] for item in totals)} "
                f"more than {TC_EXCESS:g} ppm/C above their best")
        if expected:
            weight = sum(item["count"] for item in expected)
            line += ("; the budget expects "
                     + ", ".join(f"{sum(item['budget'][key] * item['count'] for item in expected) / weight * 100:.1f}% "
                                 f"{name}" for key, name in (("exact", "exact"), ("excess", "above"))))
        print(line, file=out)
    if errors:
        raise SummaryError("; ".join(errors))
    if missed:
        raise BudgetMissed("; ".join(missed))


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m volpin.production",
                                     description="summary of the tester bench run at each corner into RUN/CORNER")
    parser.add_argument("run")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--current-factor-sigma", type=float, default=0.0, metavar="UV",
                        help="sigma of the buffer offset change from current-factor mismatch, which the kit's "
                             "mismatch draw leaves out; added to the measured spread")
    parser.add_argument("--tag", default="", help="what signoff adds to a run's folder for a parameter set "
                                                  "with --at, such as curv_1.0")
    arguments = parser.parse_args(argv[1:])
    if arguments.samples < 2 or arguments.current_factor_sigma < 0:
        parser.error("--samples must be at least 2 and --current-factor-sigma at least 0")
    try:
        report(arguments.run, arguments.corners.split(","), arguments.samples, arguments.current_factor_sigma,
               tag=arguments.tag)
    except SummaryError as error:
        sys.stdout.flush()
        raise SystemExit(f"tester production summary failed: {error}")
    except BudgetMissed as error:
        sys.stdout.flush()
        print(f"tester production budget missed: {error}", file=sys.stderr)
        raise SystemExit(2)


if __name__ == "__main__":
    main(sys.argv)
