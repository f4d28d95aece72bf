VERSION 5.7 ;
MACRO itrim_latch
  CLASS CORE ;
  FOREIGN itrim_latch ;
  ORIGIN 0.000 0.000 ;
  SITE itrim_site ;
END itrim_latch
MACRO itrim_dff
  CLASS CORE ;
  FOREIGN itrim_dff ;
  ORIGIN 0.000 0.000 ;
  SIZE 77.760 BY 26.460 ;
  SITE itrim_site ;
END itrim_dff
END LIBRARY
