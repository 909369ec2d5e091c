* a long run that the test kills part way, as a cancelled job would be
v1 in 0 pulse(0 1.2 0 10p 10p 1n 2n)
r1 in out 1k
c1 out 0 1p
.control
tran 1p 10m
echo "asxmeas ratio 1.0"
.endc
.end
