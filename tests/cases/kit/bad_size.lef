VERSION 5.7 ;

SITE  CoreSite
    CLASS       CORE ;
    SIZE        0.48 3.78 ;
END  CoreSite

MACRO sg13g2_inv_1
  CLASS CORE ;
  SIZE 1.44 BY 3.78 ;
  SITE CoreSite ;
END sg13g2_inv_1
