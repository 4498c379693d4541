module tiny(clk, rst_n, d, q);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input d;
  wire d;
  output q;
  wire q;
  wire _0_;
  wire \state[1] ;
  sg13g2_inv_1 _1_ (
    .A(d),
    .Y(_0_)
  );
  sg13g2_dfrbpq_1 _2_ (
    .CLK(clk),
    .D(_0_),
    .Q(\state[1] ),
    .RESET_B(rst_n)
  );
  assign q = \state[1] ;
endmodule
