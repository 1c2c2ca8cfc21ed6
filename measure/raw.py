"""ngspice raw file reader"""

import os

import numpy

HEADER_KEYS = {
    "title",
    "date",
    "command",
    "plotname",
    "flags",
    "no. variables",
    "no. points",
    "dimensions",
    "option",
}
KNOWN_FLAGS = {"real", "complex", "padded", "unpadded", "forward"}
WHITESPACE = b" \t\r\n"


class RawFileError(ValueError):
    """A raw file that is missing, truncated or garbled."""


class Plot:
    """One plot of a raw file: its header and one array per variable."""

    def __init__(self, title, date, plotname, flags, names, types, data):
        self.title = title
        self.date = date
        self.plotname = plotname
        self.flags = flags
        self.names = names
        self.types = types
        self.data = data
        self.is_complex = "complex" in flags
        self._lookup = {}
        for name in names:
            self._lookup.setdefault(name.lower(), name)

    def __getitem__(self, name):
        key = name.strip().lower()

        # Try the name, then its other node voltage form
        candidates = [key]
        if key.startswith("v(") and key.endswith(")"):
            candidates.append(key[2:-1])
        else:
            candidates.append(f"v({key})")
        for candidate in candidates:
            if candidate in self._lookup:
                return self.data[self._lookup[candidate]]
        raise KeyError(f"{name!r} is not in plot {self.plotname!r}, which holds {', '.join(self.names)}")

    def __contains__(self, name):
        try:
            self[name]
        except KeyError:
            return False
        return True

    def __repr__(self):
        kind = "complex" if self.is_complex else "real"
        points = len(self.data[self.names[0]]) if self.names else 0
        return f"Plot({self.plotname!r}, {kind}, {len(self.names)} variables, {points} points)"


def read_raw(path):
    """Read every plot of an ngspice raw file, binary or ASCII."""
    name = os.fspath(path)

    # Read the whole file
    try:
        with open(name, "rb") as stream:
            content = stream.read()
    except OSError as error:
        raise RawFileError(f"{name}: cannot be read ({error.strerror})") from error

    # Read plots until the end
    plots = []
    offset = _skip_whitespace(content, 0)
    while offset < len(content):
        if not content.startswith(b"Title:", offset):
            if plots:
                where = f"after plot {len(plots)} ({plots[-1].plotname})"
            else:
                where = "at the start"
            raise RawFileError(f"{name}: bytes {where} do not begin a plot with a Title line")
        plot, offset = _read_plot(name, content, offset, len(plots) + 1)
        plots.append(plot)
        offset = _skip_whitespace(content, offset)
    if not plots:
        raise RawFileError(f"{name}: holds no plot")
    return plots


def read_last_plot(path):
    """Read the last plot of a raw file, usually the transient after the operating point."""
    return read_raw(path)[-1]


def _skip_whitespace(content, offset):
    while offset < len(content) and content[offset] in WHITESPACE:
        offset += 1
    return offset


def _read_header_line(name, label, content, offset):
    # Refuse a header line cut short by the end of the file
    end = content.find(b"\n", offset)
    if end < 0:
        raise RawFileError(f"{name}: file ends inside the header of {label}")
    return content[offset:end].decode("latin-1").rstrip("\r"), end + 1


def _read_plot(name, content, offset, number):
    fields = {}

    # Read the header fields up to the variable list
    while True:
        line, offset = _read_header_line(name, f"plot {number}", content, offset)
        key, separator, value = line.partition(":")
        key = key.strip().lower()
        if not separator:
            raise RawFileError(f"{name}: header line of plot {number} cannot be parsed: {line[:60]!r}")
        if key == "variables":
            break
        if key not in HEADER_KEYS:
            raise RawFileError(f"{name}: unknown header line in plot {number}: {line[:60]!r}")
        fields.setdefault(key, value.strip())

    # Check the required fields
    for key in ("plotname", "flags", "no. variables", "no. points"):
        if key not in fields:
            raise RawFileError(f"{name}: plot {number} has no {key.capitalize()} line")
    plotname = fields["plotname"]
    label = f"plot {number} ({plotname})"
    variable_count = _parse_count(name, label, "No. Variables", fields["no. variables"])
    point_count = _parse_count(name, label, "No. Points", fields["no. points"])
    if variable_count < 1:
        raise RawFileError(f"{name}: {label} has no variables")

    # Parse the flags
    flags = fields["flags"].lower().split()
    unknown = [flag for flag in flags if flag not in KNOWN_FLAGS]
    if unknown or ("real" in flags) == ("complex" in flags):
        raise RawFileError(f"{name}: {label} has flags {fields['flags']!r}, not real or complex")
    is_complex = "complex" in flags

    # Parse the variable list
    names = []
    types = []
    for index in range(variable_count):
        line, offset = _read_header_line(name, label, content, offset)
        parts = line.split()
        if len(parts) < 3 or parts[0] != str(index):
            raise RawFileError(f"{name}: variable line {index} of {label} cannot be parsed: {line[:60]!r}")
        names.append(parts[1])
        types.append(parts[2].lower())

    # Read the data section
    line, offset = _read_header_line(name, label, content, offset)
    marker = line.strip().lower()
    if marker == "binary:":
        columns, offset = _read_binary(name, label, content, offset, variable_count, point_count, is_complex)
    elif marker == "values:":
        columns, offset = _read_ascii(name, label, content, offset, names, point_count, is_complex)
    else:
        raise RawFileError(f"{name}: {label} has {line[:60]!r} where Binary: or Values: belongs")

    # Keep a frequency scale real
    # ngspice writes it as a complex pair with an empty or denormal imaginary part.
    data = {}
    for index, variable in enumerate(names):
        column = columns[index]
        if is_complex and types[index] == "frequency":
            column = numpy.ascontiguousarray(column.real)
        data[variable] = column
    plot = Plot(fields.get("title", ""), fields.get("date", ""), plotname, flags, names, types, data)
    return plot, offset


def _parse_count(name, label, field, text):
    try:
        count = int(text)
    except ValueError:
        raise RawFileError(f"{name}: {label} has {field} {text!r}, not a whole number") from None
    if count < 0:
        raise RawFileError(f"{name}: {label} has a negative {field}")
    return count


def _read_binary(name, label, content, offset, variable_count, point_count, is_complex):
    width = 16 if is_complex else 8
    size = point_count * variable_count * width

    # Check the data length
    available = len(content) - offset
    if available < size:
        complete = available // (variable_count * width)
        raise RawFileError(f"{name}: binary data of {label} ends after {complete} of {point_count} points")

    # Split the columns
    values = numpy.frombuffer(content, dtype="<f8", count=size // 8, offset=offset)
    if is_complex:
        table = values.reshape(point_count, variable_count, 2)
        columns = [table[:, index, 0] + 1j * table[:, index, 1] for index in range(variable_count)]
    else:
        table = values.reshape(point_count, variable_count)
        columns = [table[:, index].copy() for index in range(variable_count)]
    return columns, offset + size


def _read_ascii(name, label, content, offset, names, point_count, is_complex):
    variable_count = len(names)

    # Find the end of this plot
    end = content.find(b"\nTitle:", offset)
    end = len(content) if end < 0 else end + 1
    tokens = content[offset:end].split()

    # Check the number of values
    per_point = variable_count + 1
    if len(tokens) < point_count * per_point:
        complete = len(tokens) // per_point
        raise RawFileError(f"{name}: ASCII values of {label} end after {complete} of {point_count} points")
    if point_count and end == len(content) and not content.endswith(b"\n"):
        # A value cut short at the end of the file can still parse as a number
        raise RawFileError(
            f"{name}: ASCII values of {label} end after {point_count - 1} of {point_count} points"
        )
    if len(tokens) > point_count * per_point:
        raise RawFileError(f"{name}: {label} holds more values than its {point_count} points")
    table = numpy.array(tokens, dtype=bytes).reshape(point_count, per_point)

    # Check the point numbers
    expected = numpy.arange(point_count)
    try:
        numbers = table[:, 0].astype(numpy.int64)
    except ValueError:
        numbers = None
    if numbers is None or not numpy.array_equal(numbers, expected):
        for point, token in enumerate(table[:, 0]):
            if token != str(point).encode():
                raise RawFileError(
                    f"{name}: {label} has {token.decode('latin-1')!r} where point number {point} belongs"
                )

    # Convert the values
    cells = table[:, 1:]
    if is_complex:
        parts = b" ".join(cells.ravel()).replace(b",", b" ").split()
        if len(parts) != 2 * cells.size:
            _report_bad_value(name, label, names, cells, is_complex)
        cells = numpy.array(parts, dtype=bytes).reshape(point_count, variable_count, 2)
    try:
        values = cells.astype(numpy.float64)
    except ValueError:
        _report_bad_value(name, label, names, table[:, 1:], is_complex)
    if is_complex:
        columns = [values[:, index, 0] + 1j * values[:, index, 1] for index in range(variable_count)]
    else:
        columns = [values[:, index].copy() for index in range(variable_count)]
    return columns, end


def _report_bad_value(name, label, names, cells, is_complex):
    # Find the first value that does not parse
    for point in range(cells.shape[0]):
        for index, token in enumerate(cells[point]):
            parts = token.split(b",")
            try:
                if is_complex and len(parts) != 2:
                    raise ValueError
                if not is_complex and len(parts) != 1:
                    raise ValueError
                for part in parts:
                    float(part)
            except ValueError:
                kind = "a complex pair" if is_complex else "a number"
                raise RawFileError(
                    f"{name}: {label}, point {point}, variable {names[index]}: "
                    f"{token.decode('latin-1')[:40]!r} is not {kind}"
                ) from None
    raise RawFileError(f"{name}: {label} holds a value that cannot be parsed")
