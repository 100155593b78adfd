VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

# Pin A holds a Via1 at (0.72, 1.68); the Metal2 of pin B or of an OBS runs at M2.b
# from the widest stripe on that track, or 5 nm closer
MACRO pin_at_spacing
  SIZE 1.44 BY 3.36 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 1.575 0.865 1.785 ;
    END
  END A
  PIN B
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.03 0 1.23 3.36 ;
    END
  END B
END pin_at_spacing

MACRO pin_too_close
  SIZE 1.44 BY 3.36 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 1.575 0.865 1.785 ;
    END
  END A
  PIN B
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.025 0 1.225 3.36 ;
    END
  END B
END pin_too_close

MACRO obs_at_spacing
  SIZE 1.44 BY 3.36 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 1.575 0.865 1.785 ;
    END
  END A
  OBS
    LAYER Metal2 ;
      POLYGON 1.03 0 1.23 0 1.23 3.36 1.03 3.36 ;
  END
END obs_at_spacing

MACRO obs_too_close
  SIZE 1.44 BY 3.36 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 1.575 0.865 1.785 ;
    END
  END A
  OBS
    LAYER Metal2 ;
      POLYGON 1.025 0 1.225 0 1.225 1.5 1.3 1.5 1.3 1.9 1.225 1.9 1.225 3.36 1.025 3.36 ;
  END
END obs_too_close

END LIBRARY
