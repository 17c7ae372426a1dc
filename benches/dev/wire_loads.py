#!/usr/bin/env python3
# Wire load check
import os
import re
import sys

RULES = """\
usage: wire_loads.py NETLIST...

Lists the nets that carry no wire load, a capacitor from the net to ground
whose value mentions wire_scale, and the nets that carry more than one.

A deck (a file with top-level elements) is flattened from its top level, so a
net between blocks counts as loaded when any block on it, or the deck, carries
the load. A file of subcircuits alone is checked from each subcircuit that no
other one instantiates, and its ports are listed apart, because the block that
drives a port carries its load.

These nets need no load:
  - supply and ground nets, named 0, gnd, vdd* or vss*
  - nets on a terminal of an ideal bench source (V, E, H, or B with V=)
  - nets joined to such a net by a resistor whose value lacks res_scale,
    which the bench means as ideal (code drivers through 1 kOhm)

Exit status: 0 when every net has one load, 1 when some have none or more
than one, 2 when a netlist cannot be read (a missing file, an unknown element
or an unparsed line).
"""

GROUND_NAMES = ("0", "gnd")
SOURCE_LETTERS = "veh"
TWO_NODE_LETTERS = "rclvidbfh"


class NetlistError(Exception):
    pass


def tokenize(line, where):
    # Join "name = value" and keep braces and quotes whole
    line = re.sub(r"\s*=\s*", "=", line)
    tokens = []
    current = ""
    depth = 0
    quote = False
    for character in line:
        if character == "'" and depth == 0:
            quote = not quote
        elif character == "{" and not quote:
            depth += 1
        elif character == "}" and not quote:
            depth -= 1
            if depth < 0:
                raise NetlistError(f"{where}: unbalanced braces")
        if character.isspace() and depth == 0 and not quote:
            if current:
                tokens.append(current)
            current = ""
        else:
            current += character
    if depth != 0 or quote:
        raise NetlistError(f"{where}: unbalanced braces or quotes")
    if current:
        tokens.append(current)
    if any(token.startswith("=") for token in tokens):
        raise NetlistError(f"{where}: a value with no name")
    return tokens


def strip_comment(line):
    # Drop inline comments, ngspice style
    for marker in (" ;", "\t;", " $ ", "\t$ "):
        position = line.find(marker)
        if position >= 0:
            line = line[:position]
    if line.startswith(";"):
        return ""
    return line.rstrip()


def logical_lines(path, is_top, seen):
    # Read one file, joining continuations and following includes
    if not os.path.isfile(path):
        raise NetlistError(f"{path}: no such file")
    real = os.path.realpath(path)
    if real in seen:
        raise NetlistError(f"{path}: included twice")
    seen.add(real)
    with open(path, encoding="utf-8", errors="strict") as handle:
        raw = handle.read().splitlines()
    if is_top and raw:
        raw = raw[1:]
        first = 2
    else:
        first = 1
    pending = None
    in_control = False
    for number, text in enumerate(raw, start=first):
        text = text.strip()
        where = f"{path}:{number}"
        lower = text.lower()
        if in_control:
            if lower.startswith(".endc"):
                in_control = False
            continue
        if lower.startswith(".control"):
            if pending:
                yield pending
                pending = None
            in_control = True
            continue
        if not text or text.startswith("*"):
            continue
        text = strip_comment(text)
        if not text:
            continue
        if text.startswith("+"):
            if pending is None:
                raise NetlistError(f"{where}: continuation with no line before it")
            pending = (pending[0] + " " + text[1:], pending[1])
            continue
        if pending:
            yield pending
        pending = (text, where)
    if pending:
        yield pending
    if in_control:
        raise NetlistError(f"{path}: .control with no .endc")


def read_netlist(path, is_top=True, seen=None):
    # Collect subcircuits and top-level elements from a file and its includes
    if seen is None:
        seen = set()
    subcircuits = {}
    top = []
    current = None
    for text, where in logical_lines(path, is_top, seen):
        tokens = tokenize(text, where)
        keyword = tokens[0].lower()
        if keyword.startswith("."):
            if keyword in (".include", ".inc"):
                if len(tokens) != 2:
                    raise NetlistError(f"{where}: unparsed include")
                name = tokens[1].strip("'\"")
                if not os.path.isabs(name):
                    name = os.path.join(os.path.dirname(path), name)
                included = read_netlist(name, False, seen)
                for key, value in included[0].items():
                    if key in subcircuits:
                        raise NetlistError(f"{where}: subcircuit {key} defined twice")
                    subcircuits[key] = value
                (current["elements"] if current else top).extend(included[1])
            elif keyword == ".subckt":
                if current is not None:
                    raise NetlistError(f"{where}: nested .subckt")
                if len(tokens) < 2:
                    raise NetlistError(f"{where}: .subckt with no name")
                ports = [token.lower() for token in tokens[2:] if "=" not in token]
                current = {"name": tokens[1].lower(), "ports": ports, "elements": [], "where": where}
            elif keyword == ".ends":
                if current is None:
                    raise NetlistError(f"{where}: .ends with no .subckt")
                if current["name"] in subcircuits:
                    raise NetlistError(f"{where}: subcircuit {current['name']} defined twice")
                subcircuits[current["name"]] = current
                current = None
            elif keyword == ".lib":
                raise NetlistError(f"{where}: .lib is not followed")
            elif keyword == ".end":
                break
            continue
        element = parse_element(tokens, where)
        (current["elements"] if current else top).append(element)
    if current is not None:
        raise NetlistError(f"{path}: .subckt {current['name']} has no .ends")
    return subcircuits, top


def parse_element(tokens, where):
    # Split an element line into its name, nodes, model and value
    name = tokens[0].lower()
    letter = name[0]
    if letter in TWO_NODE_LETTERS:
        if len(tokens) < 3:
            raise NetlistError(f"{where}: element {tokens[0]} has too few fields")
        nodes = [tokens[1].lower(), tokens[2].lower()]
        return {"name": name, "nodes": nodes, "value": " ".join(tokens[3:]), "where": where}
    if letter in "eg":
        if len(tokens) < 4:
            raise NetlistError(f"{where}: element {tokens[0]} has too few fields")
        if tokens[3].lower().startswith("poly"):
            raise NetlistError(f"{where}: POLY sources are not read")
        head = tokens[3].lower()
        count = 2 if head.startswith(("value", "vol", "cur", "table", "laplace", "{")) else 4
        if len(tokens) < count + 2:
            raise NetlistError(f"{where}: element {tokens[0]} has too few fields")
        return {"name": name, "nodes": [t.lower() for t in tokens[1:count + 1]],
                "value": " ".join(tokens[count + 1:]), "where": where}
    if letter in "mnx":
        plain = [token for token in tokens[1:] if "=" not in token]
        if len(plain) < 2:
            raise NetlistError(f"{where}: element {tokens[0]} has no nodes or no model")
        return {"name": name, "nodes": [t.lower() for t in plain[:-1]],
                "model": plain[-1].lower(), "value": "", "where": where}
    raise NetlistError(f"{where}: element {tokens[0]} of an unknown kind")


def is_ground(net):
    return net in GROUND_NAMES or net.startswith("vss")


def is_supply(net):
    return is_ground(net) or net.startswith("vdd")


def elaborate(subcircuits, elements, mapping, prefix, scope, flat, stack):
    # Flatten elements into (element, flat nodes, owner scope) rows
    for element in elements:
        nodes = []
        for node in element["nodes"]:
            if node in mapping:
                nodes.append(mapping[node])
            elif node in GROUND_NAMES:
                nodes.append(node)
            else:
                nodes.append((prefix + node, scope, node))
        if element["name"][0] == "x":
            model = element["model"]
            if model not in subcircuits:
                raise NetlistError(f"{element['where']}: subcircuit {model} is not defined")
            if model in stack:
                raise NetlistError(f"{element['where']}: subcircuit {model} instantiates itself")
            child = subcircuits[model]
            if len(child["ports"]) != len(nodes):
                raise NetlistError(f"{element['where']}: {len(nodes)} nodes for the "
                                   f"{len(child['ports'])} ports of {model}")
            inner = dict(zip(child["ports"], nodes))
            elaborate(subcircuits, child["elements"], inner, prefix + element["name"] + ".",
                      model, flat, stack + [model])
        else:
            flat.append((element, nodes, prefix))


def flat_name(node):
    return node if isinstance(node, str) else node[0]


def owner_local(node):
    return node if isinstance(node, str) else node[2]


def check(subcircuits, top, report):
    # Flatten from the top level or from each unused subcircuit
    flat = []
    roots = []
    if top:
        roots.append(("top level", None))
        elaborate(subcircuits, top, {}, "", "top level", flat, [])
    else:
        used = {element["model"] for definition in subcircuits.values()
                for element in definition["elements"] if element["name"][0] == "x"}
        for name in sorted(subcircuits):
            if name in used:
                continue
            roots.append((name, subcircuits[name]))
            mapping = {port: (f"{name}:{port}", name, port) for port in subcircuits[name]["ports"]}
            elaborate(subcircuits, subcircuits[name]["elements"], mapping, name + ":", name,
                      flat, [name])
    if not roots:
        raise NetlistError("no top level and no subcircuit")
    report(f"flattened {len(flat)} elements from {', '.join(root for root, _ in roots)}")

    # Gather every net with the scope that owns it
    owners = {}
    for _, nodes, _ in flat:
        for node in nodes:
            if not isinstance(node, str):
                owners.setdefault(node[0], (node[1], node[2]))
    ports = set()
    for root, definition in roots:
        if definition is not None:
            ports.update(f"{root}:{port}" for port in definition["ports"])

    # Mark loaded nets and nets set by ideal sources
    loaded = {}
    driven = set()
    for element, nodes, prefix in flat:
        letter = element["name"][0]
        names = [flat_name(node) for node in nodes]
        if letter == "c" and "wire_scale" in element["value"]:
            grounded = [is_ground(owner_local(node)) for node in nodes]
            if grounded[0] != grounded[1]:
                net = names[1] if grounded[0] else names[0]
                loaded.setdefault(net, []).append(prefix + element["name"])
        if letter in SOURCE_LETTERS or (letter == "b" and element["value"].lower().startswith("v")):
            driven.update(names)
    changed = True
    while changed:
        changed = False
        for element, nodes, _ in flat:
            if element["name"][0] != "r" or "res_scale" in element["value"]:
                continue
            names = [flat_name(node) for node in nodes]
            if (names[0] in driven) != (names[1] in driven):
                driven.update(names)
                changed = True

    # Sort the unloaded nets into missing ones and ports, and find doubled loads
    missing = {}
    open_ports = {}
    doubled = {}
    for name, (scope, local) in owners.items():
        if len(loaded.get(name, [])) > 1:
            doubled.setdefault(scope, set()).add(f"{local} ({' '.join(sorted(loaded[name]))})")
        if name in loaded or name in driven or is_supply(local):
            continue
        target = open_ports if name in ports else missing
        target.setdefault(scope, set()).add(local)
    return missing, open_ports, doubled, len(owners)


def main(arguments):
    if not arguments or arguments[0] in ("-h", "--help"):
        print(RULES, file=sys.stderr)
        return 2
    status = 0
    for path in arguments:
        print(f"reading {path}", flush=True)
        try:
            subcircuits, top = read_netlist(path)
            missing, open_ports, doubled, count = check(
                subcircuits, top, lambda text: print(f"  {text}", flush=True))
        except (NetlistError, UnicodeDecodeError, OSError) as error:
            print(f"error: {error}", flush=True)
            return 2

        # Report ports, missing loads and doubled loads
        print(f"  checked {count} local nets in {len(subcircuits)} subcircuits", flush=True)
        for scope in sorted(open_ports):
            print(f"  port without a load inside {scope}: {' '.join(sorted(open_ports[scope]))}")
        for scope in sorted(missing):
            print(f"  missing load in {scope}: {' '.join(sorted(missing[scope]))}")
        for scope in sorted(doubled):
            print(f"  more than one load in {scope}: {', '.join(sorted(doubled[scope]))}")
        if missing or doubled:
            status = 1
        else:
            print("  every local net carries one wire load")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
