* a deck that includes a netlist
.include INCLUDED
v1 in 0 1.2
x1 in out divider
.control
op
echo "asxmeas out $&v(out)"
.endc
.end
