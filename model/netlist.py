import re

from .spice import SimulationError

MIM = "sky130_fd_pr__cap_mim_m3_1"


def logical_lines(text):
    """Lines with '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise SimulationError("netlist begins with a continuation line")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def subcircuits(text):
    """Every .subckt of a netlist by lower-case name, as (ports, body lines)."""
    cells = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise SimulationError(f"subcircuit {current} has no .ends")
            current = words[1].lower()
            ports = [word.lower() for word in words[2:] if "=" not in word]
            cells[current] = (ports, [])
        elif keyword == ".ends":
            if current is None:
                raise SimulationError(".ends outside a subcircuit")
            current = None
        elif current is not None:
            cells[current][1].append(line)
    if current is not None:
        raise SimulationError(f"subcircuit {current} has no .ends")
    return cells


def parameters(words):
    values = {}
    for word in words:
        if "=" in word:
            name, value = word.split("=", 1)
            values[name.lower()] = value
    return values


def number(text):
    """A SPICE number with its scale suffix (5, 5u, 2.5f, 1e-15)."""
    scales = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
              "f": 1e-15, "a": 1e-18}
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.lower())
    if not match:
        raise SimulationError(f"'{text}' is not a number")
    return float(match.group(1)) * scales.get(match.group(2), 1.0)


def mim_units(body):
    """MIM capacitors of a cell as (top node, bottom node, w, l), with multipliers expanded."""
    units = []
    for line in body:
        words = line.split()
        if words[0][0].lower() != "x" or MIM not in [word.lower() for word in words]:
            continue
        position = [word.lower() for word in words].index(MIM)
        if position != 3:
            raise SimulationError(f"MIM capacitor with {position - 1} nodes: {line}")
        values = parameters(words[4:])
        try:
            width, length = number(values["w"]), number(values["l"])
        except KeyError:
            raise SimulationError(f"MIM capacitor without w and l: {line}") from None
        copies = number(values.get("m", "1")) * number(values.get("mf", "1"))
        if copies != int(copies) or copies < 1:
            raise SimulationError(f"MIM capacitor with a multiplier of {copies}: {line}")
        units += [(words[1].lower(), words[2].lower(), width, length)] * int(copies)
    return units


def wire_capacitance(body, net):
    """Plain capacitors from a net to any other net, in farads."""
    total = 0.0
    for line in body:
        words = line.split()
        if words[0][0].lower() == "c" and net in (words[1].lower(), words[2].lower()):
            total += number(words[3])
    return total


# SAMPLER

def sampler_network(text):
    """The sampler's MIM units grouped by the net on their far side, with its wire loads."""
    cells = subcircuits(text)
    if "sampler" not in cells:
        raise SimulationError("the netlist holds no sampler cell")
    body = cells["sampler"][1]
    units = mim_units(body)
    groups = {"delta": [], "vbe": [], "integrator": []}
    for top, bottom, width, length in units:
        plates = {top, bottom}
        if plates == {"right_plate", "delta_plate"}:
            groups["delta"].append((width, length))
        elif plates == {"right_plate", "vbe_plate"}:
            groups["vbe"].append((width, length))
        elif plates == {"plate_a", "plate_b"}:
            groups["integrator"].append((width, length))
    for name, members in groups.items():
        if not members:
            raise SimulationError(f"sampler: no MIM capacitor in the {name} group")
    return {
        "units": groups,
        "right_plate_wire": wire_capacitance(body, "right_plate"),
        "sum_wire": wire_capacitance(body, "sum"),
    }
