VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gd8_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN gd8_inv_1 0 0 ;
  SIZE 1.44 BY 3.36 ;
  SYMMETRY X Y ;
  SITE gd8Site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.16 1.18 0.32 2.18 ;
        RECT 0.32 1.6 0.85 1.76 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.845 0.34 1.105 0.5 ;
        RECT 0.895 0.5 1.055 1.18 ;
        RECT 1.055 0.76 1.28 0.92 ;
        RECT 0.895 1.18 1.28 1.34 ;
        RECT 1.12 1.34 1.28 2.02 ;
        RECT 0.895 2.02 1.055 2.86 ;
        RECT 1.055 2.02 1.28 2.18 ;
        RECT 0.845 2.86 1.105 3.02 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.385 2.39 0.545 2.86 ;
        RECT 0.335 2.86 0.595 3.02 ;
        RECT 0.385 3.02 0.545 3.22 ;
        RECT 0 3.22 1.44 3.5 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.14 1.44 0.14 ;
        RECT 0.385 0.14 0.545 0.34 ;
        RECT 0.335 0.34 0.595 0.5 ;
        RECT 0.385 0.5 0.545 0.97 ;
    END
  END VSS
END gd8_inv_1

END LIBRARY
