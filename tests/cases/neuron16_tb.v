// Testbench of neuron16 against its behavioural model, on every popcount and threshold pair and a
// fixed-seed random set; prints the case count and the errors.
`timescale 1ns/1ps
module neuron16_tb;
	reg clk = 0, rst_n = 0;
	reg [15:0] a, w, mask;
	reg [4:0] t;
	wire y;
	integer count, threshold, shift, cases, errors, seed, expected;

	neuron16 dut (.clk(clk), .rst_n(rst_n), .a(a), .w(w), .t(t), .y(y));

	always #5 clk = ~clk;

	function integer popcount(input [15:0] bits);
		integer index;
		begin
			popcount = 0;
			for (index = 0; index < 16; index = index + 1)
				popcount = popcount + bits[index];
		end
	endfunction

	task check;
		begin
			expected = popcount(~(a ^ w)) >= t;
			@(posedge clk);
			@(posedge clk);
			#1;
			cases = cases + 1;
			if (y !== expected) begin
				errors = errors + 1;
				$display("error: a=%h w=%h t=%0d y=%b expected %0d", a, w, t, y, expected);
			end
			@(negedge clk);
		end
	endtask

	initial begin
		cases = 0;
		errors = 0;
		seed = 16;
		a = 0;
		w = 0;
		t = 0;
		#12 rst_n = 1;
		@(negedge clk);

		// every popcount from 0 to 16 against every threshold from 0 to 31
		for (count = 0; count <= 16; count = count + 1)
			for (threshold = 0; threshold < 32; threshold = threshold + 1) begin
				w = $random(seed);
				mask = (count == 16) ? 16'hffff : ((16'h1 << count) - 1);
				shift = {$random(seed)} % 16;
				mask = (mask << shift) | (mask >> (16 - shift));
				a = w ^ ~mask;
				t = threshold;
				check;
			end

		// random inputs
		repeat (1000) begin
			a = $random(seed);
			w = $random(seed);
			t = $random(seed);
			check;
		end

		$display("neuron16: %0d cases, %0d errors", cases, errors);
		$finish;
	end
endmodule
