// gd8_fill_2: no logic
module gd8_fill_2 ();
endmodule
