"""Command-bench plumbing"""

import os
import subprocess

from measure.errors import BenchError
from measure.ngspice_log import check_cosim_loaded

SIGNOFF_INCLUDE = "signoff.inc"


def signoff_environment(names, usage=""):
    """Return the variables that the sign-off tool hands to a command bench, refusing any that is unset."""
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        hint = f"\n{usage}" if usage else ""
        raise BenchError(f"not set: {', '.join(missing)}; run this bench through signoff sim or signoff run{hint}")
    return {name: os.environ[name] for name in names}


def write_signoff_include(env, folder):
    """Write signoff.inc, which includes the sign-off header and the listed cells, into the run folder."""
    (folder / SIGNOFF_INCLUDE).write_text(f'* sign-off header and cells\n.include "{env["SIGNOFF_HEADER"]}"\n'
                                          f'.include "{env["SIGNOFF_NETLIST"]}"\n')


def run_ngspice(deck, folder, log):
    """Run a deck in batch mode in the run folder, keep its log there, and return its standard output."""
    log(f"running ngspice on {deck.name}")
    try:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                              env=dict(os.environ, OMP_NUM_THREADS="1"))
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    output = done.stdout + done.stderr
    (folder / f"{deck.stem}.log").write_text(output)

    # Name a missing logic library ahead of the errors it causes
    check_cosim_loaded(output)
    errors = [line for line in output.splitlines()
              if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()]
    if done.returncode != 0 or errors:
        raise BenchError(f"ngspice failed on {deck.name} (exit {done.returncode}): {'; '.join(errors[:3])}")
    return done.stdout
