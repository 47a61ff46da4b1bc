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

MACRO orl12t__saland2_1
  CLASS CORE ;
  FOREIGN orl12t__saland2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 12.420 BY 4.080 ;
  SYMMETRY X Y ;
  SITE unit12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.055 0.425 4.225 0.935 ;
        RECT 4.225 0.765 6.125 0.935 ;
        RECT 6.125 0.765 6.295 1.275 ;
      LAYER met1 ;
        RECT 1.925 0.395 2.215 0.425 ;
        RECT 1.925 0.425 3.995 0.595 ;
        RECT 1.925 0.595 2.215 0.625 ;
        RECT 3.995 0.395 4.285 0.625 ;
        RECT 6.065 1.075 6.355 1.105 ;
        RECT 6.065 1.105 10.205 1.275 ;
        RECT 6.065 1.275 6.355 1.305 ;
        RECT 7.445 1.075 7.735 1.105 ;
        RECT 7.445 1.275 7.735 1.305 ;
        RECT 10.205 1.075 10.495 1.305 ;
    END
  END A
  PIN AB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.615 1.075 2.905 1.105 ;
        RECT 2.615 1.105 4.685 1.275 ;
        RECT 2.615 1.275 2.905 1.305 ;
        RECT 4.685 1.075 4.975 1.305 ;
        RECT 4.745 0.425 9.515 0.595 ;
        RECT 4.745 0.595 4.915 1.075 ;
        RECT 6.755 0.395 7.045 0.425 ;
        RECT 6.755 0.595 7.045 0.625 ;
        RECT 9.515 0.395 9.805 0.625 ;
    END
  END AB
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.215 0.765 3.615 0.935 ;
    END
  END B
  PIN BB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 8.115 0.765 11.205 0.935 ;
    END
  END BB
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.200 2.805 1.820 3.035 ;
        RECT 0.200 3.035 1.495 3.285 ;
        RECT 1.820 2.420 10.370 2.650 ;
        RECT 1.820 2.650 2.050 3.035 ;
        RECT 10.370 2.420 10.600 3.035 ;
        RECT 10.600 2.805 11.875 3.035 ;
        RECT 10.925 3.035 11.875 3.285 ;
    END
  END OUT
  PIN OUTB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.190 2.790 2.510 2.805 ;
        RECT 2.190 2.805 9.910 3.035 ;
        RECT 2.190 3.035 2.510 3.050 ;
        RECT 9.910 2.790 10.230 3.050 ;
    END
  END OUTB
  PIN PC
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER met2 ;
        RECT 6.050 3.320 6.370 3.645 ;
    END
  END PC
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 12.420 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 12.420 2.380 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.380 12.420 4.080 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 12.420 4.320 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.260 1.515 0.430 3.615 ;
      RECT 0.605 2.370 0.775 2.700 ;
      RECT 0.950 1.515 1.120 1.845 ;
      RECT 1.640 1.515 1.810 2.165 ;
      RECT 1.905 0.425 2.235 0.595 ;
      RECT 2.330 1.515 2.500 3.035 ;
      RECT 2.595 1.105 2.925 1.275 ;
      RECT 3.020 1.515 3.190 2.165 ;
      RECT 3.710 1.315 3.880 3.615 ;
      RECT 4.400 1.515 4.570 2.165 ;
      RECT 4.665 1.105 4.995 1.275 ;
      RECT 5.090 1.515 5.260 2.650 ;
      RECT 5.780 1.515 5.950 2.165 ;
      RECT 6.470 1.515 6.640 2.165 ;
      RECT 6.735 0.425 7.065 0.595 ;
      RECT 7.160 1.515 7.330 3.035 ;
      RECT 7.425 1.105 7.755 1.275 ;
      RECT 7.850 1.515 8.020 2.165 ;
      RECT 8.540 1.415 8.710 3.615 ;
      RECT 9.230 1.515 9.400 2.165 ;
      RECT 9.495 0.425 9.825 0.595 ;
      RECT 9.920 1.515 10.090 2.650 ;
      RECT 10.185 1.105 10.515 1.275 ;
      RECT 10.610 1.515 10.780 2.165 ;
      RECT 11.300 1.515 11.470 1.845 ;
      RECT 11.645 2.755 11.815 3.085 ;
      RECT 11.990 1.515 12.160 3.615 ;
    LAYER met1 ;
      RECT 0.470 1.965 1.215 2.420 ;
      RECT 0.545 2.420 1.355 2.650 ;
      RECT 0.890 1.565 1.180 1.795 ;
      RECT 0.950 0.240 1.120 1.565 ;
      RECT 1.355 2.405 1.675 2.665 ;
      RECT 1.580 1.565 4.630 1.795 ;
      RECT 2.960 1.935 6.010 2.165 ;
      RECT 3.650 3.335 6.050 3.565 ;
      RECT 6.050 3.320 6.370 3.580 ;
      RECT 6.370 3.335 8.770 3.565 ;
      RECT 6.410 1.565 8.080 1.795 ;
      RECT 9.170 1.565 10.840 1.795 ;
      RECT 10.745 2.405 11.065 2.420 ;
      RECT 10.745 2.420 11.065 2.665 ;
      RECT 11.065 2.420 12.220 2.650 ;
      RECT 11.205 1.965 11.950 2.420 ;
      RECT 11.240 1.565 11.530 1.795 ;
      RECT 11.300 0.240 11.470 1.565 ;
    LAYER met2 ;
      RECT 1.355 2.405 1.675 2.665 ;
      RECT 1.445 2.665 1.585 2.850 ;
      RECT 1.445 2.850 2.190 2.990 ;
      RECT 2.190 2.790 2.510 3.050 ;
      RECT 9.910 2.790 10.230 2.850 ;
      RECT 9.910 2.850 10.230 3.050 ;
      RECT 10.230 2.850 10.835 2.990 ;
      RECT 10.745 2.405 11.065 2.665 ;
      RECT 10.835 2.665 10.975 2.990 ;
  END
END orl12t__saland2_1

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
      LAYER li1 ;
        RECT 0.985 0.765 1.525 0.935 ;
        RECT 1.525 0.425 1.695 0.935 ;
    END
  END A
  PIN AB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 0.425 2.155 0.935 ;
        RECT 2.155 0.765 2.695 0.935 ;
    END
  END AB
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.800 1.965 1.745 2.280 ;
        RECT 1.175 1.900 1.500 1.965 ;
        RECT 1.515 2.280 1.745 2.665 ;
        RECT 1.745 2.435 3.365 2.665 ;
    END
  END OUT
  PIN OUTB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.315 2.435 1.055 2.665 ;
        RECT 1.055 2.420 1.375 2.680 ;
    END
  END OUTB
  PIN PC
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER met2 ;
        RECT 1.535 3.320 2.145 3.645 ;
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
      RECT 0.375 1.515 0.545 2.665 ;
      RECT 0.835 1.515 1.005 1.845 ;
      RECT 0.835 3.285 1.005 3.615 ;
      RECT 0.905 2.385 1.075 2.715 ;
      RECT 1.295 1.515 1.465 3.615 ;
      RECT 1.755 1.515 1.925 3.615 ;
      RECT 2.215 1.515 2.385 3.615 ;
      RECT 2.605 2.385 2.775 2.715 ;
      RECT 2.675 1.515 2.845 1.845 ;
      RECT 2.675 3.285 2.845 3.615 ;
      RECT 3.135 1.515 3.305 2.665 ;
    LAYER met1 ;
      RECT 0.720 2.820 1.120 3.335 ;
      RECT 0.720 3.335 2.905 3.450 ;
      RECT 0.775 3.450 2.905 3.565 ;
      RECT 0.805 0.240 1.035 1.825 ;
      RECT 1.680 3.320 2.000 3.335 ;
      RECT 1.680 3.565 2.000 3.580 ;
      RECT 1.890 2.035 2.210 2.295 ;
      RECT 2.210 2.050 2.445 2.280 ;
      RECT 2.645 0.240 2.875 1.825 ;
    LAYER met2 ;
      RECT 1.055 2.420 1.375 2.480 ;
      RECT 1.055 2.480 1.375 2.680 ;
      RECT 1.375 2.480 1.980 2.620 ;
      RECT 1.890 2.035 2.210 2.295 ;
      RECT 1.980 2.295 2.120 2.620 ;
  END
END orl12t__salbuf_1

MACRO orl12t__salxor2_1
  CLASS CORE ;
  FOREIGN orl12t__salxor2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 12.420 BY 4.080 ;
  SYMMETRY X Y ;
  SITE unit12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.055 0.425 4.225 0.935 ;
        RECT 4.225 0.765 8.195 0.935 ;
        RECT 8.195 0.765 8.365 1.275 ;
      LAYER met1 ;
        RECT 1.925 0.395 2.215 0.425 ;
        RECT 1.925 0.425 3.995 0.595 ;
        RECT 1.925 0.595 2.215 0.625 ;
        RECT 3.995 0.395 4.285 0.625 ;
        RECT 8.135 1.075 8.425 1.105 ;
        RECT 8.135 1.105 10.205 1.275 ;
        RECT 8.135 1.275 8.425 1.305 ;
        RECT 10.205 1.075 10.495 1.305 ;
    END
  END A
  PIN AB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.615 1.075 2.905 1.105 ;
        RECT 2.615 1.105 6.125 1.275 ;
        RECT 2.615 1.275 2.905 1.305 ;
        RECT 5.375 1.075 5.665 1.105 ;
        RECT 5.375 1.275 5.665 1.305 ;
        RECT 6.125 0.425 9.515 0.595 ;
        RECT 6.125 0.595 6.295 1.275 ;
        RECT 6.755 0.395 7.045 0.425 ;
        RECT 6.755 0.595 7.045 0.625 ;
        RECT 9.515 0.395 9.805 0.625 ;
    END
  END AB
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.215 0.765 3.615 0.935 ;
    END
  END B
  PIN BB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 8.805 0.765 11.205 0.935 ;
    END
  END BB
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.200 2.420 3.470 2.650 ;
        RECT 3.470 2.420 3.700 2.805 ;
        RECT 3.470 2.805 5.425 3.035 ;
        RECT 5.425 2.790 5.745 3.050 ;
    END
  END OUT
  PIN OUTB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 3.845 2.405 4.165 2.650 ;
        RECT 3.845 2.650 4.165 2.665 ;
        RECT 4.165 2.420 5.885 2.650 ;
        RECT 5.885 2.420 6.115 2.805 ;
        RECT 5.885 2.805 8.720 3.035 ;
        RECT 8.720 2.420 8.950 3.035 ;
        RECT 8.950 2.420 11.385 2.650 ;
        RECT 11.385 1.965 12.220 2.650 ;
    END
  END OUTB
  PIN PC
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER met2 ;
        RECT 6.050 3.320 6.370 3.645 ;
    END
  END PC
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 12.420 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 12.420 2.380 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.380 12.420 4.080 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 12.420 4.320 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.260 1.515 0.430 3.615 ;
      RECT 0.605 2.755 0.775 3.085 ;
      RECT 0.950 1.515 1.120 1.845 ;
      RECT 1.640 1.515 1.810 2.165 ;
      RECT 1.905 0.425 2.235 0.595 ;
      RECT 2.330 1.515 2.500 2.650 ;
      RECT 2.595 1.105 2.925 1.275 ;
      RECT 3.020 1.515 3.190 2.165 ;
      RECT 3.710 1.515 3.880 3.615 ;
      RECT 4.400 1.515 4.570 2.165 ;
      RECT 5.090 1.515 5.260 2.650 ;
      RECT 5.355 1.105 5.685 1.275 ;
      RECT 5.780 1.515 5.950 2.165 ;
      RECT 6.470 1.515 6.640 2.165 ;
      RECT 6.735 0.425 7.065 0.595 ;
      RECT 7.160 1.515 7.330 2.650 ;
      RECT 7.850 1.515 8.020 2.165 ;
      RECT 8.540 1.515 8.710 3.615 ;
      RECT 9.230 1.515 9.400 2.165 ;
      RECT 9.495 0.425 9.825 0.595 ;
      RECT 9.920 1.515 10.090 2.650 ;
      RECT 10.185 1.105 10.515 1.275 ;
      RECT 10.610 1.515 10.780 2.165 ;
      RECT 11.300 1.515 11.470 1.845 ;
      RECT 11.645 2.755 11.815 3.085 ;
      RECT 11.990 1.515 12.160 3.615 ;
    LAYER met1 ;
      RECT 0.545 2.805 3.010 3.035 ;
      RECT 0.890 1.565 1.180 1.795 ;
      RECT 0.950 0.240 1.120 1.565 ;
      RECT 1.580 1.935 6.010 2.165 ;
      RECT 2.960 1.565 4.630 1.795 ;
      RECT 3.010 2.790 3.330 3.050 ;
      RECT 3.650 3.335 6.050 3.565 ;
      RECT 6.050 3.320 6.370 3.580 ;
      RECT 6.260 2.405 6.580 2.420 ;
      RECT 6.260 2.420 8.255 2.650 ;
      RECT 6.260 2.650 6.580 2.665 ;
      RECT 6.370 3.335 8.770 3.565 ;
      RECT 6.410 1.935 10.840 2.165 ;
      RECT 7.790 1.565 9.460 1.795 ;
      RECT 8.255 2.405 8.575 2.665 ;
      RECT 9.090 2.790 9.410 3.050 ;
      RECT 9.410 2.805 11.875 3.035 ;
      RECT 11.240 1.565 11.530 1.795 ;
      RECT 11.300 0.240 11.470 1.565 ;
    LAYER met2 ;
      RECT 3.010 2.790 3.330 2.850 ;
      RECT 3.010 2.850 3.330 3.050 ;
      RECT 3.330 2.850 3.935 2.990 ;
      RECT 3.845 2.405 4.165 2.665 ;
      RECT 3.935 2.665 4.075 2.990 ;
      RECT 5.425 2.790 5.745 2.850 ;
      RECT 5.425 2.850 5.745 3.050 ;
      RECT 5.745 2.850 6.350 2.990 ;
      RECT 6.260 2.405 6.580 2.665 ;
      RECT 6.350 2.665 6.490 2.990 ;
      RECT 8.255 2.405 8.575 2.665 ;
      RECT 8.345 2.665 8.485 2.850 ;
      RECT 8.345 2.850 9.090 2.990 ;
      RECT 9.090 2.790 9.410 3.050 ;
  END
END orl12t__salxor2_1

MACRO orl12t__tap_1
  CLASS CORE WELLTAP ;
  FOREIGN orl12t__tap_1 ;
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
  OBS
    LAYER li1 ;
      RECT 0.145 -0.165 0.315 0.665 ;
      RECT 0.145 3.385 0.315 4.245 ;
  END
END orl12t__tap_1

END LIBRARY
