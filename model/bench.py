"""Shared ending of the project's command benches: their CPU time, and no figures on failure."""
import resource
import sys

from model.dco import SimulationError
from model.meas import MeasureError


def cpu_seconds():
    """CPU seconds of this script and of the simulators it ran so far."""
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    me = resource.getrusage(resource.RUSAGE_SELF)
    return ru.ru_utime + ru.ru_stime + me.ru_utime + me.ru_stime


def print_cpu_seconds():
    """CPU seconds of this script and of the simulators it ran, as the figure cpu_s."""
    print(f"cpu_s = {cpu_seconds():.1f}")


def run(name, main):
    """Runs a bench's main(); a failed run or measurement exits non-zero with its reason."""
    try:
        main()
    except (SimulationError, MeasureError, KeyError, ValueError, OSError) as exc:
        print(f"{name}: no figures: {exc}", file=sys.stderr)
        sys.exit(1)
    print_cpu_seconds()
