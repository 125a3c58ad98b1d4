"""ngspice rawfile reader"""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure.errors import RawFileError

HEADER_KEY = re.compile(r"^[A-Za-z][A-Za-z. ]*$")
REQUIRED_FIELDS = ("plotname", "flags", "no. variables", "no. points")


@dataclass
class Plot:
    name: str
    vectors: dict


def read_plots(path):
    """Return every plot in an ngspice rawfile (binary or ASCII) as a list of Plot."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read ({error.strerror})") from error
    if not data.strip():
        raise RawFileError(f"{path}: empty file")

    plots = []
    position = 0
    while data[position:].strip():
        plot, position = _read_plot(data, position, path)
        plots.append(plot)
    return plots


def read_raw(path, plot=None):
    """Return (plot name, {lower-case vector name: array}) for one plot of a rawfile.

    The plot is chosen by index or by a case-insensitive name or name prefix
    ("ac", "transient", "noise spectral"). Without a choice the file must hold
    exactly one plot.
    """
    plots = read_plots(path)
    names = ", ".join(repr(item.name) for item in plots)

    # Choose the only plot or by index
    if plot is None:
        if len(plots) != 1:
            raise RawFileError(f"{path}: holds {len(plots)} plots ({names}), name one")
        chosen = plots[0]
    elif isinstance(plot, int):
        if not -len(plots) <= plot < len(plots):
            raise RawFileError(f"{path}: no plot {plot} among {names}")
        chosen = plots[plot]

    # Choose by name or prefix
    else:
        key = plot.lower()
        exact = [item for item in plots if item.name.lower() == key]
        matches = exact or [item for item in plots if item.name.lower().startswith(key)]
        if len(matches) != 1:
            found = "no" if not matches else "more than one"
            raise RawFileError(f"{path}: {found} plot matches {plot!r} among {names}")
        chosen = matches[0]

    return chosen.name, chosen.vectors


def _read_plot(data, position, path):
    fields, names, binary, position = _read_header(data, position, path)
    count = len(names)
    points = _integer(fields, "no. points", path)

    # Decode the flags
    flags = fields["flags"].lower().split()
    is_complex = "complex" in flags
    if is_complex == ("real" in flags) or "unpadded" in flags:
        raise RawFileError(f"{path}: unsupported flags {fields['flags']!r}")

    if binary:
        columns, position = _read_binary(data, position, points, count, is_complex, path)
    else:
        columns, position = _read_ascii(data, position, points, count, is_complex, path)

    # Reject non-finite values
    name = fields["plotname"]
    for index, vector in enumerate(names):
        if not np.all(np.isfinite(columns[:, index])):
            raise RawFileError(f"{path}: non-finite value in {vector!r} of {name!r}")

    # Keep the sweep variable real
    vectors = {vector: columns[:, index].copy() for index, vector in enumerate(names)}
    scale = names[0]
    if is_complex:
        vectors[scale] = columns[:, 0].real.copy()

    # Check the sweep order
    if scale in ("time", "frequency") and np.any(np.diff(vectors[scale]) < 0):
        raise RawFileError(f"{path}: {scale} is not monotonic in {name!r}")

    return Plot(name, vectors), position


def _read_header(data, position, path):
    fields = {}

    # Read fields up to the variable list
    while True:
        line, position = _read_line(data, position, path)
        if not fields and not line.strip():
            continue
        key, colon, value = line.partition(":")
        key = key.strip()
        if not colon or not HEADER_KEY.match(key):
            raise RawFileError(f"{path}: garbled header line {line[:60]!r}")
        key = key.lower()
        if not fields and key != "title":
            raise RawFileError(f"{path}: plot header does not start with Title")
        if key == "variables":
            break
        fields[key] = value.strip()

    missing = [field for field in REQUIRED_FIELDS if field not in fields]
    if missing:
        raise RawFileError(f"{path}: header lacks {', '.join(missing)}")
    count = _integer(fields, "no. variables", path)

    # Read the variable list
    names = []
    pending = value.strip()
    for index in range(count):
        if pending:
            line, pending = pending, ""
        else:
            line, position = _read_line(data, position, path)
        parts = line.split()
        if len(parts) < 3 or parts[0] != str(index):
            raise RawFileError(f"{path}: garbled variable line {line[:60]!r}")
        names.append(parts[1].lower())
    if len(set(names)) != len(names):
        raise RawFileError(f"{path}: repeated vector name in {fields['plotname']!r}")

    # Read the data marker
    line, position = _read_line(data, position, path)
    marker = line.strip().lower()
    if marker not in ("binary:", "values:"):
        raise RawFileError(f"{path}: expected Binary: or Values:, found {line[:60]!r}")

    return fields, names, marker == "binary:", position


def _read_binary(data, position, points, count, is_complex, path):
    width = 2 if is_complex else 1
    total = points * count * width
    end = position + 8 * total
    if end > len(data):
        raise RawFileError(
            f"{path}: truncated, {len(data) - position} of {8 * total} data bytes present"
        )

    values = np.frombuffer(data, dtype="<f8", count=total, offset=position)
    values = values.reshape(points, count, width)
    if is_complex:
        return values[..., 0] + 1j * values[..., 1], end
    return values[..., 0].copy(), end


def _read_ascii(data, position, points, count, is_complex, path):
    columns = np.empty((points, count), dtype=complex if is_complex else float)

    # Read one point per block of lines
    for point in range(points):
        line, position = _read_line(data, position, path)
        parts = line.split()
        if len(parts) != 2 or parts[0] != str(point):
            raise RawFileError(f"{path}: garbled value line {line[:60]!r} at point {point}")
        columns[point, 0] = _number(parts[1], is_complex, path)
        for column in range(1, count):
            line, position = _read_line(data, position, path)
            parts = line.split()
            if len(parts) != 1:
                raise RawFileError(f"{path}: garbled value line {line[:60]!r} at point {point}")
            columns[point, column] = _number(parts[0], is_complex, path)

    return columns, position


def _read_line(data, position, path):
    end = data.find(b"\n", position)
    if end < 0:
        raise RawFileError(f"{path}: truncated at byte {position}")
    return data[position:end].decode("latin-1").rstrip("\r"), end + 1


def _integer(fields, key, path):
    try:
        number = int(fields[key])
    except ValueError:
        raise RawFileError(f"{path}: bad {key!r} field {fields[key]!r}") from None
    if number < 1:
        raise RawFileError(f"{path}: {key!r} is {number}")
    return number


def _number(text, is_complex, path):
    try:
        if is_complex:
            real, imaginary = text.split(",")
            return complex(float(real), float(imaginary))
        return float(text)
    except ValueError:
        raise RawFileError(f"{path}: bad number {text[:40]!r}") from None
