"""Run our own decks on the corner's models and cells, as a command bench does."""

import math
import os
import re
import subprocess
from pathlib import Path

from model import ModelError

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"error|singular|timestep too small|no convergence|cannot", re.IGNORECASE)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set: run the model through signoff")
    return value


def deck(title, body):
    """A deck on the corner's header and cells, with the top cells from ip/."""
    root = Path(__file__).resolve().parent.parent
    lines = [
        title,
        f".include {environment('SIGNOFF_HEADER')}",
        f".include {environment('SIGNOFF_NETLIST')}",
        f".include {root / 'ip' / 'akb_core.spice'}",
        f".include {root / 'ip' / 'akb_analog.spice'}",
        body.strip(),
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ngspice parameters that the corner's header defines; every other {name} in a
# deck file is ours to fill
PLACEHOLDER = re.compile(r"\{([A-Za-z_]\w*)\}")
CORNER_PARAMETERS = {"vdd", "vref"}
DECKS = Path(__file__).resolve().parent / "decks"


def fill(text, values):
    """A deck's text with each {name} of values put in; every name must be
    there, and no other placeholder may be left over."""
    for name, value in values.items():
        placeholder = "{" + name + "}"
        if placeholder not in text:
            raise ModelError(f"deck has no placeholder {placeholder}")
        text = text.replace(placeholder, str(value))
    left = sorted(set(PLACEHOLDER.findall(text)) - CORNER_PARAMETERS)
    if left:
        raise ModelError(f"deck placeholders not filled: {', '.join(left)}")
    return text


def deck_file(name, **values):
    """One of the model's decks, on the corner's header and cells."""
    path = DECKS / f"{name}.sp"
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"cannot read deck {path}: {error}") from None
    root = Path(__file__).resolve().parent.parent
    places = {"header": environment("SIGNOFF_HEADER"), "netlist": environment("SIGNOFF_NETLIST"),
              "core": root / "ip" / "akb_core.spice", "analog": root / "ip" / "akb_analog.spice"}
    values = {**{key: value for key, value in places.items() if "{" + key + "}" in text}, **values}
    return fill(text, values)


def run(text, folder, name, minutes=10):
    """Run a deck in batch mode on one thread and return its log.

    ngspice goes on after many errors, so the log is searched as well as
    the exit status.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(text)
    environment_here = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment_here,
                                capture_output=True, text=True, timeout=minutes * 60)
    except FileNotFoundError:
        raise ModelError("ngspice is not on PATH")
    except subprocess.TimeoutExpired:
        raise ModelError(f"{name}: ngspice ran past {minutes} minutes")
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise ModelError(f"{name}: ngspice exited with {result.returncode} (see {log})")
    for line in output.splitlines():
        if FAILURE.search(line) and not line.lstrip().startswith("*"):
            raise ModelError(f"{name}: {line.strip()} (see {log})")
    return output


def values(output, names):
    """The `name = number` lines of a log; every name asked for must be there once."""
    found = {}
    for line in output.splitlines():
        match = VALUE.match(line)
        if not match or match.group(1).lower() not in names:
            continue
        key = match.group(1).lower()
        if key in found:
            raise ModelError(f"{key} printed twice")
        try:
            number = float(match.group(2))
        except ValueError:
            raise ModelError(f"{key} = {match.group(2)} is not a number")
        if not math.isfinite(number):
            raise ModelError(f"{key} = {match.group(2)} is not finite")
        found[key] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"no value printed for {', '.join(missing)}")
    return found
