# ----------------------------------------------------------------
# command.py  what the project's sign-off commands share
# ----------------------------------------------------------------
import os

from saddle_watch.spice_die import SpiceError


def environment(names):
    """The named SIGNOFF_ variables, or SpiceError naming those that are missing."""
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SpiceError(f"environment lacks {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def print_figures(figures):
    """One 'name = value' line a figure, as signoff reads them."""
    for name, value in figures:
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
