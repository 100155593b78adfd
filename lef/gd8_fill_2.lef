VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gd8_fill_2
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN gd8_fill_2 0 0 ;
  SIZE 0.96 BY 3.36 ;
  SYMMETRY X Y ;
  SITE gd8Site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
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
    END
  END VSS
END gd8_fill_2

END LIBRARY
