# orl12t abstract view, written by `overrowlint lef` from orl12t.gds; read after the kit tech LEF
VERSION 5.7 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;

SITE unit12t
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.460 BY 4.080 ;
END unit12t

MACRO orl12t__salbuf_1
  CLASS CORE ;
  FOREIGN orl12t__salbuf_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 4.080 ;
  SYMMETRY X Y ;
  SITE unit12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met9 ;
        RECT 1.445 0.425 2.235 0.595 ;
    END
  END A
  PIN AB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.985 1.105 2.235 1.275 ;
    END
  END AB
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.315 2.435 2.975 2.665 ;
    END
  END OUT
  PIN OUTB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.705 2.805 3.365 3.035 ;
    END
  END OUTB
  PIN PC
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER met2 ;
        RECT 1.940 1.975 2.200 3.370 ;
    END
  END PC
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.680 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.680 2.380 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.380 3.680 4.080 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 3.680 4.320 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.375 1.515 0.545 3.615 ;
      RECT 0.765 2.755 0.935 3.085 ;
      RECT 0.835 1.515 1.005 1.845 ;
      RECT 1.295 1.515 1.465 2.665 ;
      RECT 1.755 1.515 1.925 3.615 ;
      RECT 2.215 1.515 2.385 3.035 ;
      RECT 2.675 1.515 2.845 1.845 ;
      RECT 2.745 2.385 2.915 2.715 ;
      RECT 3.135 1.515 3.305 3.615 ;
    LAYER met1 ;
      RECT 0.805 0.240 1.035 1.825 ;
      RECT 1.725 1.975 2.200 2.295 ;
      RECT 2.645 0.240 2.875 1.825 ;
  END
END orl12t__salbuf_1

END LIBRARY
