module unknown_primitive (Y, A);

	output Y;
	input A;

	foo (Y, A);

endmodule
