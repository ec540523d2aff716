"""Reader for ngspice raw files, binary and ascii."""

import numpy as np

REQUIRED = ("Plotname", "Flags", "No. Variables", "No. Points")


class RawFileError(ValueError):
    pass


class Plot:
    def __init__(self, header, names, types, data):
        self.title = header.get("Title", "")
        self.name = header["Plotname"]
        self.complex = "complex" in header["Flags"].split()
        self.names = names
        self.types = dict(zip(names, types))
        self.vectors = dict(zip(names, data))

    def __len__(self):
        return len(self.vectors[self.names[0]])

    @property
    def scale(self):
        return self.vectors[self.names[0]]

    def vector(self, name):
        if name in self.vectors:
            return self.vectors[name]
        for known in self.names:
            if known.lower() == name.lower():
                return self.vectors[known]
        raise RawFileError(f"no vector {name!r} in plot {self.name!r} "
                           f"(has {', '.join(self.names)})")

    __getitem__ = vector


def read(path):
    """Every plot in the file, in order."""
    with open(path, "rb") as handle:
        content = handle.read()
    if not content:
        raise RawFileError(f"{path}: empty file")

    plots = []
    position = 0
    while position < len(content):
        plot, position = _read_plot(content, position, path)
        plots.append(plot)
    return plots


def read_plot(path, name=None):
    """The first plot, or the first whose Plotname starts with name."""
    plots = read(path)
    if name is None:
        return plots[0]
    for plot in plots:
        if plot.name.lower().startswith(name.lower()):
            return plot
    raise RawFileError(f"{path}: no plot named {name!r}")


def _read_plot(content, position, path):
    header = {}
    names, types = [], []
    in_variables = False

    # header lines
    while True:
        end = content.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header ends before its data")
        try:
            line = content[position:end].decode("ascii").rstrip("\r")
        except UnicodeDecodeError:
            raise RawFileError(f"{path}: unreadable bytes in the header") from None
        position = end + 1

        if line in ("Binary:", "Values:"):
            break
        if in_variables and line.startswith(("\t", " ")):
            fields = line.split()
            if len(fields) < 3 or fields[0] != str(len(names)):
                raise RawFileError(f"{path}: bad variable line {line!r}")
            names.append(fields[1])
            types.append(fields[2])
            continue
        if not header and not line.startswith("Title:"):
            raise RawFileError(f"{path}: a plot must start with 'Title:', found {line[:40]!r}")
        key, colon, value = line.partition(":")
        if not colon:
            raise RawFileError(f"{path}: bad header line {line[:40]!r}")
        if key == "Variables":
            in_variables = True
        else:
            in_variables = False
            header[key] = value.strip()

    # header contents
    for key in REQUIRED:
        if key not in header:
            raise RawFileError(f"{path}: header has no {key!r} line")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except ValueError:
        raise RawFileError(f"{path}: bad variable or point count") from None
    flags = set(header["Flags"].split())
    if len(flags & {"real", "complex"}) != 1 or not flags <= {"real", "complex", "padded"}:
        raise RawFileError(f"{path}: unsupported flags {header['Flags']!r}")
    if count < 1 or points < 0 or len(names) != count:
        raise RawFileError(f"{path}: {len(names)} variables listed, header says {count}")
    if len(set(names)) != count:
        raise RawFileError(f"{path}: repeated variable name")

    is_complex = "complex" in flags
    if line == "Binary:":
        data, position = _binary(content, position, count, points, is_complex, path)
    else:
        data, position = _ascii(content, position, count, points, is_complex, path)

    # ngspice writes the frequency of an ac plot as complex with a zero imaginary part
    if is_complex and not np.any(data[0].imag):
        data[0] = data[0].real
    if points and not np.all(np.isfinite(data[0])):
        raise RawFileError(f"{path}: scale vector {names[0]!r} is not finite")
    return Plot(header, names, types, data), position


def _binary(content, position, count, points, is_complex, path):
    width = 2 if is_complex else 1
    size = 8 * count * width * points
    block = content[position:position + size]
    if len(block) < size:
        raise RawFileError(f"{path}: truncated, {len(block)} of {size} data bytes "
                           f"for {points} points")
    position += size
    _check_next(content, position, path)

    table = np.frombuffer(block, dtype="<f8").reshape(points, count * width)
    if is_complex:
        table = table[:, 0::2] + 1j * table[:, 1::2]
    return [table[:, column].copy() for column in range(count)], position


def _ascii(content, position, count, points, is_complex, path):
    # a further plot starts with its own Title line
    end = content.find(b"\nTitle:", position - 1)
    end = len(content) if end < 0 else end + 1
    try:
        tokens = content[position:end].decode("ascii").split()
    except UnicodeDecodeError:
        raise RawFileError(f"{path}: unreadable bytes in the data") from None
    if len(tokens) != points * (count + 1):
        raise RawFileError(f"{path}: {len(tokens)} data fields, {points} points of "
                           f"{count} variables need {points * (count + 1)}")

    table = np.empty((points, count), dtype=complex if is_complex else float)
    for point in range(points):
        row = tokens[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point):
            raise RawFileError(f"{path}: point {point} is labelled {row[0]!r}")
        for column, text in enumerate(row[1:]):
            table[point, column] = _number(text, is_complex, path)
    return [table[:, column].copy() for column in range(count)], end


def _number(text, is_complex, path):
    try:
        if is_complex:
            real, imaginary = text.split(",")
            return complex(float(real), float(imaginary))
        return float(text)
    except ValueError:
        raise RawFileError(f"{path}: bad number {text!r}") from None


def _check_next(content, position, path):
    rest = content[position:]
    if rest and not rest.startswith(b"Title:"):
        raise RawFileError(f"{path}: {len(rest)} bytes after the last point")
