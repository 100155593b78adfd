VERSION 5.8 ;
MACRO gd8_tap_1
  CLASS CORE WELLTAP ;
  SIZE 0.96 BY 3.36 ;
END gd8_tap_1
MACRO gd8_inv_1
  CLASS CORE ;
  SIZE 1.44 BY 3.36 ;
END gd8_inv_1
MACRO gd8_fill_1
  CLASS CORE SPACER ;
  SIZE 0.48 BY 3.36 ;
END gd8_fill_1
END LIBRARY
