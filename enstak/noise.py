import math
import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

from enstak import MeasurementError
from enstak.measure import worst

DEFAULT_LEFT_OUT = {"enstak_core": ["YIP", "YIN", "YQP", "YQN", "VDD"], "enstak_if_buffer": ["*"]}
QUAD_CELL = "enstak_core"
SUM_TOLERANCE = 0.01
T0 = 290.0

# a kept entry with one of these endings is a sub-entry whose device total is missing
SUB_ENTRY_ENDINGS = ("_thermal", "_1overf", ".1overf", ".id")

NODE_COUNTS = {
    "r": 2, "c": 2, "l": 2, "d": 2, "v": 2, "i": 2, "b": 2, "f": 2, "h": 2, "w": 2,
    "q": 3, "j": 3, "z": 3,
    "m": 4, "e": 4, "g": 4, "s": 4, "t": 4, "o": 4,
}


@dataclass
class Element:
    name: str
    nodes: list
    cell: str | None
    parameters: dict = field(default_factory=dict)


@dataclass
class Subcircuit:
    name: str | None
    ports: list
    elements: dict


@dataclass
class Netlist:
    top: Subcircuit
    cells: dict


@dataclass
class Device:
    path: str
    cell: str | None
    nodes: list


class NoiseFigure(NamedTuple):
    nf_db: float
    frequency: float | None
    quad_share: float

    @property
    def factor(self):
        return 10.0 ** (self.nf_db / 10.0)


def _strip_comment(line):
    if line.lstrip().startswith("*"):
        return ""
    return re.split(r"(?:^|\s)\$|;", line, maxsplit=1)[0]


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = _strip_comment(raw).strip()
        if not line:
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasurementError(f"continuation line with nothing before it: {raw.strip()!r}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def _tokens(line):
    line = re.sub(r"\{[^}]*\}|'[^']*'", lambda match: match.group(0).replace(" ", ""), line)
    line = re.sub(r"\s*=\s*", "=", line)
    return line.split()


def _element(tokens):
    name = tokens[0]
    if name.startswith("x"):
        words = []
        parameters = {}
        for token in tokens[1:]:
            if token == "params:":
                continue
            if "=" in token:
                key, _, value = token.partition("=")
                parameters[key] = value
            elif parameters:
                raise MeasurementError(f"instance {name}: {token!r} follows its parameters")
            else:
                words.append(token)
        if not words:
            raise MeasurementError(f"instance {name} names no subcircuit")
        return Element(name, words[:-1], words[-1], parameters)
    return Element(name, tokens[1:1 + NODE_COUNTS.get(name[0], 0)], None)


def parse_netlist(text, title=False):
    """Subcircuit definitions and top-level elements of a SPICE netlist.

    Set title when the text starts with a deck's title line. Included files
    are not followed, so the text must hold every project subcircuit.
    """
    lines = text.lower().splitlines()
    if title:
        lines = lines[1:]
    top = Subcircuit(None, [], {})
    cells = {}
    scope = top
    in_control = False
    for line in _logical_lines("\n".join(lines)):
        tokens = _tokens(line)
        keyword = tokens[0]

        # control blocks and dot lines
        if in_control:
            in_control = keyword != ".endc"
            continue
        if keyword == ".control":
            in_control = True
            continue
        if keyword == ".end":
            break
        if keyword == ".subckt":
            if scope is not top:
                raise MeasurementError(f".subckt {tokens[1]} is nested inside {scope.name}")
            ports = []
            for token in tokens[2:]:
                if token == "params:" or "=" in token:
                    break
                ports.append(token)
            scope = Subcircuit(tokens[1], ports, {})
            continue
        if keyword == ".ends":
            if scope is top:
                raise MeasurementError(".ends without .subckt")
            if scope.name in cells and cells[scope.name] != scope:
                raise MeasurementError(f"subcircuit {scope.name} is defined twice, differently")
            cells[scope.name] = scope
            scope = top
            continue
        if keyword.startswith("."):
            continue

        element = _element(tokens)
        if element.name in scope.elements:
            raise MeasurementError(f"element {element.name} appears twice in {scope.name or 'the top level'}")
        scope.elements[element.name] = element

    if scope is not top:
        raise MeasurementError(f".subckt {scope.name} has no .ends")
    return Netlist(top, cells)


def read_netlist(deck, *cells):
    """Parse a deck (its first line is the title) together with cell files."""
    text = Path(deck).read_text().split("\n", 1)
    body = text[1] if len(text) > 1 else ""

    # cells first, because parsing stops at the deck's .end
    cell_text = "\n".join(Path(path).read_text() for path in cells)
    return parse_netlist(cell_text + "\n" + body)


def _is_sub_entry(name, names):
    return any(name[:index] in names for index, char in enumerate(name) if char in "._" and index > 0)


def _element_name(entry):
    return entry[len("onoise") + 1:]


def _locate(netlist, entry):
    """The device a contribution belongs to, or None for a top-level element."""
    parts = _element_name(entry).split(".")
    if len(parts) == 1:
        return None
    if len(parts[0]) != 1:
        raise MeasurementError(f"{entry}: cannot read a device path from this name")

    scope = netlist.top
    trail = []
    for part in parts[1:]:
        element = scope.elements.get(part)
        trail.append(part)
        if element is None:
            raise MeasurementError(f"{entry}: no instance {'.'.join(trail)} in the netlist")
        if element.cell in netlist.cells:
            scope = netlist.cells[element.cell]
            continue
        return Device(".".join(trail), scope.name, element.nodes)
    raise MeasurementError(f"{entry}: {'.'.join(trail)} is a subcircuit, not a device")


def _check_rule(netlist, left_out):
    for cell, ports in left_out.items():
        definition = netlist.cells.get(cell.lower())
        if definition is None:
            continue
        unknown = {port.lower() for port in ports} - set(definition.ports) - {"*"}
        if unknown:
            raise MeasurementError(f"{cell} has no port {', '.join(sorted(unknown))}")


def _is_left_out(device, left_out):
    for cell, ports in left_out.items():
        if device.cell == cell.lower():
            ports = {port.lower() for port in ports}
            return "*" in ports or bool(ports & set(device.nodes))
    return False


def left_out_device(netlist, entry, left_out=DEFAULT_LEFT_OUT):
    """The device behind a contribution when the rule leaves it out of the LNA's figure, else None."""
    device = _locate(netlist, entry)
    if device is not None and _is_left_out(device, left_out):
        return device
    return None


def device_totals(values):
    """Each device's output-noise density from a 'print all' table of a one-point .noise run."""
    entries = {name: value for name, value in values.items() if name.startswith("onoise")}
    spectrum = entries.pop("onoise_spectrum", None)
    if spectrum is None:
        raise MeasurementError("no onoise_spectrum in the table (was the .noise run one point with a summary?)")
    names = set(entries)
    totals = {name: value for name, value in entries.items() if not _is_sub_entry(name, names)}
    if not totals:
        raise MeasurementError("no device contributions in the table")
    orphans = sorted(name for name in totals if name.endswith(SUB_ENTRY_ENDINGS))
    if orphans:
        raise MeasurementError(f"sub-entries without their device total: {', '.join(orphans[:3])}")

    # the device totals must account for the whole output noise
    power = sum(value**2 for value in totals.values())
    if abs(power - spectrum**2) > SUM_TOLERANCE * spectrum**2:
        raise MeasurementError(
            f"device totals give {math.sqrt(power):.4g} V/rtHz against onoise_spectrum "
            f"{spectrum:.4g} V/rtHz (table truncated or garbled)"
        )
    return totals


def noise_figure(values, netlist, left_out=DEFAULT_LEFT_OUT, port="rport", quad_cell=QUAD_CELL, port_kelvin=T0):
    """LNA noise figure from per-device output-noise densities.

    F is the output noise power of every contribution that is not left out,
    over that of the port resistor referred to 290 K. The port makes its noise
    at port_kelvin, the circuit temperature, because ngspice offsets a
    resistor's own temp= by tnom in .noise; its power is scaled by
    290/port_kelvin so that F is referred to kT0 at every corner. A device
    is left out when it sits directly in a cell of left_out with a node on
    one of the listed ports ('*' for every device of the cell). quad_share
    is the increment of F that the left-out MOSFETs of quad_cell would add.
    """
    if isinstance(netlist, str):
        netlist = parse_netlist(netlist)
    _check_rule(netlist, left_out)
    totals = device_totals(values)

    port_entries = [name for name in totals if _element_name(name) == port.lower()]
    if not port_entries:
        raise MeasurementError(f"no contribution of the port resistor {port}")
    if not port_kelvin > 0:
        raise MeasurementError(f"port temperature {port_kelvin} K is not physical")
    port_power = totals[port_entries[0]] ** 2 * T0 / port_kelvin
    if port_power == 0:
        raise MeasurementError(f"port resistor {port} makes no noise")

    # sort the contributions
    kept = 0.0
    quad = 0.0
    for name, value in totals.items():
        if name == port_entries[0]:
            kept += port_power
            continue
        device = left_out_device(netlist, name, left_out)
        if device is not None:
            if device.cell == quad_cell.lower() and _element_name(name).startswith("m."):
                quad += value**2
            continue
        kept += value**2

    return NoiseFigure(10.0 * math.log10(kept / port_power), values.get("frequency"), quad / port_power)


def nf_from_tables(tables, netlist, **options):
    """The worst noise figure of several one-point tables, with its frequency.

    tables is a list of tables that carry their frequency entry, or a dict
    of tables keyed by frequency.
    """
    if isinstance(netlist, str):
        netlist = parse_netlist(netlist)
    if isinstance(tables, dict):
        labelled = list(tables.items())
    else:
        labelled = [(table.get("frequency"), table) for table in tables]

    results = []
    for frequency, table in labelled:
        if frequency is None:
            raise MeasurementError("noise table has no frequency")
        if "frequency" in table and not math.isclose(table["frequency"], frequency, rel_tol=1e-6):
            raise MeasurementError(f"table for {frequency:.6g} Hz was run at {table['frequency']:.6g} Hz")
        result = noise_figure(table, netlist, **options)._replace(frequency=frequency)
        results.append((result.nf_db, result))
    return worst(results)[1]
