import argparse
import json
import sys
import time
from pathlib import Path

import numpy as np

from .geometry import read_geometries
from .laplace import solve_static
from .lossy import SILICON_UM, lossy_mesh, solve_lossy

JUDGED_FACTOR = 20.0
FF_PER_UM = 1e9


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m solver",
                                     description="finite-difference capacitance of two strips on Si-SiO2")
    modes = parser.add_subparsers(dest="mode", required=True)

    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("geometries", type=Path, help="geometry table, e.g. tests/cases/geometries.txt")
    common.add_argument("--only", metavar="NAME", help="solve this geometry only")
    common.add_argument("--out", type=Path, default=Path("build/solver"), help="folder for the JSON files")
    common.add_argument("--width-factor", type=float, default=JUDGED_FACTOR,
                        help="box width over max(pitch, h), at least 20")
    common.add_argument("--height-factor", type=float, default=JUDGED_FACTOR,
                        help="box height above the silicon over max(pitch, h), at least 20")
    common.add_argument("--refinement", type=float, default=1.0,
                        help="grid refinement, 2 halves every spacing")

    modes.add_parser("static", parents=[common], help="silicon surface as ground")
    lossy = modes.add_parser("lossy", parents=[common],
                             help="conducting silicon grounded at its back, box at least 8 silicon thicknesses wide")
    lossy.add_argument("--f-max-ghz", type=float, default=20.0, help="highest frequency")
    lossy.add_argument("--points", type=int, default=21,
                       help="frequencies evenly spaced from 0 Hz, the conduction limit, to --f-max-ghz")
    lossy.add_argument("--silicon-um", type=float, default=SILICON_UM, help="silicon thickness")
    return parser.parse_args(argv)


def chosen(options):
    geometries = read_geometries(options.geometries)
    if options.only is None:
        return geometries
    picked = [g for g in geometries if g.name == options.only]
    if not picked:
        names = ", ".join(g.name for g in geometries)
        raise ValueError(f"{options.geometries}: no geometry named {options.only} (there are {names})")
    return picked


def write(path, record):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=2) + "\n")


def run_static(options, geometries):
    print(f"{'name':<24} {'cg1 fF/um':>11} {'cg2 fF/um':>11} {'cm fF/um':>11} {'grid':>9} {'s':>6}")
    for geometry in geometries:
        result = solve_static(geometry, options.width_factor, options.height_factor, options.refinement)
        record = {
            "name": geometry.name,
            "cg1_f_per_m": result["cg1"],
            "cg2_f_per_m": result["cg2"],
            "cm_f_per_m": result["cm"],
            "C_f_per_m": result["C"],
            "asymmetry": result["asymmetry"],
            "box_um": {"width": result["box"]["width_um"], "height": result["box"]["height_um"]},
            "grid": result["grid"],
            "refinement": options.refinement,
            "seconds": round(result["seconds"], 3),
            "geometry": geometry.as_dict(),
        }
        write(options.out / f"{geometry.name}.json", record)
        grid = f"{result['grid']['nx']}x{result['grid']['ny']}"
        print(f"{geometry.name:<24} {result['cg1'] * FF_PER_UM:>11.5f} {result['cg2'] * FF_PER_UM:>11.5f} "
              f"{result['cm'] * FF_PER_UM:>11.5f} {grid:>9} {result['seconds']:>6.2f}")


def run_lossy(options, geometries):
    if options.points < 2 or not options.f_max_ghz > 0:
        raise ValueError("--points must be at least 2 and --f-max-ghz positive")
    frequencies = np.linspace(0.0, options.f_max_ghz * 1e9, options.points)
    for geometry in geometries:
        started = time.perf_counter()
        points = solve_lossy(geometry, frequencies, options.width_factor, options.height_factor,
                             options.refinement, options.silicon_um)
        seconds = time.perf_counter() - started
        mesh = lossy_mesh(geometry, options.width_factor, options.height_factor, options.refinement,
                          options.silicon_um)
        record = {
            "name": geometry.name,
            "silicon_um": options.silicon_um,
            "box_um": {"width": mesh.width_um, "height": mesh.height_um, "silicon": options.silicon_um},
            "grid": {"nx": int(mesh.x.size), "ny": int(mesh.y.size)},
            "refinement": options.refinement,
            "seconds": round(seconds, 3),
            "units": {"frequency_hz": "Hz", "G": "S/m", "C": "F/m"},
            "points": points,
            "geometry": geometry.as_dict(),
        }
        write(options.out / f"{geometry.name}_lossy.json", record)

        print(f"{geometry.name}: {'f GHz':>7} {'G11 S/m':>10} {'G12 S/m':>10} {'C11 fF/um':>10} {'C12 fF/um':>10}")
        for point in points:
            print(f"{'':<{len(geometry.name) + 1}} {point['frequency_hz'] / 1e9:>7.3f} {point['G11']:>10.4g} "
                  f"{point['G12']:>10.4g} {point['C11'] * FF_PER_UM:>10.5f} {point['C12'] * FF_PER_UM:>10.5f}")
        print(f"{'':<{len(geometry.name) + 1}} {len(points)} frequencies in {seconds:.1f} s")


def main(argv=None):
    options = arguments(argv)
    try:
        for label, value in (("--width-factor", options.width_factor), ("--height-factor", options.height_factor)):
            if not value >= JUDGED_FACTOR:
                raise ValueError(f"{label} {value:g} is below {JUDGED_FACTOR:g}, the least a judged run may use")
        if not options.refinement > 0:
            raise ValueError(f"--refinement {options.refinement:g} must be positive")
        geometries = chosen(options)
        if options.mode == "static":
            run_static(options, geometries)
        else:
            run_lossy(options, geometries)
    except (ValueError, OSError) as error:
        print(f"solver: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
