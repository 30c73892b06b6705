"""Terminal voltages of every MOSFET of a flattened SPICE netlist over an ngspice binary record."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .waveform import WaveformError

GROUND = ("0", "gnd")
PAIRS = (("gs", "gate", "source"), ("gd", "gate", "drain"), ("ds", "drain", "source"))
MOSFET_MODEL = re.compile(r"__[np]fet_")

# Inner nodes of long series stacks are reported apart: when one end of such a stack steps, the
# quasi-static charge split of ngspice's model puts a spike of tens of volts on them for a few ns.
STACK_LENGTH = 20.0


@dataclass(frozen=True)
class Mosfet:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    length: float


@dataclass(frozen=True)
class Stress:
    device: Mosfet
    pair: str
    volts: float
    time: float


# ngspice binary records

def read_raw(path):
    """Return (names, data) of a real ngspice binary record: data has one column per vector, time first."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such record")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise WaveformError(f"{path}: no binary section (set filetype=binary before write)")
    header = blob[:marker].decode("ascii", errors="replace").splitlines()
    fields, names, listing = {}, [], False
    for line in header:
        if listing:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
                raise WaveformError(f"{path}: garbled vector list at {line.strip()!r}")
            names.append(parts[1].lower())
            continue
        key, _, value = line.partition(":")
        if key.strip() == "Variables":
            listing = True
        else:
            fields[key.strip()] = value.strip()
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise WaveformError(f"{path}: no vector or point count in the header") from None
    if fields.get("Flags") != "real":
        raise WaveformError(f"{path}: flags {fields.get('Flags')!r}, not a real transient record")
    if count != len(names) or not names or names[0] != "time":
        raise WaveformError(f"{path}: {len(names)} vectors listed against {count}, or no time first")
    body = blob[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise WaveformError(f"{path}: {len(body)} bytes of data where {count} vectors of {points} points need {8 * count * points}")
    if points < 3:
        raise WaveformError(f"{path}: only {points} points")
    data = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: non-finite sample")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    return names, data


# netlists

def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]|^[$;]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise WaveformError(f"continuation without a line: {raw.strip()!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def parse_netlist(*texts):
    """Return ({subcircuit: (ports, element lines)}, top-level element lines) of SPICE texts read in order."""
    subcircuits, top, current, control = {}, [], None, False
    for text in texts:
        for line in _logical_lines(text.lower()):
            word = line.split()[0]
            if control:
                control = word != ".endc"
                continue
            if word == ".control":
                control = True
            elif word == ".subckt":
                if current is not None:
                    raise WaveformError(f"nested .subckt {line!r}")
                parts = [part for part in line.split()[1:] if "=" not in part]
                if not parts:
                    raise WaveformError(f"unnamed subcircuit: {line!r}")
                current = parts[0]
                subcircuits[current] = (parts[1:], [])
            elif word == ".ends":
                if current is None:
                    raise WaveformError(f".ends without .subckt: {line!r}")
                current = None
            elif word.startswith("."):
                continue
            elif current is None:
                top.append(line)
            else:
                subcircuits[current][1].append(line)
    if current is not None:
        raise WaveformError(f"subcircuit {current} has no .ends")
    return subcircuits, top


def _split(line):
    """Words of an element line and its parameters, with 'a = b' written as 'a=b'."""
    line = re.sub(r"\s*=\s*", "=", line)
    words, params = [], {}
    for word in line.split():
        if "=" in word:
            key, _, value = word.partition("=")
            params[key] = value
        else:
            words.append(word)
    return words, params


def _number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumk]?)[a-z]*", text)
    if not match:
        raise WaveformError(f"not a number: {text!r}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(match.group(1)) * scale[match.group(2)]


NODE_COUNT = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "b": 2, "f": 2, "h": 2, "d": 2, "e": 4, "g": 4, "m": 4}


def flatten(subcircuits, top):
    """Every MOSFET of the kit (Mosfet) and every other element (kind, nodes), with ngspice's node names."""
    mosfets, others = [], []

    def walk(lines, prefix, mapping, depth):
        if depth > 20:
            raise WaveformError("subcircuits nest more than 20 deep")

        def node(name):
            if name in GROUND:
                return "0"
            return mapping.get(name, prefix + name)

        for line in lines:
            words, params = _split(line)
            kind = words[0][0]
            if kind == "x":
                if len(words) < 3:
                    raise WaveformError(f"instance without nodes: {line!r}")
                model, pins = words[-1], words[1:-1]
                if model in subcircuits:
                    ports, body = subcircuits[model]
                    if len(ports) != len(pins):
                        raise WaveformError(f"{words[0]}: {len(pins)} nodes for the {len(ports)} ports of {model}")
                    inner = prefix + words[0] + "."
                    walk(body, inner, dict(zip(ports, (node(pin) for pin in pins))), depth + 1)
                elif MOSFET_MODEL.search(model):
                    if len(pins) != 4 or "l" not in params:
                        raise WaveformError(f"{words[0]}: a MOSFET needs four nodes and l: {line!r}")
                    drain, gate, source, body = (node(pin) for pin in pins)
                    mosfets.append(Mosfet(prefix + words[0], drain, gate, source, body, model, _number(params["l"])))
                else:
                    others.append((model, [node(pin) for pin in pins]))
            elif kind in NODE_COUNT:
                count = NODE_COUNT[kind]
                if len(words) < count + 1:
                    raise WaveformError(f"element with too few nodes: {line!r}")
                others.append((kind, [node(pin) for pin in words[1:count + 1]]))
            else:
                raise WaveformError(f"element of unknown kind: {line!r}")

    walk(top, "", {}, 0)
    if not mosfets:
        raise WaveformError("no MOSFET in the netlist")
    return mosfets, others


def stack_nodes(mosfets, others):
    """Inner nodes that only the drains and sources of long devices reach, capacitors aside."""
    touches, ends = {}, {}
    for device in mosfets:
        for role in ("drain", "gate", "source", "body"):
            node = getattr(device, role)
            long_end = role in ("drain", "source") and device.length >= STACK_LENGTH
            touches.setdefault(node, []).append(long_end)
            ends[node] = ends.get(node, 0) + long_end
    for kind, nodes in others:
        for node in nodes:
            touches.setdefault(node, []).append(kind == "c")
    return {
        node for node, flags in touches.items()
        if "." in node and all(flags) and ends.get(node, 0) >= 2
    }


# stress

def voltages(names, data):
    """{node: waveform} from a record's v(...) vectors, with ground."""
    table = {"0": np.zeros(data.shape[0])}
    for column, name in enumerate(names):
        match = re.fullmatch(r"v\((.+)\)", name)
        if match:
            table[match.group(1)] = data[:, column]
    return table


def device_stress(mosfets, table, time, skip=frozenset()):
    """The largest |Vgs|, |Vgd| and |Vds| of each device, where neither node is in skip, largest first."""
    found = []
    for device in mosfets:
        for pair, first, second in PAIRS:
            a, b = getattr(device, first), getattr(device, second)
            if a in skip or b in skip or a == b:
                continue
            for node in (a, b):
                if node not in table:
                    raise WaveformError(f"{device.name}: no record of node {node}")
            swing = np.abs(table[a] - table[b])
            index = int(np.argmax(swing))
            found.append(Stress(device, pair, float(swing[index]), float(time[index])))
    if not found:
        raise WaveformError("no device voltage to judge")
    return sorted(found, key=lambda item: item.volts, reverse=True)
