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
        RECT 0.095 1.155 0.385 1.365 ;
        RECT 0.385 1.18 0.715 1.34 ;
        RECT 0.16 1.365 0.32 1.575 ;
        RECT 0.095 1.575 0.385 1.785 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.845 0.34 1.105 0.5 ;
        RECT 0.895 0.5 1.055 2.86 ;
        RECT 1.055 0.735 1.345 0.945 ;
        RECT 1.055 1.155 1.345 1.365 ;
        RECT 1.055 1.575 1.345 1.785 ;
        RECT 1.055 1.995 1.345 2.205 ;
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
