"""usage: characteristics.py RUN_FOLDER LABEL

Generates the electrical characteristics table of doc/datasheet.md (markdown, on stdout) from one CI
run's outputs. RUN_FOLDER is build/signoff/tumra of that run, LABEL names the run.
"""
import csv
import json
import os
import sys

CORNERS = ["typical", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
TRANSISTORS = "transistors, drawn cells extracted"

# ROWS
# (label, values.csv rows taken together, unit, format, source)
ROWS = [
    ("Output error over load and plateaus", ["function"], "mV", "{:.1f}", TRANSISTORS),
    ("DC error over load, mean -3 to +3 sigma, 30 samples", ["dc_error_low", "dc_error_high"], "mV", "{:.1f}", TRANSISTORS),
    ("Undershoot, 0 to 30 mA in 1 us, 100 pF, full", ["undershoot"], "mV", "{:.0f}", TRANSISTORS),
    ("Undershoot, 0 to 3 mA in 1 us, 100 pF, eco", ["undershoot_eco"], "mV", "{:.0f}", TRANSISTORS),
    ("Undershoot, 0 to 30 mA in 1 us, 10 pF, full", ["undershoot_10p"], "mV", "{:.0f}", TRANSISTORS),
    ("Rise through both edges, both modes, 10 and 100 pF", ["step_rise", "step_rise_10p"], "mV", "{:.0f}", TRANSISTORS),
    ("Ripple before each edge, both modes, 10 and 100 pF", ["step_ripple", "step_ripple_10p"], "mV", "{:.3f}", TRANSISTORS),
    ("Ripple on 40 us plateaus after steps from bleed only, full, 47 and 100 pF",
     ["plateau_ripple", "plateau_ripple_fast"], "mV", "{:.3f}", TRANSISTORS),
    ("Mean error on those plateaus", ["plateau_mean", "plateau_mean_fast"], "mV", "{:.1f}", TRANSISTORS),
    ("Ripple after a 1 mA step and release, eco, 100 pF", ["plateau_ripple_eco"], "mV", "{:.1f}", TRANSISTORS),
    ("Line step 1.6 to 2.5 V in 1 us, 30 mA, full mode, 10 and 100 pF", ["line_step"], "mV", "{:.1f}", TRANSISTORS),
    ("Output at 1.5 V against 2.0 V input, 30 mA", ["low_line"], "%", "{:.2f}", TRANSISTORS),
    ("Phase margin, bleed only to full load, both modes, 10 and 100 pF", ["phase_margin"], "deg", "{:.1f}", TRANSISTORS),
    ("Phase margin of the amplifier's triode-gate replica, both modes", ["replica_phase_margin"], "deg", "{:.1f}",
     TRANSISTORS),
    ("Phase margin of the amplifier's limiter reference, full", ["limit_ref_phase_margin"], "deg", "{:.1f}",
     TRANSISTORS),
    ("Limiter reference's gate below vin, eco (parked)", ["limit_ref_parked"], "mV", "{:.2f}", TRANSISTORS),
    ("Phase margin of the amplifier's cap reference, full", ["cap_ref_phase_margin"], "deg", "{:.1f}", TRANSISTORS),
    ("Cap reference's gate below vin, eco (parked)", ["cap_ref_parked"], "mV", "{:.1e}", TRANSISTORS),
    ("Start-up to within 2 %, 10 us ramp, both modes, 10 and 100 pF", ["startup_settle"], "us", "{:.1f}", TRANSISTORS),
    ("Start-up peak, 10 us ramp", ["startup_peak"], "V", "{:.3f}", TRANSISTORS),
    ("Bias start-up, both modes", ["bias_startup"], "us", "{:.1f}", TRANSISTORS),
    ("Quiescent current, eco, no load", ["quiescent_eco"], "uA", "{:.2f}", TRANSISTORS),
    ("Quiescent current, full, no load", ["quiescent_full"], "uA", "{:.1f}", TRANSISTORS),
]

# (label, model.json result, unit, format)
MODEL = [
    ("Undershoot, 0 to 30 mA in 1 us, 100 pF, full", "undershoot_model_mv", "mV", "{:.0f}"),
    ("Model against transistors, that undershoot", "undershoot_error_pct", "%", "{:.1f}"),
    ("Undershoot, 0 to 3 mA in 1 us, 100 pF, eco", "undershoot_eco_model_mv", "mV", "{:.0f}"),
    ("Offset at no load", "offset_mv", "mV", "{:.1f}"),
    ("Load regulation, 0 to 30 mA", "load_regulation_mv", "mV", "{:.1f}"),
    ("Line regulation, 30 mA", "line_regulation_mv_per_v", "mV/V", "{:.1f}"),
    ("PSRR at 100 Hz, 30 mA", "psrr_100_db", "dB", "{:.1f}"),
    ("PSRR at 10 kHz, 30 mA", "psrr_10k_db", "dB", "{:.1f}"),
    ("PSRR at 1 MHz, 30 mA", "psrr_1meg_db", "dB", "{:.1f}"),
    ("Phase margin at 30 mA, 100 pF", "phase_margin_deg", "deg", "{:.1f}"),
    ("Output noise at 10 kHz, 30 mA (estimate from .noise)", "noise_10k_nv", "nV/rtHz", "{:.0f}"),
    ("Output noise, 10 Hz to 10 MHz, 30 mA (estimate from .noise)", "noise_uvrms", "uVrms", "{:.0f}"),
]


class CharacteristicsError(Exception):
    pass


def transistor_rows(folder):
    path = os.path.join(folder, "spec", "values.csv")
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise CharacteristicsError(f"cannot read {path}: {error}") from None
    values = {}
    for record in records:
        corner = record["where"].split()[0]
        values.setdefault(record["row"], {}).setdefault(corner, []).append(float(record["value"]))
    return values


def model_results(folder):
    results = {}
    for corner in CORNERS:
        path = os.path.join(folder, "spec", "model", corner, "model.json")
        try:
            with open(path) as handle:
                results[corner] = json.load(handle)["results"]
        except (OSError, ValueError, KeyError) as error:
            raise CharacteristicsError(f"cannot read {path}: {error}") from None
    return results


def spread(by_corner, fmt):
    """min, typical and max over the corners and every condition of each."""
    every = [value for values in by_corner.values() for value in values]
    typical = by_corner.get("typical")
    if not every or typical is None:
        raise CharacteristicsError("a row has no value at typical")
    low, high = fmt.format(min(every)), fmt.format(max(every))
    middle = fmt.format(min(typical))
    if fmt.format(max(typical)) != middle:
        middle += f" to {fmt.format(max(typical))}"
    if len(by_corner) == 1:
        return "", middle, ""
    return low, middle, high


def main(arguments):
    if len(arguments) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    folder, label = arguments
    try:
        rows = transistor_rows(folder)
        models = model_results(folder)
        lines = ["| Characteristic | Min | Typ | Max | Unit | From |", "|---|---|---|---|---|---|"]
        for name, names, unit, fmt, source in ROWS:
            by_corner = {}
            for row in names:
                if row not in rows:
                    raise CharacteristicsError(f"no row {row} in the run")
                for corner, values in rows[row].items():
                    by_corner.setdefault(corner, []).extend(values)
            low, middle, high = spread(by_corner, fmt)
            lines.append(f"| {name} | {low} | {middle} | {high} | {unit} | {source}, {label} |")
        for name, key, unit, fmt in MODEL:
            by_corner = {corner: [results[key]] for corner, results in models.items() if key in results}
            if len(by_corner) != len(CORNERS):
                raise CharacteristicsError(f"model figure {key} is missing at a corner")
            low, middle, high = spread(by_corner, fmt)
            lines.append(f"| {name} | {low} | {middle} | {high} | {unit} | model, {label} |")
    except CharacteristicsError as error:
        print(f"characteristics: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
