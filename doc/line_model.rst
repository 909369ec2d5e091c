Line model
==========

The shunt admittance per unit length of two coupled strips over a lossy
silicon substrate is computed in closed form after "Influence of a Lossy
Silicon Substrate on Conductance and Capacitance of Coupled Interconnects"
(called the paper below). The strips have widths w1 and w2, thickness t and
edge spacing s, and lie at height h (the oxide thickness) above the silicon.
The oxide has permittivity eps_ox, the medium above the strips eps_above (1 in
the paper, the embedding oxide for a kit line), and the silicon eps_si and
conductivity sigma_si. The model is tcl/asxcap/line.tcl. Lengths are given in
micrometres and converted to metres inside, frequencies in hertz and
conductivity in S/m.

Static capacitance
------------------

The static matrix [C] of the strips over silicon taken as a perfect ground
comes from the image method of the paper, section 2, equations (2) and (3).

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Quantity
     - Definition
   * - effective width
     - w_e,i = w_i + (t / pi)(1 + ln(4 pi w_i / t)) for t > 0, else w_i
   * - equivalent radius
     - r_i = w_e,i / 4
   * - centre heights
     - h_i = h + r_i, so each cylinder keeps its strip's clearance
   * - centre distance
     - d = s + r1 + r2
   * - effective permittivity
     - eps = (eps_ox + eps_above)/2 + (eps_ox - eps_above)(1 + 12 h / w_m)^(-1/2) / 2,
       w_m = (w1 + w2)/2
   * - potential terms
     - P11 = ln((2 h1 - r1)/r1), P22 = ln((2 h2 - r2)/r2),
       P12 = ln(sqrt(d² + (h1 + h2 - r1)²) / sqrt(d² + (h1 - h2 - r1)²)),
       P21 = ln(sqrt(d² + (h2 + h1 - r2)²) / sqrt(d² + (h2 - h1 - r2)²))
   * - mutual term
     - Pm = (P12 + P21) / 2
   * - determinant
     - A = P11 P22 - Pm²
   * - capacitances
     - cg1 = 2 pi eps0 eps (P22 - Pm) / A, cg2 = 2 pi eps0 eps (P11 - Pm) / A,
       cm = 2 pi eps0 eps Pm / A
   * - matrix
     - C11 = cg1 + cm, C22 = cg2 + cm, C12 = C21 = -cm

The text copy of the paper lost the typesetting of equations (3a) to (3c).
P12 pairs with r1 and P21 with r2, as the surviving fragments of equation (3)
pair them, for example (h1 - h2 - r1eq) against (h2 - h1 - r2eq). Read as
printed, equation (3) puts P12 in cm and P21 in cg1, and the two terms differ
when r1 differs from r2. The capacitance matrix of two strips does not change
when the strips are numbered the other way round, so the model takes the mean
Pm as the mutual term. The potential matrix is then symmetric and C does not
depend on the labels.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - cm, w 1.0 and 3.0 um, s 2.0, t 0.5, h 0.5 um
     - strip 1 narrow
     - strip 1 wide
   * - equation (3) as printed
     - 21.75 pF/m
     - 15.04 pF/m
   * - mean Pm
     - 18.40 pF/m
     - 18.40 pF/m

The printed form thus moves cm by 31% of the larger value when the strips are
relabelled. The figures come from the test relabel-printed-form in
tests/line.test. Every term is symmetric when w1 equals w2, so the mean leaves
the results of equal strips unchanged. An exchange of r1 and r2 exchanges cg1
and cg2 and shows only on an asymmetric pair, which is why the hand
calculation uses one. With eps_above = 1 the permittivity is the paper's
expression exactly. A geometry whose effective width, log argument or
determinant is not positive is refused with its name, and no value is clamped.

Substrate admittance
--------------------

The internal silicon admittance follows the paper, equations (4) to (7).

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Quantity
     - Definition
   * - propagation constant
     - gamma = sqrt(j w mu0 (sigma_si + j w eps0 eps_si)), root with positive real part
   * - self impedance
     - Z_ii = (j w mu0 / 2 pi) ln((1 + gamma h) / (gamma h))
   * - mutual impedance
     - Z_ij = (j w mu0 / 4 pi) ln(((1 + gamma h)² + (gamma x)²) / ((gamma h)² + (gamma x)²)),
       x = s + (w1 + w2)/2
   * - substrate admittance
     - Ysi = gamma² Z^-1, Z = [[Z_ii, Z_ij], [Z_ij, Z_ii]]
   * - shunt admittance
     - Y = (j w C)(j w C + Ysi)^-1 Ysi
   * - results
     - G(w) = Re Y, C(w) = Im Y / w, self (11, 22) and mutual (12)

The paper calls the length in equation (7) the distance between the strip
conductors. The model takes it as the distance between the strip axes, x,
because the impedances are those of line currents. At 0 Hz the model returns
the static limit, G = 0 and C(w) = [C], because gamma h goes to zero there and
the logarithms diverge. Sweeps start at that limit and continue on a
logarithmic grid from 1 MHz.

Passive band
------------

The model is used only where it is passive. At every swept frequency the
smaller eigenvalue of G and the real parts of the substrate branches
(Ysi11 + Ysi12, Ysi22 + Ysi12 and -Ysi12) must not be negative. The band ends
at the highest swept frequency below the first violation. A sweep asked for
beyond it is refused with the geometry, sigma_si and the first failing
frequency named, and the plots mark the band's top.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Geometry
     - sigma_si
     - Band top (200-point sweep)
   * - paper (w 2.0, s 2.0, t 0.5, h 0.5 um)
     - 100 S/m
     - above 20 GHz
   * - metal2_pair, Metal2 at minimum width and spacing from the kit stack
       (w 0.2, s 0.21, t 0.49, h 2.0 um, eps 4.1 above and below, eps_si 11.9)
     - 2 S/m
     - 12.78 GHz, first failure at 13.43 GHz

The band tops are those that make plots printed on 2026-12-20
(reports/line_model.txt), and the first failure is the refusal that
tests/line.test expects.

At 2 S/m the phase of the logarithms turns once w eps0 eps_si exceeds
sigma_si (3.0 GHz), and the substrate branches lose their conductance above
the band. The higher band is left to the next release's clock-net work.

The paper's example
-------------------

The paper's example (w = 2.0 um, s = 2.0 um, tox = 0.50 um, eps_ox = 3.9,
eps_si = 11.8, sigma_si = 100 S/m, 0 to 20 GHz) gives no strip thickness, so
t = 0.5 um is taken and stated on each plot, and 0.1 um and 1.0 um are plotted
as a sensitivity. The figures below are the model's values at exactly the
frequencies named, given by ``::asxcap::line::quantities`` on the paper
geometry in tclsh on 2026-12-20 (the 0 Hz row by ``::asxcap::line::admittance``,
which returns the static limit there). The plots come from make plots.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Frequency
     - G11 (S/m)
     - G12 (S/m)
     - C11 (pF/m)
   * - 0
     - 0
     - 0
     - 200.34
   * - 1.0 GHz
     - 0.0167
     - 0.0103
     - 200.01
   * - 5.0 GHz
     - 0.363
     - 0.204
     - 197.69
   * - 10 GHz
     - 1.30
     - 0.669
     - 193.18
   * - 20 GHz
     - 4.20
     - 1.77
     - 181.72

.. image:: line/paper_conductance.svg
.. image:: line/paper_capacitance.svg
.. image:: line/paper_thickness.svg

The paper prints no numbers for this case, and its figure 2 is not in the text
copy, so only the trend can be compared. Its section 3 describes conductance
and capacitance per unit length that depend on frequency over 0 to 20 GHz and
agree with a spectral-domain solution. The closed form here shows that trend:
G rises from zero, close to the square of frequency at first, and C(w) falls
from the static value as the substrate's internal impedance grows, by 9% at
20 GHz for the self term. The mutual term C12 grows in magnitude with
frequency. Whether the magnitudes match the paper's figure cannot be judged
from the copy.

Checks
------

.. list-table::
   :header-rows: 1
   :widths: 35 40 25

   * - Check
     - Method and bound
     - Where
   * - hand calculation
     - every quantity of an asymmetric pair (w1 2.0 um, w2 1.0 um) at 10 GHz
       and 100 S/m against an independent script in Python's cmath, to 1e-6
       relative
     - tests/hand.test, tests/cases/line
   * - relabelling
     - w1 and w2 exchanged on the 1.0 and 3.0 um pair and on the asymmetric
       pair: cg1 and cg2 exchange, cm is equal, and G and C(w) at 0, 1, 7 and
       20 GHz permute (11 and 22 exchange, 12 equal), to 1e-12 relative
     - tests/line.test
   * - AC check
     - decks/line_segment.sp in ngspice, 40 frequencies from 0.5 GHz to 20 GHz
       or the band top, G and C self and mutual (and 22), within 1% at every
       frequency
     - asxcap accheck, tests/accheck.test
   * - static limit
     - C at 1 MHz, from ngspice and from the model, against [C] within 1%
     - asxcap accheck
   * - passivity
     - the Metal2 pair at 2 S/m asked for 20 GHz is refused at 13.43 GHz, the
       paper's example is passive to 20 GHz
     - tests/line.test

The AC check's equivalent circuit realises the matrix expression exactly.
Voltage-controlled sources form the strip voltages less the substrate node
voltages, the oxide matrix [C] sits between those, and current-controlled
sources return its currents into the substrate nodes, which carry the pi
network of Ysi (Ysi11 + Ysi12 and Ysi22 + Ysi12 to ground, -Ysi12 between). At
each frequency the substrate elements are altered to the model's Ysi in one
deck. The run of asxcap accheck in the fresh-clone .ci/run of commit d119a80, 2026-12-20 (reports/accheck.txt)
gave a worst difference of 0.0019% over the three geometries (G12 of the
Metal2 pair at 11.83 GHz), about the resolution of the six digits that ngspice
prints.

Planted faults
--------------

Each fault is a patch in tests/faults whose first lines say that it is a
deliberate test bug. signoff's faults check applies it to a copy of the
project and runs tests/hand.test, which must fail.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Fault
     - Caught by
   * - r1 and r2 exchanged
     - the hand calculation on the asymmetric pair, where cg1 and cg2 exchange
   * - sign of the eps_eff exponent flipped
     - the hand calculation
   * - sigma_si read in S/cm
     - the hand calculation of G at 10 GHz

The closed form evaluated each sweep of 201 frequencies in 31.4 to 55.3 ms in
the make plots run on 6246f14, 2026-12-20 (reports/line_model.txt).
