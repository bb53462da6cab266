import math
import re
from pathlib import Path

from .design import coupling_key


# a node's extracted wiring may differ from the sizing's allowance by this much before the ring is sized again
TOLERANCE = 0.20


class WiringError(ValueError):
    """An extracted netlist that can't be read for its wiring; one line."""


def capacitors(text, cell, source="the netlist"):
    """[(node, node, farads)] of the capacitors in subcircuit cell of an extracted netlist, and
    the set of every node that a line of the subcircuit names."""
    lines = text.split("\n")
    starts = [k for k, line in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(cell)}(\s|$)", line.strip(), re.I)]
    if len(starts) != 1:
        raise WiringError(f"{source}: {len(starts)} subcircuits named {cell}, not one")
    found, nodes = [], set()
    for number in range(starts[0] + 1, len(lines)):
        line = lines[number].strip()
        if re.match(r"\.ends\b", line, re.I):
            return found, nodes
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if line.startswith("+") or line.startswith("."):
            raise WiringError(f"{source}: line {number + 1}: can't read {line[:60]!r} inside {cell}")
        if words[0][:1] in "Cc":
            if len(words) != 4:
                raise WiringError(f"{source}: line {number + 1}: a capacitor is NAME NODE NODE VALUE, not {line[:60]!r}")
            try:
                farads = float(words[3])
            except ValueError:
                raise WiringError(f"{source}: line {number + 1}: can't read the value {words[3]!r} of {words[0]}") from None
            if not math.isfinite(farads) or farads < 0:
                raise WiringError(f"{source}: line {number + 1}: {words[0]} = {words[3]} is not a capacitance of zero or more")
            found.append((words[1], words[2], farads))
            nodes.update(words[1:3])
        else:
            nodes.update(word for word in words[1:] if "=" not in word)
    raise WiringError(f"{source}: subcircuit {cell} has no .ends")


def node_wiring(text, cell, nodes, source="the netlist"):
    """{node: (farads in all, {other net: farads})}: every capacitor on each node, a coupling between
    two of the nodes counted on both."""
    found, named = capacitors(text, cell, source)
    missing = [node for node in nodes if node not in named]
    if missing:
        raise WiringError(f"{source}: node {missing[0]} is not in subcircuit {cell}")
    wiring = {node: (0.0, {}) for node in nodes}
    for a, b, farads in found:
        for node, other in ((a, b), (b, a)):
            if node in wiring:
                total, others = wiring[node]
                others[other] = others.get(other, 0.0) + farads
                wiring[node] = (total + farads, others)
    return wiring


def couplings(wiring, nodes):
    """{(j, k): farads} between ring nodes j < k (indices into nodes), from node_wiring's figures."""
    found = {}
    for j, node in enumerate(nodes):
        for k in range(j + 1, len(nodes)):
            found[(j, k)] = wiring[node][1].get(nodes[k], 0.0)
    return found


def apart(wiring, pairs):
    """node_wiring's figures with the couplings between ring nodes taken out of each node's sum."""
    nodes = list(wiring)
    found = {}
    for j, (node, (total, others)) in enumerate(wiring.items()):
        ring = sum(farads for (a, b), farads in pairs.items() if j in (a, b))
        found[node] = (max(total - ring, 0.0), {other: farads for other, farads in others.items() if other not in nodes})
    return found


def compare_couplings(pairs, held):
    """[(pair name, extracted fF, file's fF or None, difference as a fraction, beyond TOLERANCE)] of each
    coupling that the file holds or the netlist has; a pair that the file lacks counts as zero there."""
    rows = []
    for pair in sorted(set(pairs) | set(held)):
        measured, given = pairs.get(pair, 0.0) * 1e15, held.get(pair)
        difference = measured / given - 1 if given else (0.0 if measured == 0 else math.inf)
        rows.append((coupling_key(pair), measured, given, difference, abs(difference) > TOLERANCE))
    return rows


def compare(wiring, allowances):
    """[(node, extracted fF, allowance fF, difference as a fraction, beyond TOLERANCE)] in ring order."""
    rows = []
    for (node, (farads, _)), allowance in zip(wiring.items(), allowances):
        measured = farads * 1e15
        difference = measured / allowance - 1 if allowance > 0 else math.inf
        rows.append((node, measured, allowance, difference, abs(difference) > TOLERANCE))
    return rows


def read(path):
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise WiringError(f"{path}: no such netlist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise WiringError(f"{path}: cannot be read ({error.__class__.__name__})") from None
