import os
import string
import subprocess


from measure import raw

DECKS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "decks")


class SimulationError(Exception):
    pass


class Corner:
    """The run's corner as signoff hands it to a command bench."""

    def __init__(self, environment=os.environ):
        try:
            self.name = environment["SIGNOFF_CORNER"]
            self.vdd = float(environment["SIGNOFF_VDD"])
            self.temp = float(environment["SIGNOFF_TEMP"])
            self.header = environment["SIGNOFF_HEADER"]
            self.netlist = environment["SIGNOFF_NETLIST"]
            self.folder = environment["SIGNOFF_DIR"]
        except (KeyError, ValueError) as error:
            raise SimulationError(f"not run by signoff: {error}") from None
        for path in (self.header, self.netlist):
            if not os.path.isfile(path):
                raise SimulationError(f"missing {path}")


def run(corner, deck, name, analyses, **values):
    """Write one deck from its template, run ngspice on it, and return its plots."""
    with open(os.path.join(DECKS, deck)) as handle:
        template = string.Template(handle.read())
    lines = ["set appendwrite"]
    for line in analyses:
        lines.append(line)
        command = line.split()[0]
        if command == "noise":
            # the spectrum is in the first of the two plots that noise makes
            lines += ["setplot noise1", f"write {name}.raw"]
        elif command in ("dc", "ac", "tran", "op"):
            lines.append(f"write {name}.raw")
    text = template.substitute(header=corner.header, netlist=corner.netlist, vdd=f"{corner.vdd:g}",
                               analyses="\n".join(lines), **values)
    path = os.path.join(corner.folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    return run_file(corner, name, f"{name}.raw")


def run_file(corner, name, rawname):
    """Run NAME.sp in the run folder and read the raw file that it writes."""
    rawfile = os.path.join(corner.folder, rawname)
    if os.path.exists(rawfile):
        os.remove(rawfile)
    log = os.path.join(corner.folder, f"{name}.log")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=corner.folder, stdout=handle,
                              stderr=subprocess.STDOUT, timeout=1800)
    with open(log, errors="replace") as handle:
        text = handle.read()
    trouble = [line for line in text.splitlines()
               if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()
               or "simulation(s) aborted" in line.lower()]
    if done.returncode or trouble:
        raise SimulationError(f"{name}: ngspice exited with {done.returncode}; {' | '.join(trouble[:3])}; see {log}")
    return raw.read(rawfile)
