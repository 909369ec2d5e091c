module latch (Q, D, GATE);

	output Q;
	input D, GATE;

	/* the kit's latch primitive holds state */
	ihp_latch (Q, 1'b0, GATE, D);

endmodule
