"""Charge sharing on floating nodes from the capacitors of an extracted netlist, summed net by net."""

import math
import re
from pathlib import Path

MIM_MODELS = ("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(ValueError):
    pass


def value(word, where):
    """A SPICE number, with an engineering suffix where it has one."""
    scale = 1.0
    if word and word[-1].lower() in SCALES and not NUMBER.match(word):
        scale, word = SCALES[word[-1].lower()], word[:-1]
    if not NUMBER.match(word):
        raise NetlistError(f"{where}: {word!r} is not a number")
    number = float(word) * scale
    if not math.isfinite(number):
        raise NetlistError(f"{where}: {word!r} is not finite")
    return number


def net_of(node):
    """The net a node of Magic's rc extraction belongs to: the pieces of net X are X__something."""
    return node.split("__")[0].upper()


def mim_capacitance(w, l, area_cap, width_shrink):
    """The kit's MIM as its model card computes it, w and l in um: area_cap (w + dw) (l + dw)."""
    return area_cap * (w + width_shrink) * (l + width_shrink)


def read_capacitances(path, area_cap, width_shrink):
    """Every capacitor and MIM of an extracted subcircuit as {(net, net): farads}, the net pair sorted."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    lines = path.read_text().splitlines()
    totals, mims = {}, 0
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith(("*", ".")):
            continue
        where = f"{path}:{number}"
        kind = words[0][0].upper()
        if kind == "C":
            if len(words) < 4:
                raise NetlistError(f"{where}: a capacitor needs two nodes and a value")
            nets, farads = (words[1], words[2]), value(words[3], where)
        elif kind == "X" and len(words) >= 4 and words[3] in MIM_MODELS:
            sizes = dict(word.lower().split("=", 1) for word in words[4:] if "=" in word)
            if "w" not in sizes or "l" not in sizes:
                raise NetlistError(f"{where}: a MIM without w and l")
            nets = (words[1], words[2])
            farads = mim_capacitance(value(sizes["w"], where), value(sizes["l"], where), area_cap, width_shrink)
            mims += 1
        else:
            continue
        pair = tuple(sorted(net_of(node) for node in nets))
        if pair[0] != pair[1]:
            totals[pair] = totals.get(pair, 0.0) + farads
    if mims == 0:
        raise NetlistError(f"{path}: no MIM found")
    return totals


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting, for a few floating nodes."""
    size = len(vector)
    rows = [list(row) + [vector[index]] for index, row in enumerate(matrix)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-30:
            raise NetlistError("the floating nodes have no capacitance to a driven net")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            for index in range(column, size + 1):
                rows[row][index] -= factor * rows[column][index]
    result = [0.0] * size
    for row in range(size - 1, -1, -1):
        result[row] = (rows[row][size] - sum(rows[row][index] * result[index]
                                             for index in range(row + 1, size))) / rows[row][row]
    return result


def floating_steps(capacitances, floating, driven):
    """The change of each floating node for a 1 V step of one driven net, the others held: {floating: volts}."""
    def between(first, second):
        return capacitances.get(tuple(sorted((first, second))), 0.0)

    nets = {net for pair in capacitances for net in pair}
    missing = [net for net in list(floating) + [driven] if net not in nets]
    if missing:
        raise NetlistError(f"no capacitor touches {', '.join(missing)}")
    matrix = []
    for node in floating:
        total = sum(farads for pair, farads in capacitances.items() if node in pair)
        matrix.append([total if other == node else -between(node, other) for other in floating])
    steps = solve(matrix, [between(node, driven) for node in floating])
    return dict(zip(floating, steps))
