"""Terminal voltages of every rated device of a probed cell, against the kit's ratings."""

from dataclasses import dataclass

import numpy as np

from weal.errors import WealError

GROUND = ("0", "gnd")
PARASITIC = ("c", "r", "l")

# Source and drain are treated alike, so the gate and bulk each get a pair
# with both of them.
MOS_PAIRS = (
    ("V_DS", 0, 2, "vds"),
    ("V_GS", 1, 2, "vgs"),
    ("V_GD", 1, 0, "vgs"),
    ("V_BS", 3, 2, "vbs"),
    ("V_BD", 3, 0, "vbs"),
)
CAP_PAIRS = (("V_CAP", 0, 1, "vcap"),)


@dataclass(frozen=True)
class Rating:
    model: str
    oxide: str
    limits: dict

    @property
    def pairs(self):
        return CAP_PAIRS if "vcap" in self.limits else MOS_PAIRS

    @property
    def terminals(self):
        return 2 if "vcap" in self.limits else 4


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    nodes: tuple


@dataclass(frozen=True)
class Worst:
    device: str
    pair: str
    volts: float
    time: float
    rating: float

    @property
    def pct(self):
        return abs(self.volts) / self.rating * 100

    def describe(self):
        return (f"{self.device} {self.pair} {self.volts:.4g} V at {self.time * 1e9:.4g} ns, "
                f"rated {self.rating:g} V")


def ratings_from_kit(table, where):
    ratings = {}
    for entry in table.get("rating", []):
        oxide = entry.get("oxide")
        if oxide not in ("thin", "thick"):
            raise WealError(f"{where}: a [[rating]] has oxide {oxide!r}, not thin or thick")
        keys = ("vcap",) if "vcap" in entry else ("vds", "vgs", "vbs")
        limits = {}
        for key in keys:
            value = entry.get(key)
            if not isinstance(value, (int, float)) or not value > 0:
                raise WealError(f"{where}: rating of {entry.get('devices')} has no positive {key}")
            limits[key] = float(value)
        for model in entry.get("devices", []):
            ratings[model.lower()] = Rating(model.lower(), oxide, limits)
    if not ratings:
        raise WealError(f"{where} has no [[rating]] tables")
    return ratings


# SPICE text

def logical_lines(path):
    """Lower-cased lines of a SPICE file with continuations joined and comments dropped."""
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise WealError(f"can't read {path}: {error}") from None
    return join_lines(text, path)


def join_lines(text, where):
    """(line number, line) of SPICE text, lower-cased, continuations joined, comments dropped."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";")[0]
        if " $" in line:
            line = line[:line.index(" $")]
        line = line.strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise WealError(f"{where}:{number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def before_parameters(tokens):
    for index, token in enumerate(tokens):
        if "=" in token or token == "params:":
            return tokens[:index]
    return tokens


def rated_device(tokens, ratings, where):
    """(device, model, nodes) of an instance line; device is None where the model has no rating."""
    head = before_parameters(tokens)
    model = head[-1] if len(head) > 1 else ""
    nodes = tuple(head[1:-1])
    if model not in ratings:
        return None, model, nodes
    if len(nodes) != ratings[model].terminals:
        raise WealError(f"{where}: {tokens[0]} ({model}) has {len(nodes)} terminals, "
                        f"expected {ratings[model].terminals}")
    return Device(tokens[0], model, nodes), model, nodes


def read_subckt(path, cell, ratings):
    """Ports and rated devices of one subckt. Parasitic R, L and C lines are left out."""
    cell = cell.lower()
    ports = None
    devices = []
    found = 0
    inside = False
    for number, line in logical_lines(path):
        tokens = line.split()
        if tokens[0] == ".subckt":
            if inside:
                raise WealError(f"{path}:{number}: subckt inside {cell}")
            if len(tokens) > 1 and tokens[1] == cell:
                inside = True
                found += 1
                ports = before_parameters(tokens[2:])
            continue
        if not inside:
            continue
        if tokens[0] == ".ends":
            inside = False
            continue
        if tokens[0].startswith("."):
            continue

        device, model, _ = rated_device(tokens, ratings, f"{path}:{number}")
        if device is not None:
            devices.append(device)
        elif tokens[0][0] in PARASITIC:
            continue
        else:
            raise WealError(f"{path}:{number}: {tokens[0]} calls {model or 'nothing'}, which has no rating in the kit")

    if found == 0:
        raise WealError(f"{path} has no subckt {cell}")
    if found > 1:
        raise WealError(f"{path} defines {cell} {found} times")
    if inside:
        raise WealError(f"{path}: subckt {cell} has no .ends")
    if not devices:
        raise WealError(f"{path}: subckt {cell} has no rated devices")
    return ports, devices


@dataclass(frozen=True)
class Cell:
    ports: list
    devices: list
    calls: list
    problem: str = None


def read_cells(path, ratings, text=None):
    """Every subckt of a SPICE file: its ports, rated devices and calls of other subckts in the file.
    Given text, that is read in place of the file, and path only names it in messages.

    A line that calls neither a rated model nor a subckt of the file is kept as the cell's problem,
    so that it fails only a cell that is probed.
    """
    lines = logical_lines(path) if text is None else join_lines(text, path)
    names = {tokens[1] for tokens in (line.split() for _, line in lines) if tokens[0] == ".subckt" and len(tokens) > 1}

    cells = {}
    name = None
    for number, line in lines:
        tokens = line.split()
        if tokens[0] == ".subckt":
            if name is not None:
                raise WealError(f"{path}:{number}: subckt inside {name}")
            if len(tokens) < 2:
                raise WealError(f"{path}:{number}: .subckt without a name")
            name = tokens[1]
            if name in cells:
                raise WealError(f"{path} defines {name} twice")
            cells[name] = Cell(before_parameters(tokens[2:]), [], [])
            continue
        if name is None:
            continue
        if tokens[0] == ".ends":
            name = None
            continue
        if tokens[0].startswith("."):
            continue

        cell = cells[name]
        device, model, nodes = rated_device(tokens, ratings, f"{path}:{number}")
        if device is not None:
            cell.devices.append(device)
        elif tokens[0][0] == "x" and model in names:
            cell.calls.append((tokens[0], nodes, model))
        elif tokens[0][0] in PARASITIC:
            continue
        elif cell.problem is None:
            cells[name] = Cell(cell.ports, cell.devices, cell.calls,
                               f"{path}:{number}: {tokens[0]} calls {model or 'nothing'}, which has no rating "
                               f"in the kit and no subckt in the file")
    if name is not None:
        raise WealError(f"{path}: subckt {name} has no .ends")
    return cells


def flatten(cells, cell, where, outer=()):
    """Rated devices of a cell and of every subckt it calls. A device inside a call is named
    call.device, and a net of the call that is not one of its ports becomes call.net."""
    if cell not in cells:
        raise WealError(f"{where} has no subckt {cell}")
    if cell in outer:
        raise WealError(f"{where}: subckt {cell} calls itself through {' > '.join(outer)}")
    entry = cells[cell]
    if entry.problem:
        raise WealError(entry.problem)

    devices = list(entry.devices)
    for call, nodes, called in entry.calls:
        ports = cells[called].ports
        if len(nodes) != len(ports):
            raise WealError(f"{where}: {call} in {cell} connects {len(nodes)} nodes to {called}, "
                            f"which has {len(ports)} ports")
        joined = dict(zip(ports, nodes))
        for device in flatten(cells, called, where, outer + (cell,)):
            nets = tuple(net if net in GROUND else joined.get(net, f"{call}.{net}") for net in device.nodes)
            devices.append(Device(f"{call}.{device.name}", device.model, nets))
    return devices


def probed_devices(cells_path, deck_path, instance, cell, ratings):
    """Rated devices of one probed instance of a deck, flattened, and the vector of each of its ports."""
    cells = read_cells(cells_path, ratings)
    devices = flatten(cells, cell.lower(), cells_path)
    if not devices:
        raise WealError(f"{cells_path}: subckt {cell} has no rated devices")
    nodes = read_instance(deck_path, instance, cell)
    return devices, net_vectors(cells[cell.lower()].ports, nodes, instance)


def probe_vectors(devices, vectors, instance):
    """Vector of every net that the devices of a probed instance touch, in order of first use,
    ground left out."""
    names = []
    for device in devices:
        for net in device.nodes:
            name = vector_of(net, vectors, instance)
            if name is not None and name not in names:
                names.append(name)
    return names


def read_instance(path, instance, cell):
    instance = instance.lower()
    lines = [(number, line.split()) for number, line in logical_lines(path)]
    matches = [(number, tokens) for number, tokens in lines if tokens[0] == instance]
    if len(matches) != 1:
        raise WealError(f"{path} has {len(matches)} instances named {instance}, expected one")
    number, tokens = matches[0]
    head = before_parameters(tokens)
    if head[-1] != cell.lower():
        raise WealError(f"{path}:{number}: {instance} calls {head[-1]}, not {cell}")
    return head[1:-1]


# voltages

def net_vectors(ports, bench_nodes, instance):
    """Vector name of every net in the cell, None for ground."""
    if len(ports) != len(bench_nodes):
        raise WealError(f"{instance} connects {len(bench_nodes)} nodes to a cell with {len(ports)} ports")

    vectors = {}
    for port, node in zip(ports, bench_nodes):
        vectors[port] = None if node in GROUND else f"v({node})"
    return vectors


def vector_of(net, vectors, instance):
    if net in GROUND:
        return None
    if net in vectors:
        return vectors[net]
    return f"v({instance.lower()}.{net})"


def worst_stress(devices, ratings, vectors, instance, table):
    """Worst device and pair for each oxide, or the reason that oxide can't be judged."""
    return _judge([(instance, devices, vectors, "")], ratings, table, "the cell")


def worst_stress_of(probes, ratings, table):
    """As worst_stress over several probed instances, given as (instance, devices, vectors).
    Devices are named instance.device."""
    named = [(instance, devices, vectors, f"{instance}.") for instance, devices, vectors in probes]
    return _judge(named, ratings, table, " or ".join(instance for instance, _, _ in probes))


def _judge(probes, ratings, table, place):
    time = table["time"]
    worst = {}
    missing = {}

    for instance, devices, vectors, prefix in probes:
        def voltage(net):
            name = vector_of(net, vectors, instance)
            if name is None:
                return np.zeros_like(time)
            if name not in table:
                raise KeyError(name)
            return table[name]

        for device in devices:
            rating = ratings[device.model]
            try:
                levels = [voltage(net) for net in device.nodes]
            except KeyError as error:
                missing.setdefault(rating.oxide, f"{prefix}{device.name} ({device.model}) is on a net with no "
                                                 f"waveform {error.args[0]} in the transient")
                continue
            for pair, first, second, key in rating.pairs:
                across = levels[first] - levels[second]
                index = int(np.argmax(np.abs(across)))
                case = Worst(prefix + device.name, pair, float(across[index]), float(time[index]), rating.limits[key])
                best = worst.get(rating.oxide)
                if best is None or case.pct > best.pct:
                    worst[rating.oxide] = case

    results = {}
    for oxide in ("thick", "thin"):
        if oxide in missing:
            results[oxide] = WealError(missing[oxide])
        elif oxide not in worst:
            results[oxide] = WealError(f"no {oxide}-oxide device in {place}")
        else:
            results[oxide] = worst[oxide]
    return results
