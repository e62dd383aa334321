"""Batch ngspice runs: one folder and one thread per run."""

import re
import shutil
import subprocess
from pathlib import Path

from weal import kit as kits
from weal.errors import WealError

_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|unable to open|"
                    r"could not find a valid modelname|no such command", re.I | re.M)


def model_lines(kit, corner):
    """The kit's model section for a corner, with its passive corner swapped in."""
    library = Path(kit["models"]["library"].replace("$PDK_ROOT", str(kits.pdk_root())))
    if not library.is_file():
        raise WealError(f"model library {library} is missing")
    if corner.process not in kit["models"]["sections"]:
        raise WealError(f"kit {kit['name']} has no process {corner.process!r}")
    section = kit["models"]["sections"][corner.process]
    text = library.read_text()
    match = re.search(rf"^\.lib {section}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not match:
        raise WealError(f"{library} has no section {section}")
    lines = []
    for line in match[1].splitlines():
        if line.startswith(".include "):
            name = line.split()[1].strip("\"'")
            if corner.cap != "typ":
                name = name.replace("parameters_cap_nom", f"parameters_cap_{corner.cap}")
                name = name.replace("parameters_res_nom", f"parameters_res_{corner.res}")
                name = name.replace("res_typical__cap_typical", f"res_{corner.res}__cap_{corner.cap}")
            lines.append(f".include {library.parent / name}")
        elif line.startswith(".param"):
            lines.append(line)
    return lines


def header(kit, corner):
    lines = model_lines(kit, corner)
    lines += [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g} vddh={corner.vddh:g}"]
    return "\n".join(lines) + "\n"


def run(kit, deck, folder):
    """Run a deck in its own folder; returns the log. Any error in the log fails the run."""
    if shutil.which("ngspice") is None:
        raise WealError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", *kit["models"]["init"]]) + "\n")
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0 or _ERROR.search(log):
        first = next((line for line in log.splitlines() if _ERROR.search(line)), f"exit {result.returncode}")
        raise WealError(f"ngspice failed in {folder}: {first.strip()}")
    return log
