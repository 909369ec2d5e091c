* a measurement that cannot be made
v1 in 0 pwl(0 0 1n 1.2)
r1 in out 1k
c1 out 0 1p
.control
tran 10p 2n
meas tran late when v(out)=2.0 rise=1
echo "asxmeas late $&late"
.endc
.end
