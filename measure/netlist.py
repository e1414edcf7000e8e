import re

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")


class NetlistError(Exception):
    pass


def _lines(text):
    """Logical lines, with continuation lines joined and comments dropped."""
    lines = []
    for raw_line in text.splitlines():
        line = re.split(r";|\s\$\s", raw_line, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: {raw_line!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def _split(tokens):
    """Nets and model of an instance line, parameters left off."""
    names = []
    for token in tokens[1:]:
        if "=" in token or token.lower() == "params:":
            break
        names.append(token)
    if len(names) < 2:
        raise NetlistError(f"unparsed instance: {' '.join(tokens)}")
    return names[:-1], names[-1]


class Subcircuit:
    def __init__(self, name, ports, extras, body):
        self.name = name
        self.ports = ports
        self.extras = extras
        self.body = body

    def nets(self):
        """Every name on an element line before its parameters, so a superset of the nets."""
        found = {port.lower() for port in self.ports}
        for line in self.body:
            tokens = line.split()
            if tokens[0].startswith("."):
                continue
            for token in tokens[1:]:
                if "=" in token or token.lower() == "params:":
                    break
                found.add(token.lower())
        return found

    def text(self):
        header = " ".join([".subckt", self.name] + self.ports + self.extras)
        return "\n".join([header] + self.body + [f".ends {self.name}"]) + "\n"


def subcircuit(text, name):
    """The one definition of subcircuit name in a netlist."""
    found = []
    current = None
    for line in _lines(text):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if len(tokens) < 2:
                raise NetlistError(f"unparsed line: {line}")
            if current is not None:
                raise NetlistError(f"subcircuit {tokens[1]} is defined inside {current.name}")
            ports, extras = [], []
            for token in tokens[2:]:
                (extras if extras or "=" in token or token.lower() == "params:" else ports).append(token)
            current = Subcircuit(tokens[1], ports, extras, [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends with no .subckt")
            if current.name.lower() == name.lower():
                found.append(current)
            current = None
        elif current is not None:
            current.body.append(line)
    if current is not None:
        raise NetlistError(f"subcircuit {current.name} has no .ends")
    if len(found) != 1:
        raise NetlistError(f"{len(found)} definitions of subcircuit {name}, expected one")
    return found[0]


def break_gate(text, cell, gate, channel, name, models=MOS_MODELS):
    """Copy of cell, renamed, with the gate of the device from gate to channel moved to a new net.

    The device is the MOS whose gate is on net gate and whose drain or source is on net channel.
    An extracted device comes as several fingers with the same nets, which are moved together.
    The copy brings out gate and the new net, gate_break, as its last two ports."""
    circuit = subcircuit(text, cell)
    nets = circuit.nets()
    for net in (gate, channel):
        if net.lower() not in nets:
            raise NetlistError(f"{cell} has no net {net}")
    if gate.lower() in {port.lower() for port in circuit.ports}:
        raise NetlistError(f"{gate} is already a port of {cell}, so the break belongs outside it")
    opened = f"{gate}_break"
    if opened.lower() in nets:
        raise NetlistError(f"{cell} already has a net {opened}")

    matches = []
    for index, line in enumerate(circuit.body):
        tokens = line.split()
        if tokens[0][0].lower() not in "xm":
            continue
        terminals, model = _split(tokens)
        if model.lower() not in models or len(terminals) != 4:
            continue
        drain, gate_net, source, bulk = (terminal.lower() for terminal in terminals)
        if gate_net == gate.lower() and channel.lower() in (drain, source):
            matches.append((index, tokens, (frozenset((drain, source)), bulk, model.lower())))
    if not matches:
        raise NetlistError(f"no MOS in {cell} has its gate on {gate} and its drain or source on {channel}")
    kinds = {kind for _, _, kind in matches}
    if len(kinds) > 1:
        listing = "; ".join(" ".join(tokens[:6]) for _, tokens, _ in matches)
        raise NetlistError(f"{len(kinds)} different devices in {cell} have their gate on {gate} "
                           f"and a channel on {channel}, so the break is ambiguous: {listing}")

    body = list(circuit.body)
    for index, tokens, _ in matches:
        tokens = list(tokens)
        tokens[2] = opened
        body[index] = " ".join(tokens)
    return Subcircuit(name, circuit.ports + [gate, opened], circuit.extras, body).text()


def replace_instance(text, parent, child, name, child_name, nets):
    """Copy of parent, renamed, whose one instance of child becomes child_name with nets added.

    The added nets are also the copy's last ports, in the same order."""
    circuit = subcircuit(text, parent)
    existing = circuit.nets()
    for net in nets:
        if net.lower() in existing:
            raise NetlistError(f"{parent} already has a net {net}")
    found = []
    for index, line in enumerate(circuit.body):
        tokens = line.split()
        if tokens[0][0].lower() != "x":
            continue
        terminals, model = _split(tokens)
        if model.lower() == child.lower():
            found.append((index, tokens, len(terminals)))
    if len(found) != 1:
        raise NetlistError(f"{len(found)} instances of {child} in {parent}, expected one")
    index, tokens, count = found[0]
    body = list(circuit.body)
    body[index] = " ".join(tokens[:1 + count] + list(nets) + [child_name] + tokens[2 + count:])
    return Subcircuit(name, circuit.ports + list(nets), circuit.extras, body).text()
