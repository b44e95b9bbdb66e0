# ----------------------------------------------------------------------
# netlist.py  Flat copies of decks with held nodes
# ----------------------------------------------------------------------
"""Decks are flattened down to the kit's devices, so that one transistor of
one instance can be changed alone and an inner node can be held by a
source. A node inside an instance keeps the name that ngspice gives it
(xmem.gn_d), so probes read alike in both forms."""

import spice_run

MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
NODE_COUNT = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "b": 2, "d": 2, "e": 4, "g": 4, "f": 2, "h": 2}


class NetlistError(Exception):
    pass


# ---------------------------------------------------------------- netlist text
def logical_lines(text):
    """Lines with continuations joined, and comments and inline $ comments removed."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if not line.strip():
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuit_table(text):
    """{name: (ports, body lines)} of every .subckt in text."""
    table, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
            table[current] = (ports, [])
        elif head == ".ends":
            current = None
        elif current is not None:
            table[current][1].append(line)
    return table


def instance_parts(words, subcircuits):
    """(nodes, subcircuit name, parameter words) of an X line."""
    for index in range(len(words) - 1, 0, -1):
        if "=" not in words[index]:
            return words[1:index], words[index].lower(), words[index + 1:]
    raise NetlistError(f"instance {words[0]} names no subcircuit")


def flatten(top_lines, subcircuits):
    """Flat element lines of top_lines, kit devices kept as X lines."""
    out = []

    def expand(lines, path, mapping):
        for line in lines:
            words = line.split()
            kind = words[0][0].lower()
            if kind == ".":
                if path:
                    raise NetlistError(f"{line!r} inside a subcircuit can't be flattened")
                out.append(line)
                continue

            def node(name):
                name = name.lower()
                if name == "0" or name == "gnd":
                    return "0"
                if name in mapping:
                    return mapping[name]
                return f"{path}.{name}" if path else name

            if kind == "x":
                nodes, name, extra = instance_parts(words, subcircuits)
                here = f"{path}.{words[0].lower()}" if path else words[0].lower()
                if name in subcircuits:
                    ports, body = subcircuits[name]
                    if len(ports) != len(nodes):
                        raise NetlistError(f"{words[0]}: {len(nodes)} nodes for the {len(ports)} ports of {name}")
                    if extra:
                        raise NetlistError(f"{words[0]}: parameters on an instance of {name} can't be flattened")
                    expand(body, here, {port: node(net) for port, net in zip(ports, nodes)})
                else:
                    out.append(" ".join([here] + [node(net) for net in nodes] + [name] + extra))
                continue
            count = NODE_COUNT.get(kind)
            if count is None:
                raise NetlistError(f"element {words[0]} can't be flattened")
            if not path:
                out.append(line)
                continue
            name = f"{words[0][0]}{path}.{words[0].lower()}"
            out.append(" ".join([name] + [node(net) for net in words[1:1 + count]] + words[1 + count:]))

    expand(top_lines, "", {})
    return out


def transistors(flat_lines):
    """{device name: (model, [drain, gate, source, bulk])} of the kit's MOS in flat lines."""
    found = {}
    for line in flat_lines:
        words = line.split()
        if words[0][0].lower() != "x":
            continue
        for index, word in enumerate(words):
            if word.lower() in MOS_MODELS:
                if index != 5:
                    raise NetlistError(f"{words[0]}: a MOS has four nodes")
                found[words[0].lower()] = (word.lower(), [net.lower() for net in words[1:5]])
                break
    return found


# ---------------------------------------------------------------- decks
class FlatDeck:
    """A deck assembled for this run and flattened, with its analysis kept apart."""

    def __init__(self, deck, holds=None, parameters=None, probed=()):
        header, netlist, _ = spice_run.environment()
        lines = spice_run.assemble(deck, header, netlist, parameters).splitlines()
        self.title = lines[0]
        body = lines[1:]
        start = next((index for index, line in enumerate(body) if line.strip().lower() == ".control"), None)
        stop = next((index for index, line in enumerate(body) if line.strip().lower() == ".endc"), None)
        if start is None or stop is None or stop < start:
            raise NetlistError(f"{deck} needs one closed .control block with its analyses")
        self.analysis = body[start:stop + 1]
        circuit = body[:start] + body[stop + 1:]
        self.includes = [line for line in circuit if line.strip().lower().startswith(".include")
                         and str(header) in line]
        elements = [line for line in circuit
                    if not line.strip().lower().startswith((".include", ".end"))]
        cells = subcircuit_table(netlist.read_text() + "\n" + "\n".join(elements))
        self.elements = flatten(strip_subcircuits(logical_lines("\n".join(elements))), cells)
        # held nodes, each by a source named after it; a probed one carries an AC volt
        for node, value in sorted((holds or {}).items()):
            ac = " ac 1" if node in probed else ""
            self.elements.append(f"{hold_source(node)} {node.lower()} 0 dc {value:.9g}{ac}")
        self.devices = transistors(self.elements)

    def lines(self, elements=None, analysis=None):
        return ([self.title] + self.includes + (self.elements if elements is None else elements)
                + (self.analysis if analysis is None else analysis) + [".end"])


def hold_source(node):
    """Name of the source that holds a node, such as VHOLD_XMEM2_GN_D."""
    return "VHOLD_" + node.replace(".", "_").upper()


def strip_subcircuits(lines):
    """Top-level lines, without the .subckt definitions that flatten takes from the table."""
    out, inside = [], False
    for line in lines:
        head = line.split()[0].lower()
        if head == ".subckt":
            inside = True
        elif head == ".ends":
            inside = False
        elif not inside:
            out.append(line)
    return out


def run(deck, folder, name, holds=None, parameters=None, probed=()):
    """Flattens deck with its held nodes, runs it and returns its log."""
    flat = FlatDeck(deck, holds, parameters, probed)
    spice_run.write(folder, name, flat.lines())
    return spice_run.run_text(folder, name)
