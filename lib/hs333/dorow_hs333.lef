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
  SIZE 1.440 BY 3.330 ;
  SYMMETRY X Y ;
  SITE dorow_hs333_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.355 0.455 1.685 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.429000 ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.580 0.805 2.745 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.440 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 -0.085 1.440 1.370 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.660 1.630 3.520 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 1.440 3.570 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.440 0.085 ;
      RECT 0.135 0.085 0.465 0.830 ;
      RECT 0.135 2.155 0.465 3.245 ;
      RECT 0.000 3.245 1.440 3.415 ;
  END
END dorow_inv_1

MACRO dorow_xor2_1
  CLASS CORE ;
  FOREIGN dorow_xor2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.880 BY 3.330 ;
  SYMMETRY X Y ;
  SITE dorow_hs333_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 0.865 1.555 2.195 1.725 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 0.465 0.780 0.635 1.465 ;
        RECT 0.635 0.860 1.675 1.030 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.138600 ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.280 0.845 0.610 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.155400 ;
    PORT
      LAYER li1 ;
        RECT 1.675 0.280 2.245 0.610 ;
    END
  END B_N
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    ANTENNADIFFAREA 0.453600 ;
    PORT
      LAYER li1 ;
        RECT 0.125 0.280 0.385 0.610 ;
        RECT 0.125 0.610 0.295 2.345 ;
        RECT 0.125 2.345 0.385 2.675 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    ANTENNADIFFAREA 0.247800 ;
    PORT
      LAYER li1 ;
        RECT 0.465 1.815 0.635 2.065 ;
        RECT 0.635 1.895 2.075 2.065 ;
        RECT 2.075 1.895 2.245 2.675 ;
        RECT 0.465 2.065 0.635 2.145 ;
    END
  END X_N
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.880 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 -0.085 2.880 1.370 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.660 3.070 3.520 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 2.880 3.570 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 2.880 0.085 ;
      RECT 2.415 0.280 2.585 1.815 ;
      RECT 1.185 0.335 1.355 0.665 ;
      RECT 2.415 1.815 2.595 2.145 ;
      RECT 0.635 2.345 0.805 3.245 ;
      RECT 2.495 2.345 2.665 3.245 ;
      RECT 0.000 3.245 2.880 3.415 ;
    LAYER met1 ;
      RECT 1.125 0.385 1.415 0.970 ;
      RECT 1.200 0.970 1.340 1.865 ;
      RECT 2.355 1.635 2.645 1.865 ;
      RECT 1.125 1.865 1.415 2.095 ;
      RECT 2.430 1.865 2.570 2.625 ;
      RECT 0.155 2.395 0.445 2.485 ;
      RECT 0.155 2.485 2.430 2.625 ;
  END
END dorow_xor2_1

MACRO dorow_tap_1
  CLASS CORE WELLTAP ;
  FOREIGN dorow_tap_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.480 BY 3.330 ;
  SYMMETRY X Y ;
  SITE dorow_hs333_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.480 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 -0.085 0.480 1.370 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.660 0.670 3.520 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 0.480 3.570 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 0.480 0.085 ;
      RECT 0.145 0.085 0.315 1.080 ;
      RECT 0.145 1.895 0.315 3.245 ;
      RECT 0.000 3.245 0.480 3.415 ;
  END
END dorow_tap_1

END LIBRARY
