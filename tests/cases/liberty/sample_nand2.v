// One sample cell between ports
module top (a, b, y);
  input a, b;
  output y;
  pinor_sample_nand2 u1 (.A(a), .B(b), .Y(y));
endmodule
