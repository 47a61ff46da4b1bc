VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MANUFACTURINGGRID 0.005 ;

SITE core
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.200 BY 1.800 ;
END core

SITE coredbl
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.200 BY 3.600 ;
END coredbl

LAYER M1
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  PITCH 0.2 ;
  OFFSET 0.1 ;
  WIDTH 0.06 ;
END M1

LAYER V1
  TYPE CUT ;
  WIDTH 0.07 ;
  SPACING 0.08 ;
END V1

LAYER M2
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
  PITCH 0.2 ;
  OFFSET 0.1 ;
  WIDTH 0.07 ;
END M2

END LIBRARY
