import array
import sys


class RawError(Exception):
    pass


class Plot:
    def __init__(self, name, complex_data, names, columns):
        self.name = name
        self.complex = complex_data
        self.names = names
        self.columns = columns

    def __getitem__(self, name):
        key = name.lower()
        for index, candidate in enumerate(self.names):
            if candidate.lower() == key:
                return self.columns[index]
        raise RawError(f"no vector {name} in plot '{self.name}'")

    def __len__(self):
        return len(self.columns[0]) if self.columns else 0


def _header(data, start):
    fields = {}
    names = []
    position = start
    in_variables = False
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError("header ends before 'Binary:'")
        line = data[position:end].decode("ascii", errors="strict").rstrip("\r")
        position = end + 1
        if line.startswith("Binary:"):
            return fields, names, position
        if line.startswith("Values:"):
            raise RawError("ASCII raw files are not read; write binary")
        if in_variables and line[:1] in ("\t", " ") and line.strip():
            parts = line.split()
            if len(parts) < 3:
                raise RawError(f"unparsed variable line: {line!r}")
            names.append(parts[1])
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise RawError(f"unparsed header line: {line!r}")
        fields[key.strip()] = value.strip()
        in_variables = key.strip() == "Variables"


def read(path):
    """All plots of an ngspice binary raw file, in order."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise RawError(f"cannot read {path}: {error}") from error
    plots = []
    position = 0
    while position < len(data):
        fields, names, position = _header(data, position)
        try:
            variables = int(fields["No. Variables"])
            points = int(fields["No. Points"])
        except (KeyError, ValueError) as error:
            raise RawError(f"{path}: bad header {fields}") from error
        if len(names) != variables:
            raise RawError(f"{path}: {len(names)} names for {variables} variables")
        flags = fields.get("Flags", "").split()
        is_complex = "complex" in flags
        width = 2 if is_complex else 1
        count = points * variables * width
        size = count * 8
        if position + size > len(data):
            raise RawError(f"{path}: truncated, {len(data) - position} of {size} data bytes")
        values = array.array("d")
        values.frombytes(data[position:position + size])
        if sys.byteorder != "little":
            values.byteswap()
        position += size
        stride = variables * width
        columns = []
        for index in range(variables):
            if is_complex:
                offset = 2 * index
                column = [complex(values[row * stride + offset], values[row * stride + offset + 1])
                          for row in range(points)]
            else:
                column = list(values[index::stride])
            columns.append(column)
        plots.append(Plot(fields.get("Plotname", ""), is_complex, names, columns))
        while position < len(data) and data[position:position + 1] in (b"\n", b"\r"):
            position += 1
    if not plots:
        raise RawError(f"{path}: no plot")
    return plots


def read_one(path):
    plots = read(path)
    if len(plots) != 1:
        raise RawError(f"{path}: {len(plots)} plots, expected one")
    return plots[0]
