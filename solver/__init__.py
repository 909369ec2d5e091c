from .geometry import COLUMNS, Geometry, read_geometries
from .laplace import solve_static
from .lossy import solve_lossy

__all__ = ["COLUMNS", "Geometry", "read_geometries", "solve_static", "solve_lossy"]
