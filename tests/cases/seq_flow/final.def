VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN sequencer ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 178505 150000 ) ;
END DESIGN
