module seq_tie(Y);
  output Y;
  wire Y;
  sky130_fd_sc_hd__conb_1 _1_ (
    .HI(Y)
  );
endmodule
