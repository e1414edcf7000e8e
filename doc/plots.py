import argparse
import json
import math
import os
import re
import subprocess
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.ticker  # noqa: E402
import matplotlib.pyplot as pyplot  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import benches, figures, raw  # noqa: E402

USAGE = """Generates the datasheet PNGs in OUT (default doc) from the signoff sim runs under
INPUT (default build/signoff). Every PNG in doc/ named plot_*.png is written by this script;
make plots runs the simulations and then this script."""

CORNER = "typical"
DPI = 100
SIZE = (6.0, 3.5)
TALL = (6.0, 4.5)
# the edge runs from 1 to 2 us, and the ringing is lost in the full 12 us
STEP_WINDOW = (0.5e-6, 4e-6)
CAPTION_HEIGHT = 0.32  # inches below the axes for the two caption lines
LIMIT_BYTES = 200 * 1024
MODEL_RUN = "signoff sim signoff/tumra.toml model --corner typical"
STABILITY_RUN = "signoff sim signoff/tumra.toml stability --corner typical"
STARTUP_RUN = "signoff sim signoff/tumra.toml startup --corner typical"
FAMILIES_RUN = "signoff sim datasheet/tumra.toml model_families --corner typical"
EXTRACTED = "transistors, tumra_ea and tumra_bias extracted (C)"
COMPARED = "model against transistors, tumra_ea and tumra_bias extracted (C)"
CLOADS = ("10p", "100p")
MODES = {0: "full", 1: "eco"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class PlotError(Exception):
    pass


# INPUTS

def model_json(root):
    return os.path.join(root, "tumra.sim.model", "spec", "model", CORNER, "model.json")


def families_json(root):
    return os.path.join(root, "datasheet.sim.model_families", "spec", "model_families", CORNER, "families.json")


def run_folder(root, bench, condition):
    return os.path.join(root, f"tumra.sim.{bench}", "spec", bench, f"{CORNER}_{condition}")


def load_json(path):
    if not os.path.isfile(path):
        raise PlotError(f"missing input {path}")
    try:
        with open(path) as handle:
            data = json.load(handle)
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise PlotError(f"cannot read {path}: {error}") from None
    if not isinstance(data, dict):
        raise PlotError(f"{path}: not a JSON object")
    if data.get("corner") != CORNER:
        raise PlotError(f"{path}: corner is {data.get('corner')!r}, not {CORNER}")
    return data


def need(data, path, *keys):
    value = data
    for depth, key in enumerate(keys):
        if isinstance(key, int):
            present = isinstance(value, list) and -len(value) <= key < len(value)
        else:
            present = isinstance(value, dict) and key in value
        if not present:
            trail = ".".join(str(part) for part in keys[:depth + 1])
            raise PlotError(f"{path}: no {trail}")
        value = value[key]
    return value


def number(data, path, *keys):
    value = need(data, path, *keys)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PlotError(f"{path}: {'.'.join(str(part) for part in keys)} is not a finite number")
    return value


def series(data, path, *keys, length=None):
    """A list of finite numbers under keys, of the given length if one is given."""
    values = need(data, path, *keys)
    trail = ".".join(str(part) for part in keys)
    if not isinstance(values, list) or len(values) < 2:
        raise PlotError(f"{path}: {trail} is not a list of at least two numbers")
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
               for value in values):
        raise PlotError(f"{path}: {trail} holds a value that is not a finite number")
    if length is not None and len(values) != length:
        raise PlotError(f"{path}: {trail} has {len(values)} points, its axis {length}")
    return values


def curve(data, path, keys, x_name, y_names):
    x = series(data, path, *keys, x_name)
    return [x] + [series(data, path, *keys, name, length=len(x)) for name in y_names]


def raw_plots(path):
    if not os.path.isfile(path):
        raise PlotError(f"missing input {path}")
    try:
        return raw.read(path)
    except raw.RawError as error:
        raise PlotError(str(error)) from None


def raw_vector(plot, name, path):
    try:
        return plot[name]
    except raw.RawError as error:
        raise PlotError(f"{path}: {error}") from None


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise PlotError(f"cannot read '{text}' as a SPICE number")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def stability_loads(name):
    """The compose list of benches/stability.sp, so that the loads are never retyped here."""
    path = os.path.join(ROOT, "benches", "stability.sp")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}") from None
    found = re.findall(rf"^\s*compose\s+{name}\s+values\s+(.+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise PlotError(f"{path}: {len(found)} compose lines for {name}, expected one")
    return [spice_number(word) for word in found[0].split()]


def limits():
    path = os.path.join(ROOT, "signoff", "tumra.limits.toml")
    try:
        with open(path, "rb") as handle:
            return path, tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"cannot read {path}: {error}") from None


def corner_vdd():
    path, table = limits()
    found = [corner["vdd"] for corner in table.get("corner", []) if corner.get("name") == CORNER]
    if len(found) != 1:
        raise PlotError(f"{path}: no single vdd for the {CORNER} corner")
    return found[0]


def spec_limit(figure, bound):
    path, table = limits()
    rows = table.get("spec", [])
    values = [row[bound] for row in rows if row.get("figure") == figure and bound in row]
    if not values:
        raise PlotError(f"{path}: no {bound} limit on {figure}")
    return max(values) if bound == "min" else min(values)


# RUN LABEL

def source_commit():
    """Commit of the checkout, marked when the design or the benches differ from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", "spice", "benches", "model", "measure",
                                  "layout", "signoff"], cwd=ROOT, capture_output=True, text=True,
                                 check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "commit unknown"
    return f"commit {commit}" + (" with local changes" if changed else "")


def save(figure, out, name, run, source):
    text = f"{CORNER} corner, {source}\n{run}, {source_commit()}, drawn by doc/plots.py"
    figure.text(0.01, 0.01, text, fontsize=6.5, color="0.3", ha="left", va="bottom", linespacing=1.3)
    figure.tight_layout(rect=(0, CAPTION_HEIGHT / figure.get_figheight(), 1, 1))
    path = os.path.join(out, f"plot_{name}.png")
    try:
        figure.savefig(path, dpi=DPI)
    except OSError as error:
        raise PlotError(f"cannot write {path}: {error}") from None
    finally:
        pyplot.close(figure)
    size = os.path.getsize(path)
    if size > LIMIT_BYTES:
        raise PlotError(f"{path} is {size // 1024} kB, over {LIMIT_BYTES // 1024} kB")
    print(f"{path}: {size // 1024} kB")
    return path


def microseconds(values):
    return [value * 1e6 for value in values]


# MODEL

def plot_loadstep(root, out):
    path = model_json(root)
    data = load_json(path)
    model = curve(data, path, ("curves", "model_step"), "time", ("vout", "gate"))
    transistor = curve(data, path, ("curves", "transistor_step"), "time", ("vout", "gate"))
    start, stop = STEP_WINDOW
    for name, (time, _, _) in (("model_step", model), ("transistor_step", transistor)):
        if time[0] > start or time[-1] < stop:
            raise PlotError(f"{path}: curves.{name} does not span {start * 1e6:g} to {stop * 1e6:g} us")

    figure, (upper, lower) = pyplot.subplots(2, 1, sharex=True, figsize=TALL)
    for (time, vout, gate), label, style, width in ((transistor, "transistors, extracted", "-", 1.6),
                                                    (model, "model", "--", 1.0)):
        upper.plot(microseconds(time), vout, style, linewidth=width, label=label)
        lower.plot(microseconds(time), gate, style, linewidth=width, label=label)
    upper.set_ylabel("vout (V)")
    lower.set_ylabel("gate (V)")
    lower.set_xlabel("time (us), load edge from 1 us, 1 us long")
    lower.set_xlim(start * 1e6, stop * 1e6)
    upper.legend(fontsize=8)
    for axis in (upper, lower):
        axis.grid(alpha=0.3)
    upper.set_title("Load step 0 to 30 mA, full mode, 100 pF", fontsize=10)
    return save(figure, out, "loadstep", MODEL_RUN, COMPARED)


def plot_psrr(root, out):
    path = model_json(root)
    frequency, psrr = curve(load_json(path), path, ("curves", "psrr"), "frequency", ("psrr_db",))
    figure, axis = pyplot.subplots(figsize=SIZE)
    axis.semilogx(frequency, psrr)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR (dB)")
    axis.grid(which="both", alpha=0.3)
    axis.set_title("PSRR, full mode, 30 mA, 100 pF", fontsize=10)
    return save(figure, out, "psrr", MODEL_RUN, "model")


def plot_noise(root, out):
    path = model_json(root)
    frequency, density = curve(load_json(path), path, ("curves", "noise"), "frequency", ("density",))
    if min(density) <= 0 or min(frequency) <= 0:
        raise PlotError(f"{path}: curves.noise holds a value that is not positive, so it cannot go on log axes")
    figure, axis = pyplot.subplots(figsize=SIZE)
    axis.loglog(frequency, [value * 1e9 for value in density])
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/sqrt(Hz))")
    axis.grid(which="both", alpha=0.3)
    axis.set_title("Output noise, full mode, 30 mA: estimate from the blocks' .noise (model)", fontsize=10)
    return save(figure, out, "noise", MODEL_RUN, "model")


# TRANSISTORS

def plot_phase_margin(root, out):
    loads = {0: stability_loads("loads_full"), 1: stability_loads("loads_eco")}
    limit = spec_limit("stability.pm_deg", "min")
    figure, axis = pyplot.subplots(figsize=SIZE)
    for eco in (1, 0):
        for cload in CLOADS:
            path = os.path.join(run_folder(root, "stability", f"cload_{cload}_eco_{eco}"), "stability.raw")
            try:
                margins = benches._loop_margins(raw_plots(path), "vout")
            except (figures.FigureError, raw.RawError) as error:
                raise PlotError(f"{path}: {error}") from None
            if len(margins) != len(loads[eco]):
                raise PlotError(f"{path}: {len(margins)} margins for the {len(loads[eco])} loads "
                                "of benches/stability.sp")
            axis.plot([load * 1e6 for load in loads[eco]], margins, "o-" if eco else "s-", markersize=3,
                      label=f"{MODES[eco]}, {cload[:-1]} pF")
    axis.axhline(limit, color="0.4", linestyle=":", linewidth=1, label=f"limit {limit:g} deg")
    axis.set_xscale("symlog", linthresh=1.0)
    axis.set_xlim(left=0)
    axis.set_ylim(bottom=min(axis.get_ylim()[0], limit - 5))
    axis.xaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    axis.set_xlabel("load (uA), symlog: linear below 1 uA, 0 is the bleed only")
    axis.set_ylabel("phase margin (deg)")
    axis.grid(which="both", alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    axis.set_title("Phase margin against load, loop broken at vfb", fontsize=10)
    return save(figure, out, "phase_margin", STABILITY_RUN, EXTRACTED)


def plot_startup(root, out):
    figure, axis = pyplot.subplots(figsize=SIZE)
    for eco in (0, 1):
        for cload in reversed(CLOADS):
            path = os.path.join(run_folder(root, "startup", f"cload_{cload}_eco_{eco}"), "startup.raw")
            if not os.path.isfile(path):
                raise PlotError(f"missing input {path}")
            try:
                plot = raw.read_one(path)
            except raw.RawError as error:
                raise PlotError(str(error)) from None
            time, vout = raw_vector(plot, "time", path), raw_vector(plot, "v(vout)", path)
            style = "--" if cload == "10p" else "-"
            axis.plot(microseconds(time), vout, style, label=f"{MODES[eco]}, {cload[:-1]} pF")
    axis.set_xlabel(f"time (us), vin ramps from 0 to {corner_vdd():g} V over the first 10 us")
    axis.set_ylabel("vout (V)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    axis.set_title("Start-up, no load, vref already at 1.2 V", fontsize=10)
    return save(figure, out, "startup", STARTUP_RUN, EXTRACTED)


# MODEL FAMILIES

def plot_families(root, out):
    path = families_json(root)
    data = load_json(path)
    steps = need(data, path, "steps")
    if not isinstance(steps, list) or not steps:
        raise PlotError(f"{path}: steps is not a list of steps")
    lines = {}
    for index in range(len(steps)):
        mode = need(data, path, "steps", index, "mode")
        values = [number(data, path, "steps", index, key) for key in ("cload", "load", "edge", "undershoot_mv")]
        if mode not in ("full", "eco"):
            raise PlotError(f"{path}: steps.{index}.mode is {mode!r}, not full or eco")
        if mode == "full":
            cload, load, edge, undershoot = values
            lines.setdefault((cload, load), []).append((edge, undershoot))
    if not lines:
        raise PlotError(f"{path}: no full-mode step")

    figure, axis = pyplot.subplots(figsize=SIZE)
    for (cload, load), points in sorted(lines.items()):
        points.sort()
        axis.plot([edge * 1e6 for edge, _ in points], [value for _, value in points], "o-", markersize=3,
                  label=f"{cload * 1e12:g} pF, {load * 1e3:g} mA")
    axis.set_xscale("log")
    axis.set_xlim(0.1, 10)
    axis.xaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    axis.set_xlabel("load edge (us)")
    axis.set_ylabel("undershoot (mV)")
    axis.grid(which="both", alpha=0.3)
    axis.legend(fontsize=7)
    axis.set_title("Undershoot against load edge, full mode", fontsize=10)
    return save(figure, out, "families", FAMILIES_RUN, "model")


def plot_loadstep_compare(root, out):
    path = families_json(root)
    data = load_json(path)
    entries = need(data, path, "compare")
    if not isinstance(entries, list):
        raise PlotError(f"{path}: compare is not a list")
    panels = {}
    for index in range(len(entries)):
        key = (need(data, path, "compare", index, "mode"), number(data, path, "compare", index, "cload"))
        if key in panels:
            raise PlotError(f"{path}: compare.{index} repeats {key[0]} mode at {key[1]:g} F")
        panels[key] = (curve(data, path, ("compare", index, "model"), "time", ("vout",)),
                       curve(data, path, ("compare", index, "transistor"), "time", ("vout",)))

    figure, axes = pyplot.subplots(2, 2, figsize=TALL)
    for row, mode in enumerate(("full", "eco")):
        for column, cload in enumerate((10e-12, 100e-12)):
            found = [key for key in panels if key[0] == mode and math.isclose(key[1], cload, rel_tol=1e-6)]
            if not found:
                raise PlotError(f"{path}: no compare entry for {mode} mode at {cload * 1e12:g} pF")
            model, transistor = panels[found[0]]
            axis = axes[row][column]
            axis.plot(microseconds(transistor[0]), transistor[1], "-", label="transistors, extracted")
            axis.plot(microseconds(model[0]), model[1], "--", label="model")
            axis.set_title(f"{mode}, {cload * 1e12:g} pF", fontsize=9)
            axis.tick_params(labelsize=7)
            axis.grid(alpha=0.3)
            if column == 0:
                axis.set_ylabel("vout (V)", fontsize=8)
            if row == 1:
                axis.set_xlabel("time (us)", fontsize=8)
    if len(panels) != 4:
        raise PlotError(f"{path}: {len(panels)} compare entries, expected full and eco at 10 and 100 pF")
    axes[0][0].legend(fontsize=7)
    figure.suptitle("Load step, model against transistors", fontsize=10)
    return save(figure, out, "loadstep_compare", FAMILIES_RUN, COMPARED)


PLOTS = {
    "loadstep": plot_loadstep,
    "psrr": plot_psrr,
    "noise": plot_noise,
    "phase_margin": plot_phase_margin,
    "startup": plot_startup,
    "families": plot_families,
    "loadstep_compare": plot_loadstep_compare,
}


def main(arguments):
    parser = argparse.ArgumentParser(prog="doc/plots.py", description=USAGE)
    parser.add_argument("input", nargs="?", metavar="INPUT", default=os.path.join("build", "signoff"),
                        help="root of the signoff sim runs (default build/signoff)")
    parser.add_argument("out", nargs="?", metavar="OUT", default="doc", help="folder for the PNGs (default doc)")
    parser.add_argument("--only", choices=sorted(PLOTS), help="make this plot alone")
    options = parser.parse_args(arguments)
    if not os.path.isdir(options.out):
        print(f"plots: no output folder {options.out}", file=sys.stderr)
        return 1
    names = [options.only] if options.only else list(PLOTS)
    try:
        for name in names:
            PLOTS[name](options.input, options.out)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
