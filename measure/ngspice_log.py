"""ngspice log checks"""

import re

from measure.errors import CosimLoadError

COSIM_FAILURE = re.compile(r"d_cosim failed to load simulation binary\s+(.*?)\.?\s*$", re.MULTILINE)


def check_cosim_loaded(text):
    """Raise CosimLoadError if an ngspice log says that d_cosim could not load its library.

    ngspice only logs the failure and runs on without the logic, so every
    figure that depends on the logic would be wrong or missing.
    """
    paths = list(dict.fromkeys(match.group(1) for match in COSIM_FAILURE.finditer(text)))
    if paths:
        raise CosimLoadError(f"d_cosim could not load {', '.join(paths)}, so the run had no logic; "
                             "build the library with make build")
