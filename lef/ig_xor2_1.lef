# Generated from ig_xor2_1.gds by python -m ignis_carry.lef. Do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ig_xor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ig_xor2_1 0 0 ;
  SIZE 8.160 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.600 1.235 7.560 1.395 ;
        RECT 0.600 1.395 0.760 1.575 ;
        RECT 2.640 1.395 2.800 1.575 ;
        RECT 5.360 1.395 5.520 1.575 ;
        RECT 7.400 1.395 7.560 1.575 ;
        RECT 0.550 1.575 0.810 1.785 ;
        RECT 2.590 1.575 2.850 1.785 ;
        RECT 5.310 1.575 5.570 1.785 ;
        RECT 6.720 1.575 7.900 1.785 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.910 1.575 2.170 1.785 ;
        RECT 5.975 1.575 6.410 1.785 ;
        RECT 1.960 1.785 2.120 1.995 ;
        RECT 1.960 1.995 3.885 2.205 ;
    END
  END B
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.315 0.655 4.525 0.945 ;
        RECT 6.355 0.655 6.565 0.945 ;
        RECT 4.615 1.575 4.905 1.785 ;
        RECT 4.680 1.785 4.840 1.995 ;
        RECT 4.340 1.995 7.900 2.205 ;
        RECT 4.340 2.205 4.500 2.390 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 8.160 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 8.160 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.210 0.220 0.470 1.050 ;
      RECT 1.570 0.220 1.830 1.050 ;
      RECT 2.930 0.220 3.190 1.050 ;
      RECT 3.610 0.220 3.870 1.050 ;
      RECT 4.970 0.220 5.230 1.050 ;
      RECT 7.690 0.220 7.950 1.050 ;
      RECT 0.890 0.400 1.150 1.050 ;
      RECT 2.250 0.400 2.510 1.050 ;
      RECT 4.290 0.400 4.550 0.655 ;
      RECT 6.330 0.400 6.590 0.655 ;
      RECT 4.290 0.655 4.315 0.945 ;
      RECT 4.525 0.655 4.550 0.945 ;
      RECT 6.330 0.655 6.355 0.945 ;
      RECT 6.565 0.655 6.590 0.945 ;
      RECT 4.290 0.945 4.550 1.050 ;
      RECT 6.330 0.945 6.590 1.050 ;
      RECT 3.255 1.575 4.210 1.785 ;
      RECT 0.210 2.390 0.470 3.560 ;
      RECT 1.570 2.390 1.830 3.230 ;
      RECT 2.930 2.390 3.190 3.560 ;
      RECT 3.610 2.390 3.870 3.230 ;
      RECT 4.290 2.390 4.550 3.230 ;
      RECT 4.970 2.390 5.230 3.230 ;
      RECT 5.650 2.390 5.910 3.560 ;
      RECT 6.330 2.390 6.590 3.230 ;
      RECT 7.010 2.390 7.270 3.560 ;
      RECT 7.690 2.390 7.950 3.230 ;
    LAYER Metal2 ;
      RECT 0.875 0.700 1.165 0.900 ;
      RECT 1.600 0.700 2.525 0.900 ;
      RECT 4.275 0.700 4.860 0.900 ;
      RECT 6.315 0.700 6.605 0.900 ;
      RECT 0.920 0.900 1.120 1.160 ;
      RECT 1.600 0.900 1.800 1.160 ;
      RECT 2.280 0.900 2.480 1.160 ;
      RECT 4.660 0.900 4.860 1.160 ;
      RECT 6.360 0.900 6.560 1.160 ;
      RECT 0.920 1.160 1.800 1.360 ;
      RECT 2.280 1.160 3.500 1.360 ;
      RECT 4.660 1.160 6.560 1.360 ;
      RECT 1.260 1.360 1.460 2.820 ;
      RECT 3.300 1.360 3.500 1.580 ;
      RECT 4.660 1.360 4.860 1.580 ;
      RECT 3.255 1.580 3.545 1.780 ;
      RECT 4.615 1.580 4.905 1.780 ;
      RECT 5.340 1.580 6.265 1.780 ;
      RECT 5.340 1.780 5.540 2.000 ;
      RECT 3.595 2.000 3.885 2.200 ;
      RECT 5.000 2.000 5.540 2.200 ;
      RECT 3.640 2.200 3.840 2.410 ;
      RECT 5.000 2.200 5.200 2.410 ;
      RECT 3.640 2.410 5.200 2.610 ;
      RECT 1.260 2.820 1.845 3.020 ;
      RECT 3.595 2.820 7.965 3.020 ;
  END
END ig_xor2_1

END LIBRARY
