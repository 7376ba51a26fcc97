"""ngspice runs for the characteriser: corners, decks, run folders and waveforms."""

import os
import shutil
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "lumora.limits.toml"


class SpiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    params: dict = field(default_factory=dict)

    @property
    def vddl(self):
        return self.params["vddl"]

    def supply(self, net):
        """Volts of a supply net of our cells at this corner."""
        volts = {"VDD": self.vdd, "TVDD": self.vdd, "VSS": 0.0}
        if "vddl" in self.params:
            volts["VDDL"] = self.params["vddl"]
        if net not in volts:
            raise SpiceError(f"no voltage for supply {net} at corner {self.name}")
        return volts[net]


def corners(path=LIMITS):
    """The specification's corners, by name."""
    with open(path, "rb") as file:
        table = tomllib.load(file)
    found = {}
    for entry in table.get("corner", []):
        try:
            found[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                          float(entry["temp"]), dict(entry.get("params", {})))
        except KeyError as missing:
            raise SpiceError(f"{path}: a corner lacks {missing}") from None
    if not found:
        raise SpiceError(f"{path}: no [[corner]]")
    return found


def pdk_root():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    if not (root / "ihp-sg13g2").is_dir():
        raise SpiceError(f"no ihp-sg13g2 kit under {root}")
    return root


def model_lines(corner):
    models = pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    library = models / "cornerMOSlv.lib"
    if not library.is_file():
        raise SpiceError(f"missing {library}")
    return [f".lib {library} mos_{corner.process}", f".temp {corner.temp:g}"]


def subcircuit_ports(netlist, name):
    """Port order of a .subckt in a SPICE file."""
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise SpiceError(f"{netlist} has no .subckt {name}")


@dataclass
class Run:
    """One ngspice process in its own folder: a deck and the waveform files it writes."""
    folder: Path
    deck: str
    outputs: list


def run(job):
    folder = Path(job.folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    spiceinit = pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "deck.sp").write_text(job.deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(pdk_root()), OMP_NUM_THREADS="1")
    with open(folder / "ngspice.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=environment).returncode
    text = (folder / "ngspice.log").read_text(errors="replace")
    trouble = [line for line in text.splitlines()
               if line.lower().startswith(("error", "fatal")) or "simulation interrupted" in line.lower()
               or "timestep too small" in line.lower()]
    if status != 0 or trouble:
        raise SpiceError(f"ngspice failed in {folder} (exit {status}): {'; '.join(trouble[:3]) or 'see ngspice.log'}")
    waves = []
    for name in job.outputs:
        path = folder / name
        if not path.is_file():
            raise SpiceError(f"ngspice wrote no {name} in {folder}")
        waves.append(read_wave(path))
    return waves


def run_all(jobs, workers=None):
    """Every job on its own worker thread, each a single-threaded ngspice."""
    workers = workers or os.cpu_count() or 1
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(run, jobs))


def read_wave(path):
    """A wrdata file written with wr_vecnames and wr_singlescale: name -> array."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 3:
        raise SpiceError(f"{path}: too few lines for a waveform")
    names = lines[0].split()
    try:
        data = numpy.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise SpiceError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise SpiceError(f"{path}: {len(names)} names but rows of another width")
    return {name.lower(): data[:, column] for column, name in enumerate(names)}


def crossing(time, values, level, rising, after=0.0):
    """First time after `after` at which values pass level in the given sense, linearly interpolated."""
    above = values >= level
    for index in range(1, len(time)):
        if time[index] <= after:
            continue
        if rising and above[index] and not above[index - 1] or not rising and not above[index] and above[index - 1]:
            step = values[index] - values[index - 1]
            share = (level - values[index - 1]) / step
            return float(time[index - 1] + share * (time[index] - time[index - 1]))
    return None


def integral(time, values, start, stop):
    """Trapezoid integral of values from start to stop."""
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise SpiceError(f"no samples between {start} and {stop}")
    return float(numpy.trapezoid(values[inside], time[inside]))
