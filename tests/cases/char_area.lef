VERSION 5.8 ;
MACRO char_demo_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 2.4 BY 3.78 ;
  SITE CoreSite ;
END char_demo_1
END LIBRARY
