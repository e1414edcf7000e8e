"""slow_cold plateaus on a copy of the extracted amplifier with every capacitor on up, down and common doubled."""
import argparse
import os
import re
import shutil
import subprocess
import sys

import cap_sweep

NETS = {"up", "down", "common"}
CORNER = "slow_cold"
FIGURE = re.compile(r"^plateau \S+ .*?: .*ripple_mv=")


def doubled(netlist):
    """Every C line with a terminal on up, down or common at twice its value."""
    lines, count = [], 0
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].upper().startswith("C") and len(words) >= 4 and NETS & {words[1], words[2]}:
            match = re.fullmatch(r"([0-9.eE+-]+)([a-zA-Z]*)", words[3])
            if not match:
                raise SystemExit(f"cannot double {line}")
            words[3] = f"{float(match.group(1)) * 2:.6g}{match.group(2)}"
            line = " ".join(words)
            count += 1
        lines.append(line)
    if not count:
        raise SystemExit("no capacitor on up, down or common in the extracted netlist")
    return "\n".join(lines) + "\n", count


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default="runs/plateau_doubled.txt")
    args = parser.parse_args()
    root = os.getcwd()
    describe = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True).stdout.strip()
    work = os.path.join(root, "build", "plateau_doubled")
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)

    netlist, count = doubled(cap_sweep.extracted(root, work))
    folder, _ = cap_sweep.tree(root, work, netlist, 1.0)
    log = os.path.join(work, "plateau.log")
    code = cap_sweep.run(["signoff", "sim", "signoff/tumra.toml", "plateau", "--corner", CORNER, "--at", "eco=0",
                          "-j", str(args.jobs), "--out", os.path.join(folder, "build", "plateau")], folder, log)
    with open(log) as handle:
        lines = [line.rstrip() for line in handle if FIGURE.match(line)]
    with open(args.out, "w") as handle:
        handle.write(f"# Written by make plateau-doubled on {describe}: signoff sim of bench plateau on signoff/tumra.toml "
                     f"at {CORNER}, full mode, with tumra_ea extracted and its {count} capacitors on up, down and common "
                     f"doubled. Exit status {code} (1 where a row is missed).\n")
        for line in lines:
            handle.write(line + "\n")
        if not lines:
            handle.write("NO FIGURE: the plateau bench printed no case\n")
    print(open(args.out).read())
    if not lines:
        sys.exit("the plateau bench printed no case")


if __name__ == "__main__":
    main()
