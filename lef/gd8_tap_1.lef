VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gd8_tap_1
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN gd8_tap_1 0 0 ;
  SIZE 0.96 BY 3.36 ;
  SYMMETRY X Y ;
  SITE gd8Site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.35 2.82 0.61 2.98 ;
        RECT 0.4 2.98 0.56 3.22 ;
        RECT 0 3.22 0.96 3.5 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.14 0.96 0.14 ;
        RECT 0.4 0.14 0.56 0.34 ;
        RECT 0.35 0.34 0.61 0.5 ;
    END
  END VSS
END gd8_tap_1

END LIBRARY
