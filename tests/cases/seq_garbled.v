module seq_garbled(A, Y);
  input A;
  wire A;
  output Y;
  wire Y;
  sky130_fd_sc_hd__inv_1 _1_ (
    .A(A) .Y(Y)
  );
endmodule
