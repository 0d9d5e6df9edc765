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
        RECT 2.680 1.235 10.920 1.395 ;
        RECT 2.680 1.395 2.840 1.575 ;
        RECT 4.715 1.395 4.875 1.575 ;
        RECT 7.175 1.395 7.335 1.575 ;
        RECT 10.760 1.395 10.920 1.575 ;
        RECT 2.235 1.575 2.840 1.785 ;
        RECT 4.665 1.575 4.925 1.785 ;
        RECT 7.125 1.575 7.385 1.785 ;
        RECT 10.760 1.575 11.365 1.785 ;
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
        RECT 9.100 1.575 9.785 1.785 ;
        RECT 14.370 1.575 15.465 1.785 ;
        RECT 17.665 1.575 17.925 1.785 ;
        RECT 17.715 1.785 17.875 1.995 ;
        RECT 16.830 1.995 19.105 2.205 ;
    END
  END CI
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 18.945 1.050 19.105 1.235 ;
        RECT 18.945 1.235 19.515 1.395 ;
        RECT 19.355 1.395 19.515 1.575 ;
        RECT 18.945 1.575 19.925 1.785 ;
        RECT 19.355 1.785 19.515 1.995 ;
        RECT 19.290 1.995 19.580 2.205 ;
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
      RECT 3.435 0.400 3.695 0.720 ;
      RECT 4.255 0.400 4.515 1.050 ;
      RECT 5.895 0.400 6.155 1.050 ;
      RECT 9.115 0.400 9.375 0.720 ;
      RECT 12.335 0.400 12.595 1.050 ;
      RECT 13.975 0.400 14.235 1.050 ;
      RECT 15.615 0.400 15.875 1.050 ;
      RECT 16.435 0.400 16.695 1.050 ;
      RECT 17.255 0.400 17.515 1.050 ;
      RECT 18.895 0.400 19.155 1.050 ;
      RECT 2.655 0.655 2.865 0.720 ;
      RECT 2.285 0.720 3.695 0.880 ;
      RECT 9.115 0.720 11.315 0.880 ;
      RECT 2.285 0.880 2.445 1.235 ;
      RECT 2.655 0.880 2.865 0.945 ;
      RECT 3.435 0.880 3.695 1.050 ;
      RECT 9.115 0.880 9.375 1.050 ;
      RECT 11.155 0.880 11.315 1.235 ;
      RECT 16.485 1.050 16.645 1.235 ;
      RECT 1.465 1.235 2.445 1.395 ;
      RECT 11.155 1.235 18.695 1.395 ;
      RECT 1.465 1.395 1.625 1.575 ;
      RECT 14.025 1.395 14.185 1.995 ;
      RECT 18.535 1.395 18.695 1.575 ;
      RECT 1.415 1.575 1.675 1.785 ;
      RECT 16.420 1.575 17.105 1.785 ;
      RECT 18.485 1.575 18.745 1.785 ;
      RECT 13.960 1.995 16.645 2.205 ;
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
      RECT 2.615 0.700 2.905 0.900 ;
      RECT 4.240 0.700 6.170 0.900 ;
      RECT 6.745 0.700 10.150 0.900 ;
      RECT 12.320 0.700 17.530 0.900 ;
      RECT 2.660 0.900 2.860 1.160 ;
      RECT 6.745 0.900 6.945 1.160 ;
      RECT 9.950 0.900 10.150 1.160 ;
      RECT 2.660 1.160 6.945 1.360 ;
      RECT 9.950 1.160 16.255 1.360 ;
      RECT 3.055 1.360 3.255 2.820 ;
      RECT 16.055 1.360 16.255 1.580 ;
      RECT 3.830 1.580 15.435 1.780 ;
      RECT 16.055 1.580 16.710 1.780 ;
      RECT 15.235 1.780 15.435 2.000 ;
      RECT 12.365 2.000 14.250 2.200 ;
      RECT 15.235 2.000 17.120 2.200 ;
      RECT 19.290 2.000 19.580 2.200 ;
      RECT 12.365 2.200 12.565 2.410 ;
      RECT 19.335 2.200 19.535 2.820 ;
      RECT 9.145 2.410 12.565 2.610 ;
      RECT 15.645 2.410 17.485 2.610 ;
      RECT 9.145 2.610 9.345 2.820 ;
      RECT 15.645 2.610 15.845 2.820 ;
      RECT 17.285 2.610 17.485 2.820 ;
      RECT 3.055 2.820 3.710 3.020 ;
      RECT 4.240 2.820 6.170 3.020 ;
      RECT 9.100 2.820 9.390 3.020 ;
      RECT 12.320 2.820 15.890 3.020 ;
      RECT 17.240 2.820 17.530 3.020 ;
      RECT 18.880 2.820 19.535 3.020 ;
  END
END ig_fa_1

END LIBRARY
