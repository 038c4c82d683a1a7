"""Running ngspice on decks that the command benches write."""
import os
import re
import subprocess
from pathlib import Path

from .waveform import MeasureError

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|singular matrix|"
                   r"unable to open|undefined parameter|could not find", re.I | re.M)


def signoff_paths():
    """Header, netlist and run folder that the sign-off gives a command bench."""
    try:
        return tuple(Path(os.environ[name]) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        raise MeasureError(f"{missing} is not set: run this bench through signoff") from None


STEPPED = re.compile(r"^Warning: singular matrix:.*$", re.M)
STEPPING_DONE = re.compile(r"^Note: (source|true gmin|dynamic gmin) stepping completed", re.I | re.M)


def run(deck_text, folder, name, stepping=False):
    """Write the deck, run ngspice in batch mode in folder, and return the log; any error raises.

    With stepping, a singular matrix met inside gmin or source stepping passes where a stepping
    completes after the last such warning: an operating point at a gmin of 1e-18 meets them on
    the way and still converges.
    """
    folder = Path(folder)
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(deck_text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log.write_text(text)
    if stepping:
        warnings = list(STEPPED.finditer(text))
        if warnings and not STEPPING_DONE.search(text, warnings[-1].end()):
            raise MeasureError(f"ngspice met a singular matrix on {deck} and no stepping completed after it; see {log}")
        text = STEPPED.sub("", text)
    found = ERROR.search(text)
    if done.returncode or found:
        raise MeasureError(f"ngspice failed on {deck}: {found[0] if found else f'exit code {done.returncode}'}; see {log}")
    return done.stdout


def values(log):
    """{name: value} of 'name = number' lines."""
    found = {}
    for name, text in re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)", log):
        try:
            found[name.lower()] = float(text)
        except ValueError:
            continue
    return found
