# ------------------------------------------------------------------------------
# devices    SG13_dev PCell requests, KLayout run and gdstk import
# ------------------------------------------------------------------------------

import hashlib
import json
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from .. import pdk

SCRIPT = Path(__file__).with_name("pcells.py")

# size parameters that each device takes, in metres once parsed
SIZE_PARAMS = {
    "cmim":  ("w", "l"),
    "ptap1": ("w", "l"),
    "ntap1": ("w", "l"),
    "nmos":  ("w", "l"),
    "pmos":  ("w", "l"),
}
COUNT_PARAMS = {"nmos": ("ng",), "pmos": ("ng",)}

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^\s*([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*([fpnum]?)\s*$")


class DeviceError(ValueError):
    pass


def parse_length(text):
    """A PCell length such as '14.09u', in um."""
    match = NUMBER.match(str(text))
    if not match:
        raise DeviceError(f"length {text!r} is not a number with an optional f, p, n, u or m suffix")
    return float(match.group(1)) * SUFFIX[match.group(2)] * 1e6


def microns(value):
    """A length in um, written as the PCells expect it."""
    return f"{pdk.snap(value):g}u"


@dataclass(frozen=True)
class DeviceRequest:
    device: str
    params: dict = field(default_factory=dict)
    kit: str = pdk.KIT

    def check(self):
        if self.kit != pdk.KIT:
            raise DeviceError(f"kit {self.kit!r} is not supported; devices come from {pdk.KIT}")
        if self.device not in SIZE_PARAMS:
            raise DeviceError(f"unknown device {self.device!r}; known: {', '.join(sorted(SIZE_PARAMS))}")
        for name in SIZE_PARAMS[self.device]:
            if name not in self.params:
                raise DeviceError(f"{self.device}: parameter {name} is missing")
            value = parse_length(self.params[name])
            if value <= 0:
                raise DeviceError(f"{self.device}: {name} = {self.params[name]} must be above zero")
            if not pdk.on_grid(value):
                raise DeviceError(f"{self.device}: {name} = {self.params[name]} is off the {pdk.GRID} um grid")
        for name in COUNT_PARAMS.get(self.device, ()):
            text = str(self.params.get(name, "1"))
            if not text.isdigit() or int(text) < 1:
                raise DeviceError(f"{self.device}: {name} = {text} must be a whole number of at least one")
        unknown = set(self.params) - set(SIZE_PARAMS[self.device]) - set(COUNT_PARAMS.get(self.device, ()))
        if unknown:
            raise DeviceError(f"{self.device}: unknown parameters {', '.join(sorted(unknown))}")
        return self

    @property
    def cell_name(self):
        words = [self.device] + [f"{key}{self.params[key]}" for key in sorted(self.params)]
        name = "_".join(words).replace(".", "p")
        return re.sub(r"[^A-Za-z0-9_]", "_", name)


def build(requests, folder, kit=pdk.KIT):
    """Write each requested device to FOLDER/CELL.gds with KLayout; return the paths in order."""
    requests = [request.check() for request in requests]
    if kit != pdk.KIT:
        raise DeviceError(f"kit {kit!r} is not supported; devices come from {pdk.KIT}")
    klayout_path = pdk.klayout_path(kit)
    if shutil.which("klayout") is None:
        raise DeviceError("klayout is not on PATH")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths, todo = [], []
    for request in requests:
        path = folder / f"{request.cell_name}.gds"
        paths.append(path)
        stamp = path.with_suffix(".request")
        wanted = json.dumps({"device": request.device, "params": request.params}, sort_keys=True)
        if not (path.exists() and stamp.exists() and stamp.read_text() == wanted):
            todo.append((request, path, stamp, wanted))

    if todo:
        digest = hashlib.sha1("".join(item[3] for item in todo).encode()).hexdigest()[:12]
        request_file = folder / f"request_{digest}.json"
        request_file.write_text(json.dumps({"devices": [
            {"device": request.device, "params": dict(request.params), "cell": request.cell_name, "gds": str(path)}
            for request, path, _, _ in todo]}, indent=1))
        # The kit's PCell library writes its preprocessed modules under a fixed
        # name in the temporary folder, so two runs at once can delete each
        # other's. Each run gets a folder of its own.
        scratch = folder / f"tmp_{digest}_{os.getpid()}"
        scratch.mkdir(exist_ok=True)
        env = dict(os.environ, KLAYOUT_PATH=str(klayout_path), TMPDIR=str(scratch))
        try:
            run = subprocess.run(["klayout", "-zz", "-r", str(SCRIPT), "-rd", f"request={request_file}"],
                                 env=env, capture_output=True, text=True, timeout=600)
        finally:
            shutil.rmtree(scratch, ignore_errors=True)
        if run.returncode != 0:
            raise DeviceError(f"klayout failed ({run.returncode}):\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}")
        for request, path, stamp, wanted in todo:
            if not path.exists():
                raise DeviceError(f"klayout wrote no {path}:\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}")
            stamp.write_text(wanted)
    return paths


def load(path):
    """The device cell of a built GDS, as a gdstk cell."""
    library = gdstk.read_gds(str(path))
    tops = library.top_level()
    if len(tops) != 1:
        raise DeviceError(f"{path} holds {len(tops)} top cells, not one")
    return tops[0]
