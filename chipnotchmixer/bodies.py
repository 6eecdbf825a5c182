# Resistor bodies of the extracted core

import re
from dataclasses import dataclass

# Magic's sky130 extraction leaves the body of a kit metal resistor on a net of
# its own, named after its layer (net_..._m5), that only capacitors touch.
BODY_NET = re.compile(r"^net_\S+_(l1|m[1-5])$")
METAL_RESISTOR = re.compile(r"^sky130_fd_pr__res_generic_(l1|m[1-5])$")
FLOAT_TIE = 1e12


class BodyError(ValueError):
    """A netlist whose floating nets cannot be joined to their resistors."""


@dataclass
class Join:
    """One body joined to a node of its resistor. lost is what the floating body hides of its
    capacitance to other nets: that capacitance, C_o, reaches the resistor only in series with
    the body's own capacitance to the resistor's terminals, C_t, so C_o^2 / (C_o + C_t) of it
    is missing until the body is joined."""
    body: str
    resistor: str
    node: str
    farads: float
    other: float
    lost: float


def spice_value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text)
    if not found:
        raise BodyError(f"'{text}' is not a SPICE number")
    suffix = found.group(2).lower()
    for name in ("meg", "f", "p", "n", "u", "m", "k", "g"):
        if suffix.startswith(name):
            return float(found.group(1)) * scale[name]
    if suffix:
        raise BodyError(f"'{text}' has an unknown unit")
    return float(found.group(1))


def subcircuit(text, name):
    """Index range of the body lines of one subcircuit, continuation lines joined first."""
    lines = text.replace("\n+", " ").splitlines()
    start = next((index for index, line in enumerate(lines)
                  if line.split()[:2] == [".subckt", name]), None)
    if start is None:
        raise BodyError(f"the netlist holds no subcircuit {name}")
    end = next((index for index in range(start + 1, len(lines)) if lines[index].startswith(".ends")), None)
    if end is None:
        raise BodyError(f"the subcircuit {name} has no .ends")
    return lines, start, end


def elements(lines, start, end):
    """Each element line of the subcircuit as its tokens, with the element's nets and model."""
    found = []
    for index in range(start + 1, end):
        tokens = lines[index].split()
        if not tokens or tokens[0].startswith(("*", ".")):
            continue
        kind = tokens[0][0].upper()
        model = next((token for token in tokens[1:] if token.startswith("sky130_fd_pr__")), None)
        if kind == "C" and model is None:
            if len(tokens) < 4:
                raise BodyError(f"an unreadable capacitor line: {lines[index]}")
            found.append((index, kind, tokens[1:3], None, spice_value(tokens[3])))
        elif kind == "R" and model is None:
            if len(tokens) < 4:
                raise BodyError(f"an unreadable resistor line: {lines[index]}")
            found.append((index, kind, tokens[1:3], None, spice_value(tokens[3])))
        elif kind in "XRMC" and model is not None:
            found.append((index, kind, tokens[1:tokens.index(model)], model, None))
        else:
            raise BodyError(f"an element the body check cannot read: {lines[index]}")
    return found


def floating(found):
    """Nets that only capacitors and the extractor's float ties touch, with their capacitance to each other net."""
    touched = {}
    for _, kind, nets, model, value in found:
        for net in nets:
            entry = touched.setdefault(net, {"other": False, "couplings": {}})
            if kind == "C" and model is None:
                other = nets[1] if net == nets[0] else nets[0]
                entry["couplings"][other] = entry["couplings"].get(other, 0.0) + value
            elif not (kind == "R" and model is None and value >= FLOAT_TIE and "0" in nets):
                entry["other"] = True
    return {net: entry["couplings"] for net, entry in touched.items()
            if net != "0" and not entry["other"] and entry["couplings"]}


def join_bodies(text, cell="chipnotchmixer_core"):
    """The netlist with each floating resistor body joined to its resistor, and the joins made.

    A body goes to the kit metal resistor of its layer that it couples to most, through the
    resistor's terminals and the nets one device beyond its inner terminals, and is
    joined to that resistor's terminal that is a port of the cell, or else to the terminal it
    couples to most. A floating net that is no resistor body, or that no resistor claims, fails."""
    lines, start, end = subcircuit(text, cell)
    ports = set(lines[start].split()[2:])
    found = elements(lines, start, end)
    resistors = [(lines[index].split()[0], nets, METAL_RESISTOR.match(model).group(1))
                 for index, kind, nets, model, _ in found if model and METAL_RESISTOR.match(model)]

    # Reach of each resistor: its terminals, and the nets one device beyond its inner terminals
    devices = [nets for _, _, nets, model, _ in found if model]
    reach = {}
    for name, nets, _ in resistors:
        near = set(nets)
        for terminal in nets:
            if terminal not in ports:
                near |= {net for device in devices if terminal in device for net in device}
        reach[name] = near
    joins = []
    renamed = {}
    claimed = {}
    for net, couplings in sorted(floating(found).items()):
        layer = BODY_NET.match(net)
        if not layer:
            raise BodyError(f"the net {net} touches only capacitors and is no resistor body")
        candidates = []
        for name, nets, resistor_layer in resistors:
            if resistor_layer != layer.group(1):
                continue
            coupling = sum(couplings.get(near, 0.0) for near in reach[name])
            if coupling > 0:
                candidates.append((coupling, name, nets))
        if not candidates:
            raise BodyError(f"the body net {net} couples to no terminal of a {layer.group(1)} resistor")
        candidates.sort(reverse=True)
        if len(candidates) > 1 and candidates[1][0] >= 0.999 * candidates[0][0]:
            raise BodyError(f"the body net {net} couples alike to {candidates[0][1]} and {candidates[1][1]}")
        _, name, nets = candidates[0]
        if name in claimed:
            raise BodyError(f"the body nets {claimed[name]} and {net} both belong to {name}")
        claimed[name] = net
        on_port = [terminal for terminal in nets if terminal in ports]
        pool = on_port or nets
        node = max(pool, key=lambda terminal: couplings.get(terminal, 0.0))
        renamed[net] = node
        other = sum(value for net_name, value in couplings.items() if net_name not in nets)
        lost = other * other / (other + sum(couplings.get(terminal, 0.0) for terminal in nets))
        joins.append(Join(net, name, node, sum(couplings.values()), other, lost))

    # Rename each body to its node, dropping its float tie and any capacitor it shorts
    kept = []
    for index, line in enumerate(lines):
        if start < index < end:
            tokens = line.split()
            if tokens and tokens[0][0].upper() in "CR" and len(tokens) >= 3 and (tokens[1] in renamed or tokens[2] in renamed):
                if tokens[0][0].upper() == "R" and "0" in tokens[1:3]:
                    continue
                tokens[1:3] = [renamed.get(token, token) for token in tokens[1:3]]
                if tokens[1] == tokens[2]:
                    continue
                line = " ".join(tokens)
        kept.append(line)
    return "\n".join(kept) + "\n", joins
