/* Gated flop */

module seq_pair(CLK, EN, Q);
  input CLK;
  wire CLK;
  input EN;
  wire EN;
  output Q;
  wire Q;
  wire gated;
  wire \state[0] ;
  sky130_fd_sc_hd__dlclkp_1 gate (
    .GCLK(gated),
    .GATE(EN),
    .CLK(CLK)
  );
  sky130_fd_sc_hd__dfrtp_1 _7_ (
    .Q(\state[0] ),
    .RESET_B(EN),
    .D(EN),
    .CLK(gated)
  );
  assign Q = \state[0] ;
endmodule
