VERSION 5.7 ;
MACRO itrim_term
  CLASS CORE ;
  FOREIGN itrim_term ;
  ORIGIN 0.000 0.000 ;
  SIZE 22.560 BY 26.460 ;
  SITE itrim_site ;
END itrim_term
END LIBRARY
