"""A two-dimensional field solution of parallel wires in the kit's layer stack.

The cross-section runs across wires that are long beside their width: the substrate is a
grounded plane at z = 0, each dielectric of the kit's stack (dovetail.parasitics) is a
horizontal band of its own permittivity, and each wire is a rectangle held at its potential.
Laplace's equation is solved by finite volumes on a square grid, with no flux through the sides
and the top, which lie far from the wires; the charge that each conductor carries gives the
capacitance matrix per unit length.

The study uses it for one number the kit's table cannot give by itself: how much of the table's
sidewall capacitance, Cs / (s + offset), one pair of facing edges carries.
"""

from dataclasses import dataclass

import numpy as np

EPSILON_0 = 8.8541878128        # aF/um


class FieldError(ValueError):
    pass


@dataclass(frozen=True)
class Wire:
    layer: str
    left: float     # um
    right: float


def solve(wires, stack, step=0.01, margin=3.0, height=7.0):
    """Capacitance matrix per unit length, aF/um: entry (i, j) is the charge on wire i with
    wire j at 1 V and every other wire and the substrate at 0 V (negative off the diagonal).
    """
    from scipy.sparse import coo_matrix
    from scipy.sparse.linalg import spsolve

    if not wires:
        raise FieldError("no wire")
    for wire in wires:
        if wire.layer not in stack.conductors:
            raise FieldError(f"no conductor {wire.layer} in the stack")
        if wire.right - wire.left < 2 * step:
            raise FieldError(f"wire {wire} is narrower than two grid steps")
    left = min(wire.left for wire in wires) - margin
    right = max(wire.right for wire in wires) + margin
    top = max(stack.conductors[wire.layer][1] for wire in wires)
    if top + 2.0 > height:
        raise FieldError(f"the domain of {height} um leaves under 2 um above the highest wire")
    nx = int(round((right - left) / step)) + 1
    nz = int(round(height / step)) + 1
    x = left + step * np.arange(nx)
    z = step * np.arange(nz)

    # which conductor each node belongs to: -1 free, 0 substrate, k + 1 wire k
    owner = -np.ones((nz, nx), dtype=int)
    owner[0, :] = 0
    for index, wire in enumerate(wires):
        bottom, upper = stack.conductors[wire.layer]
        inside = ((x[None, :] >= wire.left - 1e-9) & (x[None, :] <= wire.right + 1e-9)
                  & (z[:, None] >= bottom - 1e-9) & (z[:, None] <= upper + 1e-9))
        if (owner[inside] > 0).any():
            raise FieldError(f"wire {wire} overlaps another")
        owner[inside] = index + 1

    # relative permittivity of each grid cell, by the height of its centre
    centres = z[:-1] + step / 2
    cell = np.array([stack.permittivity(value) for value in centres])[:, None] * np.ones((1, nx - 1))
    # conductance of each link between neighbouring nodes, per unit length, in aF/um
    horizontal = np.zeros((nz, nx - 1))
    horizontal[1:-1] = (cell[:-1] + cell[1:]) / 2
    horizontal[0] = cell[0] / 2
    horizontal[-1] = cell[-1] / 2
    vertical = np.zeros((nz - 1, nx))
    vertical[:, 1:-1] = (cell[:, :-1] + cell[:, 1:]) / 2
    vertical[:, 0] = cell[:, 0] / 2
    vertical[:, -1] = cell[:, -1] / 2
    horizontal *= EPSILON_0
    vertical *= EPSILON_0

    links = []
    index = np.arange(nz * nx).reshape(nz, nx)
    links.append((index[:, :-1].ravel(), index[:, 1:].ravel(), horizontal.ravel()))
    links.append((index[:-1, :].ravel(), index[1:, :].ravel(), vertical.ravel()))
    first = np.concatenate([item[0] for item in links])
    second = np.concatenate([item[1] for item in links])
    weight = np.concatenate([item[2] for item in links])
    flat = owner.ravel()
    free = flat < 0
    number = -np.ones(nz * nx, dtype=int)
    number[free] = np.arange(free.sum())

    # the system over the free nodes
    both = free[first] & free[second]
    rows = np.concatenate([number[first[both]], number[second[both]], number[first[both]], number[second[both]]])
    cols = np.concatenate([number[second[both]], number[first[both]], number[first[both]], number[second[both]]])
    values = np.concatenate([-weight[both], -weight[both], weight[both], weight[both]])
    one_free = free[first] ^ free[second]
    free_end = np.where(free[first], first, second)[one_free]
    rows = np.concatenate([rows, number[free_end]])
    cols = np.concatenate([cols, number[free_end]])
    values = np.concatenate([values, weight[one_free]])
    size = int(free.sum())
    matrix = coo_matrix((values, (rows, cols)), shape=(size, size)).tocsc()

    count = len(wires)
    result = np.zeros((count, count))
    for driven in range(count):
        potential = (flat == driven + 1).astype(float)
        fixed_end = np.where(free[first], second, first)[one_free]
        rhs = np.zeros(size)
        np.add.at(rhs, number[free_end], weight[one_free] * potential[fixed_end])
        potential[free] = spsolve(matrix, rhs)
        current = weight * (potential[first] - potential[second])
        for wire in range(count):
            mine = flat == wire + 1
            leaving = mine[first] & ~mine[second]
            entering = mine[second] & ~mine[first]
            result[wire, driven] = current[leaving].sum() - current[entering].sum()
    return result


# the coupling of one facing pair, for the hand calculation

SPACINGS = (0.18, 0.3, 0.5, 0.9, 1.6, 3.0, 8.0)    # um, a fixed set; between them log-log


def pair_coupling(stack, layer, spacing, step=0.02):
    """aF/um between two wires of the layer's least width at spacing, alone over the substrate."""
    if layer not in stack.widths:
        raise FieldError(f"no least width for {layer} in the stack")
    width = stack.widths[layer]
    matrix = solve([Wire(layer, 0.0, width), Wire(layer, width + spacing, 2 * width + spacing)], stack, step)
    return -matrix[0, 1]


def interpolate(points, spacing):
    """Coupling at spacing from (spacing, coupling) points, log-log between them; outside their
    span the end point's power law goes on."""
    points = sorted(points)
    if len(points) < 2:
        raise FieldError("two points or more are needed")
    if spacing <= 0:
        raise FieldError(f"a spacing of {spacing} um")
    if any(s <= 0 or c <= 0 for s, c in points) or len({s for s, _ in points}) != len(points):
        raise FieldError("the points need distinct spacings and couplings above zero")
    logs = [(np.log(s), np.log(c)) for s, c in points]
    target = np.log(spacing)
    index = 0
    while index < len(logs) - 2 and target > logs[index + 1][0]:
        index += 1
    (s0, c0), (s1, c1) = logs[index], logs[index + 1]
    return float(np.exp(c0 + (c1 - c0) / (s1 - s0) * (target - s0)))
