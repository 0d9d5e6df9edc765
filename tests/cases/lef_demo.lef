# Generated from lef_demo.gds by python -m ignis_carry.lef. Do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lef_demo
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lef_demo 0 0 ;
  SIZE 1.920 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 1.115 0.585 2.245 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.335 0.695 1.545 2.665 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 1.920 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.920 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.765 0.500 1.155 0.900 ;
      RECT 0.765 0.900 0.965 3.000 ;
      RECT 1.335 2.665 1.545 3.000 ;
    LAYER Metal2 ;
      RECT 0.720 2.730 1.300 3.020 ;
  END
END lef_demo

END LIBRARY
