import re

import numpy as np

from .raw import signal

FAMILIES = {
    "npn13g2": ("npn13g2", "npn13g2_5t"),
    "npn13g2v": ("npn13g2v", "npn13g2v_5t"),
}
HBT_MODELS = {name: family for family, names in FAMILIES.items() for name in names}
KIT_CELLS = {
    "bondpad", "cap_cmim", "cap_rfcmim", "cparasitic", "dantenna", "ddnwpsub", "diodevdd_2kv",
    "diodevdd_4kv", "diodevss_2kv", "diodevss_4kv", "dpantenna", "dpwdnw", "isolbox", "nmoscl_2",
    "nmoscl_4", "npn13g2l", "npn13g2l_5t", "ntap1", "pnpmpa", "ptap1", "rhigh", "rparasitic", "rppd",
    "rsil", "schottky_nbl1", "sg13_hv_nmos", "sg13_hv_pmos", "sg13_hv_svaricap", "sg13_lv_nmos",
    "sg13_lv_pmos",
}
DECK_CARDS = {".end", ".tran", ".op", ".ac", ".dc", ".noise", ".control"}
MAX_DEPTH = 50


class NetlistError(ValueError):
    pass


def _strip(line):
    if line.lstrip().startswith("*"):
        return ""
    line = line.split(";", 1)[0]
    line = re.split(r"\s\$|//", line, maxsplit=1)[0]
    return line.strip()


def _tokens(line):
    # keep {expressions} and 'quoted' values whole and glue "name = value"
    line = re.sub(r"\{[^}]*\}", lambda m: re.sub(r"\s+", "", m.group(0)), line)
    line = re.sub(r"'[^']*'", lambda m: re.sub(r"\s+", "", m.group(0)), line)
    line = re.sub(r"\s*=\s*", "=", line)
    return line.split()


def _statements(text, source):
    lines = text.splitlines()
    cards = {_strip(line).lower().split()[0] for line in lines[1:] if _strip(line)}
    if cards & DECK_CARDS:
        lines = lines[1:]
        first = 2
    else:
        first = 1

    statements = []
    for number, raw in enumerate(lines, first):
        line = _strip(raw)
        if not line:
            continue
        if line.startswith("+"):
            if not statements:
                raise NetlistError(f"{source}:{number}: continuation line with nothing to continue")
            statements[-1][1].extend(_tokens(line[1:].lower()))
            continue
        statements.append((number, _tokens(line.lower())))
    return statements


def parse(texts):
    """Collect subcircuits, top-level instances and global nodes from netlist texts.

    A text whose lines include .end, .control or an analysis card is a deck, and its first
    line is the title. Every other text is read as an include file.
    """
    subcircuits = {}
    top = []
    globals_ = {"0"}
    for position, text in enumerate(texts):
        source = f"netlist {position + 1}"
        if isinstance(text, tuple):
            source, text = text
        stack = []
        control = False
        for number, tokens in _statements(text, source):
            where = f"{source}:{number}"
            card = tokens[0]
            if control:
                control = card != ".endc"
                continue
            if card == ".control":
                control = True
            elif card == ".end":
                break
            elif card == ".subckt":
                names = [t for t in tokens[1:] if "=" not in t and t != "params:"]
                if not names:
                    raise NetlistError(f"{where}: .subckt without a name")
                stack.append((names[0], names[1:], [], where))
            elif card == ".ends":
                if not stack:
                    raise NetlistError(f"{where}: .ends without .subckt")
                name, ports, body, opened = stack.pop()
                if name in subcircuits:
                    raise NetlistError(f"{where}: subcircuit {name} is defined twice")
                if len(set(ports)) != len(ports):
                    raise NetlistError(f"{opened}: subcircuit {name} repeats a port")
                subcircuits[name] = (ports, body)
            elif card == ".global":
                globals_.update(tokens[1:])
            elif card.startswith("x"):
                words = [t for t in tokens[1:] if "=" not in t and t != "params:"]
                if not words:
                    raise NetlistError(f"{where}: instance {card} names no subcircuit")
                instance = (card, words[:-1], words[-1], where)
                (stack[-1][2] if stack else top).append(instance)
        if control:
            raise NetlistError(f"{source}: .control without .endc")
        if stack:
            raise NetlistError(f"{stack[-1][3]}: .subckt {stack[-1][0]} has no .ends")
    return subcircuits, top, globals_


def _walk(instances, prefix, ports, subcircuits, globals_, found, depth):
    if depth > MAX_DEPTH:
        raise NetlistError(f"subcircuits nest deeper than {MAX_DEPTH} at {prefix}")

    def node(name):
        if name == "gnd":
            return "0"
        if name in ports:
            return ports[name]
        if name in globals_:
            return name
        return prefix + name

    for name, nodes, model, where in instances:
        path = prefix + name
        actual = [node(n) for n in nodes]
        if model in HBT_MODELS:
            wanted = 5 if model.endswith("_5t") else 4
            if len(nodes) != wanted:
                raise NetlistError(f"{where}: {name} ({model}) has {len(nodes)} nodes, not {wanted}")
            found.append((HBT_MODELS[model], path, actual[0], actual[2]))
        elif model in subcircuits:
            names, body = subcircuits[model]
            if len(nodes) != len(names):
                raise NetlistError(f"{where}: {name} has {len(nodes)} nodes but {model} has {len(names)} ports")
            _walk(body, path + ".", dict(zip(names, actual)), subcircuits, globals_, found, depth + 1)
        elif model not in KIT_CELLS and not model.startswith("sg13g2_"):
            # a netlist left off the list would otherwise hide its HBTs
            raise NetlistError(f"{where}: {name} uses {model}, which is neither in the netlists nor a kit cell")


def hbt_pairs(texts, model="npn13G2"):
    """Every instance of an HBT family as (device, collector, emitter), named as ngspice flattens them.

    texts are netlist strings or (name, string) pairs. The _5t variant counts with its family.
    """
    family = model.lower()
    if family not in FAMILIES:
        raise ValueError(f"unknown HBT model {model!r}, expected one of npn13G2, npn13G2v")
    subcircuits, top, globals_ = parse(texts)
    found = []
    _walk(top, "", {}, subcircuits, globals_, found, 0)
    return [(path, collector, emitter) for kind, path, collector, emitter in found if kind == family]


def save_lines(pairs, per_line=8):
    nodes = sorted({n for _, collector, emitter in pairs for n in (collector, emitter)} - {"0"})
    if not nodes:
        raise ValueError("no HBT collector or emitter node to save")
    vectors = [f"v({n})" for n in nodes]
    return "\n".join("save " + " ".join(vectors[k:k + per_line]) for k in range(0, len(vectors), per_line))


def vce_max(data, pairs):
    if not pairs:
        raise ValueError("no HBT pairs to measure")
    length = len(signal(data, "time"))

    def voltage(node):
        return np.zeros(length) if node == "0" else signal(data, f"v({node})")

    worst = None
    for device, collector, emitter in pairs:
        vce = float(np.max(voltage(collector) - voltage(emitter)))
        if worst is None or vce > worst[0]:
            worst = (vce, device)
    return worst
