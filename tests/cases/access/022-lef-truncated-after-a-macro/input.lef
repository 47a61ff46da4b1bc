# orl12t abstract view, written by `overrowlint lef` from orl12t.gds; read after the kit tech LEF
VERSION 5.7 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;

SITE unit12t
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.460 BY 4.080 ;
END unit12t

MACRO orl12t__fill_1
  CLASS CORE SPACER ;
  FOREIGN orl12t__fill_1 ;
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
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.460 2.380 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.380 0.460 4.080 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 0.460 4.320 ;
    END
  END VPWR
END orl12t__fill_1

MACRO orl12t__inv_1
  CLASS CORE ;
  FOREIGN orl12t__inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 4.080 ;
  SYMMETRY X Y ;
  SITE unit12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.215 2.465 1.695 2.635 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.840 2.380 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.380 1.840 4.080 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 1.840 4.320 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 2.125 0.835 2.295 ;
        RECT 0.835 1.515 1.005 3.615 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.375 1.515 0.545 1.845 ;
      RECT 0.375 3.285 0.545 3.615 ;
      RECT 1.295 1.515 1.465 1.845 ;
      RECT 1.295 3.285 1.465 3.615 ;
    LAYER met1 ;
      RECT 0.345 0.240 0.575 1.825 ;
      RECT 0.345 3.305 0.575 3.840 ;
      RECT 1.265 0.240 1.495 1.825 ;
      RECT 1.265 3.305 1.495 3.840 ;
  END
END orl12t__inv_1
