VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN two_cells ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 10080 7560 ) ;
COMPONENTS 2 ;
    - cap sera_endcap + PLACED ( 0 0 ) N ;
    - fill sera_spacer_1 + PLACED ( 4320 0 ) N ;
END COMPONENTS
PINS 1 ;
    - VNW + NET VNW + SPECIAL + DIRECTION INOUT + USE POWER
      + PORT
        + LAYER Metal3 ( -100 -100 ) ( 100 100 )
        + FIXED ( 2000 6900 ) N ;
END PINS
NETS 1 ;
    - VNW ( PIN VNW ) ( cap VNW ) ( fill VNW ) + USE POWER ;
END NETS
END DESIGN
