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
        RECT 1.080 1.970 1.240 1.995 ;
        RECT 3.120 1.970 3.280 1.995 ;
        RECT 5.840 1.970 6.000 1.995 ;
        RECT 1.080 1.995 4.365 2.205 ;
        RECT 5.435 1.995 6.000 2.205 ;
        RECT 1.080 2.205 1.240 2.230 ;
        RECT 3.120 2.205 3.280 2.230 ;
        RECT 5.840 2.205 6.000 2.230 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.695 1.550 2.050 1.810 ;
        RECT 6.520 1.970 6.680 1.995 ;
        RECT 6.455 1.995 8.040 2.205 ;
        RECT 6.520 2.205 6.680 2.230 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.480 1.550 4.640 1.575 ;
        RECT 2.440 1.575 4.640 1.785 ;
        RECT 4.480 1.785 4.640 1.810 ;
    END
  END C
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.220 0.890 8.380 1.575 ;
        RECT 8.220 1.575 9.400 1.785 ;
        RECT 8.220 1.785 8.380 2.550 ;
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
      RECT 6.180 0.220 6.340 0.890 ;
      RECT 7.540 0.220 7.700 0.890 ;
      RECT 8.900 0.220 9.060 0.890 ;
      RECT 1.405 0.400 1.595 0.890 ;
      RECT 2.085 0.400 2.275 0.890 ;
      RECT 2.765 0.400 2.955 0.890 ;
      RECT 4.125 0.400 4.315 0.575 ;
      RECT 4.805 0.400 4.995 0.890 ;
      RECT 5.485 0.400 5.675 0.575 ;
      RECT 6.845 0.400 7.035 0.890 ;
      RECT 8.205 0.400 8.395 0.890 ;
      RECT 4.115 0.575 4.325 0.865 ;
      RECT 5.475 0.575 5.685 0.865 ;
      RECT 4.125 0.865 4.315 0.890 ;
      RECT 5.485 0.865 5.675 0.890 ;
      RECT 2.100 0.890 2.260 1.075 ;
      RECT 4.820 0.890 4.980 1.075 ;
      RECT 5.500 0.890 5.660 1.075 ;
      RECT 6.860 0.890 7.020 1.075 ;
      RECT 1.015 1.075 4.980 1.285 ;
      RECT 5.500 1.075 7.020 1.285 ;
      RECT 4.820 1.285 4.980 1.575 ;
      RECT 7.880 1.550 8.040 1.575 ;
      RECT 4.820 1.575 8.040 1.785 ;
      RECT 4.820 1.785 4.980 3.150 ;
      RECT 7.880 1.785 8.040 1.810 ;
      RECT 0.740 2.550 0.900 3.560 ;
      RECT 1.420 2.550 1.580 3.150 ;
      RECT 2.100 2.550 2.260 2.575 ;
      RECT 2.780 2.550 2.940 3.150 ;
      RECT 3.460 2.550 3.620 3.560 ;
      RECT 4.140 2.550 4.300 2.575 ;
      RECT 5.500 2.550 5.660 2.575 ;
      RECT 6.180 2.550 6.340 3.560 ;
      RECT 6.860 2.550 7.020 2.575 ;
      RECT 7.540 2.550 7.700 3.560 ;
      RECT 8.220 2.550 8.380 3.150 ;
      RECT 8.900 2.550 9.060 3.560 ;
      RECT 2.075 2.575 2.285 2.865 ;
      RECT 4.115 2.575 4.325 2.865 ;
      RECT 5.475 2.575 5.685 2.865 ;
      RECT 6.835 2.575 7.045 2.865 ;
      RECT 2.100 2.865 2.260 3.150 ;
      RECT 4.140 2.865 4.300 3.150 ;
      RECT 5.500 2.865 5.660 3.150 ;
      RECT 6.860 2.865 7.020 3.150 ;
    LAYER Metal2 ;
      RECT 4.075 0.620 5.725 0.820 ;
      RECT 1.015 1.080 1.305 1.280 ;
      RECT 2.080 1.080 6.020 1.280 ;
      RECT 1.060 1.280 1.260 2.000 ;
      RECT 2.080 1.280 2.280 1.580 ;
      RECT 5.820 1.280 6.020 1.580 ;
      RECT 1.695 1.580 2.280 1.780 ;
      RECT 5.820 1.580 6.700 1.780 ;
      RECT 6.500 1.780 6.700 2.000 ;
      RECT 1.060 2.000 2.280 2.200 ;
      RECT 4.075 2.000 5.725 2.200 ;
      RECT 6.455 2.000 6.745 2.200 ;
      RECT 2.080 2.200 2.280 2.620 ;
      RECT 2.035 2.620 2.325 2.820 ;
      RECT 4.075 2.620 7.085 2.820 ;
  END
END ig_maj3_1

END LIBRARY
