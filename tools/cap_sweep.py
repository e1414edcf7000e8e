"""Output-current cap swept on a copy of the extracted amplifier, with the deciding plateaus and undershoots."""
import argparse
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys

TREE_ITEMS = ["benches", "measure", "spice", "signoff", "crossings"]
COLD = ["slow_cold", "ss_cold_bcs", "ss_cold_1v5"]
HOT = ["slow_hot", "fast_hot"]
PLATEAUS = [("3m", "1"), ("6m", "0")]
FIGURE = re.compile(r"^(plateau|loadstep|ea_step) (\S+) (.*?): (.*)$")


# EXTRACTED AMPLIFIER
def extracted(root, work):
    """The extracted tumra_ea netlist, from a typical run of the regulator's ea_step bench."""
    out = os.path.join(work, "extract")
    run(["signoff", "sim", "crossings/tumra.toml", "ea_step", "--corner", "typical", "--out", out], root,
        os.path.join(work, "extract.log"))
    path = os.path.join(out, "netlists", "tumra_ea.spice")
    if not os.path.exists(path):
        raise SystemExit(f"no extracted netlist at {path}")
    with open(path) as handle:
        return handle.read()


def scaled(netlist, scale):
    """Every PMOS from vin to the limit node (the full-mode copy into the limit diode) at scale times its width."""
    lines, found = [], 0
    for line in netlist.splitlines():
        words = line.split()
        if (words and words[0].upper().startswith("X") and len(words) > 5 and words[1] == "limit"
                and words[3] == "vin" and words[5] == "sg13_hv_pmos"):
            found += 1
            line = " ".join(resize(word, scale) for word in words)
        lines.append(line)
    if not found:
        raise SystemExit("no copy device from vin to limit in the extracted netlist")
    return "\n".join(lines) + "\n", found


def resize(word, scale):
    key, _, value = word.partition("=")
    if key not in ("w", "as", "ad") or not value:
        return word
    match = re.fullmatch(r"([0-9.eE+-]+)([up])", value)
    if not match:
        raise SystemExit(f"cannot scale {word}")
    return f"{key}={float(match.group(1)) * scale:.6g}{match.group(2)}"


def tree(root, work, netlist, scale):
    """A copy of the project with the scaled extracted amplifier in place of the drawn one."""
    folder = os.path.join(work, f"scale_{scale:g}")
    shutil.rmtree(folder, ignore_errors=True)
    for item in TREE_ITEMS:
        shutil.copytree(os.path.join(root, item), os.path.join(folder, item))
    os.makedirs(os.path.join(folder, "build", "layout"))
    shutil.copy(os.path.join(root, "build", "layout", "tumra_bias.gds"), os.path.join(folder, "build", "layout"))
    text, count = scaled(netlist, scale) if scale != 1.0 else (netlist, 0)
    with open(os.path.join(folder, "spice", "tumra_ea.spice"), "w") as handle:
        handle.write(text)
    config = os.path.join(folder, "signoff", "tumra.toml")
    with open(config) as handle:
        body = handle.read()
    drawn = '[[cell]]\nname = "tumra_ea"\nlayout = "build/layout/tumra_ea.gds"\nparasitics = "c"\n'
    if drawn not in body:
        raise SystemExit("signoff/tumra.toml has no layout entry for tumra_ea to take out")
    with open(config, "w") as handle:
        handle.write(body.replace(drawn, ""))
    return folder, count


# RUNS
def run(command, cwd, log):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT)
    return result.returncode


def jobs(scales_cold, scales_hot):
    items = []
    for scale in scales_cold:
        for corner in COLD:
            items.append((scale, "ea_step", corner, ["--at", "eco=0"]))
            for level, fast in PLATEAUS:
                items.append((scale, "plateau", corner, ["--at", "eco=0", "--at", f"level={level}",
                                                           "--at", f"fast={fast}", "--at", "cload=47p,100p", "-j", "2"]))
    for scale in scales_hot:
        for corner in HOT:
            items.append((scale, "ea_step", corner, ["--at", "eco=0"]))
            items.append((scale, "loadstep", corner, ["--at", "eco=0", "--at", "cload=10p,100p", "-j", "2"]))
    return items


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cold", default="0.45,0.52,0.59,0.66,0.72")
    parser.add_argument("--hot", default="0.9,1,1.1,1.2")
    # three runs at once, each with two points: six of the eight cores
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", default="runs/cap_sweep.txt")
    args = parser.parse_args()
    root = os.getcwd()
    work = os.path.join(root, "build", "cap_sweep")
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    cold = [float(value) for value in args.cold.split(",")]
    hot = [float(value) for value in args.hot.split(",")]

    # the commit is read before the runs, which take about 40 minutes
    describe = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True).stdout.strip()
    netlist = extracted(root, work)
    folders = {}
    for scale in sorted(set(cold + hot)):
        folders[scale], count = tree(root, work, netlist, scale)

    def one(numbered):
        index, item = numbered
        scale, bench, corner, extra = item
        name = f"{index:03d}_{bench}_{corner}"
        out = os.path.join(folders[scale], "build", "runs", name)
        log = out + ".log"
        os.makedirs(os.path.dirname(out), exist_ok=True)
        code = run(["signoff", "sim", "crossings/tumra.toml", bench, "--corner", corner, "--out", out] + extra,
                   folders[scale], log)
        with open(log) as handle:
            lines = [line.rstrip() for line in handle if FIGURE.match(line.rstrip())]
        return item, code, lines

    items = jobs(cold, hot)
    # the slow plateaus first, so that the pool stays full to the end
    items.sort(key=lambda item: item[1] != "plateau")
    results = []
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        for item, code, lines in pool.map(one, enumerate(items)):
            results.append((item, code, lines))
            print(f"{item[1]} at {item[2]}, scale {item[0]:g}: {len(lines)} figure lines, exit {code}", flush=True)

    missing = 0
    with open(args.out, "w") as handle:
        handle.write(f"# Written by make cap-sweep on {describe}: signoff sim on crossings/tumra.toml with tumra_ea "
                     f"extracted and the full-mode copy into its limit diode scaled in width, at cold scales {args.cold} "
                     f"and hot scales {args.hot}. Plateaus of 3 mA at 30 mA/us and 6 mA with 1 us edges into 47 and "
                     f"100 pF at {', '.join(COLD)}; loadstep into 10 and 100 pF at {', '.join(HOT)}; ea_step at each.\n")
        for scale in sorted(folders):
            for corner in COLD + HOT:
                block = [(item, code, lines) for item, code, lines in results if item[0] == scale and item[2] == corner]
                if not block:
                    continue
                handle.write(f"## scale {scale:g} at {corner}\n")
                for item, code, lines in block:
                    expected = 2 if item[1] in ("plateau", "loadstep") else 1
                    for line in lines:
                        handle.write(line + "\n")
                    if len(lines) < expected:
                        missing += 1
                        handle.write(f"NO FIGURE: {item[1]} at {corner}, scale {scale:g}, exit {code}\n")
    print(open(args.out).read())
    if missing:
        sys.exit(f"{missing} sweep runs gave no figure")


if __name__ == "__main__":
    main()
