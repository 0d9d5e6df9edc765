# Generated from ig_xor2_1.gds by python -m ignis_carry.lef. Do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ig_xor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ig_xor2_1 0 0 ;
  SIZE 9.120 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.580 1.235 8.540 1.395 ;
        RECT 0.580 1.395 0.740 1.575 ;
        RECT 2.920 1.395 3.080 1.575 ;
        RECT 6.040 1.395 6.200 1.575 ;
        RECT 8.380 1.395 8.540 1.575 ;
        RECT 0.530 1.575 0.790 1.785 ;
        RECT 2.870 1.575 3.130 1.785 ;
        RECT 5.990 1.575 6.250 1.785 ;
        RECT 7.990 1.575 8.930 1.785 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.090 1.575 2.350 1.785 ;
        RECT 6.430 1.575 7.030 1.785 ;
        RECT 2.140 1.785 2.300 1.995 ;
        RECT 6.430 1.785 6.590 1.995 ;
        RECT 2.140 1.995 6.590 2.205 ;
    END
  END B
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.845 0.655 5.055 0.945 ;
        RECT 7.185 0.655 7.395 0.945 ;
        RECT 7.145 1.995 8.930 2.205 ;
        RECT 4.845 2.665 5.055 2.955 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 9.120 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 9.120 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.140 0.220 0.400 1.050 ;
      RECT 1.700 0.220 1.960 1.050 ;
      RECT 3.260 0.220 3.520 1.050 ;
      RECT 4.040 0.220 4.300 1.050 ;
      RECT 5.600 0.220 5.860 1.050 ;
      RECT 8.720 0.220 8.980 1.050 ;
      RECT 0.920 0.400 1.180 1.050 ;
      RECT 2.480 0.400 2.740 1.050 ;
      RECT 4.820 0.400 5.080 0.655 ;
      RECT 7.160 0.400 7.420 0.655 ;
      RECT 4.820 0.655 4.845 0.945 ;
      RECT 5.055 0.655 5.080 0.945 ;
      RECT 7.160 0.655 7.185 0.945 ;
      RECT 7.395 0.655 7.420 0.945 ;
      RECT 4.820 0.945 5.080 1.050 ;
      RECT 7.160 0.945 7.420 1.050 ;
      RECT 3.635 1.575 4.690 1.785 ;
      RECT 0.140 2.390 0.400 3.560 ;
      RECT 1.700 2.390 1.960 3.230 ;
      RECT 3.260 2.390 3.520 3.560 ;
      RECT 4.040 2.390 4.300 3.230 ;
      RECT 4.820 2.390 5.080 2.665 ;
      RECT 5.600 2.390 5.860 3.230 ;
      RECT 6.380 2.390 6.640 3.560 ;
      RECT 7.160 2.390 7.420 3.230 ;
      RECT 7.940 2.390 8.200 3.560 ;
      RECT 8.720 2.390 8.980 3.230 ;
      RECT 4.820 2.665 4.845 2.955 ;
      RECT 5.055 2.665 5.080 2.955 ;
      RECT 4.820 2.955 5.080 3.230 ;
    LAYER Metal2 ;
      RECT 0.905 0.700 1.195 0.900 ;
      RECT 2.120 0.700 2.755 0.900 ;
      RECT 4.805 0.700 7.435 0.900 ;
      RECT 0.950 0.900 1.150 1.160 ;
      RECT 2.120 0.900 2.320 1.160 ;
      RECT 4.850 0.900 5.050 2.710 ;
      RECT 6.800 0.900 7.000 2.000 ;
      RECT 0.950 1.160 3.880 1.360 ;
      RECT 1.340 1.360 1.540 2.710 ;
      RECT 3.680 1.360 3.880 1.580 ;
      RECT 3.635 1.580 3.925 1.780 ;
      RECT 6.800 2.000 7.435 2.200 ;
      RECT 1.340 2.710 1.975 2.910 ;
      RECT 4.025 2.710 4.315 2.910 ;
      RECT 4.805 2.710 5.095 2.910 ;
      RECT 5.585 2.710 7.435 2.910 ;
      RECT 8.705 2.710 8.995 2.910 ;
      RECT 4.070 2.910 4.270 3.120 ;
      RECT 5.630 2.910 5.830 3.120 ;
      RECT 7.190 2.910 7.390 3.120 ;
      RECT 8.750 2.910 8.950 3.120 ;
      RECT 4.070 3.120 5.830 3.320 ;
      RECT 7.190 3.120 8.950 3.320 ;
  END
END ig_xor2_1

END LIBRARY
