// gd8_dffr_1: rising-edge D flip-flop with asynchronous active-low reset
module gd8_dffr_1 (D, CLK, RESET_B, Q, Q_N);
  input D;
  input CLK;
  input RESET_B;
  output reg Q;
  output Q_N;

  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B)
      Q <= 1'b0;
    else
      Q <= D;

  assign Q_N = ~Q;
endmodule
