# Generated from ig_fa_1.gds by python -m ignis_carry.lef. Do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ig_fa_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ig_fa_1 0 0 ;
  SIZE 20.160 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.285 1.235 8.915 1.395 ;
        RECT 2.285 1.395 2.445 1.575 ;
        RECT 4.715 1.395 4.875 1.575 ;
        RECT 7.175 1.395 7.335 1.575 ;
        RECT 8.755 1.395 8.915 1.575 ;
        RECT 2.235 1.575 2.495 1.785 ;
        RECT 4.665 1.575 4.925 1.785 ;
        RECT 7.125 1.575 7.385 1.785 ;
        RECT 8.690 1.575 8.980 1.785 ;
        RECT 11.090 1.575 11.525 1.785 ;
        RECT 2.285 1.785 2.445 1.995 ;
        RECT 1.465 1.995 2.840 2.205 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.025 1.575 3.285 1.785 ;
        RECT 5.125 1.575 6.565 1.785 ;
        RECT 7.570 1.575 8.175 1.785 ;
        RECT 10.315 1.575 10.575 1.785 ;
        RECT 13.205 1.575 13.825 1.785 ;
        RECT 3.075 1.785 3.235 1.995 ;
        RECT 5.125 1.785 5.285 1.995 ;
        RECT 6.355 1.785 6.515 1.995 ;
        RECT 7.570 1.785 7.730 1.995 ;
        RECT 10.365 1.785 10.525 1.995 ;
        RECT 13.205 1.785 13.365 1.995 ;
        RECT 3.075 1.995 5.285 2.205 ;
        RECT 6.355 1.995 13.365 2.205 ;
    END
  END B
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.830 1.575 4.265 1.785 ;
        RECT 9.510 1.575 9.945 1.785 ;
        RECT 14.025 1.575 15.480 1.785 ;
        RECT 17.665 1.575 17.925 1.785 ;
        RECT 14.025 1.785 14.185 1.995 ;
        RECT 17.715 1.785 17.875 1.995 ;
        RECT 13.550 1.995 14.185 2.205 ;
        RECT 17.240 1.995 19.105 2.205 ;
    END
  END CI
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 18.945 1.050 19.105 1.235 ;
        RECT 18.945 1.235 19.925 1.395 ;
        RECT 19.765 1.395 19.925 1.575 ;
        RECT 18.945 1.575 19.925 1.785 ;
        RECT 19.765 1.785 19.925 1.995 ;
        RECT 19.700 1.995 19.990 2.205 ;
        RECT 18.920 2.775 19.130 3.065 ;
    END
  END S
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.055 1.050 1.215 1.575 ;
        RECT 0.235 1.575 1.215 1.785 ;
        RECT 1.055 1.785 1.215 2.390 ;
    END
  END CO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 20.160 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 20.160 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.185 0.220 0.445 1.050 ;
      RECT 1.825 0.220 2.085 1.050 ;
      RECT 5.075 0.220 5.335 1.050 ;
      RECT 6.715 0.220 6.975 1.050 ;
      RECT 11.515 0.220 11.775 1.050 ;
      RECT 13.155 0.220 13.415 1.050 ;
      RECT 14.795 0.220 15.055 1.050 ;
      RECT 18.075 0.220 18.335 1.050 ;
      RECT 19.715 0.220 19.975 1.050 ;
      RECT 1.005 0.400 1.265 1.050 ;
      RECT 3.435 0.400 3.695 1.050 ;
      RECT 4.255 0.400 4.515 1.050 ;
      RECT 5.895 0.400 6.155 1.050 ;
      RECT 9.115 0.400 9.375 1.050 ;
      RECT 12.335 0.400 12.595 1.050 ;
      RECT 13.975 0.400 14.235 1.050 ;
      RECT 15.615 0.400 15.875 1.050 ;
      RECT 16.435 0.400 16.695 1.050 ;
      RECT 17.255 0.400 17.515 1.050 ;
      RECT 18.895 0.400 19.155 1.050 ;
      RECT 9.165 1.050 9.325 1.235 ;
      RECT 12.385 1.050 12.545 1.235 ;
      RECT 14.025 1.050 14.185 1.235 ;
      RECT 15.665 1.050 15.825 1.235 ;
      RECT 16.485 1.050 16.645 1.235 ;
      RECT 9.165 1.235 12.135 1.395 ;
      RECT 12.385 1.235 15.825 1.395 ;
      RECT 16.485 1.235 18.695 1.395 ;
      RECT 11.975 1.395 12.135 1.575 ;
      RECT 16.485 1.395 16.645 1.995 ;
      RECT 18.535 1.395 18.695 1.575 ;
      RECT 1.400 1.575 1.835 1.785 ;
      RECT 11.975 1.575 12.610 1.785 ;
      RECT 16.025 1.575 16.285 1.785 ;
      RECT 18.485 1.575 18.745 1.785 ;
      RECT 16.075 1.785 16.235 1.995 ;
      RECT 14.370 1.995 16.235 2.205 ;
      RECT 16.420 1.995 16.710 2.205 ;
      RECT 16.485 2.205 16.645 2.390 ;
      RECT 0.185 2.390 0.445 3.560 ;
      RECT 1.005 2.390 1.265 3.230 ;
      RECT 1.825 2.390 2.085 3.560 ;
      RECT 3.435 2.390 3.695 3.230 ;
      RECT 4.255 2.390 4.515 3.230 ;
      RECT 5.075 2.390 5.335 3.560 ;
      RECT 5.895 2.390 6.155 3.230 ;
      RECT 6.715 2.390 6.975 3.560 ;
      RECT 9.115 2.390 9.375 3.230 ;
      RECT 11.515 2.390 11.775 3.560 ;
      RECT 12.335 2.390 12.595 3.230 ;
      RECT 13.155 2.390 13.415 3.560 ;
      RECT 13.975 2.390 14.235 3.230 ;
      RECT 14.795 2.390 15.055 3.560 ;
      RECT 15.615 2.390 15.875 3.230 ;
      RECT 16.435 2.390 16.695 3.230 ;
      RECT 17.255 2.390 17.515 3.230 ;
      RECT 18.075 2.390 18.335 3.560 ;
      RECT 18.895 2.390 19.155 2.775 ;
      RECT 19.715 2.390 19.975 3.560 ;
      RECT 18.895 2.775 18.920 3.065 ;
      RECT 19.130 2.775 19.155 3.065 ;
      RECT 18.895 3.065 19.155 3.230 ;
    LAYER Metal2 ;
      RECT 3.055 0.700 3.710 0.900 ;
      RECT 4.240 0.700 6.170 0.900 ;
      RECT 6.745 0.700 13.795 0.900 ;
      RECT 15.600 0.700 17.530 0.900 ;
      RECT 3.055 0.900 3.255 1.160 ;
      RECT 6.745 0.900 6.945 1.160 ;
      RECT 13.595 0.900 13.795 1.580 ;
      RECT 3.055 1.160 6.945 1.360 ;
      RECT 7.155 1.160 13.385 1.360 ;
      RECT 15.235 1.160 17.485 1.360 ;
      RECT 3.055 1.360 3.255 1.580 ;
      RECT 7.155 1.360 7.355 1.580 ;
      RECT 9.555 1.360 9.755 1.580 ;
      RECT 13.185 1.360 13.385 2.000 ;
      RECT 15.235 1.360 15.435 1.580 ;
      RECT 17.285 1.360 17.485 2.000 ;
      RECT 1.400 1.580 3.255 1.780 ;
      RECT 3.830 1.580 7.355 1.780 ;
      RECT 8.690 1.580 8.980 1.780 ;
      RECT 9.510 1.580 9.800 1.780 ;
      RECT 11.090 1.580 11.380 1.780 ;
      RECT 12.320 1.580 12.610 1.780 ;
      RECT 13.595 1.580 14.615 1.780 ;
      RECT 15.190 1.580 15.480 1.780 ;
      RECT 3.055 1.780 3.255 2.820 ;
      RECT 8.735 1.780 8.935 2.000 ;
      RECT 11.135 1.780 11.335 2.000 ;
      RECT 12.365 1.780 12.565 2.410 ;
      RECT 14.415 1.780 14.615 2.000 ;
      RECT 8.735 2.000 11.335 2.200 ;
      RECT 13.185 2.000 13.840 2.200 ;
      RECT 14.370 2.000 14.660 2.200 ;
      RECT 15.235 2.000 16.710 2.200 ;
      RECT 17.240 2.000 17.530 2.200 ;
      RECT 19.700 2.000 19.990 2.200 ;
      RECT 15.235 2.200 15.435 2.410 ;
      RECT 19.745 2.200 19.945 2.820 ;
      RECT 4.285 2.410 6.125 2.610 ;
      RECT 11.545 2.410 15.435 2.610 ;
      RECT 15.645 2.410 17.485 2.610 ;
      RECT 4.285 2.610 4.485 2.820 ;
      RECT 5.925 2.610 6.125 2.820 ;
      RECT 11.545 2.610 11.745 2.820 ;
      RECT 15.645 2.610 15.845 2.820 ;
      RECT 17.285 2.610 17.485 2.820 ;
      RECT 3.055 2.820 3.710 3.020 ;
      RECT 4.240 2.820 4.530 3.020 ;
      RECT 5.880 2.820 6.170 3.020 ;
      RECT 9.100 2.820 11.745 3.020 ;
      RECT 12.320 2.820 15.890 3.020 ;
      RECT 17.240 2.820 17.530 3.020 ;
      RECT 18.880 2.820 19.945 3.020 ;
  END
END ig_fa_1

END LIBRARY
