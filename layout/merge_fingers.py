#!/usr/bin/env python3
"""Merge the parallel MOS fingers of a flat extracted netlist into nf instances."""
import re
import sys
from pathlib import Path

AREAS = ("ad", "pd", "as", "ps")
REQUIRED = AREAS + ("w", "l")
MOS_MODEL = re.compile(r"[np]fet", re.IGNORECASE)
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)


class NetlistError(Exception):
    pass


def number(text, where):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{where}: '{text}' is not a number")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def show(value):
    return f"{value:.10g}"


def logical_lines(text, path):
    """Join '+' continuations, keeping the physical lines of each statement."""
    statements = []
    for count, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not statements or not statements[-1]["text"].strip() or statements[-1]["text"].lstrip().startswith("*"):
                raise NetlistError(f"{path}:{count}: continuation with nothing to continue")
            statements[-1]["text"] += " " + line[1:]
            statements[-1]["raw"].append(line)
        else:
            statements.append({"line": count, "text": line, "raw": [line]})
    return statements


def split_parameters(tokens, where):
    nodes, parameters = [], {}
    for token in tokens:
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value:
                raise NetlistError(f"{where}: bad parameter '{token}'")
            parameters[key.lower()] = value
        elif parameters:
            raise NetlistError(f"{where}: stray '{token}' after the parameters")
        else:
            nodes.append(token)
    return nodes, parameters


def parse_device(statement, where):
    tokens = statement["text"].split()
    nodes, parameters = split_parameters(tokens[1:], where)
    if len(nodes) < 2:
        raise NetlistError(f"{where}: subcircuit instance with no model")
    model = nodes[-1]
    if not MOS_MODEL.search(model):
        return None
    if len(nodes) != 5:
        raise NetlistError(f"{where}: MOS {tokens[0]} needs drain, gate, source and body, got {len(nodes) - 1} nodes")
    missing = [key for key in REQUIRED if key not in parameters]
    if missing:
        raise NetlistError(f"{where}: MOS {tokens[0]} lacks {', '.join(k + '=' for k in missing)}")
    values = {key: number(parameters[key], where) for key in REQUIRED + ("nf",) if key in parameters}
    others = tuple(sorted((k, v) for k, v in parameters.items() if k not in REQUIRED + ("nf",)))
    drain, gate, source, body = nodes[:4]
    return {"name": tokens[0], "drain": drain, "gate": gate, "source": source, "body": body, "model": model,
            "order": list(parameters), "raw_parameters": parameters, "values": values, "others": others}


def parse(text, path):
    """Return the statements, each tagged as kept, capacitor or MOS, and the port list."""
    ports = None
    inside = False
    ended = False
    for statement in logical_lines(text, path):
        where = f"{path}:{statement['line']}"
        stripped = statement["text"].strip()
        statement["kind"] = "kept"
        if not stripped or stripped.startswith("*"):
            yield statement
            continue
        word = stripped.split()[0].lower()
        if word == ".subckt":
            if ports is not None:
                raise NetlistError(f"{where}: a second .subckt")
            ports = stripped.split()[1:]
            inside = True
        elif word == ".ends":
            if not inside:
                raise NetlistError(f"{where}: .ends with no .subckt")
            inside, ended = False, True
        elif word == ".end" and not inside:
            pass
        elif not inside:
            raise NetlistError(f"{where}: '{stripped[:40]}' outside the subcircuit")
        elif word[0] == "c":
            tokens = stripped.split()
            if len(tokens) < 4:
                raise NetlistError(f"{where}: capacitor needs two nodes and a value")
            number(tokens[3], where)
            split_parameters(tokens[4:], where)
            statement["kind"] = "capacitor"
        elif word[0] == "x":
            device = parse_device(statement, where)
            if device:
                statement["kind"] = "mos"
                statement["device"] = device
        else:
            raise NetlistError(f"{where}: unknown element '{stripped.split()[0]}'")
        statement["ports"] = ports
        yield statement
    if ports is None:
        raise NetlistError(f"{path}: no .subckt")
    if not ended:
        raise NetlistError(f"{path}: no .ends")


def count_once(statements):
    """Take each net's node total off the shorted finger that carries it.

    Magic gives every finger its own share of the source and drain diffusion, but on a finger
    whose drain and source are one net (a dummy) one terminal gets the whole net's area and
    perimeter on top of those shares. That terminal keeps only what the shares leave out, so
    the net's junction is simulated once. Returns {net: (device name, total area)}."""
    terminals = {}
    for statement in statements:
        if statement["kind"] != "mos":
            continue
        device = statement["device"]
        terminals.setdefault(device["drain"], []).append((device, "ad", "pd"))
        terminals.setdefault(device["source"], []).append((device, "as", "ps"))

    corrected = {}
    for net, entries in terminals.items():
        shorted = [entry for entry in entries if entry[0]["drain"] == entry[0]["source"] == net]
        if not shorted:
            continue
        device, area, perimeter = max(shorted, key=lambda entry: entry[0]["values"][entry[1]])
        others = [entry for entry in entries if entry[0] is not device or entry[1] != area]
        rest_area = sum(entry[0]["values"][entry[1]] for entry in others)
        rest_perimeter = sum(entry[0]["values"][entry[2]] for entry in others)
        total_area = device["values"][area]
        total_perimeter = device["values"][perimeter]
        if total_area <= rest_area * (1 + 1e-9) or total_perimeter < rest_perimeter:
            continue
        device["values"][area] = total_area - rest_area
        device["values"][perimeter] = total_perimeter - rest_perimeter
        device["changed"] = True
        corrected[net] = (device["name"], total_area)
    return corrected


def group_key(device):
    return (device["model"].lower(), device["gate"], device["body"], device["values"]["l"],
            frozenset((device["drain"], device["source"])), device["others"])


def merge(statements):
    """Fold every finger into the first of its group, which keeps its place and orientation."""
    groups = {}
    out = []
    for statement in statements:
        if statement["kind"] != "mos":
            out.append(statement)
            continue
        device = statement["device"]
        key = group_key(device)
        if key not in groups:
            merged = dict(device, values=dict(device["values"]), fingers=1)
            merged["values"].setdefault("nf", 1.0)
            groups[key] = merged
            out.append({"kind": "mos", "device": merged, "raw": statement["raw"]})
            continue
        merged = groups[key]
        values = device["values"]
        reversed_finger = device["drain"] != merged["drain"]
        drain_area, drain_perimeter = ("as", "ps") if reversed_finger else ("ad", "pd")
        source_area, source_perimeter = ("ad", "pd") if reversed_finger else ("as", "ps")
        merged["values"]["ad"] += values[drain_area]
        merged["values"]["pd"] += values[drain_perimeter]
        merged["values"]["as"] += values[source_area]
        merged["values"]["ps"] += values[source_perimeter]
        merged["values"]["w"] += values["w"]
        merged["values"]["nf"] += values.get("nf", 1.0)
        merged["fingers"] += 1
    return out


def device_line(device):
    keys = device["order"] + ([] if "nf" in device["order"] else ["nf"])
    words = [device["name"], device["drain"], device["gate"], device["source"], device["body"], device["model"]]
    for key in keys:
        if key in device["values"]:
            value = device["values"][key]
            words.append(f"{key}={int(value) if key == 'nf' else show(value)}")
        else:
            words.append(f"{key}={device['raw_parameters'][key]}")
    return " ".join(words)


def render(statements, source):
    lines = [f"* generated by layout/merge_fingers.py from {source}"]
    for statement in statements:
        device = statement.get("device")
        if device and (device.get("fingers", 1) > 1 or device.get("changed")):
            lines.append(device_line(device))
        else:
            lines.extend(statement["raw"])
    return "\n".join(lines) + "\n"


def totals(statements):
    """Width per group of parallel devices, with the ports and the capacitance."""
    widths = {}
    capacitance = 0.0
    ports = None
    for statement in statements:
        ports = statement.get("ports") or ports
        if statement["kind"] == "mos":
            key = group_key(statement["device"])
            widths[key] = widths.get(key, 0.0) + statement["device"]["values"]["w"]
        elif statement["kind"] == "capacitor":
            capacitance += number(statement["text"].split()[3], "total")
    return ports, widths, capacitance


def device_key(tokens, where):
    """(kind, terminals, model, l) of a MOS or res_high_po instance line, and its total w;
    None for anything else. Drain and source are one set, as LVS treats them."""
    nodes, parameters = split_parameters(tokens[1:], where)
    model = nodes[-1].lower() if len(nodes) > 1 else ""
    length = number(parameters.get("l", "0"), where)
    if MOS_MODEL.search(model) and len(nodes) == 5:
        width = number(parameters["w"], where)
        return ("mos", nodes[1], nodes[3], frozenset((nodes[0], nodes[2])), model, round(length, 4)), width
    if "res_high_po" in model and len(nodes) == 4:
        # the extracted model names the width (res_high_po_2p85), the schematic gives w
        return ("res", nodes[2], frozenset(nodes[:2]), round(length, 4)), 0.0
    return None


def schematic_names(path):
    """Schematic instance name for each device key that exactly one schematic device has."""
    found = {}
    for statement in logical_lines(path.read_text(), path):
        tokens = statement["text"].split()
        if not tokens or tokens[0][0].lower() != "x":
            continue
        keyed = device_key(tokens, f"{path}:{statement['line']}")
        if keyed:
            found.setdefault(keyed[0], []).append((tokens[0], keyed[1]))
    return {key: devices[0] for key, devices in found.items() if len(devices) == 1}


def rename(text, names, where):
    """Give each merged device the name of its one schematic device of the same terminals,
    model, length and total width, so that device names read the same as in the schematic."""
    lines = text.split("\n")
    taken = {line.split()[0].lower() for line in lines if line.strip() and not line.startswith(("*", "+", "."))}
    for index, line in enumerate(lines):
        tokens = line.split()
        if not tokens or tokens[0][0].lower() != "x":
            continue
        # an unmerged device keeps its continuation lines, which may hold w and l
        following = index + 1
        while following < len(lines) and lines[following].startswith("+"):
            tokens += lines[following][1:].split()
            following += 1
        keyed = device_key(tokens, where)
        if not keyed or keyed[0] not in names:
            continue
        name, width = names[keyed[0]]
        if keyed[0][0] == "mos" and abs(width - keyed[1]) > 0.01 * width:
            continue
        if name.lower() in taken:
            continue
        taken.add(name.lower())
        lines[index] = name + line[len(tokens[0]):]
    return "\n".join(lines)


def main(argv):
    if len(argv) not in (3, 4):
        print("usage: merge_fingers.py IN OUT [SCHEMATIC]", file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    try:
        statements = list(parse(source.read_text(), source))
        corrected = count_once(statements)
        merged = merge(statements)
        text = render(merged, source)
        if len(argv) == 4:
            text = rename(text, schematic_names(Path(argv[3])), target)

        # read our own output back and compare
        again = list(parse(text, target))
        before, after = totals(statements), totals(again)
        if before[0] != after[0]:
            raise NetlistError(f"ports differ after the merge: {before[0]} against {after[0]}")
        if before[1].keys() != after[1].keys() or any(
                abs(before[1][key] - after[1][key]) > 1e-9 * before[1][key] for key in before[1]):
            raise NetlistError("total width per device group differs after the merge")
        if abs(before[2] - after[2]) > 1e-9 * max(before[2], 1e-30):
            raise NetlistError("total capacitance differs after the merge")
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1

    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    fingers = sum(statement["kind"] == "mos" for statement in statements)
    instances = sum(statement["kind"] == "mos" for statement in again)
    capacitors = sum(statement["kind"] == "capacitor" for statement in again)
    print(f"merge_fingers: {fingers} fingers in, {instances} instances out, {capacitors} capacitors kept; "
          f"check: {len(before[0])} ports and the width of {len(before[1])} device groups unchanged")
    for net, (name, area) in sorted(corrected.items()):
        print(f"merge_fingers: the {show(area)} um2 total of {net} on the shorted finger {name} counted once")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
