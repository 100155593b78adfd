// gd8_inv_1: Y = !A
module gd8_inv_1 (A, Y);
  input A;
  output Y;

  not (Y, A);
endmodule
