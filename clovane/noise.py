"""Clovane noise contributions by device and block."""

import re
from dataclasses import dataclass

import numpy as np

from clovane.measure import MeasureError

# Noise sources that ngspice's BSIM4 reports for each MOSFET with .noise's summary count
MOS_SOURCES = frozenset({"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps",
                         "rbsb", "rd", "rg", "rs"})
CORE_PORTS = ("RFP", "RFN", "XP", "XN", "SMA", "SMB", "SA0", "SA1", "SA2", "LP", "LN", "OP", "ON",
              "VSS")

# Blocks in the order of the IF path, with the if_load devices by instance prefix
TOP_BLOCKS = {"xterm": "termination", "xtails": "tails", "xbias": "bias lines",
              "xlo": "LO buffer", "xtb": "test bus", "xctrl": "logic"}
LOAD_PREFIXES = (("xrl", "R_L"), ("xmb", "bleeds"), ("xmf", "followers"),
                 ("xms", "sinks"), ("xmk", "keepers"))
SOURCE_RESISTORS = ("rsrcp", "rsrcn")
GROUPS = ("source", "termination", "main pair", "auxiliary units", "tails", "bias lines", "quad",
          "LO buffer", "R_L", "bleeds", "followers", "sinks", "keepers", "load switches",
          "test bus", "logic", "bench")


class NoiseError(MeasureError):
    """A noise file or netlist that cannot be read as expected."""


def read_raw(path):
    """Every vector of an ngspice ASCII raw file of real data: {name: numpy array}."""
    try:
        lines = open(path, encoding="ascii").read().splitlines()
    except FileNotFoundError as exc:
        raise NoiseError(f"{path}: no such file") from exc
    except (OSError, UnicodeDecodeError) as exc:
        raise NoiseError(f"{path}: cannot read: {exc}") from exc

    header = {}
    for index, line in enumerate(lines):
        if line.strip() in ("Variables:", "Values:"):
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    else:
        raise NoiseError(f"{path}: no Variables section")
    if "complex" in header.get("Flags", "").lower():
        raise NoiseError(f"{path}: complex data, a noise spectrum is real")
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError) as exc:
        raise NoiseError(f"{path}: no vector or point count") from exc

    # names, one a line after "Variables:"
    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split()
        if len(fields) < 2 or not fields[0].isdigit() or int(fields[0]) != len(names):
            raise NoiseError(f"{path}: garbled variable line {line!r}")
        names.append(fields[1])
    rest = lines[index + 1 + count:]
    if len(names) != count or not rest or rest[0].strip() != "Values:":
        raise NoiseError(f"{path}: {len(names)} of {count} variables, then no Values section")

    # values: each point is its index, then one number a variable
    words = " ".join(rest[1:]).split()
    if len(words) != points * (count + 1):
        raise NoiseError(f"{path}: {len(words)} numbers for {points} points of {count} vectors")
    try:
        table = np.array(words, dtype=float).reshape(points, count + 1)
    except ValueError as exc:
        raise NoiseError(f"{path}: a value is not a number") from exc
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{path}: a value is not finite")
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise NoiseError(f"{path}: point indices out of order")
    return {name: table[:, k + 1] for k, name in enumerate(names)}


def _device_vector(name):
    """(device path, kind) of one per-device vector, kind 'total' or 'flicker' or 'other';
    None for a vector that is no device's."""
    if name.startswith("onoise.m."):
        parts = name[len("onoise.m."):].split(".")
        if len(parts) >= 3 and parts[-1] in MOS_SOURCES:
            return ".".join(parts[:-2]), "flicker" if parts[-1] == "1overf" else "other"
        if len(parts) >= 2:
            return ".".join(parts[:-1]), "total"
        raise NoiseError(f"MOSFET noise vector {name!r} has no device path")
    match = re.fullmatch(r"onoise_(r\.)?(.+?)(_thermal|_1overf)?", name)
    if match and name not in ("onoise_spectrum",) and not name.startswith("onoise_total"):
        path = match.group(2)
        if match.group(1):
            # a resistor inside a subcircuit: its body and heads belong to the instance
            path = path.rsplit(".", 1)[0]
        kind = {"_thermal": "other", "_1overf": "flicker", None: "total"}[match.group(3)]
        return path, kind
    if name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        return None
    raise NoiseError(f"noise vector {name!r} is not one this reader knows")


def device_noise(vectors, rtol=0.01):
    """Output power densities by device: {path: (total, flicker)}, V^2/Hz arrays.

    ngspice gives each per-device vector as a density in V/rtHz, so they add in power; their sum
    must give onoise_spectrum, or a device was missed.
    """
    for need in ("frequency", "onoise_spectrum"):
        if need not in vectors:
            raise NoiseError(f"no {need} vector: was .noise run with a summary count?")
    total, flicker = {}, {}
    for name, values in vectors.items():
        found = _device_vector(name)
        if found is None:
            continue
        path, kind = found
        if kind == "total":
            total[path] = total.get(path, 0.0) + values**2
        elif kind == "flicker":
            flicker[path] = flicker.get(path, 0.0) + values**2
    if not total:
        raise NoiseError("no per-device noise: was .noise run with a summary count?")
    orphans = set(flicker) - set(total)
    if orphans:
        raise NoiseError(f"flicker noise without a device total: {sorted(orphans)[:3]}")
    whole = vectors["onoise_spectrum"] ** 2
    summed = sum(total.values())
    if not np.allclose(summed, whole, rtol=rtol, atol=0):
        raise NoiseError(f"device densities sum to {summed[0]:.4g} V^2/Hz, the output holds "
                         f"{whole[0]:.4g}")
    zero = np.zeros_like(whole)
    out = {}
    for path, power in total.items():
        f = flicker.get(path, zero)
        if np.any(f > power * (1 + 1e-6)):
            raise NoiseError(f"{path}: flicker noise above the device's total")
        out[path] = (power, np.minimum(f, power))
    return out


def _joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def core_roles(netlist):
    """Each core device's role from its nets: {device name: 'main pair' | 'auxiliary units' |
    'quad' | 'dummy'}, for the schematic core or its extraction (renumbered devices)."""
    lines = _joined_lines(netlist)
    head = [i for i, l in enumerate(lines) if re.match(r"\s*\.subckt\s+core(\s|$)", l, re.I)]
    if len(head) != 1:
        raise NoiseError(f"the netlist defines subcircuit core {len(head)} times")
    words = lines[head[0]].split()
    ports = {p.upper(): p.upper() for p in words[2:]}
    if tuple(ports) != CORE_PORTS:
        raise NoiseError(f"core ports {words[2:]} are not {list(CORE_PORTS)}")
    roles = {}
    for line in lines[head[0] + 1:]:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".ends":
            break
        if fields[0][0].lower() not in "xm" or len(fields) < 6:
            if fields[0][0].lower() == "c":
                continue
            raise NoiseError(f"core line {line.strip()!r} is not a transistor or capacitor")
        drain, gate, source = (f.upper() for f in fields[1:4])
        ends = {drain, source}
        if gate in ("LP", "LN"):
            role = "quad"
        elif gate in ("RFP", "RFN") and ends & {"SMA", "SMB"}:
            role = "main pair"
        elif gate in ("RFP", "RFN") and ends & {"SA0", "SA1", "SA2"}:
            role = "auxiliary units"
        elif {drain, gate, source} == {"VSS"}:
            role = "dummy"
        else:
            raise NoiseError(f"core device {fields[0]} on {drain} {gate} {source}: no role")
        roles[fields[0].lower()] = role
    if not roles:
        raise NoiseError("the core holds no devices")
    return roles


def group_of(path, roles):
    """The block of one device path, as the noise table names it."""
    parts = path.lower().split(".")
    if parts[0] != "xdut":
        return "source" if path.lower() in SOURCE_RESISTORS else "bench"
    if len(parts) < 3:
        raise NoiseError(f"device path {path!r} is too short")
    block, device = parts[1], parts[2]
    if block == "xcore":
        if device not in roles:
            raise NoiseError(f"core device {device!r} is not in the core's netlist")
        return roles[device]
    if block == "xload":
        for prefix, group in LOAD_PREFIXES:
            if device.startswith(prefix):
                return group
        return "load switches"
    if block not in TOP_BLOCKS:
        raise NoiseError(f"block {block!r} of {path!r} is not one of the top's")
    return TOP_BLOCKS[block]


@dataclass(frozen=True)
class GroupNoise:
    """One block's output density at the IF: thermal and flicker parts, V^2/Hz."""

    thermal: float
    flicker: float


def group_noise(vectors, roles, point=0):
    """Output density by block at one frequency point: {group: GroupNoise}, every group listed."""
    devices = device_noise(vectors)
    sums = {g: [0.0, 0.0] for g in GROUPS}
    for path, (total, flicker) in devices.items():
        group = group_of(path, roles)
        if group == "dummy":
            continue
        sums[group][0] += float(total[point] - flicker[point])
        sums[group][1] += float(flicker[point])
    return {g: GroupNoise(max(t, 0.0), f) for g, (t, f) in sums.items()}
