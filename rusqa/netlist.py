# ------------------------------------------------------------------------------
# netlist.py   Flattened HBT terminals of the Rusqa netlists
# ------------------------------------------------------------------------------

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["cells/*.sp", "top/*.sp", "models/*.sp"]
CELLS = ("rusqa_ref", "rusqa_core", "rusqa_lobuf", "rusqa_ifbuf")
DRAWN = ("rusqa_core",)      # simulated from a flat extraction


class NetlistError(ValueError):
    pass


def read_subcircuits(paths):
    """Subcircuit name to (ports, instance lines) from SPICE files."""
    subcircuits = {}
    for path in paths:
        text = Path(path).read_text()
        text = re.sub(r"\n\+", " ", text)
        current = None
        for raw in text.split("\n"):
            line = raw.split("$")[0].strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
                current = words[1].lower()
                subcircuits[current] = (ports, [])
            elif head == ".ends":
                current = None
            elif current and head.startswith("x"):
                subcircuits[current][1].append(words)
    return subcircuits


def instance_parts(words):
    """Nodes and subcircuit name of an X line, parameters dropped."""
    plain = [word for word in words[1:] if "=" not in word]
    if not plain:
        raise NetlistError(f"instance {words[0]} names no subcircuit")
    return plain[:-1], plain[-1].lower()


def hbts(subcircuits, top, prefix, drawn=DRAWN):
    """Every npn13G2 under top as (instance path, cell, collector, base, emitter), flattened as ngspice names them.

    A drawn cell is simulated from its flat extraction, in which a net of
    a subcircuit inside it is named with underscores (x1/n becomes x1_n).
    """
    if top not in subcircuits:
        raise NetlistError(f"no subcircuit {top}")
    found = []

    def walk(name, path, nets, cell, root=None):
        ports, lines = subcircuits[name]
        local = dict(zip(ports, nets))
        if root is None and name in drawn:
            root = path

        def net(node):
            node = node.lower()
            if node in ("0", "gnd") and "gnd" not in ports:
                return "0"
            if node in local:
                return local[node]
            if root is not None and path != root:
                return f"{root}.{path[len(root) + 1:].replace('.', '_')}_{node}"
            return f"{path}.{node}"

        for words in lines:
            nodes, child = instance_parts(words)
            here = f"{path}.{words[0].lower()}"
            if child == "npn13g2":
                found.append((here, cell, net(nodes[0]), net(nodes[1]), net(nodes[2])))
            elif child in subcircuits:
                walk(child, here, [net(node) for node in nodes], child if child in CELLS else cell, root)

    ports, _ = subcircuits[top]
    walk(top, prefix, [f"{port}" for port in ports], top)
    return found


def project_hbts(top="rusqa_rx", prefix="xrx", nets=None, root=ROOT, drawn=DRAWN):
    """HBTs of the project's netlists under one instance of top, whose ports connect to nets."""
    paths = sorted(path for pattern in SOURCES for path in Path(root).glob(pattern))
    subcircuits = read_subcircuits(paths)
    if top not in subcircuits:
        raise NetlistError(f"no subcircuit {top} in the project's netlists")
    ports = subcircuits[top][0]
    nets = nets or ports
    if len(nets) != len(ports):
        raise NetlistError(f"{top} has {len(ports)} ports, {len(nets)} nets given")
    subcircuits[f"{top}__bench"] = (list(nets), [[prefix, *nets, top]])
    found = hbts(subcircuits, f"{top}__bench", "", drawn)
    return [(path.lstrip("."), cell, *(node.lstrip(".") for node in terminals)) for path, cell, *terminals in found]
