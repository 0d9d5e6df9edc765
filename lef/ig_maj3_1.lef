# Generated from ig_maj3_1.gds by python -m ignis_carry.lef. Do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ig_maj3_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ig_maj3_1 0 0 ;
  SIZE 6.720 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.455 1.575 4.225 1.785 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.475 1.575 5.450 1.785 ;
        RECT 4.525 1.785 4.685 1.995 ;
        RECT 1.445 1.995 4.685 2.205 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.240 1.155 3.205 1.365 ;
    END
  END C
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.800 0.775 5.960 1.155 ;
        RECT 5.545 1.155 6.470 1.365 ;
        RECT 6.055 1.365 6.215 2.385 ;
        RECT 5.800 2.385 6.215 2.545 ;
        RECT 5.800 2.545 5.960 2.730 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 6.720 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 6.720 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.200 0.220 0.460 0.710 ;
      RECT 2.180 0.220 2.440 0.710 ;
      RECT 4.220 0.220 4.480 0.710 ;
      RECT 5.240 0.220 5.500 0.710 ;
      RECT 6.260 0.220 6.520 0.710 ;
      RECT 1.190 0.400 1.450 0.550 ;
      RECT 2.690 0.400 2.950 0.775 ;
      RECT 3.200 0.400 3.460 0.775 ;
      RECT 3.710 0.400 3.970 0.775 ;
      RECT 4.730 0.400 4.990 0.775 ;
      RECT 5.750 0.400 6.010 0.775 ;
      RECT 0.720 0.485 0.930 0.550 ;
      RECT 0.720 0.550 1.450 0.710 ;
      RECT 0.720 0.710 0.930 0.775 ;
      RECT 1.190 0.710 1.450 0.775 ;
      RECT 3.760 0.775 3.920 1.155 ;
      RECT 4.780 0.775 4.940 1.155 ;
      RECT 3.440 1.155 4.940 1.365 ;
      RECT 5.035 1.995 5.755 2.205 ;
      RECT 5.035 2.205 5.195 2.385 ;
      RECT 1.240 2.385 5.195 2.545 ;
      RECT 1.240 2.545 1.400 2.730 ;
      RECT 3.250 2.545 3.410 2.730 ;
      RECT 0.200 2.730 0.460 3.560 ;
      RECT 1.190 2.730 1.450 3.380 ;
      RECT 2.180 2.730 2.440 3.560 ;
      RECT 2.690 2.730 2.950 3.380 ;
      RECT 3.200 2.730 3.460 3.380 ;
      RECT 3.710 2.730 3.970 3.380 ;
      RECT 4.220 2.730 4.480 3.560 ;
      RECT 4.730 2.730 4.990 3.380 ;
      RECT 5.240 2.730 5.500 3.560 ;
      RECT 5.750 2.730 6.010 3.380 ;
      RECT 6.260 2.730 6.520 3.560 ;
    LAYER Metal2 ;
      RECT 0.485 0.530 0.970 0.730 ;
      RECT 2.675 0.530 2.965 0.730 ;
      RECT 3.185 0.530 4.195 0.730 ;
      RECT 0.485 0.730 0.685 2.820 ;
      RECT 2.720 0.730 2.920 1.160 ;
      RECT 3.995 0.730 4.195 1.580 ;
      RECT 2.720 1.160 3.730 1.360 ;
      RECT 3.740 1.580 4.195 1.780 ;
      RECT 3.740 1.780 3.940 2.410 ;
      RECT 2.210 2.410 3.940 2.610 ;
      RECT 2.210 2.610 2.410 2.820 ;
      RECT 0.485 2.820 2.410 3.020 ;
      RECT 2.675 2.820 5.005 3.020 ;
  END
END ig_maj3_1

END LIBRARY
