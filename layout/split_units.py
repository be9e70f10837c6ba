# ============================================================================
# split_units.py  extracted netlist with the schematic's unit devices
# ============================================================================
# Magic merges parallel npn13G2 units into one device; the layout draws
# each unit on its own, and each needs its own mismatch draw and probe
# name. Every merged npn13G2 is replaced by the schematic's units on the
# same nets. Parallel MOS units go the other way, into one device of their
# total multiplicity: the kit scales their mismatch with m, and 264 PSP
# instances in place of 32 cost a quarter of every run's time.
# Capacitors, resistors and dummies stay as extracted.
# Usage: split_units.py MAGIC_NETLIST SCHEMATIC OUTPUT

import re
import sys
from collections import defaultdict

NODES = {"npn13g2": 4, "sg13_hv_nmos": 4, "sg13_hv_pmos": 4, "rppd": 3, "cap_cmim": 2}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def fail(message):
    sys.exit(f"split_units: {message}")


def value(text):
    number, suffix = re.fullmatch(r"([-+0-9.e]+)([a-z]?)", text.lower()).groups()
    return round(float(number) * SCALE[suffix], 15)


def lines_of(path):
    """Lines with continuations joined."""
    joined = []
    for line in open(path):
        line = line.rstrip("\n")
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def device(line):
    """(name, model, nodes, params) of a device line, or None."""
    words = line.split()
    if not words or words[0][0] not in "xX":
        return None
    plain = [w for w in words if "=" not in w]
    params = dict(w.lower().split("=", 1) for w in words if "=" in w)
    model = plain[-1].lower()
    if model not in NODES:
        return None
    nodes = plain[1:-1]
    if len(nodes) != NODES[model]:
        fail(f"{words[0]} has {len(nodes)} nodes for {model}")
    return words[0], model, nodes, params


def key_size(model, nodes, params):
    """Parallel group key and the device's share of the group."""
    if model == "npn13g2":
        return (model, *nodes), int(params.get("nx", 1))
    size = tuple(value(params[p]) for p in ("w", "l"))
    if model == "cap_cmim":
        return (model, *nodes, *size), 1
    if model == "rppd":
        return (model, *sorted(nodes[:2]), nodes[2], *size), 1
    d, g, s, b = nodes
    return (model, *sorted((d, s)), g, b, *size), int(params.get("m", 1))


magic_path, schematic_path, out_path = sys.argv[1:4]

# ---------------------------------------------------------------- schematic
units = defaultdict(list)
wanted = defaultdict(int)
inside = False
for line in lines_of(schematic_path):
    low = line.lower().split()
    if low[:1] == [".subckt"]:
        inside = True
    elif low[:1] == [".ends"]:
        inside = False
    elif inside and (found := device(line)):
        name, model, nodes, params = found
        key, size = key_size(model, nodes, params)
        wanted[key] += size
        if model == "npn13g2":
            units[key].append((name, size))

# ---------------------------------------------------------------- extracted
lines = lines_of(magic_path)
have = defaultdict(int)
first = {}
for k, line in enumerate(lines):
    found = device(line)
    if not found:
        continue
    name, model, nodes, params = found
    if model == "npn13g2" and len(set(nodes)) == 1:
        continue  # dummy
    key, size = key_size(model, nodes, params)
    have[key] += size
    first.setdefault(key, k)

problems = [f"{' '.join(map(str, key))}: layout {have[key]}, schematic {wanted[key]}"
            for key in sorted(set(have) | set(wanted), key=str) if have[key] != wanted[key]]
if problems:
    fail("units do not match (total Nx or count on the same nets):\n  " + "\n  ".join(problems))

# ---------------------------------------------------------------- MOS groups
JUNCTIONS = ("ad", "as", "pd", "ps")
mos = defaultdict(list)
for line in lines:
    found = device(line)
    if found and found[1].startswith("sg13_hv_"):
        name, model, nodes, params = found
        key, _ = key_size(model, nodes, params)
        if int(params.get("m", 1)) != 1 or any(p not in params for p in JUNCTIONS):
            fail(f"{name}: an extracted MOS unit needs m=1 and its junctions")
        mos[key].append((nodes, params))


def merged_mos(line, key):
    """One device for a parallel MOS group, junctions per unit in the first unit's orientation."""
    group = mos[key]
    drain = group[0][0][0]
    total = dict.fromkeys(JUNCTIONS, 0.0)
    for nodes, params in group:
        swap = nodes[0] != drain
        for junction in JUNCTIONS:
            source = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[junction] if swap else junction
            total[junction] += value(params[source])
    words = [w for w in line.split() if w.split("=")[0].lower() not in JUNCTIONS + ("m",)]
    words += [f"{junction}={total[junction] / len(group):.6g}" for junction in JUNCTIONS]
    return " ".join(words + [f"m={len(group)}"])


# ---------------------------------------------------------------- rewrite
out = []
seen = set()
for k, line in enumerate(lines):
    found = device(line)
    if found and found[1].startswith("sg13_hv_"):
        key, _ = key_size(found[1], found[2], found[3])
        if key not in seen:
            seen.add(key)
            out.append(merged_mos(line, key))
        continue
    if found and found[1] == "npn13g2" and len(set(found[2])) > 1:
        name, model, nodes, params = found
        key, _ = key_size(model, nodes, params)
        if first[key] == k:
            rest = [w for w in line.split()[len(nodes) + 2:] if not w.lower().startswith("nx=")]
            for unit, nx in units[key]:
                out.append(" ".join([unit, *nodes, line.split()[len(nodes) + 1], *rest, f"nx={nx}"]))
        continue
    if k == 0 and line.startswith("*"):
        line += ", merged npn13G2 split into the schematic's units, parallel MOS merged"
    out.append(line)
open(out_path, "w").write("\n".join(out) + "\n")
split = sum(len(u) for u in units.values())
print(f"split_units: {len(units)} npn13G2 groups, {split} units, "
      f"{sum(len(g) for g in mos.values())} MOS units in {len(mos)} devices written to {out_path}")
