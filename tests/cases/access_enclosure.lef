VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

# Pin A holds a Via1 at (0.24, 1.68) with the kit's Metal1 enclosure, exactly or 5 nm short
MACRO enclosure_at_rule
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 0.96 BY 3.36 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.575 0.385 1.785 ;
    END
  END A
END enclosure_at_rule

MACRO enclosure_short
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 0.96 BY 3.36 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.575 0.38 1.785 ;
    END
  END A
END enclosure_short

END LIBRARY
