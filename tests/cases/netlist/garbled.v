module top(ck, d, rst_n, q);
  input ck;
  input d;
  input rst_n;
  output q;
  wire _0_;
  cell_nand2 _1_ (
    .A(d),
    .B(_0_
    .Y(q)
  );
endmodule
