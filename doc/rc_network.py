import re
import sys

import numpy as np

BANDS = [(1, "<1"), (100, "1-100"), (1e3, "100-1k"), (1e4, "1k-10k"), (1e5, "10k-100k"), (1e6, "100k-1M"),
         (1e9, "1M-1G"), (float("inf"), ">1G")]
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)
PIECE = re.compile(r"(.+?)__(label\d+x)[a-z]\d+")


class Failure(Exception):
    pass


# NETLIST
def value(text, where):
    match = VALUE.fullmatch(text)
    if not match:
        raise Failure("%s: value {%s} is not a number" % (where, text))
    ohm = float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1)
    if not ohm > 0:
        raise Failure("%s: value {%s} is not positive" % (where, text))
    return ohm


def resistors(path):
    try:
        with open(path) as channel:
            text = channel.read().splitlines()
    except OSError:
        raise Failure("%s: no such netlist" % path)
    lines = []
    for number, line in enumerate(text, 1):
        line = line.split("$", 1)[0].strip()
        if line.startswith("+") and lines:
            lines[-1][1].extend(line[1:].split())
        elif line and not line.startswith("*"):
            lines.append((number, line.split()))
    found = [(fields[1], fields[2], value(fields[3], "%s:%d: resistor %s" % (path, number, fields[0])))
             for number, fields in lines if fields[0][0] in "Rr" and len(fields) >= 4]
    if not found:
        raise Failure("%s:%d: no resistor up to the last line" % (path, len(text)))
    return found


def net(node):
    return node.split("__", 1)[0].split(".", 1)[0]


def nets(found):
    """net -> its resistors that have both ends on it"""
    grouped = {}
    for a, b, ohm in found:
        if net(a) == net(b):
            grouped.setdefault(net(a), []).append((a, b, ohm))
    return grouped


# RESISTANCE TO THE MAIN NODE
def to_main(name, found, where):
    """node -> ohm to the main node NAME, or None if NAME is on no resistor"""
    nodes = sorted({node for a, b, _ in found for node in (a, b)})
    if name not in nodes:
        return None
    reached, todo = {name}, [name]
    while todo:
        node = todo.pop()
        for other in {b if a == node else a for a, b, _ in found if node in (a, b)} - reached:
            reached.add(other)
            todo.append(other)
    if len(reached) < len(nodes):
        raise Failure("%s: net %s: node %s has no resistor path to %s" % (
            where, name, min(set(nodes) - reached), name))
    index = {node: k for k, node in enumerate(nodes)}
    laplacian = np.zeros((len(nodes), len(nodes)))
    for a, b, ohm in found:
        i, j = index[a], index[b]
        np.add.at(laplacian, ([i, j, i, j], [i, j, j, i]), [1 / ohm, 1 / ohm, -1 / ohm, -1 / ohm])
    keep = [k for k, node in enumerate(nodes) if node != name]
    ohms = {name: 0.0}
    if keep:
        diagonal = np.linalg.solve(laplacian[np.ix_(keep, keep)], np.eye(len(keep))).diagonal()
        # 12 digits drop the solver's noise, so that equal paths tie and equal networks differ by 0
        ohms.update((nodes[k], float("%.12g" % ohm)) for k, ohm in zip(keep, diagonal))
    return ohms


def worst(ohms):
    """node of the largest value, the first by name on a tie"""
    return max(sorted(ohms), key=ohms.get)


# SUBCOMMANDS
def bands(path):
    counts = {"all": [0] * len(BANDS)}
    for a, b, ohm in resistors(path):
        band = next(k for k, (edge, _) in enumerate(BANDS) if ohm < edge)
        for row in ("|".join(sorted({net(a), net(b)})), "all"):
            counts.setdefault(row, [0] * len(BANDS))[band] += 1
    rows = sorted(set(counts) - {"all"}, key=lambda row: (-sum(counts[row]), row)) + ["all"]
    return ["net total " + " ".join(label for _, label in BANDS)] + [
        " ".join(map(str, [row, sum(counts[row])] + counts[row])) for row in rows]


def ports(path):
    lines = []
    for name, found in sorted(nets(resistors(path)).items()):
        ohms = to_main(name, found, path)
        if ohms is not None:
            lines.append("%s %d %.4g %s" % (name, len(ohms), ohms[worst(ohms)], worst(ohms)))
    return lines


def compare(reduced_path, full_path):
    reduced = nets(resistors(reduced_path))
    labels = {}
    for node in sorted({node for found in reduced.values() for a, b, _ in found for node in (a, b)}):
        match = PIECE.fullmatch(node)
        if match and labels.setdefault(match.group(2), match.group(1)) != match.group(1):
            raise Failure("%s: %s is a piece of nets %s and %s" % (
                reduced_path, match.group(2), labels[match.group(2)], match.group(1)))
    if not labels:
        raise Failure("%s: no resistor on a piece NET__labelNx..." % reduced_path)

    def rename(node):
        label, _, rest = node.partition(".")
        return labels[label] + ("__" + label + rest if rest else "")
    full = nets([(rename(a), rename(b), ohm) for a, b, ohm in resistors(full_path)
                 if a.split(".")[0] in labels and b.split(".")[0] in labels])
    lines = []
    for name in sorted(set(labels.values())):
        pair = []
        for netlist, path in ((reduced, reduced_path), (full, full_path)):
            pair.append(to_main(name, netlist.get(name, []), path))
            if pair[-1] is None:
                raise Failure("%s: net %s: main node %s is on no resistor" % (path, name, name))
        ours, magic = pair
        common = sorted(set(ours) & set(magic))
        node = worst({node: abs(ours[node] - magic[node]) for node in common})
        lines.append("%s %d %.4g %.4g %.4g %s" % (name, len(common), max(ours[n] for n in common),
                                                  max(magic[n] for n in common), abs(ours[node] - magic[node]), node))
    return lines


if __name__ == "__main__":
    commands = {"bands": (bands, 1), "ports": (ports, 1), "compare": (compare, 2)}
    if len(sys.argv) < 2 or sys.argv[1] not in commands or len(sys.argv) != 2 + commands[sys.argv[1]][1]:
        sys.exit("usage: rc_network.py bands NETLIST | ports NETLIST | compare REDUCED FULL")
    try:
        print("\n".join(commands[sys.argv[1]][0](*sys.argv[2:])))
    except Failure as failure:
        sys.exit(str(failure))
