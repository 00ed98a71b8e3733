// Full adder, S = A^B^CI and CO = maj(A,B,CI); functional model, delays come with Liberty.
`timescale 1ns/10ps
`celldefine
module ucan_fa_1 (CO, S, A, B, CI);

	output CO, S;
	input A, B, CI;

	// FUNCTION
	wire ab, bc, ca;

	and (ab, A, B);
	and (bc, B, CI);
	and (ca, CI, A);
	or (CO, ab, bc, ca);
	xor (S, A, B, CI);

endmodule
`endcelldefine
