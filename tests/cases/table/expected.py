import math

import numpy
from scipy.interpolate import PchipInterpolator

lengths = [50.0, 100.0, 400.0, 2000.0]
loads = [1.0, 10.0, 100.0]


def value(length, load):
    return 10 + 3 * math.sqrt(length) + 0.5 * load + 0.01 * length * load / (1 + load / 50)


# a column that rises and falls, so a slope is set to zero
def bump(length, load):
    return 5 + load + 40 * math.exp(-((math.log(length) - math.log(300)) ** 2))


queries = [(70.0, 5.0), (1500.0, 80.0), (400.0, 10.0), (50.0, 100.0), (250.0, 33.0)]

print("# written by tests/cases/table/expected.py with scipy's PchipInterpolator in ln L and numpy.interp in load")
for name, function in (("smooth", value), ("bump", bump)):
    for length in lengths:
        for load in loads:
            print(f"grid {name} {length:g} {load:g} {function(length, load)!r}")
    for length, load in queries:
        column = [numpy.interp(load, loads, [function(grid, each) for each in loads]) for grid in lengths]
        interpolated = PchipInterpolator([math.log(grid) for grid in lengths], column)(math.log(length))
        print(f"query {name} {length:g} {load:g} {float(interpolated)!r}")
