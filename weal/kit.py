"""Kit data files and the corners of the locked specification."""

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
