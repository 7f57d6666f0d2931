VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MACRO dorow_inv_1
  CLASS CORE ;
  FOREIGN dorow_inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SYMMETRY X Y ;
  SITE dorow_hd272_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.000 0.425 1.330 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.429000 ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.580 0.775 2.135 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.245 1.380 0.245 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 -0.085 1.380 1.015 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 1.570 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.475 1.380 2.965 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.380 0.085 ;
      RECT 0.105 0.085 0.435 0.830 ;
      RECT 0.105 1.545 0.435 2.635 ;
      RECT 0.000 2.635 1.380 2.805 ;
  END
END dorow_inv_1

MACRO dorow_xor2_1
  CLASS CORE ;
  FOREIGN dorow_xor2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.760 BY 2.720 ;
  SYMMETRY X Y ;
  SITE dorow_hd272_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 0.825 1.200 2.115 1.370 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 0.425 0.780 0.595 1.110 ;
        RECT 0.595 0.860 1.635 1.030 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.138600 ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.280 0.805 0.610 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.138600 ;
    PORT
      LAYER li1 ;
        RECT 1.595 0.280 2.155 0.610 ;
    END
  END B_N
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    ANTENNADIFFAREA 0.453600 ;
    PORT
      LAYER li1 ;
        RECT 0.085 0.280 0.345 0.610 ;
        RECT 0.085 0.610 0.255 1.990 ;
        RECT 0.085 1.990 0.345 2.320 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    ANTENNADIFFAREA 0.247800 ;
    PORT
      LAYER li1 ;
        RECT 0.425 1.460 0.595 1.710 ;
        RECT 0.595 1.540 1.995 1.710 ;
        RECT 1.995 1.540 2.165 2.320 ;
        RECT 0.425 1.710 0.595 1.790 ;
    END
  END X_N
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.245 2.760 0.245 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 -0.085 2.760 1.015 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 2.950 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.475 2.760 2.965 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 2.760 0.085 ;
      RECT 2.335 0.280 2.505 1.460 ;
      RECT 1.145 0.335 1.315 0.665 ;
      RECT 2.335 1.460 2.515 1.790 ;
      RECT 0.595 1.990 0.765 2.635 ;
      RECT 2.415 1.990 2.585 2.635 ;
      RECT 0.000 2.635 2.760 2.805 ;
    LAYER met1 ;
      RECT 1.085 0.385 1.375 0.615 ;
      RECT 1.160 0.615 1.300 1.510 ;
      RECT 2.275 1.280 2.565 1.510 ;
      RECT 1.085 1.510 1.375 1.740 ;
      RECT 2.350 1.510 2.490 2.270 ;
      RECT 0.115 2.040 0.405 2.130 ;
      RECT 0.115 2.130 2.350 2.270 ;
  END
END dorow_xor2_1

MACRO dorow_tap_1
  CLASS CORE WELLTAP ;
  FOREIGN dorow_tap_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 2.720 ;
  SYMMETRY X Y ;
  SITE dorow_hd272_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.245 0.460 0.245 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 -0.085 0.460 1.015 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 0.650 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.475 0.460 2.965 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 0.460 0.085 ;
      RECT 0.145 0.085 0.315 0.725 ;
      RECT 0.145 1.540 0.315 2.635 ;
      RECT 0.000 2.635 0.460 2.805 ;
  END
END dorow_tap_1

END LIBRARY
