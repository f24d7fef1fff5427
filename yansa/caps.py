"""Capacitors of a SPICE netlist, summed per net (an extraction's wiring load).

node_caps(path, nets) gives each named net's total capacitance in farads: to
ground and to every other net, so a capacitor between two of the nets counts
for both. between(path, pairs) gives the capacitance between two nets. Net
names compare case-blind. A missing file, a capacitor line that does not
parse, or a named net with no capacitor raises CapsError.
"""
import os
import re


class CapsError(ValueError):
    """A netlist that is missing or garbled, or holds no capacitor on a net asked for."""


SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?f?$")


def spice_value(text):
    """A SPICE number with an optional scale suffix and farad unit ('1.5e-15', '1.5f', '1.5fF')."""
    match = NUMBER.match(text.lower())
    if not match:
        raise CapsError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise CapsError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def capacitors(path):
    """(net, net, farads) for each capacitor of the netlist at path, net names in lower case."""
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise CapsError(f"{path}: no such netlist")
    try:
        text = open(path, encoding="ascii").read()
    except (UnicodeDecodeError, OSError) as err:
        raise CapsError(f"{path}: {err}") from err
    found = []
    for line in logical_lines(text):
        fields = line.split()
        if not fields[0].lower().startswith("c"):
            continue
        if len(fields) < 4:
            raise CapsError(f"{path}: capacitor line too short: {line!r}")
        value = fields[3].split("=", 1)[-1]
        try:
            farads = spice_value(value)
        except CapsError as err:
            raise CapsError(f"{path}: {line!r}: {err}") from err
        if farads < 0:
            raise CapsError(f"{path}: negative capacitor: {line!r}")
        found.append((fields[1].lower(), fields[2].lower(), farads))
    return found


def node_caps(path, nets):
    """Return {net: total capacitance in F} for each of nets in the netlist at path."""
    wanted = {net.lower(): net for net in nets}
    totals = {net: 0.0 for net in nets}
    count = {net: 0 for net in nets}
    for a, b, farads in capacitors(path):
        for node in {a, b}:
            if node in wanted:
                totals[wanted[node]] += farads
                count[wanted[node]] += 1
    empty = [net for net in nets if count[net] == 0]
    if empty:
        raise CapsError(f"{os.fspath(path)}: no capacitor on {', '.join(empty)}")
    return totals


def between(path, pairs):
    """Return {(a, b): capacitance in F between nets a and b} for each pair; 0 where none."""
    totals = {pair: 0.0 for pair in pairs}
    keys = {frozenset((a.lower(), b.lower())): (a, b) for a, b in pairs}
    for a, b, farads in capacitors(path):
        pair = keys.get(frozenset((a, b)))
        if pair is not None and a != b:
            totals[pair] += farads
    return totals


def difference_pct(a, b):
    """(a - b) in percent of the smaller of the two."""
    return 100.0 * (a - b) / min(a, b)
