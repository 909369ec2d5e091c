* one segment of a coupled pair: oxide capacitance matrix in series with the substrate admittance
* n1 and n2 are the strips. The oxide branch sees the strip voltages less the substrate
* voltages (e1, e2), so [C] and Ysi combine as matrices, not as a physical cm from strip
* to strip. f1 and f2 return the oxide currents into the substrate nodes s1 and s2.
.subckt line_segment n1 n2 length=1 cg1=1e-16 cg2=1e-16 cm=1e-16
+ r1=1e12 c1=1e-30 r2=1e12 c2=1e-30 rm=1e12 cmsub=1e-30 lm=1e6
e1 a1 0 n1 s1 1
e2 a2 0 n2 s2 1
vox1 a1 b1 0
vox2 a2 b2 0
cox1 b1 0 {cg1 * length}
cox2 b2 0 {cg2 * length}
coxm b1 b2 {cm * length}
f1 n1 s1 vox1 1
f2 n2 s2 vox2 1

* substrate pi network: Ysi11 + Ysi12 and Ysi22 + Ysi12 to ground, -Ysi12 between.
* Only the mutual branch has an inductor, because three would form a loop that
* leaves the operating point singular.
rsub1 s1 0 {r1 / length}
csub1 s1 0 {c1 * length}
rsub2 s2 0 {r2 / length}
csub2 s2 0 {c2 * length}
rsubm s1 s2 {rm / length}
csubm s1 s2 {cmsub * length}
lsubm s1 s2 {lm / length}
.ends line_segment
