// gd8_fill_1: no logic
module gd8_fill_1 ();
endmodule
