module seq_open(A, Y);
  input A;
  wire A;
  output Y;
  wire Y;
  sky130_fd_sc_hd__nand2_1 _1_ (
    .A(A),
    .Y(Y)
  );
endmodule
