"""Kit data files, the corners of the locked specification and corners described by signoff."""

import math
import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

from weal import ROOT
from weal.errors import WealError

KITS = Path(__file__).resolve().parent / "kits"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str
    vddh: float

    def label(self):
        """The description alone, as a folder name and table key."""
        return f"{self.process}_{self.temp:g}C_vdd{self.vdd:g}_vddh{self.vddh:g}_res-{self.res}_cap-{self.cap}"

    def describe(self):
        text = f"{self.process}, {self.temp:g} C, VDDL {self.vdd:g} V, VDDH {self.vddh:g} V"
        return text + (f", res {self.res}, cap {self.cap}" if self.res != "typ" else "")

    def same_as(self, other):
        """True if both describe the same conditions, whatever their names."""
        return ((self.process, self.res, self.cap) == (other.process, other.res, other.cap)
                and all(math.isclose(mine, theirs, rel_tol=0, abs_tol=1e-9)
                        for mine, theirs in ((self.vdd, other.vdd), (self.temp, other.temp), (self.vddh, other.vddh))))


def names():
    return sorted(path.stem for path in KITS.glob("*.toml"))


def load(name):
    path = KITS / f"{name}.toml"
    if not path.is_file():
        raise WealError(f"unknown kit {name!r} (known: {', '.join(names())})")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise WealError(f"{path}: not a readable kit file ({error})") from None
    data["path"] = path
    return data


def corners(kit):
    path = ROOT / kit["limits"]
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise WealError(f"{path}: the locked limits file is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise WealError(f"{path}: not readable ({error})") from None
    found = []
    for entry in table.get("corner", []):
        try:
            found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                entry.get("res", "typ"), entry.get("cap", "typ"), float(entry["params"]["vddh"])))
        except (KeyError, TypeError, ValueError) as error:
            raise WealError(f"{path}: corner {entry.get('name', '?')} lacks {error}") from None
    if not found:
        raise WealError(f"{path}: no [[corner]] entries")
    return found


def corner(kit, name):
    for entry in corners(kit):
        if entry.name == name:
            return entry
    raise WealError(f"kit {kit['name']} has no corner {name!r}")


PASSIVES = ("low", "high")


def described(kit, name, process, vdd, temp, vddh, res="typ", cap="typ"):
    """A corner given by its conditions, checked against what the kit's models offer."""
    sections = kit["models"]["sections"]
    if process not in sections:
        raise WealError(f"kit {kit['name']} has no process {process!r} (known: {', '.join(sorted(sections))})")
    # the library swaps res and cap together, as signoff does
    if (res, cap) != ("typ", "typ") and (res not in PASSIVES or cap not in PASSIVES):
        raise WealError(f"res {res!r} and cap {cap!r}: both must be typ, or each low or high")
    numbers = {}
    for key, value in (("vdd", vdd), ("temp", temp), ("vddh", vddh)):
        try:
            numbers[key] = float(value)
        except (TypeError, ValueError):
            raise WealError(f"{key} {value!r} is not a number") from None
        if not math.isfinite(numbers[key]):
            raise WealError(f"{key} {value!r} is not a number")
    if not numbers["vdd"] > 0 or not numbers["vddh"] > 0:
        raise WealError(f"VDDL {numbers['vdd']:g} V and VDDH {numbers['vddh']:g} V must both be positive")
    return Corner(name, process, numbers["vdd"], numbers["temp"], res, cap, numbers["vddh"])


# what signoff sets for a bench's post script; vddh is the corner's own parameter
ENVIRONMENT = {"name": "SIGNOFF_CORNER", "process": "SIGNOFF_PROCESS", "vdd": "SIGNOFF_VDD", "temp": "SIGNOFF_TEMP",
               "vddh": "SIGNOFF_VDDH", "res": "SIGNOFF_RES", "cap": "SIGNOFF_CAP"}


def from_environment(kit, environ=None):
    """The corner that signoff describes to a post script. Under a row's at = {...} the name stays the
    corner's while vdd and vddh change, so only the description counts."""
    environ = os.environ if environ is None else environ
    values = {}
    for key, variable in ENVIRONMENT.items():
        value = environ.get(variable, "").strip()
        if not value:
            raise WealError(f"{variable} is not set")
        values[key] = value
    return described(kit, **values)


def locked(kit, corner):
    """The locked corner with the same conditions, or None."""
    return next((entry for entry in corners(kit) if entry.same_as(corner)), None)


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root).is_dir():
        raise WealError("PDK_ROOT is not set to a folder")
    return Path(root)


def rating(kit, model):
    for entry in kit["rating"]:
        if model in entry["devices"]:
            return entry
    raise WealError(f"kit {kit['name']} gives no rating for {model}")
