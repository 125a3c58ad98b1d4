"""Bench references"""

import re
from pathlib import Path

from measure.errors import MeasurementError

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)


def read_params(path):
    """Return {name: value} of the .param lines of an ngspice include.

    Every value must be a plain number, with or without a SPICE scale suffix.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror})") from error

    # Join continuation lines and drop comments
    lines = []
    for line in text.splitlines():
        line = re.split(r"\s[;$]", line)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    # Read each name=value pair
    params = {}
    for line in lines:
        words = line.split(None, 1)
        if words[0].lower() != ".param" or len(words) < 2:
            continue
        for pair in re.split(r"\s+(?=[A-Za-z_]\w*\s*=)", words[1].strip()):
            name, _, value = (part.strip() for part in pair.partition("="))
            match = NUMBER.match(value)
            if not name or not match:
                raise MeasurementError(f"{path}: {pair!r} is not a name and a plain number")
            scale = SCALE[match.group(2).lower()] if match.group(2) else 1.0
            params[name.lower()] = float(match.group(1)) * scale
    return params


def read_references(path):
    """Return the bench references vcm, vcal and vthr (V) from an include."""
    params = read_params(path)
    missing = [name for name in ("vcm", "vcal", "vthr") if name not in params]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)}")
    return {name: params[name] for name in ("vcm", "vcal", "vthr")}
