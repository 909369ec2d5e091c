* resistive divider for the run queue tests
v1 in 0 1.2
r1 in out 1k
r2 out 0 3k
.control
op
let ratio = v(out) / v(in)
echo "asxmeas ratio $&ratio"
.endc
.end
