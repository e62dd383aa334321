"""Reading a design point (designs/KIT.toml) with checks on every field used."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from weal.errors import WealError

MOS_PINS = ("d", "g", "s", "b")
CAP_PINS = ("c0", "c1")


@dataclass(frozen=True)
class Device:
    name: str
    role: str
    model: str
    w: float
    l: float
    nf: int
    count: int
    nets: dict

    @property
    def is_cap(self):
        return "cap_mim" in self.model

    def instances(self):
        """Instance names as they stand in the netlist (repeated, never m=)."""
        if self.count == 1:
            return [f"x{self.name}"]
        return [f"x{self.name}{index}" for index in range(1, self.count + 1)]


def _number(table, key, where, integer=False):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise WealError(f"{where}: {key} must be a positive number, not {value!r}")
    if integer and (not isinstance(value, int)):
        raise WealError(f"{where}: {key} must be a whole number, not {value!r}")
    return value


def parse_devices(entries, where):
    if not isinstance(entries, list) or not entries:
        raise WealError(f"{where}: no [[device]] entries")
    devices, names = [], set()
    for position, entry in enumerate(entries, 1):
        if not isinstance(entry, dict):
            raise WealError(f"{where}: device {position} is not a table")
        name = entry.get("name")
        if not isinstance(name, str) or not name.isidentifier() or name in names:
            raise WealError(f"{where}: device {position} needs a new name, not {name!r}")
        names.add(name)
        label = f"{where}: device {name}"
        model = entry.get("model")
        if not isinstance(model, str) or not model.startswith("sky130_fd_pr__") and not model.startswith("sg13_"):
            raise WealError(f"{label}: unknown model {model!r}")
        nets = entry.get("nets")
        pins = CAP_PINS if "cap_mim" in model else MOS_PINS
        if not isinstance(nets, dict) or sorted(nets) != sorted(pins):
            raise WealError(f"{label}: nets must name exactly {', '.join(pins)}")
        if not all(isinstance(net, str) and net.isidentifier() for net in nets.values()):
            raise WealError(f"{label}: a net name is not a plain word")
        nf = 1 if "cap_mim" in model else _number(entry, "nf", label, integer=True)
        devices.append(Device(name, str(entry.get("role", "")), model, float(_number(entry, "w", label)),
                              float(_number(entry, "l", label)), nf, _number(entry, "count", label, integer=True),
                              {pin: nets[pin] for pin in pins}))
    return devices


def load(path):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise WealError(f"{path}: no such design file") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise WealError(f"{path}: not a readable design file ({error})") from None
    if not isinstance(table.get("kit"), str):
        raise WealError(f"{path}: the design names no kit")
    if not isinstance(table.get("slice"), dict):
        raise WealError(f"{path}: the design has no [slice] table")
    table["devices"] = parse_devices(table.get("device"), str(path))
    hfd = table.get("hfd")
    if hfd is not None:
        if not isinstance(hfd, dict):
            raise WealError(f"{path}: [hfd] is not a table")
        hfd["devices"] = parse_devices(hfd.get("unit"), f"{path} [hfd]")
        codes = hfd.get("codes")
        if not isinstance(codes, dict) or sorted(codes) != ["p1", "p2", "s", "sdly"]:
            raise WealError(f"{path}: [hfd] codes must give p1, p2, s and sdly")
        for name, value in codes.items():
            limit = 3 if name == "sdly" else 7
            if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= limit:
                raise WealError(f"{path}: [hfd] code {name} must be a whole number from 0 to {limit}, not {value!r}")
        for kind in ("decode", "delay", "mux", "buffer1", "buffer2"):
            sizes = hfd.get(f"logic_{kind}")
            if not isinstance(sizes, dict):
                raise WealError(f"{path}: [hfd] has no logic_{kind}")
            for key in ("wn", "wp"):
                _number(sizes, key, f"{path} [hfd] logic_{kind}")
    lfd = table.get("lfd")
    if lfd is not None:
        if not isinstance(lfd, dict):
            raise WealError(f"{path}: [lfd] is not a table")
        lfd["devices"] = parse_devices(lfd.get("device"), f"{path} [lfd]")
        for key in ("slices", "bias_code", "bias_ref_units"):
            _number(lfd, key, f"{path} [lfd]", integer=True)
    inbuf = table.get("inbuf")
    if inbuf is not None:
        if not isinstance(inbuf, dict):
            raise WealError(f"{path}: [inbuf] is not a table")
        inbuf["devices"] = parse_devices(inbuf.get("device"), f"{path} [inbuf]")
    return table
