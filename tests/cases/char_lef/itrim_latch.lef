VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO itrim_latch
  CLASS CORE ;
  FOREIGN itrim_latch ;
  ORIGIN 0.000 0.000 ;
  SIZE 38.880 BY 26.460 ;
  SYMMETRY X Y ;
  SITE itrim_site ;
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 38.880 3.000 ;
    END
  END VEE
END itrim_latch
END LIBRARY
