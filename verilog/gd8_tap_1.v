// gd8_tap_1: no logic
module gd8_tap_1 ();
endmodule
