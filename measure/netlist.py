"""Core netlist flattening and device search"""

import re

# Kit devices that stay leaves when a netlist is flattened
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
RESISTOR = "rppd"

# Ports of the drawn core, in the order the mixer instantiates it
CORE_PORTS = ("rf_p", "rf_n", "gate_p", "gate_n", "x", "y", "vb_rf", "v_inj", "vdd", "vss")

# Nets named the same inside every cell
GLOBAL_NETS = {"0", "gnd"}


class NetlistError(ValueError):
    """A netlist that cannot be read, or lacks what a bench needs."""


class Subcircuit:
    """One .subckt definition: its ports, its element lines and where it stands in the text."""

    def __init__(self, name, ports, elements, span):
        self.name = name
        self.ports = ports
        self.elements = elements
        self.span = span


class Element:
    """One element line split into its name, nets, model and parameters."""

    def __init__(self, name, nets, model, parameters):
        self.name = name
        self.nets = nets
        self.model = model
        self.parameters = parameters

    def line(self):
        words = [self.name, *self.nets]
        if self.model is not None:
            words.append(self.model)
        return " ".join(words + self.parameters)


class Device:
    """A kit MOS finger of a flat core, with its terminals by role."""

    def __init__(self, name, model, drain, gate, source, bulk):
        self.name = name
        self.model = model
        self.drain = drain
        self.gate = gate
        self.source = source
        self.bulk = bulk

    def __repr__(self):
        return f"Device({self.name} {self.model} d={self.drain} g={self.gate} s={self.source})"


def logical_lines(text):
    """Lines with continuations joined and comments dropped, each with its start offset."""
    result = []
    offset = 0
    for raw in text.splitlines(keepends=True):
        line = raw.rstrip("\r\n")
        stripped = line.strip()

        # Drop comments, whole lines and trailing ones
        if not stripped or stripped.startswith("*"):
            offset += len(raw)
            continue
        stripped = re.split(r"\s[;$]", stripped, maxsplit=1)[0].strip()

        # Join a continuation to the line before it
        if stripped.startswith("+"):
            if not result:
                raise NetlistError(f"continuation with no line before it: {line[:60]!r}")
            start, previous = result[-1]
            result[-1] = (start, f"{previous} {stripped[1:].strip()}")
        else:
            result.append((offset, stripped))
        offset += len(raw)
    return result


def read_subcircuits(text):
    """Every .subckt of a netlist text by lower-case name."""
    subcircuits = {}
    current = None
    for offset, line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()

        # Open a definition
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"nested .subckt {words[1:2]} inside {current['name']}")
            if len(words) < 2:
                raise NetlistError("a .subckt line has no name")
            ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
            if any("=" in word for word in words[2:]):
                raise NetlistError(f".subckt {words[1]} has parameters, which flattening does not support")
            current = {"name": words[1].lower(), "ports": ports, "elements": [], "start": offset}
            continue

        # Close it
        if keyword == ".ends":
            if current is None:
                raise NetlistError(".ends with no .subckt")
            end = text.find("\n", offset)
            end = len(text) if end < 0 else end + 1
            name = current["name"]
            if name in subcircuits:
                raise NetlistError(f".subckt {name} is defined twice")
            subcircuits[name] = Subcircuit(name, current["ports"], current["elements"], (current["start"], end))
            current = None
            continue

        # Keep the elements of the open definition
        if current is not None:
            if keyword.startswith("."):
                raise NetlistError(f"{words[0]} inside .subckt {current['name']} is not supported")
            current["elements"].append(split_element(line, subcircuits))
    if current is not None:
        raise NetlistError(f".subckt {current['name']} has no .ends")
    return subcircuits


def split_element(line, subcircuits=None):
    """Split one element line; only x instances are split into nets and model here."""
    words = line.split()
    name = words[0].lower()
    if name.startswith("x"):
        # Take the last word before the parameters as the model
        positional = [word for word in words[1:] if "=" not in word]
        parameters = [word for word in words[1:] if "=" in word]
        if len(positional) < 2:
            raise NetlistError(f"instance {words[0]} has no nets or no model: {line[:80]!r}")
        return Element(name, [net.lower() for net in positional[:-1]], positional[-1].lower(), parameters)
    if name[0] in "rclmdqjkvieghbs":
        return Element(name, None, None, [line])
    raise NetlistError(f"element {words[0]} of unknown kind: {line[:80]!r}")


def flatten(subcircuits, name):
    """One flat subcircuit, inner nets and devices named by path with '_' between levels."""
    if name not in subcircuits:
        raise NetlistError(f"{name} is not defined")
    top = subcircuits[name]
    elements = []
    _expand(subcircuits, top, {port: port for port in top.ports}, "", elements, [name])
    return Subcircuit(name, list(top.ports), elements, top.span)


def _expand(subcircuits, cell, mapping, prefix, elements, stack):
    # Map a net of this cell to a net of the flat result
    def net_of(net):
        if net in mapping:
            return mapping[net]
        if net in GLOBAL_NETS:
            return net
        return f"{prefix}{net}"

    for element in cell.elements:
        new_name = _path_name(prefix, element.name)

        # Keep a plain element, renaming its name and nets by position
        if element.nets is None:
            elements.append(_rename_plain(element, new_name, net_of))
            continue

        # Keep a kit device as a leaf
        child = subcircuits.get(element.model)
        if child is None:
            elements.append(Element(new_name, [net_of(net) for net in element.nets], element.model, element.parameters))
            continue

        # Expand an instance of a defined cell
        if child.name in stack:
            raise NetlistError(f"{child.name} instantiates itself through {' > '.join(stack)}")
        if len(element.nets) != len(child.ports):
            raise NetlistError(
                f"{element.name} gives {len(element.nets)} nets to {child.name}, which has {len(child.ports)} ports"
            )
        if element.parameters:
            raise NetlistError(f"{element.name} passes parameters to {child.name}, which flattening does not support")
        inner = {port: net_of(net) for port, net in zip(child.ports, element.nets)}
        _expand(subcircuits, child, inner, f"{prefix}{element.name}_", elements, stack + [child.name])


def _path_name(prefix, name):
    # An element keeps its kind letter in front of its path
    if not prefix or prefix[0] == name[0]:
        return f"{prefix}{name}"
    return f"{name[0]}{prefix}{name}"


def _rename_plain(element, new_name, net_of):
    words = element.parameters[0].split()
    counts = {"r": 2, "c": 2, "l": 2, "d": 2, "v": 2, "i": 2, "m": 4, "q": 3, "j": 3, "e": 4, "g": 4, "b": 2}
    kind = element.name[0]
    if kind not in counts:
        raise NetlistError(f"element {element.name} of kind {kind!r} cannot be flattened")
    count = counts[kind]
    if len(words) < count + 1:
        raise NetlistError(f"element {element.name} has too few nets: {element.parameters[0][:80]!r}")
    nets = [net_of(net.lower()) for net in words[1 : count + 1]]
    return Element(new_name, None, None, [" ".join([new_name, *nets, *words[count + 1 :]])])


def write_subcircuit(cell, ports=None):
    """Text of a subcircuit, with its ports in the given order."""
    ports = list(cell.ports if ports is None else ports)
    missing = sorted(set(ports) - set(cell.ports))
    if missing:
        raise NetlistError(f"{cell.name} has no port {', '.join(missing)}")
    lines = [f".subckt {cell.name} {' '.join(ports)}"]
    for element in cell.elements:
        lines.append(element.parameters[0] if element.nets is None else element.line())
    lines.append(f".ends {cell.name}")
    return "\n".join(lines) + "\n"


def mos_devices(cell):
    """Every kit MOS finger of a flat cell."""
    devices = []
    for element in cell.elements:
        if element.nets is None or element.model not in (NMOS, PMOS):
            continue
        if len(element.nets) != 4:
            raise NetlistError(f"{element.name} has {len(element.nets)} nets, a {element.model} has four")
        devices.append(Device(element.name, element.model, *element.nets))
    return devices


def between(devices, model, first, second):
    """Fingers of one model whose channel joins a net of first to a net of second, oriented first to second."""
    found = []
    for device in devices:
        if device.model != model:
            continue
        if device.drain in first and device.source in second:
            found.append(device)
        elif device.source in first and device.drain in second:
            # An extracted finger may name its terminals the other way round
            found.append(Device(device.name, device.model, device.source, device.gate, device.drain, device.bulk))
    return found


def core_groups(cell):
    """The core's fingers by role, each oriented with its drain on the IF or drain side."""
    devices = mos_devices(cell)
    groups = {
        "injectors": between(devices, PMOS, {"x", "y"}, {"vdd"}),
        "transconductors": between(devices, NMOS, {"d_p", "d_n"}, {"vss"}),
        "switches": between(devices, NMOS, {"x", "y"}, {"d_p", "d_n"}),
        "limiters": [device for device in between(devices, NMOS, {"x"}, {"y"}) if device.gate in ("x", "y")],
    }

    # Insist on a finger of every role on each side
    for role, sides in (("injectors", ("x", "y")), ("transconductors", ("d_p", "d_n")), ("switches", ("x", "y"))):
        drains = {device.drain for device in groups[role]}
        if drains != set(sides):
            raise NetlistError(f"the core has {role} on {sorted(drains) or 'no net'}, expected {', '.join(sides)}")
    for device in groups["switches"]:
        if device.gate not in ("gate_p", "gate_n"):
            raise NetlistError(f"switch {device.name} has its gate on {device.gate}, not gate_p or gate_n")
    if not groups["limiters"]:
        raise NetlistError("the core has no limiter between x and y")
    return groups


def resistors(cell):
    """Every rppd instance of a flat cell with its two ends."""
    found = []
    for element in cell.elements:
        if element.nets is not None and element.model == RESISTOR:
            if len(element.nets) < 2:
                raise NetlistError(f"{element.name} has {len(element.nets)} nets, an rppd has at least two")
            found.append((element.name, element.nets[0], element.nets[1]))
    return found


def flat_core(netlist_text, cells_folder):
    """The core as one flat subcircuit, from the netlist or else from the schematic cells."""
    subcircuits = read_subcircuits(netlist_text)

    # Take each schematic block the netlist lacks from the cells folder
    if "core" not in subcircuits:
        for block in ("core", "rf_gm", "quad", "if_load"):
            if block not in subcircuits:
                with open(f"{cells_folder}/{block}.spice") as stream:
                    subcircuits.update(read_subcircuits(stream.read()))
    flat = flatten(subcircuits, "core")

    # Check the ports against the mixer's use of the core
    missing = [port for port in CORE_PORTS if port not in flat.ports]
    if missing:
        raise NetlistError(f"the core has no port {', '.join(missing)}")
    return flat, subcircuits
