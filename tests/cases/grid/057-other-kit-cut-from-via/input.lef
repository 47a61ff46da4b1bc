VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO toy__buf_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 0.800 BY 1.800 ;
  SYMMETRY X Y ;
  SITE core ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER M1 ;
        RECT 0.065 0.465 0.335 0.535 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER M2 ;
        RECT 0.465 0.300 0.535 1.100 ;
    END
  END Y
  PIN VDD
    USE POWER ;
    PORT
      LAYER M1 ;
        RECT 0.000 1.700 0.800 1.900 ;
    END
  END VDD
  PIN VSS
    USE GROUND ;
    PORT
      LAYER M1 ;
        RECT 0.000 -0.100 0.800 0.100 ;
    END
  END VSS
END toy__buf_1

MACRO toy__lsbuf_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 0.800 BY 3.600 ;
  SYMMETRY X Y ;
  SITE coredbl ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER M1 ;
        RECT 0.065 0.465 0.335 0.535 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER M2 ;
        RECT 0.465 0.300 0.535 1.100 ;
    END
  END Y
  PIN VDD
    USE POWER ;
    PORT
      LAYER M1 ;
        RECT 0.000 3.500 0.800 3.700 ;
    END
  END VDD
  PIN VSS
    USE GROUND ;
    PORT
      LAYER M1 ;
        RECT 0.000 -0.100 0.800 0.100 ;
    END
  END VSS
END toy__lsbuf_1

END LIBRARY
