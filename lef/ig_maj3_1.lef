# Generated from ig_maj3_1.gds by python -m ignis_carry.lef. Do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ig_maj3_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ig_maj3_1 0 0 ;
  SIZE 9.600 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.160 1.550 5.320 1.575 ;
        RECT 4.755 1.575 6.340 1.785 ;
        RECT 5.160 1.785 5.320 1.810 ;
        RECT 6.180 1.785 6.340 1.995 ;
        RECT 1.080 1.970 1.240 1.995 ;
        RECT 3.120 1.970 3.280 1.995 ;
        RECT 7.200 1.970 7.360 1.995 ;
        RECT 0.740 1.995 3.280 2.205 ;
        RECT 6.180 1.995 7.360 2.205 ;
        RECT 1.080 2.205 1.240 2.230 ;
        RECT 3.120 2.205 3.280 2.230 ;
        RECT 7.200 2.205 7.360 2.230 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.760 1.075 6.680 1.285 ;
        RECT 1.760 1.285 1.920 1.575 ;
        RECT 3.800 1.285 3.960 1.810 ;
        RECT 6.520 1.285 6.680 1.810 ;
        RECT 0.740 1.575 1.920 1.785 ;
        RECT 1.760 1.785 1.920 1.810 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.440 1.550 2.600 1.575 ;
        RECT 2.440 1.575 3.620 1.785 ;
        RECT 2.440 1.785 2.600 1.810 ;
        RECT 3.460 1.785 3.620 1.995 ;
        RECT 5.840 1.970 6.000 1.995 ;
        RECT 3.460 1.995 6.000 2.205 ;
        RECT 5.840 2.205 6.000 2.230 ;
    END
  END C
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.220 0.890 8.380 1.995 ;
        RECT 8.220 1.995 9.400 2.205 ;
        RECT 8.220 2.205 8.380 2.550 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 9.600 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 9.600 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.740 0.220 0.900 0.890 ;
      RECT 3.460 0.220 3.620 0.890 ;
      RECT 4.820 0.220 4.980 0.890 ;
      RECT 7.540 0.220 7.700 0.890 ;
      RECT 8.900 0.220 9.060 0.890 ;
      RECT 1.405 0.400 1.595 0.890 ;
      RECT 2.085 0.400 2.275 0.575 ;
      RECT 2.765 0.400 2.955 0.575 ;
      RECT 4.125 0.400 4.315 0.575 ;
      RECT 5.485 0.400 5.675 0.575 ;
      RECT 6.165 0.400 6.355 0.575 ;
      RECT 6.845 0.400 7.035 0.890 ;
      RECT 8.205 0.400 8.395 0.890 ;
      RECT 2.075 0.575 2.285 0.865 ;
      RECT 2.755 0.575 2.965 0.865 ;
      RECT 4.115 0.575 4.325 0.865 ;
      RECT 5.475 0.575 5.685 0.865 ;
      RECT 6.155 0.575 6.365 0.865 ;
      RECT 2.085 0.865 2.275 0.890 ;
      RECT 2.765 0.865 2.955 0.890 ;
      RECT 4.125 0.865 4.315 0.890 ;
      RECT 5.485 0.865 5.675 0.890 ;
      RECT 6.165 0.865 6.355 0.890 ;
      RECT 7.475 1.075 8.040 1.285 ;
      RECT 7.880 1.285 8.040 1.810 ;
      RECT 0.740 2.550 0.900 3.560 ;
      RECT 1.420 2.550 1.580 3.150 ;
      RECT 2.100 2.550 2.260 2.575 ;
      RECT 2.780 2.550 2.940 2.575 ;
      RECT 3.460 2.550 3.620 3.560 ;
      RECT 4.140 2.550 4.300 2.575 ;
      RECT 4.820 2.550 4.980 3.560 ;
      RECT 5.500 2.550 5.660 2.575 ;
      RECT 6.180 2.550 6.340 2.575 ;
      RECT 6.860 2.550 7.020 3.150 ;
      RECT 7.540 2.550 7.700 3.560 ;
      RECT 8.220 2.550 8.380 3.150 ;
      RECT 8.900 2.550 9.060 3.560 ;
      RECT 2.075 2.575 2.285 2.865 ;
      RECT 2.755 2.575 2.965 2.865 ;
      RECT 4.115 2.575 4.325 2.865 ;
      RECT 5.475 2.575 5.685 2.865 ;
      RECT 6.155 2.575 6.365 2.865 ;
      RECT 2.100 2.865 2.260 3.150 ;
      RECT 2.780 2.865 2.940 3.150 ;
      RECT 4.140 2.865 4.300 3.150 ;
      RECT 5.500 2.865 5.660 3.150 ;
      RECT 6.180 2.865 6.340 3.150 ;
    LAYER Metal2 ;
      RECT 2.035 0.620 2.325 0.820 ;
      RECT 2.715 0.620 5.725 0.820 ;
      RECT 6.115 0.620 6.405 0.820 ;
      RECT 2.080 0.820 2.280 1.080 ;
      RECT 6.160 0.820 6.360 1.080 ;
      RECT 2.080 1.080 7.765 1.280 ;
      RECT 2.080 1.280 2.280 2.620 ;
      RECT 6.160 1.280 6.360 2.620 ;
      RECT 2.760 1.580 5.045 1.780 ;
      RECT 2.760 1.780 2.960 2.000 ;
      RECT 2.715 2.000 3.005 2.200 ;
      RECT 2.035 2.620 2.325 2.820 ;
      RECT 2.715 2.620 5.725 2.820 ;
      RECT 6.115 2.620 6.405 2.820 ;
  END
END ig_maj3_1

END LIBRARY
