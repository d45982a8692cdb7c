"""ngspice runs: decks, run folders, a worker pool and the data each run writes."""

import math
import os
import shutil
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
DATA = "data.txt"


class SimError(Exception):
    pass


# ngspice processes started in this Python process, for the run counts of make bench
started = {"count": 0}
_counting = threading.Lock()


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimError("PDK_ROOT is not set")
    return Path(root)


def models_dir():
    folder = pdk_root() / KIT / "libs.tech" / "ngspice" / "models"
    if not folder.is_dir():
        raise SimError(f"model folder {folder} not found; check PDK_ROOT")
    return folder


def spiceinit():
    # ngspice starts several threads a run by default, which slows a pool of runs
    osdi = pdk_root() / KIT / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for name in OSDI:
        if not (osdi / name).is_file():
            raise SimError(f"{osdi / name} not found")
        lines.append(f"osdi {osdi / name}")
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


TYPICAL = Corner("typ", "tt", 1.2, 25)
SLOW = Corner("slow", "ss", 1.08, 125, "wcs", "wcs")
CORNERS = {corner.name: corner for corner in (TYPICAL, SLOW)}


def header(corner):
    """Model and temperature lines of a corner, as signoff writes them for its own runs."""
    folder = models_dir()
    return "\n".join([
        f"* {corner.name}",
        f".lib {folder / 'cornerMOSlv.lib'} mos_{corner.process}",
        f".lib {folder / 'cornerRES.lib'} res_{corner.res}",
        f".lib {folder / 'cornerCAP.lib'} cap_{corner.cap}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
    ]) + "\n"


def control(columns, commands=("run",)):
    """The closing lines of a deck: run the analysis, then write the named vectors to DATA."""
    return [".control", "set wr_singlescale", "set wr_vecnames", *commands,
            f"wrdata {DATA} " + " ".join(columns), ".endc", ".end"]


def corner_from_env(environ=None):
    """The corner of a signoff command bench, from its SIGNOFF_* variables."""
    environ = os.environ if environ is None else environ
    try:
        return Corner(environ["SIGNOFF_CORNER"], environ["SIGNOFF_PROCESS"], float(environ["SIGNOFF_VDD"]),
                      float(environ["SIGNOFF_TEMP"]), environ.get("SIGNOFF_RES", "typ"),
                      environ.get("SIGNOFF_CAP", "typ"))
    except KeyError as missing:
        raise SimError(f"{missing.args[0]} is not set; run this bench from signoff") from None
    except ValueError as error:
        raise SimError(f"unreadable corner variable: {error}") from None


@dataclass
class Run:
    folder: Path
    deck: str
    columns: list          # names of the vectors that the deck writes to DATA, after time

    def execute(self):
        if shutil.which("ngspice") is None:
            raise SimError("ngspice is not on PATH")
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(spiceinit())
        (self.folder / "deck.sp").write_text(self.deck)
        data = self.folder / DATA
        if data.exists():
            data.unlink()
        with _counting:
            started["count"] += 1
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=self.folder, capture_output=True, text=True,
                                env={**os.environ, "HOME": str(self.folder)})
        (self.folder / "run.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise SimError(f"ngspice failed in {self.folder} (exit {result.returncode}); see run.log")
        return read_data(data, self.columns)


def read_data(path, columns):
    """Columns of a wrdata file with one scale: time, then each vector."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SimError(f"no simulation data at {path}: {error.strerror or error}") from None
    if not lines:
        raise SimError(f"{path} is empty")
    names = lines[0].split()
    if len(names) != len(columns) + 1:
        raise SimError(f"{path}: header has {len(names)} columns, expected time and {len(columns)} vectors")
    # the scale is named after the analysis (time, v-sweep), so only the vectors are compared
    for written, asked in zip(names[1:], columns):
        if written.lower() != asked.lower():
            raise SimError(f"{path}: column {written} where {asked} was asked for")
    table = {name: [] for name in ["time"] + list(columns)}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise SimError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SimError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise SimError(f"{path}:{number}: not a finite number in {line.strip()!r}")
        for name, value in zip(table, values):
            table[name].append(value)
    if len(table["time"]) < 2:
        raise SimError(f"{path} holds fewer than two time points")
    if any(later <= earlier for earlier, later in zip(table["time"], table["time"][1:])):
        raise SimError(f"{path}: time does not increase")
    return table


def workers():
    count = os.environ.get("UBDIFF_JOBS")
    if count:
        return max(1, int(count))
    return len(os.sched_getaffinity(0))


def run_all(runs, jobs=None):
    """Every run in the pool; the first failure is raised after the rest finish."""
    with ThreadPoolExecutor(max_workers=jobs or workers()) as pool:
        futures = [pool.submit(run.execute) for run in runs]
        results, errors = [], []
        for future in futures:
            try:
                results.append(future.result())
            except SimError as error:
                results.append(None)
                errors.append(error)
    if errors:
        raise SimError(f"{len(errors)} of {len(runs)} runs failed; first: {errors[0]}")
    return results
