"""The VCSEL load model, read from the benches' own deck so both use one set of values."""

import math
import re

from weal import ROOT
from weal.errors import WealError

DECK = ROOT / "benches" / "vcsel.spice"
BOLTZMANN_Q = 8.617333262e-5  # k/q in V/K


def _value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text.strip().lower())
    if not match:
        raise WealError(f"{DECK}: can't read the value {text!r}")
    return float(match[1]) * scale.get(match[2], 1.0)


def load(path=DECK):
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise WealError(f"{path}: the VCSEL model is missing") from None
    model = {}
    for name in ("cpad", "lbond", "rs", "cj"):
        match = re.search(rf"^{name}\s+\S+\s+\S+\s+(\S+)", text, re.M | re.I)
        if not match:
            raise WealError(f"{path}: no element {name}")
        model[name] = _value(match[1])
    match = re.search(r"^\.model\s+dvcsel\s+d\s*\((.*)\)", text, re.M | re.I)
    if not match:
        raise WealError(f"{path}: no .model dvcsel")
    for key, value in re.findall(r"(\w+)\s*=\s*([^\s)]+)", match[1]):
        model[key.lower()] = _value(value)
    for key in ("is", "n", "eg", "xti", "tnom"):
        if key not in model:
            raise WealError(f"{path}: .model dvcsel lacks {key}")
    return model


def saturation_current(model, temp_c):
    nominal = model["tnom"] + 273.15
    kelvin = temp_c + 273.15
    thermal = BOLTZMANN_Q * kelvin
    ratio = kelvin / nominal
    return model["is"] * ratio ** (model["xti"] / model["n"]) * math.exp((ratio - 1) * model["eg"] / (model["n"] * thermal))


def anode_voltage(model, current, temp_c):
    """Anode voltage at a DC current (A): junction plus series resistance."""
    thermal = BOLTZMANN_Q * (temp_c + 273.15)
    junction = model["n"] * thermal * math.log(current / saturation_current(model, temp_c) + 1)
    return junction + model["rs"] * current
