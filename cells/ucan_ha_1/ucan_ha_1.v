// Half adder, S = A^B and CO = A&B; functional model, delays come with Liberty.
`timescale 1ns/10ps
`celldefine
module ucan_ha_1 (CO, S, A, B);

	output CO, S;
	input A, B;

	// FUNCTION
	and (CO, A, B);
	xor (S, A, B);

endmodule
`endcelldefine
