from pathlib import Path

import numpy as np


class RawFileError(Exception):
    pass


class Plot:
    def __init__(self, path, title, name, flags, names, kinds, data):
        self.path = path
        self.title = title
        self.name = name
        self.flags = flags
        self.names = names
        self.kinds = kinds
        self._data = data
        self._index = {name.lower(): index for index, name in enumerate(names)}

    @property
    def is_complex(self):
        return self.flags == "complex"

    @property
    def points(self):
        return self._data.shape[0]

    @property
    def scale(self):
        return self[self.names[0]]

    def _find(self, name):
        name = name.lower()
        if name in self._index:
            return self._index[name]
        # ngspice writes voltage and current vectors as v(name) and i(name)
        wrapped = [f"{kind}({name})" for kind in "vi"]
        found = [self._index[key] for key in wrapped if key in self._index]
        if len(found) == 1:
            return found[0]
        return None

    def __contains__(self, name):
        return self._find(name) is not None

    def __getitem__(self, name):
        index = self._find(name)
        if index is None:
            raise RawFileError(
                f"{self.path}: plot '{self.name}' has no vector '{name}' "
                f"(has {', '.join(self.names)})"
            )
        column = self._data[:, index]
        # ngspice writes the scale of a complex plot as complex with zero imaginary part
        if index == 0 and self.is_complex and not np.any(column.imag):
            column = column.real
        return column.copy()

    def __repr__(self):
        return f"Plot({self.name!r}, {self.flags}, {self.points} points, {self.names})"


# HEADER

def _line(blob, position, path):
    end = blob.find(b"\n", position)
    if end < 0:
        raise RawFileError(f"{path}: truncated header")
    text = blob[position:end].decode("latin-1").rstrip("\r")
    if any(ord(character) < 32 and character != "\t" for character in text):
        raise RawFileError(f"{path}: garbled header line {text[:40]!r}")
    return text, end + 1


def _count(value, key, path):
    try:
        number = int(value)
    except ValueError:
        raise RawFileError(f"{path}: garbled '{key}' field {value!r}") from None
    if number < 0:
        raise RawFileError(f"{path}: negative '{key}' field {value!r}")
    return number


def _header(blob, position, path):
    fields = {}
    while True:
        text, position = _line(blob, position, path)
        key, colon, value = text.partition(":")
        key = key.strip().lower()
        value = value.strip()
        if not colon or not key:
            raise RawFileError(f"{path}: garbled header line {text[:40]!r}")
        if key == "variables":
            break
        fields[key] = value
    for key in ("plotname", "flags", "no. variables", "no. points"):
        if key not in fields:
            raise RawFileError(f"{path}: header has no '{key}' field")
    flags = fields["flags"].lower()
    if flags not in ("real", "complex"):
        raise RawFileError(f"{path}: unsupported flags '{fields['flags']}'")
    variables = _count(fields["no. variables"], "No. Variables", path)
    points = _count(fields["no. points"], "No. Points", path)
    if variables < 1:
        raise RawFileError(f"{path}: plot has no variables")
    names, kinds = [], []
    for expected in range(variables):
        text, position = _line(blob, position, path)
        words = text.split()
        if len(words) < 3 or words[0] != str(expected):
            raise RawFileError(f"{path}: garbled variable line {text[:40]!r}")
        if words[1].lower() in (name.lower() for name in names):
            raise RawFileError(f"{path}: duplicate variable '{words[1]}'")
        names.append(words[1])
        kinds.append(words[2])
    text, position = _line(blob, position, path)
    section = text.strip().lower()
    if section not in ("binary:", "values:"):
        raise RawFileError(f"{path}: expected 'Binary:' or 'Values:', found {text[:40]!r}")
    header = {
        "title": fields.get("title", ""),
        "name": fields["plotname"],
        "flags": flags,
        "variables": variables,
        "points": points,
        "names": names,
        "kinds": kinds,
        "binary": section == "binary:",
    }
    return header, position


# DATA

def _binary(blob, position, header, path):
    width = 2 if header["flags"] == "complex" else 1
    count = header["points"] * header["variables"] * width
    size = count * 8
    if len(blob) - position < size:
        whole = (len(blob) - position) // (8 * width * header["variables"])
        raise RawFileError(
            f"{path}: truncated plot '{header['name']}': {whole} of {header['points']} points"
        )
    values = np.frombuffer(blob, dtype="<f8", count=count, offset=position)
    if width == 2:
        values = values[0::2] + 1j * values[1::2]
    return values.reshape(header["points"], header["variables"]), position + size


def _number(token, is_complex, path):
    try:
        if is_complex:
            real, comma, imaginary = token.partition(",")
            if not comma:
                raise ValueError
            return complex(float(real), float(imaginary))
        return float(token)
    except ValueError:
        raise RawFileError(f"{path}: garbled value {token[:40]!r}") from None


def _ascii(blob, position, header, path):
    is_complex = header["flags"] == "complex"
    variables = header["variables"]
    data = np.zeros((header["points"], variables), dtype=complex if is_complex else float)

    def truncated(point):
        return RawFileError(
            f"{path}: truncated plot '{header['name']}': {point} of {header['points']} points"
        )

    for point in range(header["points"]):
        for variable in range(variables):
            while True:
                if position >= len(blob):
                    raise truncated(point)
                end = blob.find(b"\n", position)
                if end < 0:
                    # a value cut short may still parse
                    raise truncated(point)
                words = blob[position:end].split()
                position = end + 1
                if words:
                    break
            try:
                words = [word.decode("ascii") for word in words]
            except UnicodeDecodeError:
                raise RawFileError(f"{path}: garbled values") from None
            if variable == 0:
                if words[0].lower().startswith("title"):
                    raise truncated(point)
                if len(words) != 2 or words[0] != str(point):
                    raise RawFileError(f"{path}: garbled value line {' '.join(words)[:40]!r}")
                words = words[1:]
            elif len(words) != 1:
                raise RawFileError(f"{path}: garbled value line {' '.join(words)[:40]!r}")
            data[point, variable] = _number(words[0], is_complex, path)
    return data, position


# FILE

def read(path):
    path = Path(path)
    try:
        blob = path.read_bytes()
    except FileNotFoundError:
        raise RawFileError(f"{path}: no such file") from None
    except OSError as error:
        raise RawFileError(f"{path}: {error.strerror}") from None
    plots = []
    position = 0
    while True:
        while position < len(blob) and blob[position] in b" \t\r\n":
            position += 1
        if position >= len(blob):
            break
        header, position = _header(blob, position, path)
        reader = _binary if header["binary"] else _ascii
        data, position = reader(blob, position, header, path)
        plots.append(
            Plot(path, header["title"], header["name"], header["flags"],
                 header["names"], header["kinds"], data)
        )
    if not plots:
        raise RawFileError(f"{path}: empty file")
    return plots
