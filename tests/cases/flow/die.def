VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN shaper ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 121515 121515 ) ;
END DESIGN
