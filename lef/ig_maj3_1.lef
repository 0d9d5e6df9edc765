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
        RECT 0.745 1.995 4.735 2.205 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.945 1.155 4.685 1.365 ;
        RECT 4.525 1.365 4.685 1.575 ;
        RECT 4.525 1.575 5.195 1.785 ;
        RECT 5.035 1.785 5.195 1.995 ;
        RECT 5.035 1.995 5.960 2.205 ;
    END
  END C
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.775 0.485 5.985 0.775 ;
        RECT 5.990 1.155 6.470 1.365 ;
        RECT 6.310 1.365 6.470 1.575 ;
        RECT 5.545 1.575 6.470 1.785 ;
        RECT 6.310 1.785 6.470 2.385 ;
        RECT 5.800 2.385 6.470 2.545 ;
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
      RECT 1.190 0.400 1.450 0.775 ;
      RECT 2.690 0.400 2.950 0.775 ;
      RECT 3.200 0.400 3.460 0.775 ;
      RECT 3.710 0.400 3.970 0.775 ;
      RECT 4.730 0.400 4.990 0.775 ;
      RECT 5.750 0.400 6.010 0.485 ;
      RECT 5.750 0.485 5.775 0.775 ;
      RECT 5.985 0.485 6.010 0.775 ;
      RECT 1.240 0.775 1.400 1.155 ;
      RECT 0.185 1.155 2.710 1.365 ;
      RECT 4.970 1.155 5.755 1.365 ;
      RECT 2.740 2.385 4.940 2.545 ;
      RECT 2.740 2.545 2.900 2.730 ;
      RECT 3.760 2.545 3.920 2.730 ;
      RECT 4.780 2.545 4.940 2.730 ;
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
      RECT 1.955 0.530 2.965 0.730 ;
      RECT 3.185 0.530 3.475 0.730 ;
      RECT 3.695 0.530 5.005 0.730 ;
      RECT 5.735 0.530 6.025 0.730 ;
      RECT 1.955 0.730 2.155 2.000 ;
      RECT 3.230 0.730 3.430 1.580 ;
      RECT 3.740 0.730 3.940 2.000 ;
      RECT 5.780 0.730 5.980 1.160 ;
      RECT 0.185 1.160 0.475 1.360 ;
      RECT 2.420 1.160 2.710 1.360 ;
      RECT 4.505 1.160 5.260 1.360 ;
      RECT 5.780 1.160 6.280 1.360 ;
      RECT 0.230 1.360 0.430 2.820 ;
      RECT 2.465 1.360 2.665 1.580 ;
      RECT 4.505 1.360 4.705 2.410 ;
      RECT 2.465 1.580 3.430 1.780 ;
      RECT 1.955 2.000 3.940 2.200 ;
      RECT 3.740 2.410 4.705 2.610 ;
      RECT 3.740 2.610 3.940 2.820 ;
      RECT 0.230 2.820 3.940 3.020 ;
  END
END ig_maj3_1

END LIBRARY
