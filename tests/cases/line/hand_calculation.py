import cmath
import math

EPS0 = 8.8541878128e-12
MU0 = 4e-7 * math.pi
MICRON = 1e-6

w1 = 2.0 * MICRON
w2 = 1.0 * MICRON
s = 2.0 * MICRON
t = 0.5 * MICRON
h = 0.5 * MICRON
eps_ox = 3.9
eps_above = 1.0
eps_si = 11.8
sigma_si = 100.0
f = 10e9


def show(name, value):
    if isinstance(value, complex):
        print(name + '.re', format(value.real, '.17g'))
        print(name + '.im', format(value.imag, '.17g'))
    else:
        print(name, format(value, '.17g'))


def inverse(m):
    (a, b), (c, d) = m
    det = a * d - b * c
    return [[d / det, -b / det], [-c / det, a / det]]


def product(m, n):
    return [[sum(m[i][k] * n[k][j] for k in range(2)) for j in range(2)]
            for i in range(2)]


def add(m, n):
    return [[m[i][j] + n[i][j] for j in range(2)] for i in range(2)]


def scale(factor, m):
    return [[factor * m[i][j] for j in range(2)] for i in range(2)]


def effective_width(w):
    if t == 0:
        return w
    return w + (t / math.pi) * (1 + math.log(4 * math.pi * w / t))


print('# tests/cases/line/hand_calculation.py: w1 2.0 um, w2 1.0 um, s 2.0 um,'
      ' t 0.5 um, h 0.5 um, eps_ox 3.9, eps_above 1.0, eps_si 11.8,'
      ' sigma_si 100 S/m, f 10 GHz')

# equivalent wires
we1 = effective_width(w1)
we2 = effective_width(w2)
r1 = we1 / 4
r2 = we2 / 4
show('we1', we1)
show('we2', we2)
show('r1', r1)
show('r2', r2)

h_eq = h
h1 = h_eq + r1
h2 = h_eq + r2
d = s + r1 + r2
show('h1', h1)
show('h2', h2)
show('d', d)

# effective permittivity
w_m = (w1 + w2) / 2
eps = ((eps_ox + eps_above) / 2
       + (eps_ox - eps_above) * (1 + 12 * h / w_m) ** -0.5 / 2)
show('eps', eps)

# potential terms
P11 = math.log((2 * h1 - r1) / r1)
P22 = math.log((2 * h2 - r2) / r2)
P12 = math.log(math.sqrt(d ** 2 + (h1 + h2 - r1) ** 2)
               / math.sqrt(d ** 2 + (h1 - h2 - r1) ** 2))
P21 = math.log(math.sqrt(d ** 2 + (h2 + h1 - r2) ** 2)
               / math.sqrt(d ** 2 + (h2 - h1 - r2) ** 2))
A = P11 * P22 - P12 * P21
show('P11', P11)
show('P22', P22)
show('P12', P12)
show('P21', P21)
show('A', A)

# static capacitances
coefficient = 2 * math.pi * EPS0 * eps
cg1 = coefficient * (P22 - P21) / A
cg2 = coefficient * (P11 - P12) / A
cm = coefficient * P12 / A
C = [[cg1 + cm, -cm], [-cm, cg2 + cm]]
show('cg1', cg1)
show('cg2', cg2)
show('cm', cm)
show('C11', C[0][0])
show('C12', C[0][1])
show('C22', C[1][1])

# substrate propagation constant
omega = 2 * math.pi * f
gamma = cmath.sqrt(1j * omega * MU0 * (sigma_si + 1j * omega * EPS0 * eps_si))
if gamma.real < 0:
    gamma = -gamma
show('omega', omega)
show('gamma', gamma)

# substrate impedances
Z_ii = (1j * omega * MU0 / (2 * math.pi)) * cmath.log((1 + gamma * h) / (gamma * h))
x = s + (w1 + w2) / 2
Z_ij = (1j * omega * MU0 / (4 * math.pi)) * cmath.log(
    ((1 + gamma * h) ** 2 + (gamma * x) ** 2)
    / ((gamma * h) ** 2 + (gamma * x) ** 2))
Z = [[Z_ii, Z_ij], [Z_ij, Z_ii]]
show('Z_ii', Z_ii)
show('x', x)
show('Z_ij', Z_ij)

# substrate admittances
Ysi = scale(gamma ** 2, inverse(Z))
show('Ysi11', Ysi[0][0])
show('Ysi12', Ysi[0][1])
show('Ysi22', Ysi[1][1])
show('Ysi_ground', Ysi[0][0] + Ysi[0][1])
show('Ysi_mutual', -Ysi[0][1])

# oxide and substrate in series
Yox = scale(1j * omega, C)
Y = product(product(Yox, inverse(add(Yox, Ysi))), Ysi)
show('Y11', Y[0][0])
show('Y12', Y[0][1])
show('Y22', Y[1][1])

# conductance and capacitance
for i, j in ((0, 0), (0, 1), (1, 1)):
    show('G%d%d' % (i + 1, j + 1), Y[i][j].real)
for i, j in ((0, 0), (0, 1), (1, 1)):
    show('Cw%d%d' % (i + 1, j + 1), Y[i][j].imag / omega)
