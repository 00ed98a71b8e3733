// Three ucan_fa14_1 whose CI pins share net ci, connected by position (CO, S, A, B, CI)
module fanout_positional (a, b, ci, s, co);
  input [2:0] a, b;
  input ci;
  output [2:0] s, co;

  ucan_fa14_1 fa0 (co[0], s[0], a[0], b[0], ci);
  ucan_fa14_1 fa1 (co[1], s[1], a[1], b[1], ci);
  ucan_fa14_1 fa2 (co[2], s[2], a[2], b[2], ci);
endmodule
