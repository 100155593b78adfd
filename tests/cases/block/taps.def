VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN gd8_block ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 48000 6720 ) ;
ROW ROW_0 gd8Site 0 0 N DO 100 BY 1 STEP 480 0 ;
ROW ROW_1 gd8Site 0 3360 FS DO 100 BY 1 STEP 480 0 ;
COMPONENTS 5 ;
    - tap_low gd8_tap_1 + FIXED ( 0 0 ) N ;
    - near gd8_inv_1 + PLACED ( 4800 0 ) N ;
    - far gd8_inv_1
      + PLACED ( 9600 0 ) N ;
    - upper gd8_inv_1 + PLACED ( 14400 3360 ) FS ;
    - filler gd8_fill_1 + SOURCE DIST + PLACED ( 1440 0 ) N ;
END COMPONENTS
END DESIGN
