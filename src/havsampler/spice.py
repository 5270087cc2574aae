# ------------------------------------------------------------------------------
# spice.py    ngspice runs in their own folders, printed values
# ------------------------------------------------------------------------------

import math
import os
import re
import shutil
import string
import subprocess
import time
from pathlib import Path

from . import pdk

NUMBER = r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?"
VALUE = re.compile(r"^((?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([a-zA-Z]?)$")
SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text, error=RuntimeError, suffixes="afpnum", what="value"):
    """A SPICE value that is not negative: a plain number or one with a scale letter out of SUFFIXES."""
    match = VALUE.match(str(text).strip())
    if not match or match.group(2).lower() not in ("", *suffixes):
        raise error(f"cannot read the {what} {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def lines(text, error=RuntimeError, where="netlist"):
    """(line number, line) of a SPICE text with continuation lines joined to the line they continue."""
    joined = []
    for number, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+"):
            if not joined:
                raise error(f"{where}:{number}: a continuation line opens the file")
            joined[-1][1] += " " + raw[1:]
        else:
            joined.append([number, raw])
    return [tuple(entry) for entry in joined]


def parse(text, names, error=RuntimeError, trailing=False):
    """Values printed by ngspice as 'name = value', each exactly once and finite.

    With TRAILING, text after the value on the same line is allowed (as .meas prints it).
    """
    rest = r"(?:\s.*)?$" if trailing else r"\s*$"
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+){rest}", text, re.MULTILINE)
        if not found:
            raise error(f"ngspice printed no {name}")
        if len(found) > 1:
            raise error(f"ngspice printed {name} {len(found)} times")
        if not re.fullmatch(NUMBER, found[0]):
            raise error(f"ngspice printed {name} = {found[0]!r}, which is not a number")
        value = float(found[0])
        if not math.isfinite(value):
            raise error(f"ngspice printed {name} = {found[0]}, which is not finite")
        values[name] = value
    return values


def subckt(path, name, error=RuntimeError):
    """Ports and element lines (as word lists) of subcircuit NAME in a flat SPICE file."""
    path = Path(path)
    if not path.is_file():
        raise error(f"netlist {path} is missing")
    lines, ports, inside = [], None, False
    for raw in path.read_text().splitlines():
        words = raw.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            ports, inside = words[2:], True
            continue
        if inside and words[0].lower() == ".ends":
            return ports, lines
        if inside:
            lines.append(words)
    raise error(f"{path}: subcircuit {name} not found or not closed")


def render(path, error=RuntimeError, **fields):
    """A deck template with its $fields filled in; every field must be given."""
    path = Path(path)
    if not path.is_file():
        raise error(f"bench {path} is missing")
    try:
        return string.Template(path.read_text()).substitute(fields)
    except (KeyError, ValueError) as problem:
        raise error(f"bench {path.name} has a field the runner does not fill: {problem}") from None


def run(deck, folder, kit=pdk.KIT, files=(), error=RuntimeError, clean=False, log="ngspice.out"):
    """Run DECK as FOLDER/deck.cir on one thread, with the kit's .spiceinit and FILES beside it.

    Returns (output, exit code, seconds); judging the output is the caller's.
    """
    if shutil.which("ngspice") is None:
        raise error("ngspice is not on PATH")
    spiceinit = pdk.kit_root(kit) / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise error(f"{spiceinit}: the kit's .spiceinit is missing")

    # an emptied folder, so that data left by an earlier run is never read as this run's
    folder = Path(folder)
    if clean and folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(spiceinit, folder / ".spiceinit")
    for path in files:
        shutil.copy(path, folder / Path(path).name)
    (folder / "deck.cir").write_text(deck)

    environment = dict(os.environ, PDK=kit, OMP_NUM_THREADS="1")
    started = time.monotonic()
    result = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, capture_output=True, text=True,
                            env=environment)
    seconds = time.monotonic() - started
    output = result.stdout + result.stderr
    (folder / log).write_text(output)
    return output, result.returncode, seconds
