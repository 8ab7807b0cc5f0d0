// Kit buffer as a plain connection
module sg13g2_buf_1 (input A, output X);
  assign X = A;
endmodule
