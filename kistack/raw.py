import numpy as np

GROUND = ("0", "gnd", "v(0)", "v(gnd)")


class RawFileError(Exception):
    pass


class RawFile:
    def __init__(self, path, title, plot, names, values):
        self.path = path
        self.title = title
        self.plot = plot
        self.names = names
        self.values = values
        self.index = {name: column for column, name in enumerate(names)}
        self.time = np.real(values[:, 0])

    def signal(self, name):
        key = name.strip().lower()
        if key in GROUND:
            return np.zeros(len(self.time))
        for candidate in (key, f"v({key})"):
            if candidate in self.index:
                return self.values[:, self.index[candidate]]
        raise RawFileError(f"{self.path}: node {name} is not in the raw file")


def read_raw(path):
    try:
        with open(path, "rb") as file:
            data = file.read()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read the raw file ({error.strerror})") from None

    header, layout, body = split_header(path, data)
    fields, names = parse_header(path, header)
    title = fields.get("title", "")
    plot = fields.get("plotname", "")
    count = header_number(path, fields, "no. variables")
    points = header_number(path, fields, "no. points")
    flags = fields.get("flags", "real").lower().split()
    is_complex = "complex" in flags

    if len(names) != count:
        raise RawFileError(f"{path}: header lists {len(names)} variables, expected {count}")
    if count < 1:
        raise RawFileError(f"{path}: header lists no variables")

    if layout == "binary":
        values = binary_values(path, body, points, count, is_complex)
    else:
        values = ascii_values(path, body, points, count, is_complex)

    raw = RawFile(path, title, plot, names, values)
    check_time(path, raw.time)
    return raw


def split_header(path, data):
    start = 0
    while start < len(data):
        end = data.find(b"\n", start)
        if end < 0:
            break
        line = data[start:end].strip()
        if line in (b"Binary:", b"Values:"):
            layout = "binary" if line == b"Binary:" else "ascii"
            return data[:start].decode("latin-1"), layout, data[end + 1:]
        start = end + 1
    raise RawFileError(f"{path}: no Binary: or Values: section, not an ngspice raw file")


def parse_header(path, header):
    fields = {}
    names = []
    in_variables = False
    for line in header.splitlines():
        if not line.strip():
            continue
        if in_variables and line[0] in " \t":
            words = line.split()
            if len(words) < 3 or not words[0].isdigit() or int(words[0]) != len(names):
                raise RawFileError(f"{path}: garbled variable line '{line.strip()}'")
            names.append(words[1].lower())
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise RawFileError(f"{path}: garbled header line '{line.strip()}'")
        key = key.strip().lower()
        fields[key] = value.strip()
        in_variables = key == "variables"
    if not fields:
        raise RawFileError(f"{path}: empty header")
    return fields, names


def header_number(path, fields, key):
    if key not in fields:
        raise RawFileError(f"{path}: header has no '{key}' line")
    try:
        return int(fields[key])
    except ValueError:
        raise RawFileError(f"{path}: header '{key}' is not a number: {fields[key]}") from None


def binary_values(path, body, points, count, is_complex):
    width = 2 if is_complex else 1
    expected = points * count * width
    if len(body) < expected * 8:
        raise RawFileError(
            f"{path}: truncated data, {len(body)} bytes for {points} points "
            f"of {count} variables ({expected * 8} bytes)")

    numbers = np.frombuffer(body, dtype="<f8", count=expected)
    if is_complex:
        numbers = numbers[0::2] + 1j * numbers[1::2]
    return numbers.reshape(points, count)


def ascii_values(path, body, points, count, is_complex):
    # a second plot may follow the first, so take exactly the promised tokens
    size = points * (count + 1)
    tokens = body.decode("latin-1").split(None, size)[:size]
    if len(tokens) < size:
        raise RawFileError(
            f"{path}: truncated data, {len(tokens)} values for {points} points "
            f"of {count} variables")

    table = np.array(tokens, dtype=object).reshape(points, count + 1)
    for point, label in enumerate(table[:, 0]):
        if label != str(point):
            raise RawFileError(f"{path}: garbled data, expected point {point}, found '{label}'")
    try:
        if is_complex:
            pairs = [[float(part) for part in token.split(",")] for token in table[:, 1:].ravel()]
            pairs = np.array(pairs, dtype=float).reshape(points, count, 2)
            return pairs[:, :, 0] + 1j * pairs[:, :, 1]
        return table[:, 1:].astype(float)
    except ValueError as error:
        raise RawFileError(f"{path}: garbled value ({error})") from None


def check_time(path, time):
    if len(time) == 0:
        raise RawFileError(f"{path}: no points")
    if not np.all(np.isfinite(time)):
        raise RawFileError(f"{path}: time axis holds NaN or infinite values")
    if np.any(np.diff(time) < 0):
        step = int(np.argmax(np.diff(time) < 0))
        raise RawFileError(f"{path}: time axis goes backwards after point {step} ({time[step]:g} s)")
