# grid test case: synthetic orl12t-style library (tests/cases/lefgrid_synth.py)
VERSION 5.7 ;
NOWIREEXTENSIONATPIN ON ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;

SITE unit12t
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.460 BY 4.080 ;
END unit12t

MACRO acme__fill_1
  CLASS CORE SPACER ;
  FOREIGN acme__fill_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 4.080 ;
  SYMMETRY X Y ;
  SITE unit12t ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.460 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 0.460 4.320 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 0.460 0.085 ;
      RECT 0.000 3.995 0.460 4.165 ;
  END
END acme__fill_1

MACRO acme__salbuf_1
  CLASS CORE ;
  FOREIGN acme__salbuf_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.760 BY 4.080 ;
  SYMMETRY X Y ;
  SITE unit12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.900 0.315 1.900 ;
    END
  END A
  PIN AB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.900 0.775 1.900 ;
    END
  END AB
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 0.900 1.235 1.900 ;
    END
  END OUT
  PIN OUTB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.525 0.900 1.695 1.900 ;
    END
  END OUTB
  PIN PC
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER met2 ;
        RECT 2.455 0.500 2.605 3.600 ;
    END
  END PC
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.760 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.100 0.300 0.300 0.500 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.100 3.000 0.300 3.200 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 2.760 4.320 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 2.760 0.085 ;
      RECT 0.000 3.995 2.760 4.165 ;
      RECT 1.900 2.500 2.100 3.300 ;
      RECT 1.900 3.300 2.400 3.400 ;
      RECT 2.000 3.400 2.400 3.500 ;
    LAYER met1 ;
      RECT 1.800 2.600 2.600 2.900 ;
  END
END acme__salbuf_1

MACRO acme__tap_1
  CLASS CORE WELLTAP ;
  FOREIGN acme__tap_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 4.080 ;
  SYMMETRY X Y ;
  SITE unit12t ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.460 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 0.460 4.320 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 0.460 0.085 ;
      RECT 0.000 3.995 0.460 4.165 ;
      RECT 0.145 0.085 0.315 1.200 ;
  END
END acme__tap_1

END LIBRARY
