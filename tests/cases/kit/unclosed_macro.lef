VERSION 5.7 ;

SITE  CoreSite
    CLASS       CORE ;
    SIZE        0.48 BY 3.78 ;
END  CoreSite

MACRO sg13g2_inv_1
  CLASS CORE ;
  SIZE 1.44 BY 3.78 ;
  SITE CoreSite ;
  PIN A
    PORT
      LAYER Metal1 ;
        RECT 0.31 1.52 0.625 1.85 ;
    END
  END A
