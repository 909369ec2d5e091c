* a run that ends its own ngspice part way, as a cancelled job would be
v1 in 0 pulse(0 1.2 0 10p 10p 1n 2n)
r1 in out 1k
c1 out 0 1p
.control
tran 10p 3n
* ngspice puts its own process id in place of $$, so the kill reaches ngspice and not the shell
shell kill -9 $$
echo "asxmeas ratio 1.0"
.endc
.end
