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

MACRO dorow_dffsr_1
  CLASS CORE ;
  FOREIGN dorow_dffsr_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 12.000 BY 3.330 ;
  SYMMETRY X Y ;
  SITE dorow_hs333_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.504000 ;
    PORT
      LAYER li1 ;
        RECT 5.575 1.935 5.745 2.120 ;
        RECT 6.955 1.935 7.125 2.290 ;
        RECT 5.575 2.120 6.955 2.290 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 3.915 1.620 4.245 1.790 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.429000 ;
    PORT
      LAYER li1 ;
        RECT 11.185 0.575 11.365 2.745 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.676500 ;
    PORT
      LAYER li1 ;
        RECT 10.645 0.575 10.885 2.745 ;
    END
  END Q_N
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.695 0.865 1.265 ;
    END
  END RESET_B
  PIN SET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    PORT
      LAYER li1 ;
        RECT 9.115 1.540 9.925 1.870 ;
    END
  END SET_B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 12.000 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 -0.085 12.000 1.370 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.660 12.190 3.520 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 12.000 3.570 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 12.000 0.085 ;
      RECT 0.685 0.085 0.855 0.525 ;
      RECT 2.505 0.085 2.675 0.880 ;
      RECT 4.765 0.085 4.935 0.880 ;
      RECT 5.745 0.085 5.915 0.880 ;
      RECT 7.835 0.085 8.005 0.880 ;
      RECT 9.965 0.085 10.135 0.525 ;
      RECT 11.605 0.085 11.775 0.545 ;
      RECT 0.235 0.275 0.405 0.770 ;
      RECT 1.235 0.275 1.405 1.710 ;
      RECT 3.145 0.275 3.945 0.445 ;
      RECT 5.235 0.275 5.405 1.140 ;
      RECT 6.605 0.275 7.465 0.445 ;
      RECT 9.325 0.275 9.495 0.695 ;
      RECT 3.145 0.445 3.315 2.885 ;
      RECT 7.295 0.445 7.465 1.200 ;
      RECT 8.775 0.695 10.285 0.865 ;
      RECT 10.285 0.695 10.455 1.685 ;
      RECT 8.775 0.865 8.945 3.050 ;
      RECT 9.115 0.865 9.285 1.370 ;
      RECT 11.535 1.000 11.705 1.685 ;
      RECT 9.675 1.035 10.005 1.205 ;
      RECT 3.485 1.120 3.655 1.140 ;
      RECT 4.895 1.120 5.065 1.450 ;
      RECT 6.955 1.120 7.125 1.450 ;
      RECT 3.485 1.140 4.895 1.310 ;
      RECT 5.235 1.140 6.955 1.310 ;
      RECT 1.575 1.200 1.905 1.370 ;
      RECT 2.135 1.200 3.145 1.370 ;
      RECT 7.295 1.200 8.605 1.370 ;
      RECT 3.485 1.310 3.655 1.450 ;
      RECT 5.235 1.310 5.405 3.050 ;
      RECT 6.475 1.480 6.645 1.810 ;
      RECT 5.405 1.525 6.235 1.695 ;
      RECT 1.405 1.540 2.975 1.710 ;
      RECT 7.565 1.580 8.775 1.750 ;
      RECT 4.475 1.610 4.645 1.690 ;
      RECT 4.475 1.690 5.235 1.860 ;
      RECT 4.475 1.860 4.645 1.940 ;
      RECT 0.895 1.935 1.065 2.520 ;
      RECT 3.485 1.935 3.655 2.120 ;
      RECT 7.295 2.015 8.605 2.185 ;
      RECT 3.485 2.120 5.235 2.290 ;
      RECT 1.235 2.140 2.285 2.310 ;
      RECT 2.285 2.140 2.455 3.050 ;
      RECT 7.295 2.185 7.465 2.885 ;
      RECT 0.265 2.270 0.895 2.440 ;
      RECT 1.235 2.310 1.405 3.050 ;
      RECT 0.265 2.440 0.435 2.995 ;
      RECT 2.805 2.520 2.975 3.245 ;
      RECT 7.835 2.520 8.005 3.245 ;
      RECT 11.605 2.520 11.775 3.245 ;
      RECT 4.765 2.550 4.935 3.245 ;
      RECT 5.745 2.550 5.915 3.245 ;
      RECT 9.965 2.550 10.135 3.245 ;
      RECT 1.705 2.735 2.035 2.905 ;
      RECT 8.275 2.735 8.605 2.905 ;
      RECT 9.245 2.735 9.575 2.905 ;
      RECT 0.685 2.805 0.855 3.245 ;
      RECT 3.145 2.885 3.945 3.055 ;
      RECT 6.605 2.885 7.465 3.055 ;
      RECT 0.000 3.245 12.000 3.415 ;
    LAYER met1 ;
      RECT 0.205 0.400 9.725 0.540 ;
      RECT 9.725 0.400 9.955 1.265 ;
      RECT 0.205 0.540 0.435 2.460 ;
      RECT 11.505 1.020 11.735 2.215 ;
      RECT 1.625 1.035 9.085 1.175 ;
      RECT 9.085 1.035 9.315 1.590 ;
      RECT 1.625 1.175 1.855 1.430 ;
      RECT 2.695 1.480 2.925 2.775 ;
      RECT 6.445 1.500 6.675 2.915 ;
      RECT 9.055 1.590 9.345 1.820 ;
      RECT 8.015 1.985 11.505 2.215 ;
      RECT 1.725 2.450 2.015 2.775 ;
      RECT 8.295 2.450 8.585 2.775 ;
      RECT 9.265 2.450 9.555 2.935 ;
      RECT 0.205 2.460 0.495 2.945 ;
      RECT 1.725 2.775 2.015 2.935 ;
      RECT 2.015 2.775 6.445 2.915 ;
      RECT 8.295 2.775 9.265 2.915 ;
      RECT 8.295 2.915 8.585 2.935 ;
  END
END dorow_dffsr_1

END LIBRARY
