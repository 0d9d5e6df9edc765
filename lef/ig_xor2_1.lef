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
        RECT 1.080 1.075 3.280 1.285 ;
        RECT 1.080 1.285 1.240 1.575 ;
        RECT 3.120 1.285 3.280 1.575 ;
        RECT 5.840 1.550 6.000 1.575 ;
        RECT 0.740 1.575 1.920 1.785 ;
        RECT 3.120 1.575 6.340 1.785 ;
        RECT 1.080 1.785 1.240 1.810 ;
        RECT 3.120 1.785 3.280 1.810 ;
        RECT 5.840 1.785 6.000 1.810 ;
        RECT 6.180 1.785 6.340 1.995 ;
        RECT 7.880 1.970 8.040 1.995 ;
        RECT 6.180 1.995 8.040 2.205 ;
        RECT 7.880 2.205 8.040 2.230 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.415 1.075 6.680 1.285 ;
        RECT 6.520 1.285 6.680 1.810 ;
        RECT 1.760 1.970 1.920 1.995 ;
        RECT 0.740 1.995 3.005 2.205 ;
        RECT 1.760 2.205 1.920 2.230 ;
    END
  END B
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.795 0.575 5.005 0.865 ;
        RECT 6.835 0.575 7.045 0.865 ;
        RECT 6.860 0.890 7.020 1.075 ;
        RECT 6.860 1.075 8.380 1.285 ;
        RECT 8.220 1.285 8.380 1.575 ;
        RECT 7.200 1.575 8.380 1.785 ;
        RECT 4.820 1.995 5.385 2.205 ;
        RECT 4.820 2.205 4.980 2.550 ;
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
      RECT 0.740 0.220 0.900 0.890 ;
      RECT 2.100 0.220 2.260 0.890 ;
      RECT 3.460 0.220 4.300 0.890 ;
      RECT 5.500 0.220 5.660 0.890 ;
      RECT 8.220 0.220 8.380 0.890 ;
      RECT 1.405 0.400 1.595 0.575 ;
      RECT 2.765 0.400 2.955 0.575 ;
      RECT 4.805 0.400 4.995 0.575 ;
      RECT 6.165 0.400 6.355 0.890 ;
      RECT 6.845 0.400 7.035 0.575 ;
      RECT 7.525 0.400 7.715 0.890 ;
      RECT 1.395 0.575 1.605 0.865 ;
      RECT 2.755 0.575 2.965 0.865 ;
      RECT 1.405 0.865 1.595 0.890 ;
      RECT 2.765 0.865 2.955 0.890 ;
      RECT 4.805 0.865 4.995 0.890 ;
      RECT 6.845 0.865 7.035 0.890 ;
      RECT 4.480 1.970 4.640 1.995 ;
      RECT 3.735 1.995 4.640 2.205 ;
      RECT 4.480 2.205 4.640 2.230 ;
      RECT 0.740 2.550 0.900 3.560 ;
      RECT 1.420 2.550 1.580 3.150 ;
      RECT 2.100 2.550 2.260 2.575 ;
      RECT 2.780 2.550 2.940 3.150 ;
      RECT 3.460 2.550 3.620 3.560 ;
      RECT 4.140 2.550 4.300 2.575 ;
      RECT 4.820 2.550 4.980 3.150 ;
      RECT 5.500 2.550 5.660 2.575 ;
      RECT 6.180 2.550 6.340 3.560 ;
      RECT 6.860 2.550 7.020 2.575 ;
      RECT 7.540 2.550 7.700 3.560 ;
      RECT 8.220 2.550 8.380 2.575 ;
      RECT 2.075 2.575 2.285 2.865 ;
      RECT 4.115 2.575 4.325 2.865 ;
      RECT 5.475 2.575 5.685 2.865 ;
      RECT 6.835 2.575 7.045 2.865 ;
      RECT 8.195 2.575 8.405 2.865 ;
      RECT 2.100 2.865 2.260 3.150 ;
      RECT 4.140 2.865 4.300 3.150 ;
      RECT 5.500 2.865 5.660 3.150 ;
      RECT 6.860 2.865 7.020 3.150 ;
      RECT 8.220 2.865 8.380 3.150 ;
    LAYER Metal2 ;
      RECT 1.355 0.620 3.005 0.820 ;
      RECT 4.755 0.620 7.085 0.820 ;
      RECT 2.080 0.820 2.280 2.620 ;
      RECT 5.140 0.820 5.340 2.000 ;
      RECT 3.100 1.080 4.705 1.280 ;
      RECT 3.100 1.280 3.300 1.580 ;
      RECT 2.760 1.580 3.300 1.780 ;
      RECT 2.760 1.780 2.960 2.000 ;
      RECT 2.715 2.000 3.005 2.200 ;
      RECT 3.440 2.000 4.025 2.200 ;
      RECT 5.095 2.000 5.385 2.200 ;
      RECT 3.440 2.200 3.640 2.620 ;
      RECT 2.035 2.620 3.640 2.820 ;
      RECT 4.075 2.620 8.445 2.820 ;
  END
END ig_xor2_1

END LIBRARY
