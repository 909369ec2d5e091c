import math
from dataclasses import dataclass

import numpy as np

OXIDE, ABOVE, SILICON = 0, 1, 2
FREE, GROUND = 0, -1

GROWTH = 1.1
CELLS_ACROSS = 16

# the field is singular at conductor corners, so edges get the smallest feature over this
CELLS_PER_FEATURE = 64


def _merged(refined):
    spans = sorted((float(min(r)), float(max(r))) if isinstance(r, (tuple, list)) else (float(r), float(r))
                   for r in refined)
    merged = []
    for low, high in spans:
        if merged and low <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], high))
        else:
            merged.append((low, high))
    return merged


def graded_axis(breaks, refined, spacing, growth, min_cells=1):
    """Nodes through every break, `spacing` apart on the refined points and spans, growing away from them."""
    points = sorted({float(b) for b in breaks})
    spans = _merged(refined)
    rate = math.log(growth)
    if isinstance(min_cells, int):
        min_cells = [min_cells] * (len(points) - 1)

    def size(x):
        if not spans:
            return spacing
        return spacing + rate * min(max(low - x, x - high, 0.0) for low, high in spans)

    # the cell size is piecewise linear in x, with kinks only here
    kinks = {v for span in spans for v in span}
    kinks.update((a[1] + b[0]) / 2 for a, b in zip(spans, spans[1:]))

    nodes = [points[0]]
    for (a, b), least in zip(zip(points, points[1:]), min_cells):
        cuts = sorted({a, b} | {v for v in kinks if a < v < b})
        pieces = []
        for p, q in zip(cuts, cuts[1:]):
            fp, fq = size(p), size(q)
            if abs(fq - fp) <= 1e-12 * fp:
                length = (q - p) / fp
            else:
                length = (q - p) * math.log(fq / fp) / (fq - fp)
            pieces.append((p, q, fp, fq, length))

        # nodes evenly spaced in the stretched coordinate, at most one unit apart
        total = sum(piece[4] for piece in pieces)
        count = max(math.ceil(total - 1e-9), least, 1)
        step = total / count
        k, start = 0, 0.0
        for i in range(1, count):
            target = i * step
            while k < len(pieces) - 1 and start + pieces[k][4] < target:
                start += pieces[k][4]
                k += 1
            p, q, fp, fq, _ = pieces[k]
            local = target - start
            if abs(fq - fp) <= 1e-12 * fp:
                nodes.append(p + local * fp)
            else:
                slope = (fq - fp) / (q - p)
                nodes.append(p + fp * math.expm1(slope * local) / slope)
        nodes.append(b)
    return np.array(nodes)


def node_index(axis, value):
    hits = np.flatnonzero(axis == value)
    if hits.size != 1:
        raise RuntimeError(f"grid has no single line at {value!r}")
    return int(hits[0])


@dataclass
class PairMesh:
    x: np.ndarray
    y: np.ndarray
    regions: np.ndarray
    labels: np.ndarray
    width_um: float
    height_um: float


def pair_mesh(geometry, width_factor=20.0, height_factor=20.0, refinement=1.0, silicon_um=None,
              least_width_um=0.0):
    g = geometry
    for label, value in (("width_factor", width_factor), ("height_factor", height_factor),
                         ("refinement", refinement)):
        if not value > 0:
            raise ValueError(f"geometry {g.name}: {label} = {value!r} must be positive")
    if silicon_um is not None and not silicon_um > 0:
        raise ValueError(f"geometry {g.name}: silicon thickness {silicon_um!r} um must be positive")

    # box
    reach = max(g.pitch_um, g.h_um)
    width = max(width_factor * reach, least_width_um)
    height = height_factor * reach
    span = g.w1_um + g.s_um + g.w2_um
    top = g.h_um + g.t_um
    if span >= width:
        raise ValueError(f"geometry {g.name}: the conductors ({span:g} um across) leave the box "
                         f"({width:g} um wide)")
    if top >= height:
        raise ValueError(f"geometry {g.name}: the conductors (top at {top:g} um) leave the box "
                         f"({height:g} um tall)")

    # axes
    left = -span / 2
    edges = [left, left + g.w1_um, left + g.w1_um + g.s_um, span / 2]
    spacing = min(g.w1_um, g.w2_um, g.s_um, g.t_um, g.h_um) / (CELLS_PER_FEATURE * refinement)
    growth = GROWTH ** (1 / refinement)
    across = math.ceil(CELLS_ACROSS * refinement)
    x = graded_axis([-width / 2, *edges, width / 2], edges, spacing, growth, [1, across, across, across, 1])
    levels = [0.0, g.h_um, top, height]
    counts = [across, across, 1]
    if silicon_um is not None:
        levels.insert(0, -silicon_um)
        counts.insert(0, 1)
    y = graded_axis(levels, [0.0, g.h_um, top], spacing, growth, counts)

    # materials per cell
    middle = (y[:-1] + y[1:]) / 2
    column = np.where(middle < 0, SILICON, np.where(middle < g.h_um, OXIDE, ABOVE))
    regions = np.broadcast_to(column, (x.size - 1, y.size - 1)).copy()

    # conductors and ground
    labels = np.full((x.size, y.size), FREE, dtype=np.int8)
    bottom, roof = node_index(y, g.h_um), node_index(y, top)
    columns = [node_index(x, e) for e in edges]
    labels[columns[0]:columns[1] + 1, bottom:roof + 1] = 1
    labels[columns[2]:columns[3] + 1, bottom:roof + 1] = 2

    # the lowest line is the silicon surface in static mode and the silicon's back in lossy mode
    labels[:, 0] = GROUND
    return PairMesh(x, y, regions, labels, width, height)
