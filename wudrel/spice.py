# ============================================================================
# spice.py  ngspice sessions, kit models and the log reader
# ============================================================================
"""One ngspice session, as the characteriser and the critical-charge bench run it.

A session writes its deck into its own folder, runs ngspice on one thread
and keeps the log beside the deck. Its CPU time is that of the ngspice
process alone, so sessions that run side by side are each counted once.
"""

import math
import os
import re
import shutil
import subprocess
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from wudrel import liberty
from wudrel.rules import ROOT, shown

CONFIG = ROOT / "signoff" / "wudrel.toml"
MODELS = Path("libs.tech", "ngspice", "models", "cornerMOShv.lib")
OSDI = Path("libs.tech", "ngspice", "osdi")
END = ["quit", ".endc", ".end"]


class SpiceError(Exception):
    pass


# ----------------------------------------------------------------------------
# Configuration and kit
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Setup:
    path: Path
    kit: str
    corners: dict


def read_config(path=CONFIG):
    """The kit and the corners of signoff's configuration, with its included files.

    Included paths are relative to the project's root, as signoff reads them.
    A corner may be split over files: its name joins the parts.
    """
    path = Path(path)
    kits, parts, seen = [], {}, []

    def load(file):
        if file in seen:
            raise SpiceError(f"{file}: included twice")
        seen.append(file)
        try:
            data = tomllib.loads(file.read_text())
        except OSError as err:
            raise SpiceError(f"{file}: cannot read the configuration ({err.strerror})") from err
        except tomllib.TOMLDecodeError as err:
            raise SpiceError(f"{file}: garbled configuration: {err}") from err
        included = data.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            load(ROOT / name)
        if "kit" in data:
            kits.append(data["kit"])
        for entry in data.get("corner", []):
            if not isinstance(entry, dict) or "name" not in entry:
                raise SpiceError(f"{file}: a [[corner]] has no name")
            parts.setdefault(entry["name"], {}).update(entry)

    load(path)
    if len(kits) != 1 or not isinstance(kits[0], str):
        raise SpiceError(f"{path}: the configuration names {len(kits)} kits, not one")
    corners = {}
    for name, entry in parts.items():
        missing = [key for key in ("process", "vdd", "temp") if key not in entry]
        if missing:
            raise SpiceError(f"{path}: corner {name} has no {' or '.join(missing)}")
        try:
            corners[name] = liberty.Corner(name, str(entry["process"]), float(entry["vdd"]), float(entry["temp"]))
        except (TypeError, ValueError):
            raise SpiceError(f"{path}: corner {name} has a vdd or temp that is not a number") from None
    if not corners:
        raise SpiceError(f"{path}: the configuration defines no corner")
    return Setup(path, kits[0], corners)


def corner_of(setup, name):
    try:
        return setup.corners[name]
    except KeyError:
        raise SpiceError(f"corner '{name}' is not defined in {shown(setup.path)} "
                         f"(corners: {', '.join(sorted(setup.corners))})") from None


@dataclass(frozen=True)
class Kit:
    name: str
    models: Path
    osdi: tuple


def find_kit(name):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set, so the kit's device models cannot be found")
    folder = Path(root) / name
    if not folder.is_dir():
        raise SpiceError(f"kit '{name}' is not on this machine: there is no {folder}")
    models = folder / MODELS
    if not models.is_file():
        raise SpiceError(f"kit '{name}' has no thick-oxide corner models: there is no {models}")
    osdi = tuple(sorted((folder / OSDI).glob("*.osdi")))
    if not osdi:
        raise SpiceError(f"kit '{name}' has no compiled device models in {folder / OSDI}")
    return Kit(name, models, osdi)


def section(kit, corner):
    """The models' section for the corner's process, which must exist in the kit."""
    name = f"mos_{corner.process}"
    if not re.search(rf"(?im)^\.lib\s+{re.escape(name)}\s*$", kit.models.read_text(errors="replace")):
        raise SpiceError(f"corner {corner.name}: {kit.models} has no section {name}")
    return name


def spiceinit(kit):
    """Lines of the ngspice start-up file: one thread and the kit's compiled models."""
    return ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"] + [f"osdi '{path}'" for path in kit.osdi]


def kit_setup(kit):
    """(start-up lines, environment) of a session on the kit's models."""
    return spiceinit(kit), {"PDK": kit.name}


# ----------------------------------------------------------------------------
# Deck text
# ----------------------------------------------------------------------------
def node_name(port):
    return port.lower()


def number(value):
    return f"{value:.6g}"


# ----------------------------------------------------------------------------
# Log reader
# ----------------------------------------------------------------------------
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
FAILED = re.compile(r"^\s*(?:error:\s*measure\s+(\w+)|\.?meas(?:ure)?\s+\w+\s+(\w+)\b.*\bfailed!)", re.I)
ERROR = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                   r"no such command|unable to open|too (few|many) parameters|undefined parameter", re.I)


def parse_output(text, names, where="ngspice"):
    """{name: value} of the wanted measurements in an ngspice log.

    A measurement that is missing, failed, printed twice or not a finite
    number is an error, and so is any error line of ngspice.
    """
    failed, found, errors = set(), {}, []
    for line in text.splitlines():
        failure = FAILED.match(line)
        if failure:
            failed.add((failure[1] or failure[2]).lower())
            continue
        if ERROR.search(line):
            errors.append(line.strip())
            continue
        match = VALUE.match(line)
        if match and match[1].lower() in names:
            found.setdefault(match[1].lower(), []).append(match[2])
    if errors:
        raise SpiceError(f"{where}: {errors[0]}")
    values = {}
    for name in names:
        if name in failed:
            raise SpiceError(f"{where}: measurement {name} failed")
        texts = found.get(name)
        if not texts:
            raise SpiceError(f"{where}: no measurement {name}")
        if len(texts) > 1:
            raise SpiceError(f"{where}: measurement {name} was printed {len(texts)} times")
        try:
            value = float(texts[0])
        except ValueError:
            raise SpiceError(f"{where}: measurement {name} is {texts[0]!r}, not a number") from None
        if not math.isfinite(value):
            raise SpiceError(f"{where}: measurement {name} is {texts[0]}")
        values[name] = value
    return values


def transient_count(text):
    """Transients in a log; an operating point or a one-point AC analysis has a single row."""
    return sum(int(rows) > 1 for rows in re.findall(r"No\. of Data Rows\s*:\s*(\d+)", text))


# ----------------------------------------------------------------------------
# Session
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Run:
    text: str
    log: Path
    cpu: float          # user and system seconds of the ngspice process
    wall: float
    transients: int


class Session:
    """A folder in which ngspice runs decks, one at a time, on one thread.

    init gives the lines of a start-up file to write into the folder, which
    ngspice then reads in place of the user's own.
    """

    def __init__(self, folder, init=None, environment=None):
        self.folder = Path(folder)
        self.init = list(init) if init is not None else None
        self.environment = dict(environment or {})
        if self.init is not None:
            self.environment["SPICE_USERINIT_DIR"] = str(self.folder)

    @classmethod
    def for_kit(cls, folder, kit):
        return cls(folder, *kit_setup(kit))

    def run(self, stem, lines, circuits=None):
        """Write the deck STEM.sp (the lines, then the end of the control script) and
        the circuits that it sources, run ngspice once and read STEM.log."""
        self.folder.mkdir(parents=True, exist_ok=True)
        if self.init is not None:
            (self.folder / ".spiceinit").write_text("\n".join(self.init) + "\n")
        for name, circuit in (circuits or {}).items():
            (self.folder / name).write_text("\n".join(circuit) + "\n")
        deck = self.folder / f"{stem}.sp"
        log = self.folder / f"{stem}.log"
        deck.write_text("\n".join(list(lines) + END) + "\n")
        program = shutil.which("ngspice")
        if program is None:
            raise SpiceError("cannot run ngspice: it is not installed")
        environment = dict(os.environ, OMP_NUM_THREADS="1", **self.environment)

        # Line-buffered, so that echoes and measurements stay in the order of the script
        started = time.monotonic()
        with open(log, "w") as output:
            try:
                process = subprocess.Popen(["stdbuf", "-oL", program, "-b", deck.name], cwd=self.folder,
                                           env=environment, stdin=subprocess.DEVNULL, stdout=output,
                                           stderr=subprocess.STDOUT)
            except OSError as err:
                raise SpiceError(f"cannot run ngspice ({err.strerror})") from err
            _, status, usage = os.wait4(process.pid, 0)
        process.returncode = code = os.waitstatus_to_exitcode(status)
        wall = time.monotonic() - started
        text = log.read_text(errors="replace")
        if code != 0:
            raise SpiceError(f"{shown(log)}: ngspice ended with code {code}")
        return Run(text, log, usage.ru_utime + usage.ru_stime, wall, transient_count(text))
