import math

from scipy.constants import epsilon_0

from .grid import GROUND, pair_mesh
from .laplace import pair_permittivity, solve_fixed

SILICON_UM = 500.0

# keep the walls several silicon thicknesses apart: the substrate current spreads that far,
# and walls at 20 pitches moved G and C by tens of percent
SPREAD = 8.0


def lossy_mesh(geometry, width_factor=20.0, height_factor=20.0, refinement=1.0, silicon_um=SILICON_UM):
    return pair_mesh(geometry, width_factor, height_factor, refinement, silicon_um=silicon_um,
                     least_width_um=SPREAD * silicon_um)


def solve_lossy(geometry, frequencies_hz, width_factor=20.0, height_factor=20.0, refinement=1.0,
                silicon_um=SILICON_UM):
    """G and C per unit length against frequency, silicon of finite conductivity grounded at its back.

    C12 and G12 are Maxwell-matrix entries, so C12 is negative and cm = -C12."""
    mesh = lossy_mesh(geometry, width_factor, height_factor, refinement, silicon_um)
    results = []
    for frequency in frequencies_hz:
        frequency = float(frequency)
        if not math.isfinite(frequency) or frequency < 0:
            raise ValueError(f"geometry {geometry.name}: frequency {frequency!r} Hz must be zero or positive")
        labels = mesh.labels

        # at 0 Hz a conducting substrate is an equipotential with its grounded back
        if frequency == 0:
            if geometry.sigma_si_s_per_m > 0:
                labels = labels.copy()
                labels[:, mesh.y <= 0] = GROUND
            permittivity = pair_permittivity(geometry, mesh.regions)
        else:
            omega = 2 * math.pi * frequency
            silicon = complex(geometry.eps_si, -geometry.sigma_si_s_per_m / (omega * epsilon_0))
            permittivity = pair_permittivity(geometry, mesh.regions, silicon)

        complex_matrix = solve_fixed(mesh.x, mesh.y, permittivity, labels, 2).capacitance.astype(complex)
        mutual = (complex_matrix[0, 1] + complex_matrix[1, 0]) / 2
        point = {"frequency_hz": frequency}
        for key, value in (("11", complex_matrix[0, 0]), ("12", mutual), ("22", complex_matrix[1, 1])):
            # y = j omega c*, so g = -omega imag(c*) and c = real(c*)
            point["G" + key] = -2 * math.pi * frequency * value.imag if frequency else 0.0
            point["C" + key] = value.real
        results.append(point)
    return results
