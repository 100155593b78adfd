VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE gd8Site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 3.36 ;
END gd8Site

END LIBRARY
