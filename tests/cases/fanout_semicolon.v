// Three ucan_fa14_1 whose CI pins share net ci, the second instance without its semicolon
module fanout_semicolon (a, b, ci, s, co);
  input [2:0] a, b;
  input ci;
  output [2:0] s, co;

  ucan_fa14_1 fa0 (.CO(co[0]), .S(s[0]), .A(a[0]), .B(b[0]), .CI(ci));
  ucan_fa14_1 fa1 (.CO(co[1]), .S(s[1]), .A(a[1]), .B(b[1]), .CI(ci))
  ucan_fa14_1 fa2 (.CO(co[2]), .S(s[2]), .A(a[2]), .B(b[2]), .CI(ci));
endmodule
