# Generated from ig_xor2_1.gds by python -m ignis_carry.lef. Do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ig_xor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ig_xor2_1 0 0 ;
  SIZE 6.240 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.490 1.235 5.750 1.395 ;
        RECT 0.490 1.395 0.650 1.575 ;
        RECT 2.020 1.395 2.180 1.575 ;
        RECT 3.805 1.395 3.965 1.575 ;
        RECT 5.590 1.395 5.750 1.575 ;
        RECT 0.440 1.575 0.700 1.785 ;
        RECT 1.970 1.575 2.230 1.785 ;
        RECT 3.805 1.575 4.270 1.785 ;
        RECT 5.080 1.575 6.005 1.785 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.460 1.575 1.720 1.785 ;
        RECT 4.505 1.575 4.795 1.580 ;
        RECT 4.450 1.580 4.900 1.785 ;
        RECT 1.510 1.785 1.670 1.995 ;
        RECT 1.255 1.995 2.755 2.205 ;
    END
  END B
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.270 0.655 3.480 0.945 ;
        RECT 4.290 0.655 4.500 0.720 ;
        RECT 4.290 0.720 4.985 0.880 ;
        RECT 4.290 0.880 4.500 0.945 ;
        RECT 3.295 1.995 6.005 2.205 ;
        RECT 3.295 2.205 3.455 2.390 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 6.240 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 6.240 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.185 0.220 0.445 1.050 ;
      RECT 1.205 0.220 1.465 1.050 ;
      RECT 2.225 0.220 2.485 1.050 ;
      RECT 2.735 0.220 2.995 1.050 ;
      RECT 3.755 0.220 4.015 1.050 ;
      RECT 5.795 0.220 6.055 1.050 ;
      RECT 0.695 0.400 0.955 1.050 ;
      RECT 1.715 0.400 1.975 1.050 ;
      RECT 3.245 0.400 3.505 0.655 ;
      RECT 4.775 0.400 5.035 0.720 ;
      RECT 3.245 0.655 3.270 0.945 ;
      RECT 3.480 0.655 3.505 0.945 ;
      RECT 4.985 0.720 5.035 0.880 ;
      RECT 4.775 0.880 5.035 1.050 ;
      RECT 3.245 0.945 3.505 1.050 ;
      RECT 2.465 1.575 3.250 1.785 ;
      RECT 0.185 2.390 0.445 3.560 ;
      RECT 1.205 2.390 1.465 2.840 ;
      RECT 2.225 2.390 2.485 3.560 ;
      RECT 2.735 2.390 2.995 3.230 ;
      RECT 3.245 2.390 3.505 3.230 ;
      RECT 3.755 2.390 4.015 3.230 ;
      RECT 4.265 2.390 4.525 3.560 ;
      RECT 4.775 2.390 5.035 3.230 ;
      RECT 5.285 2.390 5.545 3.560 ;
      RECT 5.795 2.390 6.055 3.230 ;
      RECT 0.720 2.775 0.930 2.840 ;
      RECT 0.720 2.840 1.465 3.000 ;
      RECT 0.720 3.000 0.930 3.065 ;
      RECT 1.205 3.000 1.465 3.230 ;
    LAYER Metal2 ;
      RECT 0.680 0.700 2.710 0.900 ;
      RECT 3.230 0.700 4.540 0.900 ;
      RECT 0.725 0.900 0.925 2.820 ;
      RECT 2.510 0.900 2.710 1.580 ;
      RECT 3.785 0.900 3.985 2.000 ;
      RECT 2.465 1.580 2.755 1.780 ;
      RECT 4.505 1.580 4.795 1.780 ;
      RECT 4.550 1.780 4.750 2.410 ;
      RECT 2.465 2.000 2.755 2.200 ;
      RECT 3.740 2.000 4.030 2.200 ;
      RECT 2.510 2.200 2.710 2.410 ;
      RECT 2.510 2.410 4.750 2.610 ;
      RECT 0.680 2.820 0.970 3.020 ;
      RECT 2.720 2.820 6.070 3.020 ;
  END
END ig_xor2_1

END LIBRARY
