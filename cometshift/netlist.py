# ============================================================================
# netlist.py  subcircuit walk of SPICE netlists
# ============================================================================

import re

# Kit devices: called as subcircuits, defined in the PDK's model files
KIT_DEVICES = frozenset({"npn13g2", "rppd", "rsil", "rhigh", "cap_cmim",
                         "sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"})

CONTINUATION = re.compile(r"\r?\n[ \t]*\+")

# ngspice takes both as the global ground, inside a subcircuit too
GROUND = ("0", "gnd")


class NetlistError(ValueError):
    """A netlist that the walk cannot follow."""


def subcircuits(texts):
    """Subcircuit name -> (ports, instance lines), from SPICE texts.

    Every text must close each subcircuit that it opens. ngspice keeps the
    first of two definitions of one name, and a netlist that carries a cell
    again beside the cell that uses it does so, so a repeat is accepted only
    when it is the same.
    """
    found, repeats = {}, []
    for text in texts:
        current, target = None, None
        for line in CONTINUATION.sub(" ", text).splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                if len(words) < 2:
                    raise NetlistError(".subckt line without a name")
                if current:
                    raise NetlistError(f"subcircuit {words[1]} opens inside {current}, which has no .ends")
                current = words[1].lower()
                target = ([word.lower() for word in words[2:] if "=" not in word], [])
                if current in found:
                    repeats.append((current, target))
                else:
                    found[current] = target
            elif keyword.startswith(".ends"):
                if not current:
                    raise NetlistError(f"'{line.strip()}' closes no subcircuit")
                if len(words) > 1 and words[1].lower() != current:
                    raise NetlistError(f"'{line.strip()}' closes subcircuit {current}")
                current, target = None, None
            elif current and keyword[0] == "x":
                instance = [word.lower() for word in words if "=" not in word]
                if len(instance) < 3:
                    raise NetlistError(f"instance {words[0]} in {current} has no nodes")
                target[1].append(instance)
        if current:
            raise NetlistError(f"subcircuit {current} has no .ends")
    for name, entry in repeats:
        if entry != found[name]:
            raise NetlistError(f"subcircuit {name} is defined twice, differently")
    return found


def hbt_nodes(texts, top="comet_shift", instance="xdut", ports=None, leaves=KIT_DEVICES):
    """Flattened (name, collector, emitter) of every npn13G2 under the top cell.

    ports are the nets on the top cell's ports, its own port names if none
    are given. An instance of a cell that is neither defined in the texts
    nor a kit device raises, as does a port count that does not match.
    """
    cells = subcircuits(texts)
    if top not in cells:
        raise NetlistError(f"top cell {top} is not defined")
    if ports is None:
        ports = cells[top][0]
    if len(ports) != len(cells[top][0]):
        raise NetlistError(f"{len(ports)} nets given for the {len(cells[top][0])} ports of {top}")
    result = []

    def walk(cell, path, mapping):
        for words in cells[cell][1]:
            name, nodes, kind = words[0], words[1:-1], words[-1]
            full = [mapping.get(node, "0" if node in GROUND else f"{path}.{node}") for node in nodes]
            if kind == "npn13g2":
                if len(full) < 3:
                    raise NetlistError(f"{path}.{name} has {len(full)} nodes, not c b e")
                result.append((f"{path}.{name}", full[0], full[2]))
            elif kind in cells:
                if len(full) != len(cells[kind][0]):
                    raise NetlistError(f"{path}.{name} has {len(full)} nodes for the "
                                       f"{len(cells[kind][0])} ports of {kind}")
                walk(kind, f"{path}.{name}", dict(zip(cells[kind][0], full)))
            elif kind not in leaves:
                raise NetlistError(f"{path}.{name} is an instance of {kind}, which is not defined")

    walk(top, instance, dict(zip(cells[top][0], ports)))
    return result
