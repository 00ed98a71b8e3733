// Three-input majority, X = maj(A,B,C); functional model, delays come with Liberty.
`timescale 1ns/10ps
`celldefine
module ucan_maj3_1 (X, A, B, C);

	output X;
	input A, B, C;

	// FUNCTION
	wire ab, bc, ca;

	and (ab, A, B);
	and (bc, B, C);
	and (ca, C, A);
	or (X, ab, bc, ca);

endmodule
`endcelldefine
