// Two ucan_fa14_1 in slice, whose CI pins share its port c, and a slice twice in the top on net ci
module fanout_hierarchy (a, b, ci, s, co);
  input [3:0] a, b;
  input ci;
  output [3:0] s, co;

  fanout_slice low (a[1:0], b[1:0], ci, s[1:0], co[1:0]);
  fanout_slice high (.a(a[3:2]), .b(b[3:2]), .c(ci), .s(s[3:2]), .co(co[3:2]));
endmodule

module fanout_slice (a, b, c, s, co);
  input [1:0] a, b;
  input c;
  output [1:0] s, co;

  ucan_fa14_1 fa0 (.CO(co[0]), .S(s[0]), .A(a[0]), .B(b[0]), .CI(c));
  ucan_fa14_1 fa1 (.CO(co[1]), .S(s[1]), .A(a[1]), .B(b[1]), .CI(c));
endmodule
