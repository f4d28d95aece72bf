VERSION 5.7 ;
MACRO itrim_latch
  CLASS CORE ;
  FOREIGN itrim_latch ;
  ORIGIN 0.000 0.000 ;
  SYMMETRY X Y ;
  SITE itrim_site ;
END itrim_latch
END LIBRARY
