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

MACRO dorow_dffsr_1
  CLASS CORE ;
  FOREIGN dorow_dffsr_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 11.960 BY 2.720 ;
  SYMMETRY X Y ;
  SITE dorow_hd272_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.504000 ;
    PORT
      LAYER li1 ;
        RECT 5.485 1.580 5.655 1.765 ;
        RECT 6.865 1.580 7.035 1.935 ;
        RECT 5.485 1.765 6.865 1.935 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 3.825 1.265 4.155 1.435 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.429000 ;
    PORT
      LAYER li1 ;
        RECT 11.175 0.575 11.355 2.135 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.676500 ;
    PORT
      LAYER li1 ;
        RECT 10.655 0.575 10.895 2.135 ;
    END
  END Q_N
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 0.515 0.695 0.775 1.265 ;
    END
  END RESET_B
  PIN SET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    PORT
      LAYER li1 ;
        RECT 8.825 1.185 9.515 1.515 ;
    END
  END SET_B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.245 11.960 0.245 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 -0.085 11.960 1.015 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 12.150 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.475 11.960 2.965 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 11.960 0.085 ;
      RECT 0.595 0.085 0.765 0.525 ;
      RECT 2.715 0.085 2.885 0.525 ;
      RECT 4.675 0.085 4.845 0.525 ;
      RECT 5.655 0.085 5.825 0.525 ;
      RECT 7.545 0.085 7.715 0.525 ;
      RECT 9.975 0.085 10.145 0.525 ;
      RECT 11.595 0.085 11.765 0.545 ;
      RECT 0.175 0.275 0.345 0.770 ;
      RECT 1.145 0.275 1.315 1.355 ;
      RECT 3.055 0.275 3.855 0.445 ;
      RECT 5.145 0.275 5.315 0.785 ;
      RECT 6.515 0.275 7.205 0.445 ;
      RECT 7.205 0.275 7.375 0.845 ;
      RECT 9.035 0.275 9.205 0.695 ;
      RECT 3.055 0.445 3.225 2.275 ;
      RECT 8.485 0.695 10.295 0.865 ;
      RECT 10.295 0.695 10.465 1.330 ;
      RECT 3.395 0.765 3.565 0.785 ;
      RECT 4.805 0.765 4.975 1.095 ;
      RECT 6.865 0.765 7.035 1.095 ;
      RECT 3.395 0.785 4.805 0.955 ;
      RECT 5.145 0.785 6.865 0.955 ;
      RECT 1.485 0.845 1.815 1.015 ;
      RECT 2.045 0.845 3.055 1.015 ;
      RECT 7.205 0.845 8.315 1.015 ;
      RECT 8.485 0.865 8.655 2.440 ;
      RECT 9.035 0.865 9.205 1.015 ;
      RECT 3.395 0.955 3.565 1.095 ;
      RECT 5.145 0.955 5.315 2.440 ;
      RECT 11.525 1.000 11.695 1.330 ;
      RECT 9.685 1.035 10.015 1.205 ;
      RECT 6.385 1.125 6.555 1.455 ;
      RECT 5.315 1.170 6.145 1.340 ;
      RECT 1.315 1.185 2.885 1.355 ;
      RECT 7.275 1.225 8.485 1.395 ;
      RECT 4.385 1.255 4.555 1.335 ;
      RECT 4.385 1.335 5.145 1.505 ;
      RECT 4.385 1.505 4.555 1.585 ;
      RECT 0.805 1.580 0.975 1.910 ;
      RECT 3.395 1.580 3.565 1.765 ;
      RECT 0.175 1.660 0.805 1.830 ;
      RECT 7.205 1.660 8.315 1.830 ;
      RECT 3.395 1.765 5.145 1.935 ;
      RECT 1.145 1.785 2.195 1.955 ;
      RECT 2.195 1.785 2.365 2.440 ;
      RECT 0.175 1.830 0.345 2.385 ;
      RECT 7.205 1.830 7.375 2.445 ;
      RECT 1.145 1.955 1.315 2.440 ;
      RECT 1.615 2.125 1.945 2.295 ;
      RECT 7.985 2.125 8.315 2.295 ;
      RECT 8.955 2.125 9.285 2.295 ;
      RECT 2.715 2.165 2.885 2.635 ;
      RECT 7.545 2.165 7.715 2.635 ;
      RECT 11.595 2.165 11.765 2.635 ;
      RECT 0.595 2.195 0.765 2.635 ;
      RECT 4.675 2.195 4.845 2.635 ;
      RECT 5.655 2.195 5.825 2.635 ;
      RECT 9.975 2.195 10.145 2.635 ;
      RECT 3.055 2.275 3.855 2.445 ;
      RECT 6.515 2.275 7.205 2.445 ;
      RECT 0.000 2.635 11.960 2.805 ;
    LAYER met1 ;
      RECT 0.145 0.400 9.735 0.540 ;
      RECT 9.735 0.400 9.965 1.265 ;
      RECT 0.145 0.540 0.375 2.105 ;
      RECT 1.535 0.680 8.795 0.820 ;
      RECT 8.795 0.680 9.025 1.235 ;
      RECT 1.535 0.820 1.765 1.075 ;
      RECT 11.495 1.020 11.725 1.860 ;
      RECT 2.605 1.125 2.835 2.165 ;
      RECT 6.355 1.145 6.585 2.305 ;
      RECT 8.765 1.235 9.055 1.465 ;
      RECT 8.005 1.630 11.495 1.860 ;
      RECT 1.635 2.095 1.925 2.165 ;
      RECT 8.005 2.095 8.295 2.165 ;
      RECT 8.975 2.095 9.265 2.325 ;
      RECT 0.115 2.105 0.405 2.335 ;
      RECT 1.635 2.165 1.925 2.325 ;
      RECT 1.925 2.165 6.355 2.305 ;
      RECT 8.005 2.165 8.975 2.305 ;
      RECT 8.005 2.305 8.295 2.325 ;
  END
END dorow_dffsr_1

END LIBRARY
