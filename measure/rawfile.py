"""ngspice rawfile reading"""

import logging
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from spicelib import RawRead
from spicelib.raw.raw_classes import SpiceReadException

from measure.errors import RawFileError

# Keep spicelib's progress messages out of the bench logs
logging.getLogger("spicelib").setLevel(logging.ERROR)


@dataclass
class Plot:
    name: str
    vectors: dict


def read_plots(path):
    """Return every plot in a binary ngspice rawfile as a list of Plot."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read ({error.strerror})") from error
    if not data.strip():
        raise RawFileError(f"{path}: empty file")

    # Refuse ASCII rawfiles, on which spicelib 1.6.4 does not return
    binary = data.find(b"Binary:")
    values = data.find(b"Values:")
    if values >= 0 and (binary < 0 or values < binary):
        raise RawFileError(f"{path}: ASCII rawfile, only binary rawfiles are read (set filetype=binary)")

    # Read every trace now, since spicelib otherwise reads them from the file on demand
    try:
        raw = RawRead(path, traces_to_read="*", dialect="ngspice", verbose=False)
        plots = [_plot(item, path) for item in raw.plots]
    except SpiceReadException as error:
        raise RawFileError(f"{path}: {error}") from error
    except (AssertionError, KeyError, IndexError, ValueError, RuntimeError) as error:
        raise RawFileError(f"{path}: unreadable ({type(error).__name__}: {error})") from error
    if not plots:
        raise RawFileError(f"{path}: no plot found")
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


def _plot(item, path):
    name = item.get_plot_name()
    flags = item.get_raw_property("Flags").lower().split()
    is_complex = "complex" in flags

    # Check the declared size against what was read
    declared = item.get_raw_property("No. Points")
    try:
        points = int(declared)
    except ValueError:
        raise RawFileError(f"{path}: bad 'no. points' field {declared!r} in {name!r}") from None
    if points < 1:
        raise RawFileError(f"{path}: 'no. points' is {points} in {name!r}")

    # Copy each vector, with the sweep variable kept real
    names = [trace.lower() for trace in item.get_trace_names()]
    if len(set(names)) != len(names):
        raise RawFileError(f"{path}: repeated vector name in {name!r}")
    vectors = {}
    for index, (trace, key) in enumerate(zip(item.get_trace_names(), names)):
        values = np.array(item.get_trace(trace).get_wave(), dtype=complex if is_complex else float)
        if len(values) != points:
            raise RawFileError(f"{path}: {key!r} of {name!r} holds {len(values)} of {points} points")
        if not np.all(np.isfinite(values)):
            raise RawFileError(f"{path}: non-finite value in {key!r} of {name!r}")
        vectors[key] = values.real.copy() if index == 0 and is_complex else values

    # Check the sweep order
    scale = names[0]
    if scale in ("time", "frequency") and np.any(np.diff(vectors[scale]) < 0):
        raise RawFileError(f"{path}: {scale} is not monotonic in {name!r}")

    return Plot(name, vectors)
