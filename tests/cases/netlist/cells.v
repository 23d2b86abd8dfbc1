// pin order unlike the SPICE ports
module cell_nand2 (A, B, Y);
  input A, B;
  output Y;
  nand (Y, A, B);
endmodule

module cell_dff (D, CLK, RESET_B, Q);
  input D, CLK, RESET_B;
  output Q;
endmodule

module cell_unused (A, Y);
  input A;
  output Y;
endmodule
