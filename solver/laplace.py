import time
from dataclasses import dataclass

import numpy as np
import scipy.sparse as sparse
from scipy.constants import epsilon_0
from scipy.sparse.linalg import spsolve

from .grid import ABOVE, OXIDE, SILICON, pair_mesh


def stiffness(x, y, permittivity):
    """Five-point box-integration matrix, nodes numbered i * ny + j, permittivity per cell."""
    nx, ny = x.size, y.size
    dx, dy = np.diff(x), np.diff(y)
    eps = np.zeros((nx + 1, ny + 1), dtype=permittivity.dtype)
    eps[1:-1, 1:-1] = permittivity
    dx_padded = np.concatenate(([0.0], dx, [0.0]))
    dy_padded = np.concatenate(([0.0], dy, [0.0]))

    # coupling along x and along y, half of each neighbouring cell
    along_x = (eps[1:-1, :-1] * dy_padded[:-1] + eps[1:-1, 1:] * dy_padded[1:]) / (2 * dx[:, None])
    along_y = (eps[:-1, 1:-1] * dx_padded[:-1, None] + eps[1:, 1:-1] * dx_padded[1:, None]) / (2 * dy[None, :])

    index = np.arange(nx * ny).reshape(nx, ny)
    rows = np.concatenate((index[:-1, :].ravel(), index[:, :-1].ravel()))
    cols = np.concatenate((index[1:, :].ravel(), index[:, 1:].ravel()))
    weights = np.concatenate((along_x.ravel(), along_y.ravel()))
    off = sparse.coo_matrix((-weights, (rows, cols)), shape=(nx * ny, nx * ny)).tocsr()
    off = off + off.T
    diagonal = -np.asarray(off.sum(axis=1)).ravel()
    return (off + sparse.diags(diagonal)).tocsr()


@dataclass
class Solution:
    capacitance: np.ndarray
    potentials: np.ndarray
    node_charges: np.ndarray


def solve_fixed(x, y, permittivity, labels, count):
    """Maxwell matrix in F/m of conductors labelled 1..count; label -1 is ground, 0 free, lengths in any unit."""
    matrix = stiffness(x, y, permittivity)
    flat = labels.ravel()
    free = flat == 0
    fixed = ~free

    potentials = np.zeros((flat.size, count), dtype=matrix.dtype)
    for k in range(count):
        potentials[flat == k + 1, k] = 1.0
    rows = matrix[free]
    rhs = -(rows[:, fixed] @ potentials[fixed])
    solved = spsolve(rows[:, free].tocsc(), rhs)
    potentials[free] = np.asarray(solved).reshape(-1, count)

    # gauss flux out of each conductor, exact for the discrete system
    charges = matrix @ potentials
    capacitance = np.array([[charges[flat == k + 1, l].sum() for l in range(count)] for k in range(count)])
    shape = (count, x.size, y.size)
    return Solution(epsilon_0 * capacitance, potentials.T.reshape(shape), epsilon_0 * charges.T.reshape(shape))


def pair_permittivity(geometry, regions, silicon=None):
    table = np.array([0, 0, 0], dtype=complex if isinstance(silicon, complex) else float)
    table[OXIDE] = geometry.eps_ox
    table[ABOVE] = geometry.eps_above
    table[SILICON] = geometry.eps_si if silicon is None else silicon
    return table[regions]


def solve_pair(geometry, width_factor=20.0, height_factor=20.0, refinement=1.0):
    mesh = pair_mesh(geometry, width_factor, height_factor, refinement)
    permittivity = pair_permittivity(geometry, mesh.regions)
    return mesh, solve_fixed(mesh.x, mesh.y, permittivity, mesh.labels, 2)


def summary(matrix):
    c11, c12 = matrix[0]
    c21, c22 = matrix[1]
    return {
        "cg1": c11 + c12,
        "cg2": c22 + c21,
        "cm": -(c12 + c21) / 2,
        "C": [[c11, c12], [c21, c22]],
        "asymmetry": abs(c12 - c21) / abs(c12),
    }


def solve_static(geometry, width_factor=20.0, height_factor=20.0, refinement=1.0):
    started = time.perf_counter()
    mesh, solution = solve_pair(geometry, width_factor, height_factor, refinement)
    result = {"name": geometry.name}
    result.update(summary(solution.capacitance.real.tolist()))
    result["box"] = {"width_um": mesh.width_um, "height_um": mesh.height_um}
    result["grid"] = {"nx": int(mesh.x.size), "ny": int(mesh.y.size)}
    result["seconds"] = time.perf_counter() - started
    return result
