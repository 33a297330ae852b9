"""MOS terminals of a flattened SPICE netlist"""

import re

import numpy as np

MOS_CLASSES = {
    "sg13_lv_nmos": "lv_nmos",
    "sg13_lv_pmos": "lv_pmos",
    "sg13_hv_nmos": "hv_nmos",
    "sg13_hv_pmos": "hv_pmos",
}
GROUND = {"0", "gnd"}


class NetlistError(ValueError):
    pass


def _logical_lines(text):
    """Lines with continuations joined and comments removed."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing to continue")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def subcircuits(text):
    """Each subcircuit's ports and its instances (name, nets, cell); the first definition counts."""
    found = {}
    current = None
    for line in _logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {words[1]} opens inside {current[0]}")
            ports = [word for word in words[2:] if "=" not in word]
            current = (words[1], ports, [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            name, ports, instances = current
            found.setdefault(name, (ports, instances))
            current = None
        elif current is not None and keyword.startswith("x"):
            names = [word for word in words[1:] if "=" not in word]
            if len(names) < 2:
                raise NetlistError(f"instance without nets: {line}")
            current[2].append((words[0], names[:-1], names[-1]))
    if current is not None:
        raise NetlistError(f"subcircuit {current[0]} is not closed")
    return found


def mos_devices(cells, top, path, nets):
    """Every kit MOS device below instance PATH of cell TOP, whose ports connect to NETS.

    Returns (instance path, class, {d, g, s, b: flattened net}); inner nets are named as ngspice
    names them (path.net).
    """
    if top not in cells:
        raise NetlistError(f"no subcircuit {top}")
    ports, instances = cells[top]
    if len(ports) != len(nets):
        raise NetlistError(f"{path}: {len(nets)} nets for the {len(ports)} ports of {top}")
    mapping = dict(zip((port.lower() for port in ports), nets))

    def flat(net):
        net = net.lower()
        if net in GROUND:
            return "0"
        return mapping.get(net, f"{path}.{net}")

    devices = []
    for name, instance_nets, cell in instances:
        inner = f"{path}.{name.lower()}"
        connected = [flat(net) for net in instance_nets]
        if cell in MOS_CLASSES:
            if len(connected) != 4:
                raise NetlistError(f"{inner}: a MOS device needs 4 nets")
            devices.append((inner, MOS_CLASSES[cell], dict(zip("dgsb", connected))))
        elif cell in cells:
            devices.extend(mos_devices(cells, cell, inner, connected))
    return devices


PAIRS = (("g", "s"), ("g", "d"), ("d", "s"), ("d", "b"), ("s", "b"))


def _waves(name, terminals, voltages):
    """Waveform of each terminal of device NAME; net 0 is ground."""
    waves = {}
    for terminal, net in terminals.items():
        if net == "0":
            waves[terminal] = 0.0
        elif net in voltages:
            waves[terminal] = voltages[net]
        else:
            raise NetlistError(f"{name}: no waveform for net {net}")
    return waves


def worst_pairs(devices, voltages):
    """Largest |V| of each terminal pair for each device class: {(class, pair): (volts, device)}.

    VOLTAGES maps a net to its waveform (numpy array); net 0 is ground.
    """
    worst = {}
    for name, kind, terminals in devices:
        waves = _waves(name, terminals, voltages)
        for first, second in PAIRS:
            difference = waves[first] - waves[second]
            peak = float(abs(difference).max()) if hasattr(difference, "max") else abs(difference)
            if peak != peak:
                raise NetlistError(f"{name}: NaN in V{first}{second}")
            key = (kind, f"v{first}{second}")
            if key not in worst or peak > worst[key][0]:
                worst[key] = (peak, name)
    return worst


def worst_forward(devices, voltages):
    """Largest forward bias of any drain or source junction: (volts, device, terminal).

    An NMOS junction conducts when its drain or source falls below the body, a PMOS junction
    when it rises above it. VOLTAGES maps a net to its waveform; net 0 is ground.
    """
    worst = None
    for name, kind, terminals in devices:
        sign = 1.0 if kind.endswith("pmos") else -1.0
        waves = _waves(name, terminals, voltages)
        for terminal in ("d", "s"):
            bias = sign * (np.asarray(waves[terminal]) - np.asarray(waves["b"]))
            peak = float(np.max(bias))
            if peak != peak:
                raise NetlistError(f"{name}: NaN in V{terminal}b")
            if worst is None or peak > worst[0]:
                worst = (peak, name, terminal)
    if worst is None:
        raise NetlistError("no devices")
    return worst


def saved_nets(devices):
    """Every net other than ground that the devices touch, sorted."""
    return sorted({net for _, _, terminals in devices for net in terminals.values() if net != "0"})


def probe(net):
    """ngspice vector name of a flattened net."""
    if not re.fullmatch(r"[a-z0-9_.#\[\]]+", net):
        raise NetlistError(f"net name {net!r} cannot be saved")
    return f"v({net})"
